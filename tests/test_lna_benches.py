# ----------------------------------------------------------------------------
# test_lna_benches.py        OTA benches on a behavioural reference OTA
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "blocks" / "lna" / "benches"
REFERENCE = ROOT / "tests" / "cases" / "lna_benches" / "lna_ota_reference.spice"

VDD = 1.2
TOLERANCE = 0.01
TIMEOUT_S = 60

FIGURES = {
    "ota_op": ("idd_ua", "vds_tail_n_mv", "vsd_tail_p_mv", "vcm1_mv", "vcm_mv",
               "vbp_mv"),
    "offset": ("vos_mv",),
    "ota_ac": ("gain_db", "ugf_hz", "fc_diff_hz", "pm_diff_deg", "fc_cm1_hz",
               "pm_cm1_deg", "fc_cm2_hz", "pm_cm2_deg"),
    "cm_range": ("dcm1_more_mv", "dcm1_less_mv", "tail_n_more_mv", "tail_n_less_mv",
                 "tail_p_more_mv", "tail_p_less_mv", "pin_less_mv", "t2_more_mv"),
    "swing": ("swing_mv", "cm_shift_mv", "cm_ripple_mv"),
}

# figures that are zero on the linear reference, held to an absolute bound in mV
ZERO_MV = 0.01
TAIL_STEP = 0.62e-6         # drawn from or added to the NMOS tail by cm_range
TAIL_RESISTANCE = 100e3     # behind each tail source of the reference
SWING_PEAK = 2.5e-3 / 2     # each input's peak in swing.sp

# ngspice goes on after many netlist faults, ignoring the line with a warning
PROBLEM = re.compile(r"\berror\b|\bwarning\b|fatal|singular|not a valid|ignored|"
                     r"unknown|not found|no such|cannot|interrupted|"
                     r"no simulations run|timestep too small", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(.*?)\s*$", re.IGNORECASE)
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class BenchError(Exception):
    pass


# ---- deck runs ---------------------------------------------------------------

def deck(bench, netlist, edits=()):
    """The committed deck with the netlist after its title line and {vdd} set."""
    text = (BENCHES / f"{bench}.sp").read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    title, rest = text.split("\n", 1)
    return f"{title}\n{netlist}\n{rest.replace('{vdd}', repr(VDD))}"


def simulate(ngspice, bench, netlist, folder, edits=()):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{bench}.sp"
    path.write_text(deck(bench, netlist, edits))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", path.name], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice took more than {TIMEOUT_S} s on {path}")
    log = result.stdout + result.stderr
    (folder / f"{bench}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {path}")
    problems = [line.strip() for line in log.splitlines() if PROBLEM.search(line)]
    if problems:
        raise BenchError(f"ngspice reported on {path}: {problems[0]}")
    return log


def figures(log, names):
    """Each named figure printed exactly once as a finite number."""
    values = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match is None or match[1].lower() not in names:
            continue
        name, text = match[1].lower(), match[2]
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"cannot read {name} from {line.strip()!r}")
        if not math.isfinite(value):
            raise BenchError(f"{name} is {text}")
        if name in values:
            raise BenchError(f"{name} is printed twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return values


def measure(ngspice, bench, netlist, folder, edits=()):
    return figures(simulate(ngspice, bench, netlist, folder, edits), FIGURES[bench])


# ---- reference OTA -----------------------------------------------------------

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


# ---- hand calculation --------------------------------------------------------
# Nominal reference, from the formulas below:
#
#   first-stage pole      1/(2 pi 10 Mohm 16 pF)                   994.7 Hz
#   open-loop gain        10 uS 10 Mohm 1 mS 100 kohm              1e4, 80.00 dB
#   open-loop output      100 kohm, 10 pF + 1 pF                   144.7 kHz
#   open-loop crossing    1e4, 994.7 Hz, 144.7 kHz                 1.195 MHz
#   gate capacitance      7.46 pF + 0.54 pF                        8.00 pF
#   feedback factor       74.6 fF / (74.6 fF + 8.00 pF)            0.009239
#   feedback load         74.6 fF in series with 8.00 pF, twice    2 x 73.91 fF
#   closed-loop output    100 kohm, 10 pF + 1 pF + 147.8 fF        142.8 kHz
#   differential loop     1e4 x 0.009239 = 92.39                   80.13 kHz, 61.41 deg
#   first common mode     10 uS 100 kohm 5 uS 10 Mohm = 50
#                         poles 79.58 kHz and 994.7 Hz             43.61 kHz, 62.59 deg
#   output common mode    10 uS 1 Mohm 100 uS 100 kohm = 100
#                         poles 530.5 Hz and 142.8 kHz             50.06 kHz, 71.28 deg
#   offset loop           5 uS 10 Mohm 1 mS 100 kohm = 5000        2 mV x 5000/5001
#
# The 1e11 ohm paths of the network are below 0.1 % of the capacitor
# admittances at every crossing and are left out.

UNIT = float(re.search(r"^\.param cunit = ([\d.]+)f$",
                       (BENCHES / "ota_ac.sp").read_text(), re.MULTILINE)[1]) * 1e-15
C_INPUT = 100 * UNIT
C_FEEDBACK = UNIT
C_LOAD = 1e-12
BIAS = 100e-9
F_GAIN = 1e-3


def pole(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


def crossing(gain, first, second):
    """Frequency where gain / |(1 + jf/first)(1 + jf/second)| is one."""
    # (1 + x/first^2)(1 + x/second^2) = gain^2 with x = f^2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


def loop(gain, first, second):
    """Crossing and phase margin of gain / ((1 + s/first)(1 + s/second))."""
    frequency = crossing(abs(gain), first, second)
    lag = math.degrees(math.atan(frequency / first) + math.atan(frequency / second))
    return frequency, (180 - lag if gain > 0 else -lag)


def hand(p):
    gate = C_INPUT + p["c_gate"]
    beta = C_FEEDBACK / (C_FEEDBACK + gate)
    series = C_FEEDBACK * gate / (C_FEEDBACK + gate)

    first = pole(p["r_first"], p["c_first"])
    out_open = pole(p["r_out"], p["c_out"] + C_LOAD)
    out_closed = pole(p["r_out"], p["c_out"] + C_LOAD + 2 * series)
    sense = pole(p["r_sense"], p["c_sense"])
    load = pole(p["r_load"], p["c_load"])

    second = p["gm_second"] * p["r_out"]
    gain = (p["gm_n"] + p["gm_p"]) * p["r_first"] * second
    offset_loop = p["gm_n"] * p["r_first"] * second
    first_cm = p["gm_sense"] * p["r_sense"] * p["gm_return"] * p["r_first"]
    output_cm = p["gm_out_cm"] * p["r_load"] * p["gm_load"] * p["r_out"]

    at_gain = abs(gain) / math.hypot(1, F_GAIN / first) / math.hypot(1, F_GAIN / out_open)
    fc_diff, pm_diff = loop(gain * beta, first, out_closed)
    fc_cm1, pm_cm1 = loop(first_cm, sense, first)
    fc_cm2, pm_cm2 = loop(output_cm, load, out_closed)

    return {
        "idd_ua":        (p["supply"] + BIAS) * 1e6,
        "vds_tail_n_mv": p["v_tail_n"] * 1e3,
        "vsd_tail_p_mv": p["vsd_tail_p"] * 1e3,
        "vcm1_mv":       p["v_first"] * 1e3,
        "vcm_mv":        p["v_out"] * 1e3,
        "vbp_mv":        p["v_bias_p"] * 1e3,
        "vos_mv":        p["offset"] * offset_loop / (1 + offset_loop) * 1e3,
        "gain_db":       20 * math.log10(at_gain),
        "ugf_hz":        crossing(abs(gain), first, out_open),
        "fc_diff_hz":    fc_diff,
        "pm_diff_deg":   pm_diff,
        "fc_cm1_hz":     fc_cm1,
        "pm_cm1_deg":    pm_cm1,
        "fc_cm2_hz":     fc_cm2,
        "pm_cm2_deg":    pm_cm2,
        # the reference's tails sit behind 100 kOhm and its first stage ignores them
        "dcm1_more_mv":   0.0,
        "dcm1_less_mv":   0.0,
        "tail_n_more_mv": (p["v_tail_n"] - TAIL_STEP * TAIL_RESISTANCE) * 1e3,
        "tail_n_less_mv": (p["v_tail_n"] + TAIL_STEP * TAIL_RESISTANCE) * 1e3,
        "tail_p_more_mv": p["vsd_tail_p"] * 1e3,
        "tail_p_less_mv": p["vsd_tail_p"] * 1e3,
        "pin_less_mv":    (VDD - p["vsd_tail_p"] - p["v_first"]) * 1e3,
        "t2_more_mv":     p["v_tail2"] * 1e3,
        # inverting capacitive gain of 100 with the loop gain of the reference at 10 Hz
        "swing_mv":      SWING_PEAK * C_INPUT / C_FEEDBACK * closed_at(gain * beta, first,
                                                                       out_closed, 10) * 1e3,
        "cm_shift_mv":   0.0,
        "cm_ripple_mv":  0.0,
    }


def closed_at(loop_gain, first, second, frequency):
    """|T / (1 + T)| at one frequency for T = loop_gain / ((1 + s/first)(1 + s/second))."""
    t = loop_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return abs(t / (1 + t))


def close(value, expected):
    if expected == 0:
        return abs(value) <= ZERO_MV
    return abs(value - expected) <= TOLERANCE * abs(expected)


def test_hand_figures_of_the_nominal_reference():
    figures = hand(NOMINAL)
    quoted = {"gain_db": 80.00, "ugf_hz": 1.195e6, "fc_diff_hz": 80.13e3,
              "pm_diff_deg": 61.41, "fc_cm1_hz": 43.61e3, "pm_cm1_deg": 62.59,
              "fc_cm2_hz": 50.06e3, "pm_cm2_deg": 71.28, "vos_mv": 1.9996}
    for name, value in quoted.items():
        assert figures[name] == pytest.approx(value, rel=1e-3), name


def test_crossing_is_where_the_loop_gain_is_one():
    for gain, first, second in ((92.39, 994.7, 142.8e3), (50, 79.58e3, 994.7),
                                (1e4, 994.7, 144.7e3)):
        frequency = crossing(gain, first, second)
        response = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
        assert abs(response) == pytest.approx(1, rel=1e-9)


def test_margin_of_a_positive_feedback_loop_is_negative():
    frequency, margin = loop(-100, 530.5, 142.8e3)
    assert frequency == loop(100, 530.5, 142.8e3)[0]
    assert margin == pytest.approx(loop(100, 530.5, 142.8e3)[1] - 180)
    assert margin < 0


# ---- planted values ----------------------------------------------------------

@pytest.fixture(scope="module")
def nominal(ngspice, tmp_path_factory):
    netlist = REFERENCE.read_text()
    return {bench: measure(ngspice, bench, netlist, tmp_path_factory.mktemp(bench))
            for bench in FIGURES}


@pytest.mark.parametrize("bench, name", [(bench, name) for bench, names in FIGURES.items()
                                          for name in names])
def test_bench_prints_the_planted_value(nominal, bench, name):
    value, expected = nominal[bench][name], hand(NOMINAL)[name]
    assert close(value, expected), f"{bench}.{name} = {value}, hand value {expected}"


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_offset_sign_is_read(ngspice, tmp_path, offset):
    value = measure(ngspice, "offset", variant(offset=offset), tmp_path)["vos_mv"]
    assert close(value, 1e3 * offset)
    assert math.copysign(1, value) == math.copysign(1, offset)


# ---- faults of the reference -------------------------------------------------

FAULTS = {
    "offset_swapped":      ("offset", {"offset": -2e-3}, ("vos_mv",)),
    "supply_doubled":      ("ota_op", {"supply": 10e-6}, ("idd_ua",)),
    "tail_n_doubled":      ("ota_op", {"v_tail_n": 0.31}, ("vds_tail_n_mv",)),
    "second_gain_doubled": ("ota_ac", {"gm_second": 2e-3},
                            ("gain_db", "ugf_hz", "fc_diff_hz", "pm_diff_deg")),
    "sense_gain_doubled":  ("ota_ac", {"gm_sense": 20e-6}, ("fc_cm1_hz", "pm_cm1_deg")),
    "first_pole_halved":   ("ota_ac", {"c_first": 32e-12},
                            ("ugf_hz", "fc_diff_hz", "pm_diff_deg")),
    "output_cap_doubled":  ("ota_ac", {"c_out": 20e-12},
                            ("ugf_hz", "pm_diff_deg", "pm_cm2_deg")),
    "sense_pole_halved":   ("ota_ac", {"c_sense": 40e-12}, ("pm_cm1_deg",)),
    "load_pole_halved":    ("ota_ac", {"c_load": 600e-12}, ("fc_cm2_hz", "pm_cm2_deg")),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_fault_moves_the_figure_to_its_own_hand_value(ngspice, tmp_path, fault):
    bench, changes, names = FAULTS[fault]
    values = measure(ngspice, bench, variant(**changes), tmp_path)
    faulty = hand(dict(NOMINAL, **changes))
    for name in names:
        assert close(values[name], faulty[name]), f"{name} = {values[name]}"
        assert not close(values[name], hand(NOMINAL)[name]), f"{name} = {values[name]}"


# every loop turned to positive feedback by the sign of one transconductance
POSITIVE_FEEDBACK = {
    "differential":       ({"gm_second": -1e-3}, "pm_diff_deg"),
    "first_common_mode":  ({"gm_return": -5e-6}, "pm_cm1_deg"),
    "output_common_mode": ({"gm_load": -100e-6}, "pm_cm2_deg"),
}


@pytest.mark.parametrize("loop_name", POSITIVE_FEEDBACK)
def test_positive_feedback_loop_has_no_passing_margin(ngspice, tmp_path, loop_name):
    changes, name = POSITIVE_FEEDBACK[loop_name]
    value = measure(ngspice, "ota_ac", variant(**changes), tmp_path)[name]
    assert value < 60, f"{name} = {value}"
    assert close(value, hand(dict(NOMINAL, **changes))[name]), f"{name} = {value}"


# ---- faults of the decks -----------------------------------------------------

DECK_FAULTS = {
    "offset_sign":     ("offset", ("(v(outp) - v(outn))", "(v(outn) - v(outp))"),
                        "vos_mv"),
    "supply_sign":     ("ota_op", ("-i(vdd)*1e6", "i(vdd)*1e6"),
                        "idd_ua"),
    "open_loop_node":  ("ota_ac", ("let a = v(op) - v(on)", "let a = v(op) - v(outn)"),
                        "gain_db"),
    "voltage_ratio":   ("ota_ac", ("let tv = -(v(outp)", "let tv = (v(outp)"),
                        "pm_diff_deg"),
    "injection_sum":   ("ota_ac", ("(ac2.tv + ti + 2)", "(ac2.tv + ti + 1)"),
                        "pm_diff_deg"),
    "one_output_held": ("ota_ac", ("alter @Rk3[resistance]=1m", "alter @Rk3[resistance]=1e15"),
                        "fc_cm2_hz"),
    "step_doubled":    ("cm_range", ("Idp   xp.tail_n 0 dc 0.62u", "Idp   xp.tail_n 0 dc 1.24u"),
                        "tail_n_more_mv"),
    "step_sense":      ("cm_range", ("Idm   0 xm.tail_n dc 0.62u", "Idm   xm.tail_n 0 dc 0.62u"),
                        "tail_n_less_mv"),
    "tone_doubled":    ("swing", (".param amp   = 2.5m", ".param amp   = 5m"), "swing_mv"),
    "swing_from_one":  ("swing", ("let swing_mv = vd_pp/4*1e3", "let swing_mv = vd_pp/2*1e3"),
                        "swing_mv"),
}


@pytest.mark.parametrize("fault", DECK_FAULTS)
def test_deck_fault_misses_the_hand_value(ngspice, tmp_path, fault):
    bench, edit, name = DECK_FAULTS[fault]
    value = measure(ngspice, bench, REFERENCE.read_text(), tmp_path, edits=[edit])[name]
    assert not close(value, hand(NOMINAL)[name]), f"{name} = {value}"


# these leave the loop gain without a 0 dB crossing, so its measure fails
VOIDING_DECK_FAULTS = {
    "current_ratio":   ("let ti = ia/(1 - ia)", "let ti = ia/(1 + ia)"),
    "impedance_ratio": ("let t = v(xdut.s_d)/ac4.zcl - 1", "let t = ac4.zcl/v(xdut.s_d) - 1"),
}


@pytest.mark.parametrize("fault", VOIDING_DECK_FAULTS)
def test_deck_fault_voids_the_run(ngspice, tmp_path, fault):
    edit = VOIDING_DECK_FAULTS[fault]
    with pytest.raises(BenchError, match="measure"):
        measure(ngspice, "ota_ac", REFERENCE.read_text(), tmp_path, edits=[edit])


# ---- garbled runs and output -------------------------------------------------

def test_netlist_line_that_ngspice_ignores_fails(ngspice, tmp_path):
    netlist = REFERENCE.read_text().replace("rsd      s_d     sd_ref   {r_sense}",
                                            "rsd      s_d     sd_ref")
    with pytest.raises(BenchError, match="not a valid resistor"):
        simulate(ngspice, "offset", netlist, tmp_path)
    assert "vos_mv = " in (tmp_path / "offset.log").read_text()


def test_netlist_syntax_error_fails(ngspice, tmp_path):
    netlist = REFERENCE.read_text().replace("outp    vss      o1n     o1p   {gm_second/2}",
                                            "outp    vss      o1n   {gm_second/2}")
    with pytest.raises(BenchError):
        measure(ngspice, "ota_op", netlist, tmp_path)


def test_missing_reference_cell_fails(ngspice, tmp_path):
    with pytest.raises(BenchError):
        measure(ngspice, "offset", "", tmp_path)


def test_loop_without_crossing_fails(ngspice, tmp_path):
    with pytest.raises(BenchError, match="measure"):
        simulate(ngspice, "ota_ac", variant(gm_load=1e-7), tmp_path)
    log = (tmp_path / "ota_ac.log").read_text()
    with pytest.raises(BenchError, match="no value for fc_cm2_hz, pm_cm2_deg"):
        figures(log, FIGURES["ota_ac"])


@pytest.fixture(scope="module")
def nominal_log(ngspice, tmp_path_factory):
    return simulate(ngspice, "ota_ac", REFERENCE.read_text(),
                    tmp_path_factory.mktemp("ota_ac_log"))


def test_parser_reads_every_figure(nominal_log):
    values = figures(nominal_log, FIGURES["ota_ac"])
    assert set(values) == set(FIGURES["ota_ac"])
    assert all(value != 0 for value in values.values())


def test_truncated_output_fails(nominal_log):
    cut = nominal_log.index("pm_cm2_deg")
    with pytest.raises(BenchError, match="no value for pm_cm2_deg"):
        figures(nominal_log[:cut], FIGURES["ota_ac"])
    with pytest.raises(BenchError, match="cannot read pm_cm2_deg"):
        figures(nominal_log[:cut] + "pm_cm2_deg = ", FIGURES["ota_ac"])


@pytest.mark.parametrize("text", ["7.128e+O1", "7.128e+01 deg", "nan", "-inf", "", "*"])
def test_unreadable_value_fails(nominal_log, text):
    garbled = re.sub(r"^pm_cm2_deg = .*$", f"pm_cm2_deg = {text}", nominal_log,
                     flags=re.MULTILINE)
    assert garbled != nominal_log
    with pytest.raises(BenchError, match="pm_cm2_deg"):
        figures(garbled, FIGURES["ota_ac"])


def test_figure_printed_twice_fails(nominal_log):
    with pytest.raises(BenchError, match="gain_db is printed twice"):
        figures(nominal_log + "gain_db = 1.0\n", FIGURES["ota_ac"])
