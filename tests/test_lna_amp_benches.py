# ----------------------------------------------------------------------------
# test_lna_amp_benches.py    amplifier benches on a behavioural amplifier
# ----------------------------------------------------------------------------

import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from licmatch.tech import pdk_root
from test_lna_benches import BenchError, figures, simulate

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "blocks" / "lna" / "benches"
REFERENCE = ROOT / "tests" / "cases" / "lna_benches" / "lna_reference.spice"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
PROJECT = ROOT / "signoff" / "lna.toml"

sys.path.insert(0, str(ROOT / "blocks" / "lna"))

import figures as efficiency  # noqa: E402

VDD = 1.2
KELVIN = 300.15
BOLTZMANN = 1.380649e-23
BIAS = 100e-9

RECOVERY_TAGS = ("diff", "up100", "down100", "up200", "down200")

FIGURES = {
    "op":      ("idd_ua", "vds_tail_n_mv", "vsd_tail_p_mv", "vcm_mv", "vgn_mv",
                "gate_shift_mv"),
    "ac":      ("gain_db", "fhp_hz", "flp_khz"),
    "noise":   ("irn_uvrms", "nef", "pef"),
    "spike":   ("gain50_db", "gain500_db"),
    "lfp":     ("gain05_db", "gain5_db", "thd5_pct"),
    "cm":      ("cmrr50_db", "cmrr60_db"),
    "psrr":    ("psrr50_db",),
    "startup": ("gain_db", "gain_error_db", "offset_mv"),
    "recovery": tuple(f"{tag}_{figure}" for tag in RECOVERY_TAGS
                      for figure in ("gain_db", "offset_mv")),
    "electrode": ("gain_db", "zin_p_mohm", "zin_n_mohm", "irn_uvrms", "gain_05meg_db",
                  "gain_2meg_db", "gain_4meg_db"),
}

SIGNAL_BENCHES = [bench for bench in FIGURES if bench != "op"]

# 1 % of a gain is 0.086 dB, whatever the gain
TOLERANCE = 0.01
TOLERANCE_DB = 20 * math.log10(1 + TOLERANCE)

# Output offsets near zero are held to an absolute bound instead. The
# transient leaves about 3 uV on the reference with trap or gear.
OFFSET_FLOOR_MV = 0.01

PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


# ---- deck runs ---------------------------------------------------------------

def diode_models():
    """The kit's diode section, which the well diodes of op.sp take."""
    path = pdk_root() / "libs.tech" / "ngspice" / "models" / "cornerDIO.lib"
    if not path.is_file():
        pytest.fail(f"kit diode models not found: {path}", pytrace=False)
    return f".lib {path} dio_tt\n"


def run(ngspice, bench, netlist, folder, edits=()):
    if bench == "op":
        netlist = diode_models() + netlist
    return simulate(ngspice, bench, netlist, folder, edits)


def measure(ngspice, bench, netlist, folder, edits=()):
    return figures(run(ngspice, bench, netlist, folder, edits), FIGURES[bench])


def parameters(text):
    return {name: float(value) for name, value in PARAMETER.findall(text)}


def variant(**changes):
    """Reference netlist with some of its .param values replaced."""
    text = REFERENCE.read_text()
    for name, value in changes.items():
        pattern = rf"^(\.param\s+{name}\s*=\s*)\S+"
        text, count = re.subn(pattern, lambda match: match[1] + repr(float(value)),
                              text, flags=re.MULTILINE)
        assert count == 1, name
    return text


NOMINAL = parameters(REFERENCE.read_text())


def deck_value(bench, pattern):
    match = re.search(pattern, (BENCHES / f"{bench}.sp").read_text(), re.MULTILINE)
    assert match, pattern
    return match[1]


def deck_numbers(bench, pattern):
    match = re.search(pattern, (BENCHES / f"{bench}.sp").read_text(), re.MULTILINE)
    assert match, pattern
    return [spice_number(group) for group in match.groups()]


def spice_number(text):
    scale = {"g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    match = re.fullmatch(r"([-+.\deE]+?)(g|meg|k|m|u|n|p)?", text.lower())
    return float(match[1]) * scale.get(match[2], 1)


def pwl(bench, source):
    """Corner times and values of a source's PWL, {vdd} set."""
    text = deck_value(bench, rf"^{source}\s.*\bpwl\(([^)]*)\)").replace("{vdd}", repr(VDD))
    words = [spice_number(word) for word in text.split()]
    return np.array(words[0::2]), np.array(words[1::2])


def first_edge(bench, source):
    """Middle of the first ramp of a source's PWL."""
    times, values = pwl(bench, source)
    i = np.flatnonzero(np.diff(values))[0]
    return (times[i] + times[i + 1]) / 2


def sine(bench, source):
    """Amplitude, frequency and delay of a source's sin()."""
    _, amplitude, frequency, delay = (spice_number(word) for word in
                                      deck_value(bench, rf"^{source}\s.*\bsin\(([^)]*)\)").split())
    return amplitude, frequency, delay


def window(bench):
    """Times and Hann weights of the deck's fit window."""
    start = spice_number(deck_value(bench, r"^let start\s+= (\S+)$"))
    length = spice_number(deck_value(bench, r"^let length = (\S+)$"))
    t = np.linspace(start, start + length, 2001)
    return t, 1 - np.cos(2 * np.pi * (t - start) / length)


def recovery_cases():
    """Differential step, common-mode step and reset of each instance of recovery.sp."""
    text = (BENCHES / "recovery.sp").read_text()
    cases = {}
    for tag, reset in re.findall(r"^X(\w+)\s+(?:\S+\s+){4}(\S+)\s+(?:\S+\s+){3}lna$", text,
                                 re.MULTILINE):
        plus, = deck_numbers("recovery", rf"^Ep_{tag}\s+\S+\s+ap\s+step\s+0\s+(\S+)$")
        minus, = deck_numbers("recovery", rf"^En_{tag}\s+\S+\s+an\s+step\s+0\s+(\S+)$")
        cases[tag] = (plus - minus, (plus + minus) / 2, reset == "rst")
    return cases


SPIKE_PWL = [spice_number(word) for word in
             deck_value("spike", r"^Vsp\s+sp\s+0\s+pwl\(([^)]*)\)").split()]
SPIKE_PP = {"gain50_db": spice_number(deck_value("spike", r"^\.param pp_small = (\S+)$")),
            "gain500_db": spice_number(deck_value("spike", r"^\.param pp_large = (\S+)$"))}
LFP_AMPLITUDE = {"gain05_db": spice_number(deck_value("lfp", r"^\.param amp_small = (\S+)$")),
                 "gain5_db": spice_number(deck_value("lfp", r"^\.param amp_large = (\S+)$"))}

STARTUP_WINDOW = window("startup")
STARTUP_TONE = sine("startup", "Vid")
SUPPLY_EDGE = first_edge("startup", "Vdd")

RECOVERY = recovery_cases()
RECOVERY_WINDOW = window("recovery")
RECOVERY_TONE = sine("recovery", "Vtone")
RECOVERY_STEP = first_edge("recovery", "Vstep")

ELECTRODE_SERIES, = deck_numbers("electrode", r"^Rsp\s+sp\s+ep\s+(\S+)$")
ELECTRODE_LEAK, = deck_numbers("electrode", r"^Rlp\s+ep\s+ip\s+(\S+)$")
ELECTRODE_TABLE = dict(zip(
    ("gain_db", "gain_05meg_db", "gain_2meg_db", "gain_4meg_db"),
    deck_numbers("electrode", r"^\.param c_electrode = (\S+)$")
    + [spice_number(value) for value in re.findall(r"^alterparam c_electrode = (\S+)$",
                                                   (BENCHES / "electrode.sp").read_text(),
                                                   re.MULTILINE)]))
NOISE_BAND = deck_numbers("electrode", r"^noise v\(outp, outn\) vid dec \d+ (\S+) (\S+)$")


# ---- hand calculation --------------------------------------------------------
# Nominal reference (gain A 100, poles fh 0.5 Hz and fl 10 kHz, cubic k3 -0.32/V^2,
# 100 kOhm of input noise, 5.7 uA, 300.15 K, 15 pF on each input, tau_clear
# 0.7 ms, cm_loss 0.5/V), from the formulas below:
#
#   response            H = A (jf/fh) / ((1 + jf/fh)(1 + jf/fl))
#   ac gain at 1 kHz    100 / sqrt(1 + 0.01) / sqrt(1 + 0.5e-3^2)      39.9568 dB
#   peak                A fl / (fl + fh) at sqrt(fh fl)                99.995
#   -3 dB from the peak f+^2 = (S + sqrt(S^2 - 4 fh^2 fl^2)) / 2,
#                       f- = fh fl / f+, S = fh^2 + fl^2 + 4 fh fl     0.49995 Hz, 10.001 kHz
#   input noise         sqrt(4kT 100 kOhm)                             40.714 nV/sqrt(Hz)
#   irn, 1 Hz to 10 kHz 40.714 nV sqrt(9999 Hz)                        4.0712 uVrms
#   whole band          fl^2/(fl^2 - fh^2) [fl atan(f/fl) - fh atan(f/fh)]
#                       from the lower corner to 10 MHz                15697.1 Hz
#   NEF noise           40.714 nV sqrt(15697.1 Hz) A / peak            5.1012 uVrms
#   NEF, PEF            figures.nef and pef, 10000.5 Hz, 5.7 uA        4.6929, 26.428
#   spike               slope steps of the deck's PWL times the ramp
#                       response of H, then y + k3 y^3, peak-to-peak   40.0023 dB, 40.0006 dB
#   lfp                 D = a |H(10 Hz)|, fundamental D (1 + 3/4 k3 D^2),
#                       third k3 D^3 / 4                               39.9879 dB, 39.8582 dB,
#                                                                      0.5063 %
#   cm                  1 / (0.01 |jf/1 kHz / (1 + jf/1 kHz)|)         66.031 dB, 64.453 dB
#   psrr                1 / 1e-4                                       80.000 dB
#   startup             ac gain times ready (1 + 3/4 k3 D^2 + 3 k3 o^2), with
#                       o the start-up offset below                    39.9516 dB, -0.0052 dB
#   tone tail           a sine a of 0.5 mV, switched on, leaves on hp
#                       T = -a (w/tau) / (w^2 + 1/tau^2), tau 318.3 ms -0.25 uV
#   startup offset      A times the supply step 1e-4 vdd through the high-pass,
#                       cleared by exp(-300 ms / 0.7 ms) over the reset,
#                       and T exp(-5.5 ms / tau)                       -0.0245 mV
#   recovery            differential step S and common-mode step C at 10.005 ms,
#                       decay e = exp(-27.5 ms / tau) = 0.91725 to 37.5 ms, and
#                       r = exp(-5 ms / 0.7 ms) = 7.905e-4 with a reset, else 1
#                       hp = (S - 0.01 C 159.2 us / (tau - 159.2 us)) e r
#                       + T exp(-7.5 ms / tau)
#                       g = 1 - 0.5 C e r, D = 50 mV g
#                       gain |H(1 kHz)| g (1 + 3/4 k3 D^2 + 3 k3 o^2)
#                       offset o = A g hp, then o (1 + k3 o^2 + 3/2 k3 D^2),
#                       each a Hann mean over 35 to 40 ms
#                       diff                                           39.9512 dB, 7.2177 mV
#                       up100, down100                                 39.5443 dB, -0.0670 mV,
#                                                                      40.3406 dB, 0.0224 mV
#                       up200, down200                                 39.9510 dB, -0.0245 mV,
#                                                                      39.9523 dB, -0.0243 mV
#   electrode           Z = 10 kOhm + (1 GOhm || 160 pF), Zc = 1 / (jw 15 pF),
#                       |H(1 kHz)| |Zc / (Z + Zc)|, 0.91429 at 1 kHz   39.1784 dB
#                       with 320, 80 and 40 pF                         39.5589, 38.4641, 37.1908 dB
#                       pin impedance 1 / (2 pi 1 kHz 15 pF)           10.6103 MOhm
#                       noise 4kT (2 (10 kOhm + Re(1 GOhm || 160 pF))
#                       + 100 kOhm / |Zc / (Z + Zc)|^2), 1 Hz to 10 kHz,
#                       3.315 + 25.810 + 19.828 uV^2                   6.9966 uVrms
#   op                  idd 5.6 uA + 100 nA, tails and vgn as planted  5.7 uA, 160 mV, 170 mV,
#                       gate shift max(|outp - vgn|, |outn - vgn|)     720 mV, 710 mV, 10 mV

def response(f, p):
    s = 1j * f
    return p["gain"] * (s / p["f_hp"]) / ((1 + s / p["f_hp"]) * (1 + s / p["f_lp"]))


def corners(p):
    """Peak and the -3 dB points of the band-pass against it."""
    low, high = p["f_hp"], p["f_lp"]
    total = low ** 2 + high ** 2 + 4 * low * high
    root = math.sqrt(total ** 2 - 4 * low ** 2 * high ** 2)
    peak = p["gain"] * high / (high + low)
    upper = math.sqrt((total + root) / 2)
    return peak, low * high / upper, upper


def band_integral(p, start, stop):
    """Integral of |H / A|^2 from start to stop."""
    low, high = p["f_hp"], p["f_lp"]

    def primitive(f):
        return high * math.atan(f / high) - low * math.atan(f / low)

    return high ** 2 / (high ** 2 - low ** 2) * (primitive(stop) - primitive(start))


def ramp_response(t, p):
    """Response of H / A to a ramp of unit slope starting at t = 0."""
    t = np.maximum(t, 0)
    high = 1 / (2 * math.pi * p["f_hp"])
    low = 1 / (2 * math.pi * p["f_lp"])
    return high / (high - low) * (-high * np.expm1(-t / high) + low * np.expm1(-t / low))


def spike_gain(p, pp):
    times, values = SPIKE_PWL[0::2], SPIKE_PWL[1::2]
    slopes = [0] + [(values[i + 1] - values[i]) / (times[i + 1] - times[i])
                    for i in range(len(times) - 1)] + [0]
    t = np.linspace(0, 1.5e-3, 15001)
    y = sum((slopes[i + 1] - slopes[i]) * ramp_response(t - times[i], p)
            for i in range(len(times)))
    out = p["gain"] * pp * y
    out = out + p["cubic"] * out ** 3
    return 20 * math.log10((out.max() - out.min()) / pp)


def tone(p, amplitude, f):
    """Fundamental gain and third-harmonic ratio of a tone through H and the cubic."""
    level = amplitude * abs(response(f, p))
    fundamental = level * (1 + 0.75 * p["cubic"] * level ** 2)
    return fundamental / amplitude, abs(p["cubic"]) * level ** 3 / 4 / abs(fundamental)


def hann_mean(values, weights):
    return float(np.sum(values * weights) / np.sum(weights))


def held(bench, p):
    """Integral of the reference's hold over the deck's rst PWL, exact within 0 to v_rst."""
    times, values = pwl(bench, "Vrst")
    return float(np.trapezoid(np.clip(values / p["v_rst"], 0, 1), times))


def tone_tail(p, wave, t):
    """Slow tail that a sine switched on at its delay leaves on a high-pass node."""
    amplitude, frequency, delay = wave
    tau = 1 / (2 * math.pi * p["f_hp"])
    w = 2 * math.pi * frequency
    return -amplitude * w / tau / (w ** 2 + tau ** -2) * np.exp(-(t - delay) / tau)


def through_cubic(p, offset, level):
    """Fundamental factor and mean output of an offset plus a tone of peak level."""
    k3 = p["cubic"]
    return (1 + 0.75 * k3 * level ** 2 + 3 * k3 * offset ** 2,
            offset * (1 + k3 * offset ** 2 + 1.5 * k3 * level ** 2))


def startup(p):
    t, weights = STARTUP_WINDOW
    amplitude, frequency, _ = STARTUP_TONE
    tau = 1 / (2 * math.pi * p["f_hp"])
    reset = held("startup", p)
    ready = 1 - math.exp(-reset / p["tau_reset"] - t.mean() / p["tau_idle"])
    band = abs(response(frequency, p))

    # supply step through the high-pass, cleared while the reset is asserted
    node = (p["supply_gain"] * VDD * np.exp(-(t - SUPPLY_EDGE) / tau - reset / p["tau_clear"])
            + tone_tail(p, STARTUP_TONE, t))
    factor, offset = through_cubic(p, ready * p["gain"] * hann_mean(node, weights),
                                   ready * amplitude * band)
    error = 20 * math.log10(ready * factor)
    return 20 * math.log10(band) + error, error, 1e3 * (offset + p["v_offset"])


def recovery(p, cases=RECOVERY):
    t, weights = RECOVERY_WINDOW
    amplitude, frequency, _ = RECOVERY_TONE
    tau = 1 / (2 * math.pi * p["f_hp"])
    tau_cm = 1 / (2 * math.pi * p["f_cm"])
    decay = np.exp(-(t - RECOVERY_STEP) / tau)
    cleared = math.exp(-held("recovery", p) / p["tau_clear"])
    band = abs(response(frequency, p))

    values = {}
    for tag, (differential, common, reset) in cases.items():
        kept = decay * (cleared if reset else 1)
        # A common-mode step reaches hp as a 1 kHz high-passed spike through
        # cm_gain, which leaves a tail of -cm_gain C tau_cm / (tau - tau_cm) there.
        node = ((differential - p["cm_gain"] * common * tau_cm / (tau - tau_cm)) * kept
                + tone_tail(p, RECOVERY_TONE, t))
        share = 1 - p["cm_loss"] * common * kept
        scale = hann_mean(share, weights)
        factor, offset = through_cubic(p, p["gain"] * hann_mean(share * node, weights),
                                       amplitude * band * scale)
        values[f"{tag}_gain_db"] = 20 * math.log10(band * scale * factor)
        values[f"{tag}_offset_mv"] = 1e3 * (offset + p["v_offset"])
    return values


def electrode_divider(p, f, capacitance):
    """Pin over source voltage of one electrode into c_in, and the electrode's RC impedance."""
    w = 2 * np.pi * f
    parallel = 1 / (1 / ELECTRODE_LEAK + 1j * w * capacitance)
    pin = 1 / (1j * w * p["c_in"])
    return pin / (ELECTRODE_SERIES + parallel + pin), parallel


def hand_op(p):
    outp = p["v_out"] + p["v_offset"] / 2
    outn = p["v_out"] - p["v_offset"] / 2
    return {"idd_ua": (p["supply"] + BIAS) * 1e6,
            "vds_tail_n_mv": p["v_tail_n"] * 1e3,
            "vsd_tail_p_mv": p["v_tail_p"] * 1e3,
            "vcm_mv": p["v_out"] * 1e3,
            "vgn_mv": p["v_gn"] * 1e3,
            "gate_shift_mv": max(abs(outp - p["v_gn"]), abs(outn - p["v_gn"])) * 1e3}


def hand_ac(p):
    _, fhp, flp = corners(p)
    return {"gain_db": 20 * math.log10(abs(response(1e3, p))),
            "fhp_hz": fhp, "flp_khz": flp / 1e3}


def hand_noise(p, kelvin=KELVIN):
    peak, fhp, flp = corners(p)
    density = 4 * BOLTZMANN * kelvin * p["r_noise"]
    whole = math.sqrt(density * band_integral(p, fhp, 10e6)) * p["gain"] / peak
    current = p["supply"] + BIAS
    return {"irn_uvrms": math.sqrt(density * (10e3 - 1)) * 1e6,
            "nef": efficiency.nef(whole, current, flp - fhp, kelvin),
            "pef": efficiency.pef(whole, current, flp - fhp, VDD, kelvin)}


def hand_spike(p):
    return {name: spike_gain(p, pp) for name, pp in SPIKE_PP.items()}


def hand_lfp(p):
    small, _ = tone(p, LFP_AMPLITUDE["gain05_db"], 10)
    large, thd = tone(p, LFP_AMPLITUDE["gain5_db"], 10)
    return {"gain05_db": 20 * math.log10(small), "gain5_db": 20 * math.log10(large),
            "thd5_pct": 100 * thd}


def hand_cm(p):
    def cmrr(f):
        conversion = (1j * f / p["f_cm"]) / (1 + 1j * f / p["f_cm"])
        return -20 * math.log10(abs(p["cm_gain"] * conversion))

    return {"cmrr50_db": cmrr(50), "cmrr60_db": cmrr(60)}


def hand_psrr(p):
    return {"psrr50_db": -20 * math.log10(abs(p["supply_gain"]))}


def hand_startup(p):
    gain, error, offset = startup(p)
    return {"gain_db": gain, "gain_error_db": error, "offset_mv": offset}


def hand_electrode(p, kelvin=KELVIN):
    values = {name: 20 * math.log10(abs(electrode_divider(p, 1e3, capacitance)[0]
                                        * response(1e3, p)))
              for name, capacitance in ELECTRODE_TABLE.items()}
    values["zin_p_mohm"] = values["zin_n_mohm"] = 1 / (2 * math.pi * 1e3 * p["c_in"]) / 1e6

    # The share of each electrode's noise that cm_gain passes as common mode is
    # below 3e-5 of it and left out.
    f = np.geomspace(*NOISE_BAND, 20001)
    divider, parallel = electrode_divider(p, f, ELECTRODE_TABLE["gain_db"])
    density = 4 * BOLTZMANN * kelvin * (2 * (ELECTRODE_SERIES + parallel.real)
                                        + p["r_noise"] / np.abs(divider) ** 2)
    values["irn_uvrms"] = math.sqrt(np.trapezoid(density, f)) * 1e6
    return values


HAND = {"op": hand_op, "ac": hand_ac, "noise": hand_noise, "spike": hand_spike,
        "lfp": hand_lfp, "cm": hand_cm, "psrr": hand_psrr, "startup": hand_startup,
        "recovery": recovery, "electrode": hand_electrode}


def hand(bench, p=NOMINAL, **changes):
    return HAND[bench](dict(p, **changes))


def close(name, value, expected):
    if name.endswith("_db"):
        return abs(value - expected) <= TOLERANCE_DB
    if name.endswith("offset_mv"):
        return abs(value - expected) <= max(TOLERANCE * abs(expected), OFFSET_FLOOR_MV)
    return abs(value - expected) <= TOLERANCE * abs(expected)


def test_hand_figures_of_the_nominal_reference():
    quoted = {("ac", "gain_db"): 39.9568, ("ac", "fhp_hz"): 0.49995,
              ("ac", "flp_khz"): 10.001, ("noise", "irn_uvrms"): 4.0712,
              ("noise", "nef"): 4.6929, ("noise", "pef"): 26.428,
              ("lfp", "gain05_db"): 39.9879, ("lfp", "gain5_db"): 39.8582,
              ("spike", "gain50_db"): 40.0023, ("spike", "gain500_db"): 40.0006,
              ("lfp", "thd5_pct"): 0.5063, ("cm", "cmrr50_db"): 66.031,
              ("cm", "cmrr60_db"): 64.453, ("psrr", "psrr50_db"): 80.000,
              ("startup", "gain_db"): 39.9516, ("startup", "gain_error_db"): -0.0052,
              ("startup", "offset_mv"): -0.0245,
              ("recovery", "diff_gain_db"): 39.9512, ("recovery", "diff_offset_mv"): 7.2177,
              ("recovery", "up100_gain_db"): 39.5443, ("recovery", "up100_offset_mv"): -0.0670,
              ("recovery", "down100_gain_db"): 40.3406,
              ("recovery", "down100_offset_mv"): 0.0224,
              ("recovery", "up200_gain_db"): 39.9510, ("recovery", "up200_offset_mv"): -0.0245,
              ("recovery", "down200_gain_db"): 39.9523,
              ("recovery", "down200_offset_mv"): -0.0243,
              ("electrode", "gain_db"): 39.1784, ("electrode", "gain_05meg_db"): 39.5589,
              ("electrode", "gain_2meg_db"): 38.4641, ("electrode", "gain_4meg_db"): 37.1908,
              ("electrode", "zin_p_mohm"): 10.6103, ("electrode", "zin_n_mohm"): 10.6103,
              ("electrode", "irn_uvrms"): 6.9966,
              ("op", "idd_ua"): 5.7, ("op", "vds_tail_n_mv"): 160, ("op", "vsd_tail_p_mv"): 170,
              ("op", "vcm_mv"): 720, ("op", "vgn_mv"): 710, ("op", "gate_shift_mv"): 10}
    for (bench, name), value in quoted.items():
        assert hand(bench)[name] == pytest.approx(value, rel=2e-4, abs=1e-4), name


def test_spike_gain_of_an_ideal_band_is_the_midband_gain():
    # with the corners far out, each half is a flat plateau
    wide = dict(NOMINAL, f_hp=1e-6, f_lp=1e9, cubic=0)
    for pp in SPIKE_PP.values():
        assert spike_gain(wide, pp) == pytest.approx(40, abs=1e-4)


def test_corners_are_half_power_points():
    _, fhp, flp = corners(NOMINAL)
    peak = max(abs(response(f, NOMINAL)) for f in np.geomspace(1, 1e4, 20001))
    for f in (fhp, flp):
        assert abs(response(f, NOMINAL)) == pytest.approx(peak / math.sqrt(2), rel=1e-6)


def test_band_integral_matches_a_numerical_sum():
    f = np.geomspace(1e-6, 10e6, 400001)
    gain = np.abs(response(f, NOMINAL) / NOMINAL["gain"]) ** 2
    assert np.trapezoid(gain, f) == pytest.approx(band_integral(NOMINAL, 1e-6, 10e6), rel=1e-5)


def high_pass(t, u, rate):
    """First-order high-pass of u sampled at t, with its pole rate (1/s) at each sample."""
    decay = np.concatenate(([0], np.cumsum(np.diff(t) * (rate[1:] + rate[:-1]) / 2)))
    middle = np.concatenate(([0], (decay[1:] + decay[:-1]) / 2))
    return np.exp(-decay) * np.cumsum(np.diff(u, prepend=u[0]) * np.exp(middle))


def test_recovery_offsets_match_a_numerical_high_pass():
    # the reference's nodes on a 1 us grid, the cubic term left out
    p = dict(NOMINAL, cubic=0)
    t = np.arange(9e-3, 40e-3, 1e-6)
    amplitude, frequency, delay = RECOVERY_TONE
    step = np.interp(t, *pwl("recovery", "Vstep"))
    hold = np.clip(np.interp(t, *pwl("recovery", "Vrst")) / p["v_rst"], 0, 1)
    wave = amplitude * np.sin(2 * np.pi * frequency * (t - delay)) * (t > delay)
    slow = np.full_like(t, 2 * np.pi * p["f_hp"])
    times, weights = RECOVERY_WINDOW

    for tag, (differential, common, reset) in RECOVERY.items():
        rate = slow + (hold / p["tau_clear"] if reset else 0)
        spike = high_pass(t, common * step, np.full_like(t, 2 * np.pi * p["f_cm"]))
        node = high_pass(t, differential * step + p["cm_gain"] * spike + wave, rate)
        share = 1 - p["cm_loss"] * high_pass(t, common * step, rate)
        output = np.interp(times, t, p["gain"] * share * node)
        offset = 1e3 * hann_mean(output, weights)
        assert offset == pytest.approx(recovery(p)[f"{tag}_offset_mv"], rel=1e-3, abs=1e-4), tag


# ---- planted values ----------------------------------------------------------

@pytest.fixture(scope="module")
def nominal_logs(ngspice, tmp_path_factory):
    netlist = REFERENCE.read_text()
    return {bench: run(ngspice, bench, netlist, tmp_path_factory.mktemp(bench))
            for bench in FIGURES}


@pytest.fixture(scope="module")
def nominal(nominal_logs):
    return {bench: figures(log, FIGURES[bench]) for bench, log in nominal_logs.items()}


@pytest.mark.parametrize("bench, name", [(bench, name) for bench, names in FIGURES.items()
                                          for name in names])
def test_bench_prints_the_planted_value(nominal, bench, name):
    value, expected = nominal[bench][name], hand(bench)[name]
    assert close(name, value, expected), f"{bench}.{name} = {value}, hand value {expected}"


def test_startup_holds_its_budget(nominal):
    assert abs(nominal["startup"]["gain_error_db"]) <= 1


# ---- faults of the reference -------------------------------------------------

# The reset is held for 300 ms, so only a time constant of that order leaves
# the gain short (ready 0.78, -2.1 dB).
SLOW_RESET = 0.2

FAULTS = {
    "gain_doubled":       ({"gain": 200}, {"ac": ("gain_db",),
                                           "spike": ("gain50_db", "gain500_db"),
                                           "lfp": ("gain05_db", "gain5_db", "thd5_pct"),
                                           "startup": ("gain_db", "offset_mv"),
                                           "recovery": FIGURES["recovery"],
                                           "electrode": ("gain_db", "gain_05meg_db",
                                                         "gain_2meg_db", "gain_4meg_db")}),
    "poles_exchanged":    ({"f_hp": 10e3, "f_lp": 0.5}, {"ac": ("gain_db",),
                                                         "lfp": ("gain05_db",)}),
    "high_pass_doubled":  ({"f_hp": 1.0}, {"ac": ("fhp_hz",)}),
    "low_pass_halved":    ({"f_lp": 5e3}, {"ac": ("flp_khz",)}),
    "noise_doubled":      ({"r_noise": 400e3}, {"noise": ("irn_uvrms", "nef", "pef"),
                                                "electrode": ("irn_uvrms",)}),
    "current_doubled":    ({"supply": 11.3e-6}, {"noise": ("nef", "pef"), "op": ("idd_ua",)}),
    "cubic_doubled":      ({"cubic": -0.64}, {"lfp": ("gain5_db", "thd5_pct")}),
    "cubic_sign":         ({"cubic": 0.32}, {"lfp": ("gain5_db",)}),
    "cm_gain_doubled":    ({"cm_gain": 0.02}, {"cm": ("cmrr50_db", "cmrr60_db")}),
    "cm_corner_halved":   ({"f_cm": 500}, {"cm": ("cmrr50_db", "cmrr60_db")}),
    "supply_doubled":     ({"supply_gain": 2e-4}, {"psrr": ("psrr50_db",)}),
    "reset_slow":         ({"tau_reset": SLOW_RESET}, {"startup": ("gain_db",
                                                               "gain_error_db")}),
    "clear_doubled":      ({"tau_clear": 1.4e-3}, {"recovery": ("diff_gain_db",
                                                               "diff_offset_mv")}),
    "cm_loss_doubled":    ({"cm_loss": 1.0}, {"recovery": ("up100_gain_db",
                                                          "down100_gain_db")}),
    "input_cap_doubled":  ({"c_in": 30e-12}, {"electrode": FIGURES["electrode"]}),
    "output_low":         ({"v_out": 0.6}, {"op": ("vcm_mv", "gate_shift_mv")}),
    "gate_bias_low":      ({"v_gn": 0.69}, {"op": ("vgn_mv", "gate_shift_mv")}),
    "tail_n_low":         ({"v_tail_n": 0.08}, {"op": ("vds_tail_n_mv",)}),
    "tail_p_low":         ({"v_tail_p": 0.08}, {"op": ("vsd_tail_p_mv",)}),
}


@pytest.mark.parametrize("fault, bench", [(fault, bench) for fault, (_, moved) in FAULTS.items()
                                          for bench in moved])
def test_fault_moves_the_figure_to_its_own_hand_value(ngspice, tmp_path, fault, bench):
    changes, moved = FAULTS[fault]
    values = measure(ngspice, bench, variant(**changes), tmp_path)
    faulty = hand(bench, **changes)
    for name in moved[bench]:
        assert close(name, values[name], faulty[name]), f"{name} = {values[name]}"
        assert not close(name, values[name], hand(bench)[name]), \
            f"{name} = {values[name]}"


def test_poles_exchanged_keep_the_corners(ngspice, tmp_path):
    # the exchanged response is the nominal one times fh / fl
    values = measure(ngspice, "ac", variant(f_hp=10e3, f_lp=0.5), tmp_path)
    for name in ("fhp_hz", "flp_khz"):
        assert close(name, values[name], hand("ac")[name]), name


def test_noise_bench_reads_the_temperature(ngspice, tmp_path):
    # at 85 C the resistor's noise power rises with T and NEF falls as 1 / sqrt(T)
    values = measure(ngspice, "noise", REFERENCE.read_text() + ".temp 85\n", tmp_path)
    hot = hand_noise(NOMINAL, kelvin=358.15)
    for name in FIGURES["noise"]:
        assert close(name, values[name], hot[name]), f"{name} = {values[name]}"
        assert not close(name, values[name], hand("noise")[name]), f"{name} = {values[name]}"


def test_slow_reset_misses_the_startup_budget(ngspice, tmp_path):
    values = measure(ngspice, "startup", variant(tau_reset=SLOW_RESET), tmp_path)
    assert values["gain_error_db"] < -1


@pytest.mark.parametrize("bench", SIGNAL_BENCHES)
def test_reset_of_the_wrong_sense_mutes_the_gain(ngspice, tmp_path, bench):
    # active low, so every bench but startup holds the amplifier in reset
    values = measure(ngspice, bench, variant(rst_high=0), tmp_path)
    gains = {"ac": "gain_db", "spike": "gain50_db", "lfp": "gain05_db",
             "startup": "gain_db", "recovery": "diff_gain_db", "electrode": "gain_db"}
    if bench in gains:
        name = gains[bench]
        assert not close(name, values[name], hand(bench)[name]), \
            f"{name} = {values[name]}"
    else:
        # the reference's noise is all at its input, so these are ratios of two
        # gains that the reset scales alike
        for name in FIGURES[bench]:
            assert close(name, values[name], hand(bench)[name]), name


def test_spike_of_either_polarity(ngspice, tmp_path):
    # the high-pass droop makes the second half's peak the larger one, in
    # either order of the halves
    swapped = ("0.21m 0.5 0.7m 0.5 0.71m -0.5 1.2m -0.5",
               "0.21m -0.5 0.7m -0.5 0.71m 0.5 1.2m 0.5")
    values = measure(ngspice, "spike", REFERENCE.read_text(), tmp_path, edits=[swapped])
    for name in FIGURES["spike"]:
        assert close(name, values[name], hand("spike")[name]), f"{name} = {values[name]}"


@pytest.mark.parametrize("changes", [{"cm_gain": -0.01}, {"supply_gain": -1e-4}])
def test_rejection_is_a_magnitude(ngspice, tmp_path, changes):
    bench = "cm" if "cm_gain" in changes else "psrr"
    values = measure(ngspice, bench, variant(**changes), tmp_path)
    for name in FIGURES[bench]:
        assert close(name, values[name], hand(bench)[name]), name


# ---- faults of the decks -----------------------------------------------------

DECK_FAULTS = {
    "corner_edge":      ("ac", ("fhp_hz when rel=-3.0103 rise=last",
                                "fhp_hz when rel=-3.0103 fall=1"), "fhp_hz"),
    "gain_frequency":   ("ac", ("find gdb at=1k", "find gdb at=10k"), "gain_db"),
    "irn_band":         ("noise", ("vid dec 50 1 10k", "vid dec 50 1 100k"), "irn_uvrms"),
    "nef_band":         ("noise", ("vid dec 50 $&fstart 10meg", "vid dec 50 $&fstart 10k"),
                         "nef"),
    "spike_half":       ("spike", ("meas tran out50_pp pp vo50", "meas tran out50_pp max vo50"),
                         "gain50_db"),
    "spike_input":      ("spike", ("meas tran in500_pp pp vi500", "meas tran in500_pp pp vi50"),
                         "gain500_db"),
    "lfp_fundamental":  ("lfp", ("let order = 2", "let order = 1"), "thd5_pct"),
    "lfp_frequency":    ("lfp", ("let fin    = 10", "let fin    = 20"), "gain05_db"),
    "cm_one_input":     ("cm", ("Einn  inn   cm", "Einn  inn   0 "), "cmrr50_db"),
    "psrr_inverted":    ("psrr", ("db(ac1.diff/(v(outp) - v(outn)))",
                                  "db((v(outp) - v(outn))/ac1.diff)"), "psrr50_db"),
    "startup_ac_point": ("startup", ("ac lin 1 1k 1k", "ac lin 1 10k 10k"), "gain_error_db"),
    "startup_no_reset": ("startup", ("pwl(0 0 100u {vdd} 300m {vdd} 300.1m 0)",
                                     "pwl(0 0 300m 0)"), "gain_error_db"),
    "startup_late":     ("startup", ("300m {vdd} 300.1m 0", "310m {vdd} 310.1m 0"),
                         "gain_db"),
    "op_idd_sign":      ("op", ("-i(vdd)*1e6", "i(vdd)*1e6"), "idd_ua"),
    "op_tail_p_ground": ("op", ("(v(vdd) - v(xdut.x_ota.tail_p))", "v(xdut.x_ota.tail_p)"),
                         "vsd_tail_p_mv"),
    "op_vgn_node":      ("op", ("vgn_mv        = v(xdut.vgn)", "vgn_mv        = v(xdut.vbp)"),
                         "vgn_mv"),
    "recovery_weights": ("recovery", ("1e3*mean(vo_diff*window)/mean(window)",
                                      "1e3*mean(vo_diff*window)"), "diff_offset_mv"),
    "electrode_side":   ("electrode", ("mag(v(inp)/i(vip))", "mag(v(ep)/i(vip))"),
                         "zin_p_mohm"),
    "electrode_band":   ("electrode", ("vid dec 50 1 10k", "vid dec 50 1 100k"), "irn_uvrms"),
    "electrode_table":  ("electrode", ("alterparam c_electrode = 80p",
                                       "alterparam c_electrode = 40p"), "gain_2meg_db"),
}


@pytest.mark.parametrize("fault", DECK_FAULTS)
def test_deck_fault_misses_the_hand_value(ngspice, tmp_path, fault):
    bench, edit, name = DECK_FAULTS[fault]
    value = measure(ngspice, bench, REFERENCE.read_text(), tmp_path, edits=[edit])[name]
    assert not close(name, value, hand(bench)[name]), f"{name} = {value}"


# ---- recovery and electrode --------------------------------------------------

def recovery_with(p=NOMINAL, **cases):
    return recovery(p, dict(RECOVERY, **cases))


def step_edits(tag, plus, minus):
    """Deck edits that set the gains of the instance's two step sources."""
    edits = []
    for source, node, gain in (("Ep", "ap", plus), ("En", "an", minus)):
        line = re.search(rf"^{source}_{tag}\s+\S+\s+{node}\s+step\s+0\s+\S+$",
                         (BENCHES / "recovery.sp").read_text(), re.MULTILINE)[0]
        edits.append((line + "\n", line.rsplit(" ", 1)[0] + f" {gain}\n"))
    return edits


@pytest.mark.parametrize("plus, minus", [(0.1, -0.1), (-0.05, 0.05)])
def test_artifact_offset_follows_the_step(ngspice, tmp_path, plus, minus):
    values = measure(ngspice, "recovery", REFERENCE.read_text(), tmp_path,
                     edits=step_edits("diff", plus, minus))
    value = values["diff_offset_mv"]
    expected = recovery_with(diff=(plus - minus, 0, True))["diff_offset_mv"]
    assert close("diff_offset_mv", value, expected), f"diff_offset_mv = {value}"
    assert not close("diff_offset_mv", value, hand("recovery")["diff_offset_mv"])
    assert math.copysign(1, value) == math.copysign(1, plus)


def test_common_mode_steps_of_either_sign_exchange_the_figures(ngspice, tmp_path):
    edits = step_edits("up100", -0.1, -0.1) + step_edits("down100", 0.1, 0.1)
    values = measure(ngspice, "recovery", REFERENCE.read_text(), tmp_path, edits=edits)
    nominal = hand("recovery")
    for tag, other in (("up100", "down100"), ("down100", "up100")):
        for figure in ("gain_db", "offset_mv"):
            name = f"{tag}_{figure}"
            assert close(name, values[name], nominal[f"{other}_{figure}"]), \
                f"{name} = {values[name]}"
            assert not close(name, values[name], nominal[name]), f"{name} = {values[name]}"


# a reset pulse below ground leaves hold at 0, as no pulse does
RESET_EDITS = {
    "missing":      ("pwl(0 0 20m 0 20.01m {vdd} 25m {vdd} 25.01m 0)", "pwl(0 0 40m 0)"),
    "below_ground": ("20.01m {vdd} 25m {vdd}", "20.01m -{vdd} 25m -{vdd}"),
}


@pytest.mark.parametrize("fault", RESET_EDITS)
def test_recovery_without_a_reset_misses_the_offset_row(ngspice, tmp_path, fault):
    # The uncleared artifact leaves 9 V on the output, where the cubic term of
    # the reference means nothing, so these runs take it out.
    linear = dict(NOMINAL, cubic=0)
    values = measure(ngspice, "recovery", variant(cubic=0), tmp_path, edits=[RESET_EDITS[fault]])
    expected = recovery_with(linear, **{tag: (differential, common, False) for tag, (
        differential, common, _) in RECOVERY.items()})
    for name in FIGURES["recovery"]:
        assert close(name, values[name], expected[name]), f"{name} = {values[name]}"
    assert not holds(ROWS["recovery_diff_offset"], values["diff_offset_mv"])
    for name in ("diff_offset_mv", "up200_gain_db", "down200_gain_db"):
        assert not close(name, values[name], recovery(linear)[name]), f"{name} = {values[name]}"


def test_recovery_deck_has_the_five_cases():
    assert tuple(RECOVERY) == RECOVERY_TAGS
    assert RECOVERY == {"diff": (0.1, 0, True), "up100": (0, 0.1, False),
                        "down100": (0, -0.1, False), "up200": (0, 0.2, True),
                        "down200": (0, -0.2, True)}
    assert held("recovery", NOMINAL) == pytest.approx(5e-3, rel=1e-9)


def test_each_pin_reads_its_own_impedance(ngspice, tmp_path):
    line = "cinn     inn     vss      {c_in}"
    netlist = REFERENCE.read_text()
    assert netlist.count(line) == 1
    values = measure(ngspice, "electrode", netlist.replace(line, line.replace("c_in", "2*c_in")),
                     tmp_path)
    assert close("zin_p_mohm", values["zin_p_mohm"], hand("electrode")["zin_p_mohm"])
    assert close("zin_n_mohm", values["zin_n_mohm"],
                 hand("electrode", c_in=2 * NOMINAL["c_in"])["zin_n_mohm"])


# ---- gate shift --------------------------------------------------------------

# outputs 2 mV apart either way, vgn below or above them
SIDES = [{"v_offset": 2e-3, "v_gn": 0.70}, {"v_offset": -2e-3, "v_gn": 0.70},
         {"v_offset": 2e-3, "v_gn": 0.74}, {"v_offset": -2e-3, "v_gn": 0.74}]


@pytest.mark.parametrize("changes", SIDES)
def test_gate_shift_is_the_larger_side(ngspice, tmp_path, changes):
    values = measure(ngspice, "op", variant(**changes), tmp_path)
    assert hand("op", **changes)["gate_shift_mv"] == pytest.approx(21)
    assert close("gate_shift_mv", values["gate_shift_mv"], 21), values
    assert not holds(ROWS["gate_shift"], values["gate_shift_mv"])


@pytest.mark.parametrize("changes", SIDES)
def test_gate_shift_of_the_lesser_side_misses(ngspice, tmp_path, changes):
    edit = ("if shift_n > shift_p", "if shift_n < shift_p")
    values = measure(ngspice, "op", variant(**changes), tmp_path, edits=[edit])
    assert close("gate_shift_mv", values["gate_shift_mv"], 19), values
    assert holds(ROWS["gate_shift"], values["gate_shift_mv"])


def test_op_without_the_kit_diodes_fails(ngspice, tmp_path):
    with pytest.raises(BenchError):
        simulate(ngspice, "op", REFERENCE.read_text(), tmp_path)
    log = (tmp_path / "op.log").read_text()
    assert re.search(r"unknown subckt: xwop .*ddnwpsub", log, re.IGNORECASE)


# ---- missing corners ---------------------------------------------------------

@pytest.mark.parametrize("changes, missing", [
    ({"f_hp": 1e-7}, "fhp_hz"),
    ({"f_lp": 1e8}, "flp_khz"),
])
def test_corner_outside_the_sweep_fails(ngspice, tmp_path, changes, missing):
    with pytest.raises(BenchError, match="measure"):
        simulate(ngspice, "ac", variant(**changes), tmp_path)
    log = (tmp_path / "ac.log").read_text()
    with pytest.raises(BenchError, match=f"no value for {missing}"):
        figures(log, FIGURES["ac"])
    assert not re.search(rf"^\s*{missing}\s*=", log, re.MULTILINE)


def test_corner_outside_the_sweep_voids_the_efficiency_factors(ngspice, tmp_path):
    # the second noise sweep starts at the missing corner, so ngspice gives up
    with pytest.raises(BenchError, match="exited with 1"):
        simulate(ngspice, "noise", variant(f_hp=1e-7), tmp_path)
    log = (tmp_path / "noise.log").read_text()
    assert re.search(r"^Error: measure\s+fhp_hz", log, re.MULTILINE)
    with pytest.raises(BenchError, match="no value for nef, pef"):
        figures(log, FIGURES["noise"])


# ---- limits of the specification ---------------------------------------------

SPEC = [row for path in (LIMITS, PROJECT) for row in tomllib.loads(path.read_text())["spec"]]
ROWS = {row["name"]: row for row in SPEC if row["figure"].split(".")[0] in FIGURES}

# The op bench prints the OTA's tail figures inside the amplifier, which are held
# here to the bounds of the OTA rows.
ROWS.update({row["name"]: dict(row, figure="op." + row["figure"].split(".")[1])
             for row in SPEC if row["figure"].startswith("ota_op.")
             and row["figure"].split(".")[1] in FIGURES["op"]})

# reference parameter that moves each row's figure, and the range to search
LEVERS = {
    "current":         ("supply", 1e-7, 1e-3),
    "gate_shift":      ("v_gn", 0.5, 0.719),
    "tail_n_headroom": ("v_tail_n", 1e-3, 1),
    "tail_p_headroom": ("v_tail_p", 1e-3, 1),
    "amp_tail_n_headroom": ("v_tail_n", 1e-3, 1),
    "amp_tail_p_headroom": ("v_tail_p", 1e-3, 1),
    # a slow reset lowers the start-up gain, an expanding cubic term raises it
    "startup":         {"min": ("tau_reset", 1e-3, 10), "max": ("cubic", 1, 1e3)},
    "gain":            ("gain", 10, 300),
    "noise":           ("r_noise", 1e3, 1e7),
    "high_pass":       ("f_hp", 0.01, 100),
    "low_pass":        ("f_lp", 100, 1e6),
    "spike_small":     ("gain", 10, 300),
    "spike_large":     ("gain", 10, 300),
    "lfp_small":       ("gain", 10, 300),
    "lfp_large":       ("gain", 10, 300),
    "lfp_distortion":  ("cubic", -3, -1e-3),
    "nef":             ("supply", 1e-7, 1e-3),
    "cmrr_50":         ("cm_gain", 1e-5, 1),
    "cmrr_60":         ("cm_gain", 1e-5, 1),
    "psrr_50":         ("supply_gain", 1e-6, 0.1),
    "startup_offset":  {"min": ("v_offset", -1e-3, -1), "max": ("v_offset", 1e-3, 1)},
    "electrode_gain":  {"min": ("c_in", 1e-13, 1e-10), "max": ("gain", 10, 300)},
    # tau_clear moves the artifact's offset, which is positive, so v_offset
    # plants it below the row. The common-mode steps leave next to nothing on hp
    # for the reset to clear, so v_offset plants their offsets too.
    "recovery_diff_offset": {"min": ("v_offset", -1e-3, -1), "max": ("tau_clear", 1e-4, 1e-3)},
}
LEVERS.update({f"recovery_{tag}_gain": ("gain", 10, 300) for tag in RECOVERY_TAGS})
LEVERS.update({f"recovery_{tag}_offset": LEVERS["startup_offset"]
               for tag in RECOVERY_TAGS if tag != "diff"})

# how far past or inside a limit the planted figure sits
MARGIN = 0.002
MARGIN_DB = 0.02


def holds(row, value):
    """The row's judgement: inside min and max, and no lone max met by a negative value."""
    if "max" in row and "min" not in row and value < 0:
        return False
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def planted(row, target, bound):
    """Reference parameters whose hand figure for the row is the target."""
    bench, name = row["figure"].split(".")
    lever, low, high = LEVERS[row["name"]].get(bound) if isinstance(
        LEVERS[row["name"]], dict) else LEVERS[row["name"]]
    sign = math.copysign(1, low)

    def figure(magnitude):
        return hand(bench, **{lever: sign * magnitude})[name]

    low, high = sorted((abs(low), abs(high)))
    rising = figure(high) > figure(low)
    for _ in range(60):
        middle = math.sqrt(low * high)
        if (figure(middle) < target) == rising:
            low = middle
        else:
            high = middle
    return {lever: sign * math.sqrt(low * high)}


def test_every_row_of_these_benches_has_a_lever():
    assert set(ROWS) == set(LEVERS)
    assert {"current", "gate_shift", "tail_n_headroom", "tail_p_headroom"} <= set(ROWS)


def test_judgement_of_a_row():
    row = {"min": 39, "max": 41}
    assert holds(row, 39) and holds(row, 41)
    assert not holds(row, 38.99) and not holds(row, 41.01)
    assert not holds({"max": 1}, -0.5)
    assert holds({"min": 70}, 1e3)


LIMIT_CASES = [(name, bound) for name, row in ROWS.items() for bound in ("min", "max")
               if bound in row]


@pytest.mark.parametrize("side", ["past", "inside"])
@pytest.mark.parametrize("row_name, bound", LIMIT_CASES)
def test_figure_near_a_limit_is_judged_by_its_row(ngspice, tmp_path, row_name, bound, side):
    row = ROWS[row_name]
    bench, name = row["figure"].split(".")
    step = MARGIN_DB if name.endswith("_db") else MARGIN * abs(row[bound])
    outward = -1 if bound == "min" else 1
    target = row[bound] + (outward if side == "past" else -outward) * step
    changes = planted(row, target, bound)
    assert hand(bench, **changes)[name] == pytest.approx(target, rel=1e-6)

    value = measure(ngspice, bench, variant(**changes), tmp_path)[name]
    assert holds(row, value) == (side == "inside"), f"{row['figure']} = {value} ({changes})"


# ---- garbled output ----------------------------------------------------------

@pytest.mark.parametrize("bench", ["op", "noise", "lfp", "startup", "recovery", "electrode"])
def test_truncated_output_fails(nominal_logs, bench):
    log = nominal_logs[bench]
    last = FIGURES[bench][-1]
    cut = re.search(rf"^{last} = ", log, re.MULTILINE).start()
    with pytest.raises(BenchError, match=f"no value for {last}"):
        figures(log[:cut], FIGURES[bench])
    with pytest.raises(BenchError, match=f"cannot read {last}"):
        figures(log[:cut] + f"{last} = ", FIGURES[bench])


@pytest.mark.parametrize("bench, name", [("op", "idd_ua"), ("op", "gate_shift_mv"),
                                         ("noise", "irn_uvrms"), ("lfp", "gain5_db"),
                                         ("startup", "offset_mv"),
                                         ("recovery", "up200_offset_mv"),
                                         ("recovery", "diff_gain_db"),
                                         ("electrode", "irn_uvrms")])
def test_missing_figure_fails(nominal_logs, bench, name):
    log = re.sub(rf"^{name} = .*\n", "", nominal_logs[bench], flags=re.MULTILINE)
    assert log != nominal_logs[bench]
    with pytest.raises(BenchError, match=f"no value for {name}"):
        figures(log, FIGURES[bench])


@pytest.mark.parametrize("bench, name", [("lfp", "thd5_pct"), ("op", "gate_shift_mv"),
                                         ("recovery", "diff_offset_mv"),
                                         ("electrode", "zin_n_mohm")])
@pytest.mark.parametrize("text", ["5.06e-O1", "nan", "inf", "*"])
def test_unreadable_value_fails(nominal_logs, bench, name, text):
    garbled, count = re.subn(rf"^{name} = .*$", f"{name} = {text}", nominal_logs[bench],
                             flags=re.MULTILINE)
    assert count == 1
    with pytest.raises(BenchError, match=name):
        figures(garbled, FIGURES[bench])


@pytest.mark.parametrize("bench, name", [("op", "gate_shift_mv"), ("recovery", "down100_gain_db"),
                                         ("electrode", "gain_2meg_db")])
def test_figure_printed_twice_fails(nominal_logs, bench, name):
    line = re.search(rf"^{name} = .*$", nominal_logs[bench], re.MULTILINE)[0]
    with pytest.raises(BenchError, match=f"{name} is printed twice"):
        figures(nominal_logs[bench] + line + "\n", FIGURES[bench])


@pytest.mark.parametrize("bench", ["ac", "op", "recovery", "electrode"])
def test_missing_amplifier_cell_fails(ngspice, tmp_path, bench):
    with pytest.raises(BenchError):
        measure(ngspice, bench, "", tmp_path)


# ---- deck form ---------------------------------------------------------------

OPTIONS = {"cm": "gmin=1e-15 rshunt=1e17", "psrr": "gmin=1e-15 rshunt=1e17",
           "startup": "gmin=1e-15 method=gear", "lfp": "gmin=1e-15 reltol=1e-5",
           "recovery": "gmin=1e-15 trtol=0.5"}

# stages of each pseudo-resistor from its gate end; out_p and out_n are the
# instance's own outputs
CHAINS = [
    ("gn_p", "x_pr_ng.na1", "x_pr_ng.na2", "x_pr_ng.na3", "prm_p",
     "x_pr_no.na1", "x_pr_no.na2", "x_pr_no.na3", "out_n"),
    ("gn_n", "x_pr_ng.nb1", "x_pr_ng.nb2", "x_pr_ng.nb3", "prm_n",
     "x_pr_no.nb1", "x_pr_no.nb2", "x_pr_no.nb3", "out_p"),
    ("gp_p", "x_pr_p.na1", "vbp"),
    ("gp_n", "x_pr_p.nb1", "vbp"),
]
SWITCHED = ("spike", "lfp", "recovery")
OP_NODES = ("xdut.vgn", "xdut.x_ota.tail_n", "xdut.x_ota.tail_p")


@pytest.mark.parametrize("bench", FIGURES)
def test_deck_form(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    assert text.startswith(f"* {bench}: ")
    assert "{vdd}" in text
    assert re.search(r"^set num_threads=1$", text, re.MULTILINE)
    assert re.search(r"^X\w+\s+(\S+\s+){8}lna$", text, re.MULTILINE)
    options = re.findall(r"^\.option\b.*$", text, re.MULTILINE | re.IGNORECASE)
    assert options == [f".option {OPTIONS.get(bench, 'gmin=1e-15')}"]


def shorts(text, switched):
    """Pairs of nodes joined by a short and its 0.25 mV source.

    A short is a switch or an inductor, or in start-up a switch in series with an
    inductor, which a transient opens.
    """
    element = (r"^S\S*\s+(\S+)\s+(\S+)\s+aidctl\s+0\s+aidsw$" if switched
               else r"^L\S*\s+(\S+)\s+(\S+)\s+1e25$")
    sources = dict(re.findall(r"^V\S*\s+(\S+)\s+(\S+)\s+0\.25m$", text, re.MULTILINE))
    series = {} if switched else dict(
        (end, start) for start, end in
        re.findall(r"^S\S*\s+(\S+)\s+(\S+)\s+aidctl\s+0\s+aidsw$", text, re.MULTILINE))
    return [(series.get(start, start), sources.get(middle)) for start, middle in
            re.findall(element, text, re.MULTILINE)]


def expected_shorts(text):
    pairs = []
    for words in re.findall(r"^(X\w+(?:\s+\S+){8})\s+lna$", text, re.MULTILINE):
        name, _, _, outp, outn = words.split()[:5]
        outputs = {"out_p": outp, "out_n": outn}
        for chain in CHAINS:
            nodes = [outputs.get(node, f"{name.lower()}.{node}") for node in chain]
            pairs += zip(nodes, nodes[1:])
    return pairs


@pytest.mark.parametrize("bench", FIGURES)
def test_deck_shorts_every_stage(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    found = shorts(text, bench in SWITCHED)
    assert len(found) == len(set(found))
    assert sorted(found) == sorted(expected_shorts(text))
    if bench == "startup":
        # every switch feeds an inductor, so none shorts a stage alone
        ends = re.findall(r"^S\S*\s+\S+\s+(\S+)\s+aidctl", text, re.MULTILINE)
        starts = set(re.findall(r"^L\S*\s+(\S+)\s+\S+\s+1e25$", text, re.MULTILINE))
        assert ends and set(ends) <= starts
    else:
        assert not shorts(text, bench not in SWITCHED)


def subcircuits(text):
    """Ports and element lines of each subcircuit."""
    cells = {}
    for name, ports, body in re.findall(r"^\.subckt\s+(\w+)([^\n]*)\n(.*?)^\.ends",
                                        text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        lines = [line.split() for line in body.splitlines()
                 if line.strip() and not line.startswith("*")]
        cells[name.lower()] = (ports.split(), lines)
    return cells


def internal_nets(lines, ports):
    # nodes end after two words, four for a controlled source, and before the
    # subcircuit name of an instance
    ends = {"e": 5, "x": -1}
    nets = set()
    for words in lines:
        nets.update(words[1:ends.get(words[0][0].lower(), 3)])
    return nets - set(ports)


def resolves(cells, path):
    """True when the hierarchical name is an own net of a reference subcircuit."""
    cell, *instances, node = ["lna"] + path.split(".")[1:]
    for instance in instances:
        line = next((words for words in cells[cell][1] if words[0].lower() == instance), None)
        if line is None:
            return False
        cell = line[-1].lower()
    ports, lines = cells[cell]
    return node in internal_nets(lines, ports)


@pytest.mark.parametrize("bench", FIGURES)
def test_reference_carries_every_net_the_deck_names(bench):
    cells = subcircuits(REFERENCE.read_text())
    text = (BENCHES / f"{bench}.sp").read_text()
    instances = re.findall(r"^(X\w+)(?:\s+\S+){8}\s+lna$", text, re.MULTILINE)
    named = {node for pair in expected_shorts(text) for node in pair if "." in node}
    assert len(named) == 21 * len(instances)
    assert {node.split(".")[0] for node in named} == {name.lower() for name in instances}
    for path in sorted(named) + list(OP_NODES if bench == "op" else ()):
        assert re.search(rf"\b{re.escape(path)}\b", text), path
        assert resolves(cells, path), path


def test_net_resolution_rejects_a_missing_net():
    cells = subcircuits(REFERENCE.read_text())
    assert not resolves(cells, "xdut.x_pr_ng.na4")
    assert not resolves(cells, "xdut.x_pr_ng.a_end")
    assert not resolves(cells, "xdut.x_pr_nx.na1")
    assert not resolves(cells, "xdut.inp")
