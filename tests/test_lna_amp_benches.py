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

FIGURES = {
    "op":      ("idd_ua", "vds_tail_n_mv", "vsd_tail_p_mv", "vcm_mv", "vgn_mv",
                "gate_shift_mv"),
    "ac":      ("gain_db", "fhp_hz", "flp_khz"),
    "noise":   ("irn_uvrms", "nef", "pef"),
    "spike":   ("gain50_db", "gain500_db"),
    "lfp":     ("gain05_db", "gain5_db", "thd5_pct"),
    "cm":      ("cmrr50_db", "cmrr60_db"),
    "psrr":    ("psrr50_db",),
    "startup": ("gain_db", "gain_error_db"),
}

SIGNAL_BENCHES = [bench for bench in FIGURES if bench != "op"]

# 1 % of a gain is 0.086 dB, whatever the gain
TOLERANCE = 0.01
TOLERANCE_DB = 20 * math.log10(1 + TOLERANCE)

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


def spice_number(text):
    scale = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    match = re.fullmatch(r"([-+.\deE]+?)(meg|k|m|u|n|p)?", text.lower())
    return float(match[1]) * scale.get(match[2], 1)


SPIKE_PWL = [spice_number(word) for word in
             deck_value("spike", r"^Vsp\s+sp\s+0\s+pwl\(([^)]*)\)").split()]
SPIKE_PP = {"gain50_db": spice_number(deck_value("spike", r"^\.param pp_small = (\S+)$")),
            "gain500_db": spice_number(deck_value("spike", r"^\.param pp_large = (\S+)$"))}
LFP_AMPLITUDE = {"gain05_db": spice_number(deck_value("lfp", r"^\.param amp_small = (\S+)$")),
                 "gain5_db": spice_number(deck_value("lfp", r"^\.param amp_large = (\S+)$"))}


# ---- hand calculation --------------------------------------------------------
# Nominal reference (gain A 100, poles fh 0.5 Hz and fl 10 kHz, cubic k3 -0.32/V^2,
# 100 kOhm of input noise, 5.7 uA, 300.15 K), from the formulas below:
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
#   startup             ac gain times 1 + 3/4 k3 D^2 + 3 k3 o^2, with the
#                       supply step through the high-pass as offset
#                       o = A 1e-4 vdd exp(-307.45 ms / 0.318 s)       39.9514 dB, -0.0053 dB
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


def startup(p):
    # 1 mVpp at 1 kHz, Hann window centred at 307.5 ms, ramp of 100 us,
    # reset asserted for 300 ms in all (half of each edge included)
    centre, held = 307.5e-3, 300.0e-3
    level = 0.5e-3 * abs(response(1e3, p))
    offset = p["gain"] * p["supply_gain"] * VDD * math.exp(
        -(centre - 50e-6) * 2 * math.pi * p["f_hp"])
    ready = 1 - math.exp(-held / p["tau_reset"] - centre / p["tau_idle"])
    factor = ready * (1 + 0.75 * p["cubic"] * level ** 2 + 3 * p["cubic"] * offset ** 2)
    error = 20 * math.log10(factor)
    return 20 * math.log10(abs(response(1e3, p))) + error, error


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
    gain, error = startup(p)
    return {"gain_db": gain, "gain_error_db": error}


HAND = {"op": hand_op, "ac": hand_ac, "noise": hand_noise, "spike": hand_spike,
        "lfp": hand_lfp, "cm": hand_cm, "psrr": hand_psrr, "startup": hand_startup}


def hand(bench, p=NOMINAL, **changes):
    return HAND[bench](dict(p, **changes))


def close(name, value, expected):
    if name.endswith("_db"):
        return abs(value - expected) <= TOLERANCE_DB
    return abs(value - expected) <= TOLERANCE * abs(expected)


def test_hand_figures_of_the_nominal_reference():
    quoted = {("ac", "gain_db"): 39.9568, ("ac", "fhp_hz"): 0.49995,
              ("ac", "flp_khz"): 10.001, ("noise", "irn_uvrms"): 4.0712,
              ("noise", "nef"): 4.6929, ("noise", "pef"): 26.428,
              ("lfp", "gain05_db"): 39.9879, ("lfp", "gain5_db"): 39.8582,
              ("spike", "gain50_db"): 40.0023, ("spike", "gain500_db"): 40.0006,
              ("lfp", "thd5_pct"): 0.5063, ("cm", "cmrr50_db"): 66.031,
              ("cm", "cmrr60_db"): 64.453, ("psrr", "psrr50_db"): 80.000,
              ("startup", "gain_db"): 39.9514, ("startup", "gain_error_db"): -0.0053,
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


# ---- planted values ----------------------------------------------------------

@pytest.fixture(scope="module")
def nominal(ngspice, tmp_path_factory):
    netlist = REFERENCE.read_text()
    return {bench: measure(ngspice, bench, netlist, tmp_path_factory.mktemp(bench))
            for bench in FIGURES}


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
                                           "startup": ("gain_db",)}),
    "poles_exchanged":    ({"f_hp": 10e3, "f_lp": 0.5}, {"ac": ("gain_db",),
                                                         "lfp": ("gain05_db",)}),
    "high_pass_doubled":  ({"f_hp": 1.0}, {"ac": ("fhp_hz",)}),
    "low_pass_halved":    ({"f_lp": 5e3}, {"ac": ("flp_khz",)}),
    "noise_doubled":      ({"r_noise": 400e3}, {"noise": ("irn_uvrms", "nef", "pef")}),
    "current_doubled":    ({"supply": 11.3e-6}, {"noise": ("nef", "pef"), "op": ("idd_ua",)}),
    "cubic_doubled":      ({"cubic": -0.64}, {"lfp": ("gain5_db", "thd5_pct")}),
    "cubic_sign":         ({"cubic": 0.32}, {"lfp": ("gain5_db",)}),
    "cm_gain_doubled":    ({"cm_gain": 0.02}, {"cm": ("cmrr50_db", "cmrr60_db")}),
    "cm_corner_halved":   ({"f_cm": 500}, {"cm": ("cmrr50_db", "cmrr60_db")}),
    "supply_doubled":     ({"supply_gain": 2e-4}, {"psrr": ("psrr50_db",)}),
    "reset_slow":         ({"tau_reset": SLOW_RESET}, {"startup": ("gain_db",
                                                               "gain_error_db")}),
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
             "startup": "gain_db"}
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
}


@pytest.mark.parametrize("fault", DECK_FAULTS)
def test_deck_fault_misses_the_hand_value(ngspice, tmp_path, fault):
    bench, edit, name = DECK_FAULTS[fault]
    value = measure(ngspice, bench, REFERENCE.read_text(), tmp_path, edits=[edit])[name]
    assert not close(name, value, hand(bench)[name]), f"{name} = {value}"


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
}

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

@pytest.fixture(scope="module")
def nominal_logs(ngspice, tmp_path_factory):
    netlist = REFERENCE.read_text()
    return {bench: run(ngspice, bench, netlist, tmp_path_factory.mktemp(f"{bench}_log"))
            for bench in ("op", "noise", "lfp")}


@pytest.mark.parametrize("bench", ["op", "noise", "lfp"])
def test_truncated_output_fails(nominal_logs, bench):
    log = nominal_logs[bench]
    last = FIGURES[bench][-1]
    cut = re.search(rf"^{last} = ", log, re.MULTILINE).start()
    with pytest.raises(BenchError, match=f"no value for {last}"):
        figures(log[:cut], FIGURES[bench])
    with pytest.raises(BenchError, match=f"cannot read {last}"):
        figures(log[:cut] + f"{last} = ", FIGURES[bench])


@pytest.mark.parametrize("bench, name", [("op", "idd_ua"), ("op", "gate_shift_mv"),
                                         ("noise", "irn_uvrms"), ("lfp", "gain5_db")])
def test_missing_figure_fails(nominal_logs, bench, name):
    log = re.sub(rf"^{name} = .*\n", "", nominal_logs[bench], flags=re.MULTILINE)
    assert log != nominal_logs[bench]
    with pytest.raises(BenchError, match=f"no value for {name}"):
        figures(log, FIGURES[bench])


@pytest.mark.parametrize("bench, name", [("lfp", "thd5_pct"), ("op", "gate_shift_mv")])
@pytest.mark.parametrize("text", ["5.06e-O1", "nan", "inf", "*"])
def test_unreadable_value_fails(nominal_logs, bench, name, text):
    garbled, count = re.subn(rf"^{name} = .*$", f"{name} = {text}", nominal_logs[bench],
                             flags=re.MULTILINE)
    assert count == 1
    with pytest.raises(BenchError, match=name):
        figures(garbled, FIGURES[bench])


def test_figure_printed_twice_fails(nominal_logs):
    line = re.search(r"^gate_shift_mv = .*$", nominal_logs["op"], re.MULTILINE)[0]
    with pytest.raises(BenchError, match="gate_shift_mv is printed twice"):
        figures(nominal_logs["op"] + line + "\n", FIGURES["op"])


@pytest.mark.parametrize("bench", ["ac", "op"])
def test_missing_amplifier_cell_fails(ngspice, tmp_path, bench):
    with pytest.raises(BenchError):
        measure(ngspice, bench, "", tmp_path)


# ---- deck form ---------------------------------------------------------------

OPTIONS = {"cm": "gmin=1e-15 rshunt=1e17", "psrr": "gmin=1e-15 rshunt=1e17",
           "startup": "gmin=1e-15 method=gear", "lfp": "gmin=1e-15 reltol=1e-5"}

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
SWITCHED = ("spike", "lfp")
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


def test_reference_carries_every_net_the_decks_name():
    cells = subcircuits(REFERENCE.read_text())
    text = (BENCHES / "op.sp").read_text()
    named = {node for pair in expected_shorts(text) for node in pair if "." in node}
    assert len(named) == 21
    for path in sorted(named) + list(OP_NODES):
        assert re.search(rf"\b{re.escape(path)}\b", text), path
        assert resolves(cells, path), path


def test_net_resolution_rejects_a_missing_net():
    cells = subcircuits(REFERENCE.read_text())
    assert not resolves(cells, "xdut.x_pr_ng.na4")
    assert not resolves(cells, "xdut.x_pr_ng.a_end")
    assert not resolves(cells, "xdut.x_pr_nx.na1")
    assert not resolves(cells, "xdut.inp")
