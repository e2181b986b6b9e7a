# ----------------------------------------------------------------------------
# test_sizing.py             amplifier sizing against hand values
# ----------------------------------------------------------------------------

import math
import re
import sys

import pytest

from conftest import ROOT, kit_with
from licmatch.record import load

sys.path.insert(0, str(ROOT / "blocks" / "lna"))

import sizing  # noqa: E402
import tables  # noqa: E402

TT, SS, FF = sizing.CORNERS
PSEUDO = {"tt": 20e12, "ss_hot_low": 5e12, "ff_cold_high": 8e12, "ff_hot": 4e12}
GATE = {"tt": 1e-16, "ss_hot_low": 1e-16, "ff_cold_high": 1e-16}
KT4 = 4 * sizing.BOLTZMANN


def design(paths="two paths"):
    n = sizing.Device("input_n", "sg13_hv_nmos", 80, 5, 2e-6)
    p = sizing.Device("input_p", "sg13_hv_pmos", 200, 2, 2e-6)
    driver, load = sizing.second_stage()
    chosen = sizing.Design(n, p, driver, load, paths, miller_units=100)
    chosen.pseudo, chosen.pseudo_gate_current = dict(PSEUDO), dict(GATE)
    return chosen


def pseudo_table(path, rows):
    path.write_text("variant,length_um,corner,r_ohm,ig_a\n" + "".join(rows))
    return path


# ---- hand values -------------------------------------------------------------------

def test_mim_unit_from_the_kit_by_hand():
    # 49 um2 at 1.5 fF/um2 and 28 um of edge at 40 aF/um
    assert sizing.mim_unit("cap_typ") == pytest.approx(49 * 1.5e-15 + 28 * 40e-18, rel=1e-9)
    assert sizing.mim_unit("cap_wcs") == pytest.approx(49 * 1.65e-15 + 28 * 40e-18, rel=1e-9)


@pytest.mark.usefixtures("ngspice")
def test_transconductance_against_a_second_simulation(tmp_path):
    # the input NMOS alone in ngspice at its current, against the table's gm
    device = design().input_n
    point = device.point(TT)
    deck = (tables.header("sg13_hv_nmos", "tt", "* gm check")
            + f"Vd d 0 0.3\nVg g 0 {point['vgs']:.6f}\n"
            + f"XM1 d g 0 0 sg13_hv_nmos w={device.w}u l={device.l}u ng=1 m=1\n"
            + ".control\nop\nshow all\n.endc\n.end\n")
    log = tables.run_ngspice(deck, tmp_path, "gm")
    gm = float(re.search(r"^\s*gm\s+(\S+)", log, re.M).group(1))
    ids = float(re.search(r"^\s*ids\s+(\S+)", log, re.M).group(1))
    assert ids == pytest.approx(device.current, rel=0.05)
    assert point["gm_id"] * device.current == pytest.approx(gm, rel=0.05)


def test_white_noise_density_by_hand():
    # 4kT gamma / gm of each device, weighted by its share of the transconductance
    chosen = design()
    figures = sizing.analyse(chosen, TT)
    n, p = chosen.input_n.point(TT), chosen.input_p.point(TT)
    kt4 = KT4 * TT.temperature
    psd_n = kt4 * n["gamma"] / figures.gm_n
    psd_p = kt4 * p["gamma"] / figures.gm_p
    effective = figures.gm_n * figures.attenuation_n + figures.gm_p * figures.attenuation_p
    half = (psd_n * figures.gm_n ** 2 + psd_p * figures.gm_p ** 2) / effective ** 2
    assert figures.noise_white == pytest.approx(math.sqrt(2 * half), rel=0.02)
    assert 5e-9 < figures.noise_white < 50e-9


def test_flicker_integral_by_hand():
    # a 1/f spectrum of 1e-12 V2/Hz at 1 Hz over 1 Hz to 10 kHz is 1e-12 ln(1e4)
    assert sizing.flicker_integral(1e-12, 1e-13, (1, 1e4)) == pytest.approx(
        1e-12 * math.log(1e4), rel=1e-9)
    # exponent 2: the integral of 1/f2 from 1 Hz to 10 kHz is 1 - 1e-4
    assert sizing.flicker_integral(1e-12, 1e-14, (1, 1e4)) == pytest.approx(
        1e-12 * (1 - 1e-4), rel=1e-9)


def test_high_and_low_pass_corners_by_hand():
    chosen = design()
    figures = sizing.analyse(chosen, TT)
    unit = sizing.mim_unit("cap_typ")
    assert figures.high_pass == pytest.approx(1 / (2 * math.pi * PSEUDO["tt"] * unit), rel=1e-6)

    n, p = chosen.input_n.point(TT), chosen.input_p.point(TT)
    gate_n = n["cgg_per_w"] * chosen.input_n.w
    gate_p = p["cgg_per_w"] * chosen.input_p.w
    beta_n = unit / (101 * unit + gate_n)
    beta_p = unit / (101 * unit + gate_p)
    gm_n, gm_p = n["gm_id"] * 2e-6, p["gm_id"] * 2e-6
    hand = (gm_n * beta_n + gm_p * beta_p) / (2 * math.pi * 100 * unit)
    assert figures.low_pass == pytest.approx(hand, rel=1e-6)
    assert 1 / figures.beta_n == pytest.approx(101 + gate_n / unit, rel=1e-6)


def test_pseudo_resistance_and_gate_shift_by_hand():
    figures = sizing.analyse(design(), SS)
    assert figures.pseudo == PSEUDO["ss_hot_low"]
    # thick-oxide inputs draw no gate current, so the shift is the element's own current
    assert figures.gate_shift == pytest.approx(GATE["ss_hot_low"] * PSEUDO["ss_hot_low"], rel=1e-9)


def test_offset_from_the_kit_coefficients_by_hand():
    figures = sizing.analyse(design(), TT)
    threshold_n, _ = sizing.pelgrom("sg13_hv_nmos")
    threshold_p, _ = sizing.pelgrom("sg13_hv_pmos")
    assert (threshold_n, threshold_p) == (0.007, 0.0045)
    # threshold terms alone, 7 mV um and 4.5 mV um over sqrt(400 um2), for a pair
    sigma_n = math.sqrt(2) * 0.007 / 20
    sigma_p = math.sqrt(2) * 0.0045 / 20
    low = 3 * math.hypot(sigma_n * figures.gm_n, sigma_p * figures.gm_p) / (
        figures.gm_n + figures.gm_p)
    assert low <= figures.offset_3sigma <= 1.1 * low


def test_current_is_the_sum_of_the_budgets():
    assert sizing.analyse(design(), TT).current == pytest.approx(5.7e-6)


# ---- budgets and their limits ------------------------------------------------------

@pytest.mark.parametrize("budget", [b for b in sizing.BUDGETS if b.low or b.high],
                         ids=lambda b: b.name)
def test_a_value_just_past_each_limit_is_flagged(budget):
    if budget.high is not None:
        assert budget.holds(budget.high * 0.999)
        assert not budget.holds(budget.high * 1.001)
    if budget.low is not None:
        assert budget.holds(budget.low * 1.001)
        assert not budget.holds(budget.low * 0.999)


def test_a_small_input_device_misses_the_noise_budget():
    chosen = design()
    chosen.input_n = sizing.Device("input_n", "sg13_hv_nmos", 8, 5, 2e-6)
    chosen.input_p = sizing.Device("input_p", "sg13_hv_pmos", 20, 2, 2e-6)
    _, misses = sizing.evaluate(chosen)
    assert ("input-referred noise", "ss_hot_low") in [(m[0], m[1]) for m in misses]


def test_a_weak_pseudo_resistor_misses_at_ss_hot_low():
    chosen = design()
    chosen.pseudo["ss_hot_low"] = 1.9e12
    _, misses = sizing.evaluate(chosen)
    assert ("pseudo-resistance", "ss_hot_low") in [(m[0], m[1]) for m in misses]


# ---- inputs that must fail ---------------------------------------------------------

def test_missing_pseudo_table_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="missing table"):
        sizing.pseudo_element("replica", 10, tmp_path / "none.csv")


def test_garbled_pseudo_table_fails(tmp_path):
    path = tmp_path / "pseudo.csv"
    path.write_text("variant,length,corner\nreplica,10,tt\n")
    with pytest.raises(sizing.SizingError, match="header"):
        sizing.pseudo_element("replica", 10, path)
    pseudo_table(path, ["replica,10,tt,lots,0\n"])
    with pytest.raises(sizing.SizingError, match="not numeric"):
        sizing.pseudo_element("replica", 10, path)


def test_pseudo_table_without_a_corner_fails(tmp_path):
    path = pseudo_table(tmp_path / "pseudo.csv", ["replica,10,tt,2e13,0\n",
                                                  "replica,10,ss_hot_low,5e12,0\n"])
    with pytest.raises(sizing.SizingError, match="ff_cold_high"):
        sizing.pseudo_element("replica", 10, path)


def test_missing_device_table_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.load("sg13_hv_nmos", "tt", tmp_path)


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="cornerCAP.lib"):
        sizing.mim_density("cap_typ", root=tmp_path / "nokit")


def test_command_fails_on_a_missing_table(tmp_path, capsys):
    status = sizing.main(["--pseudo-table", str(tmp_path / "none.csv")])
    assert status == 2
    assert "missing table" in capsys.readouterr().err


# ---- the chosen design ---------------------------------------------------------------

@pytest.fixture(scope="module")
def chosen():
    pseudo = sizing.pseudo_element("replica_hv", sizing.PSEUDO_LENGTH)
    bias, _ = sizing.pseudo_element(sizing.BIAS_ELEMENT, sizing.PSEUDO_LENGTH)
    (best, figures, misses, _), _ = sizing.choose((*pseudo, bias))
    return best, figures, misses


def test_the_chosen_design_holds_every_budget(chosen):
    _, _, misses = chosen
    assert misses == []


def test_committed_records_and_parameters_are_current(chosen):
    # the records and parameters are generated by the sizing and committed with it
    best, figures, _ = chosen
    for name, text in sizing.records(best).items():
        assert (sizing.RECORDS / f"{name}.toml").read_text() == text, name
    assert sorted(p.stem for p in sizing.RECORDS.glob("*.toml")) == sorted(sizing.records(best))
    assert sizing.PARAMETERS.read_text() == sizing.parameters(best, figures)


def test_plain_thin_oxide_elements_miss_at_the_crossing():
    # the second review's case: a plain stack holds the extreme corners less well than
    # it fails at ff 85 C, which the sizing must refuse
    chosen_design = design()
    chosen_design.pseudo, chosen_design.pseudo_gate_current = sizing.pseudo_element("plain_lv", 10)
    _, misses = sizing.evaluate(chosen_design)
    assert ("high-pass corner at ff 85 C", "ff_hot") in [(m[0], m[1]) for m in misses]


# ---- input pairs within the kit maxima ---------------------------------------------------

INPUTS = (("lna_in_n", "input_n"), ("lna_in_p", "input_p"))


def written(chosen_design, tech, folder):
    """Every record written for a design, loaded with the kit data given."""
    loaded = {}
    for name, text in sizing.records(chosen_design, tech).items():
        path = folder / f"{name}.toml"
        path.write_text(text)
        loaded[name] = load(path, tech)
    return loaded


def assert_within_the_kit(record, tech):
    assert record.w <= tech.max_w(record.device)
    segments = record.fingers if record.device == "rppd" else 1
    assert record.l <= tech.max_l(record.device) * segments
    if record.is_mos:
        assert record.fingers <= tech.max_fingers(record.device)


def assert_gate_area_a_side(record, device):
    assert record.device == device.model and record.l == device.l
    for letter in ("A", "B"):
        assert record.w * record.l * record.multiplier[letter] == pytest.approx(device.area)


def test_every_written_record_validates_within_the_kit_maxima(chosen, tech, tmp_path):
    best, _, _ = chosen
    records = written(best, tech, tmp_path)
    for record in records.values():
        assert_within_the_kit(record, tech)
    for name, attribute in INPUTS:
        assert_gate_area_a_side(records[name], getattr(best, attribute))


def size_name(candidate):
    return f"{candidate[2] / candidate[1]:g}/{candidate[1]:g}"


@pytest.mark.parametrize("n", sizing.INPUT_CANDIDATES["n"], ids=size_name)
@pytest.mark.parametrize("p", sizing.INPUT_CANDIDATES["p"], ids=size_name)
def test_every_candidate_input_pair_is_written_within_the_kit_maxima(tech, tmp_path, n, p):
    chosen_design = design()
    chosen_design.input_n = sizing.Device("input_n", n[0], n[2] / n[1], n[1], 2e-6)
    chosen_design.input_p = sizing.Device("input_p", p[0], p[2] / p[1], p[1], 2e-6)
    records = written(chosen_design, tech, tmp_path)
    for name, attribute in INPUTS:
        assert_within_the_kit(records[name], tech)
        assert_gate_area_a_side(records[name], getattr(chosen_design, attribute))


def test_a_narrower_kit_unit_gives_more_units(tmp_path):
    tech = kit_with(tmp_path, "nmosHV_maxW", "4u")
    records = written(design(), tech, tmp_path)
    record = records["lna_in_n"]
    assert record.w == 4.0 and record.multiplier == {"A": 20, "B": 20}
    assert_gate_area_a_side(record, design().input_n)


def test_a_device_longer_than_the_kit_maximum_fails(tech):
    chosen_design = design()
    chosen_design.input_p = sizing.Device("input_p", "sg13_hv_pmos", 40, 10.005, 2e-6)
    with pytest.raises(sizing.SizingError, match="over the kit maximum of 10 um"):
        sizing.records(chosen_design, tech)


def test_a_missing_kit_maximum_fails(tmp_path):
    tech = kit_with(tmp_path, "pmosHV_maxW", None)
    with pytest.raises(sizing.SizingError, match="rule pmosHV_maxW not found"):
        sizing.records(design(), tech)


def test_the_map_is_nearest_a_square_in_both_orders():
    # units 10 um wide and 5 um tall: 8 rows of 4 draw 60 by 50 um with their dummies
    assert sizing.pair_shape(16, 10, 5, reach=100) == (8, 4)
    assert sizing.pair_shape(16, 5, 10, reach=100) == (4, 8)


def test_the_map_keeps_its_centre_within_the_latch_up_distance():
    # units of 10 by 10 um: 4 rows of 4 draw 60 by 60 um, 2 rows of 8 draw 100 by 40 um
    assert sizing.pair_shape(8, 10, 10, reach=30) == (4, 4)
    assert sizing.pair_shape(8, 10, 10, reach=29.99) == (2, 8)
    assert sizing.pair_shape(8, 10, 10, reach=20) == (2, 8)
    with pytest.raises(sizing.SizingError, match="within 19.99 um of its ring"):
        sizing.pair_shape(8, 10, 10, reach=19.99)


def test_the_written_maps_read_the_latch_up_distance_from_the_kit(tmp_path):
    tech = kit_with(tmp_path, "LU_a", 100.0)
    records = written(design(), tech, tmp_path)
    assert records["lna_in_p"].pattern == sizing.pair_pattern(4, 10)
    with pytest.raises(sizing.SizingError, match="rule LU_b not found"):
        sizing.records(design(), kit_with(tmp_path / "other", "LU_b", None))


@pytest.mark.parametrize("units", range(2, 42, 2))
def test_every_map_shares_one_centroid(tech, tmp_path, units):
    for unit_x, unit_y in ((2, 9), (9, 2), (5, 5)):
        rows, columns = sizing.pair_shape(units, unit_x, unit_y, reach=1000)
        pattern = sizing.pair_pattern(rows, columns)
        assert len(pattern) == rows >= 2 and len(pattern[0]) == columns >= 2
        path = tmp_path / "map.toml"
        path.write_text('name = "map"\nkind = "pair"\ndevice = "sg13_hv_nmos"\nw = 10\nl = 1\n'
                        f"fingers = 2\nmultiplier = {{A = {units}, B = {units}}}\n"
                        f"pattern = {pattern!r}\n".replace("'", '"'))
        load(path, tech)
