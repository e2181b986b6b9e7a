# ----------------------------------------------------------------------------
# test_sizing.py             amplifier sizing against hand values
# ----------------------------------------------------------------------------

import math
import re
import sys

import numpy as np
import pytest

from conftest import ROOT, kit_with
from licmatch.record import RecordError, load

sys.path.insert(0, str(ROOT / "blocks" / "lna"))

import sizing  # noqa: E402
import tables  # noqa: E402

TT, SS, FF = sizing.CORNERS[:3]
PSEUDO = {"tt": 20e12, "ss_hot_low": 5e12, "ff_cold_high": 8e12, "ff_hot": 4e12}
GATE = {"tt": 1e-16, "ss_hot_low": 1e-16, "ff_cold_high": 1e-16}
KT4 = 4 * sizing.BOLTZMANN


MILLER = 120


def design(levels=None, paths="two paths"):
    n = sizing.Device("input_n", "sg13_hv_nmos", 80, 5, 2e-6)
    p = sizing.Device("input_p", "sg13_hv_pmos", 200, 2, 2e-6)
    driver, load = sizing.second_stage()
    chosen = sizing.Design(n, p, driver, load, paths, miller_units=MILLER,
                           replica=dict(levels or {}))
    chosen.pseudo, chosen.pseudo_gate_current = dict(PSEUDO), dict(GATE)
    return chosen


@pytest.fixture(scope="module")
def levels(tmp_path_factory, ngspice):
    return sizing.replica_levels(tmp_path_factory.mktemp("replica"))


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


def test_white_noise_density_by_hand(levels):
    # 4kT gamma / gm of each device, weighted by its share of the transconductance
    chosen = design(levels)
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


def test_high_and_low_pass_corners_by_hand(levels):
    chosen = design(levels)
    figures = sizing.analyse(chosen, TT)
    unit = sizing.mim_unit("cap_typ")
    assert figures.high_pass == pytest.approx(1 / (2 * math.pi * PSEUDO["tt"] * unit), rel=1e-6)

    n, p = chosen.input_n.point(TT), chosen.input_p.point(TT)
    gate_n = n["cgg_per_w"] * chosen.input_n.w
    gate_p = p["cgg_per_w"] * chosen.input_p.w
    beta_n = unit / (101 * unit + gate_n)
    beta_p = unit / (101 * unit + gate_p)
    gm_n, gm_p = n["gm_id"] * 2e-6, p["gm_id"] * 2e-6
    hand = (gm_n * beta_n + gm_p * beta_p) / (2 * math.pi * MILLER * unit)
    assert figures.low_pass == pytest.approx(hand, rel=1e-6)
    assert 1 / figures.beta_n == pytest.approx(101 + gate_n / unit, rel=1e-6)


def test_pseudo_resistance_and_gate_shift_by_hand(levels):
    figures = sizing.analyse(design(levels), SS)
    assert figures.pseudo == PSEUDO["ss_hot_low"]
    # thick-oxide inputs draw no gate current, so the shift is the element's own current
    assert figures.gate_shift == pytest.approx(GATE["ss_hot_low"] * PSEUDO["ss_hot_low"], rel=1e-9)


def test_offset_from_the_kit_coefficients_by_hand(levels):
    figures = sizing.analyse(design(levels), TT)
    threshold_n, _ = sizing.pelgrom("sg13_hv_nmos")
    threshold_p, _ = sizing.pelgrom("sg13_hv_pmos")
    assert (threshold_n, threshold_p) == (0.007, 0.0045)
    # threshold terms alone, 7 mV um and 4.5 mV um over sqrt(400 um2), for a pair
    sigma_n = math.sqrt(2) * 0.007 / 20
    sigma_p = math.sqrt(2) * 0.0045 / 20
    # the PMOS gates are held at DC, so its pair is referred through gm_p / gm_n
    low = 3 * math.hypot(sigma_n, sigma_p * figures.gm_p / figures.gm_n)
    assert low <= figures.offset_3sigma <= 1.15 * low


def test_current_is_the_sum_of_the_budgets(levels):
    assert sizing.analyse(design(levels), TT).current == pytest.approx(5.7e-6)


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


def test_a_small_input_device_misses_the_noise_budget(levels):
    chosen = design(levels)
    chosen.input_n = sizing.Device("input_n", "sg13_hv_nmos", 8, 5, 2e-6)
    chosen.input_p = sizing.Device("input_p", "sg13_hv_pmos", 20, 2, 2e-6)
    _, misses = sizing.evaluate(chosen)
    assert ("input-referred noise", "ss_hot_low") in [(m[0], m[1]) for m in misses]


def test_a_weak_pseudo_resistor_misses_at_ss_hot_low(levels):
    chosen = design(levels)
    chosen.pseudo["ss_hot_low"] = 1.9e12
    _, misses = sizing.evaluate(chosen)
    assert ("pseudo-resistance", "ss_hot_low") in [(m[0], m[1]) for m in misses]


# ---- tail headroom from the replica stack ----------------------------------------------

def test_body_effect_by_hand():
    # sg13_hv_nmos at l = 5 um and tt peaks at gm/ID 27.8495 /V; U_T = k 300.15 K / q
    # = 25.865 mV, so n = 1 / (0.025865 x 27.8495) = 1.38826, and 150 mV of source
    # above the bulk raises VGS by 0.38826 x 150 mV = 58.24 mV
    table = tables.load("sg13_hv_nmos", "tt")
    slope = sizing.slope_factor(table, 5.0, TT)
    assert slope == pytest.approx(1.38826, rel=1e-5)
    assert sizing.body_effect(slope, 0.150) == pytest.approx(0.05824, rel=1e-3)
    assert sizing.body_effect(slope, 0.0) == 0


def test_tail_headroom_by_hand():
    # a gate at 0.767 V over the table's VGS of 0.56778 V leaves (0.767 - 0.56778) / n
    fixed = {name: sizing.Levels(0.767, 0.150, 0.434, 0.160) for name in sizing.CORNER_NAMES}
    figures = sizing.analyse(design(fixed), TT)
    assert figures.headroom_tail_n == pytest.approx((0.767 - 0.56778) / 1.38826, rel=1e-4)
    assert figures.body_n == pytest.approx(0.38826 * figures.headroom_tail_n, rel=1e-4)
    # the PMOS bulk is on its source, so its table VSG of 0.605862 V holds as it is
    assert figures.headroom_tail_p == pytest.approx(1.2 - 0.434 - 0.605862, abs=1e-6)


def test_slope_factor_takes_the_highest_gm_id_in_either_order():
    for ratios in ((25.0, 20.0), (20.0, 25.0)):
        table = tables.Table("sg13_hv_nmos", "tt", {"l_um": np.array([5.0, 5.0]),
                                                    "id_per_w": np.array([1e-9, 1e-8]),
                                                    "gm_id": np.array(ratios)})
        assert sizing.slope_factor(table, 5.0, TT) == pytest.approx(
            1 / (25.0 * sizing.thermal_voltage(TT)))


def headroom_levels(chosen, corner, tail_n, tail_p):
    """Replica levels that leave the given tail voltages at one corner."""
    n, p = chosen.input_n.point(corner), chosen.input_p.point(corner)
    slope = sizing.slope_factor(chosen.input_n.table(corner), chosen.input_n.l, corner)
    return sizing.Levels(n["vgs"] + slope * tail_n, 0.15, corner.supply - p["vgs"] - tail_p, 0.15)


@pytest.mark.parametrize("corner", sizing.CORNERS, ids=lambda c: c.name)
@pytest.mark.parametrize("tail", ["NMOS", "PMOS"])
def test_a_tail_just_under_the_headroom_limit_misses(levels, corner, tail):
    for volts, missed in ((0.0999, True), (0.1001, False)):
        chosen = design(levels)
        tails = (volts, 0.15) if tail == "NMOS" else (0.15, volts)
        chosen.replica[corner.name] = headroom_levels(chosen, corner, *tails)
        figures, misses = sizing.evaluate(chosen)
        assert getattr(figures[corner.name], f"headroom_tail_{tail[0].lower()}") == \
            pytest.approx(volts, abs=1e-9)
        found = [m for m in misses if m[:2] == (f"{tail} tail headroom", corner.name)]
        assert bool(found) == missed, (volts, misses)


@pytest.mark.usefixtures("ngspice")
def test_tail_headroom_against_a_second_simulation(levels, tmp_path):
    # each input device alone at 2 uA, its gate at the replica level and its drain at
    # 0.5 V; the weak-inversion body effect keeps the NMOS figure a little low
    chosen = design(levels)
    for corner in sizing.CORNERS:
        figures = sizing.analyse(chosen, corner)
        level = levels[corner.name]
        deck = (tables.header("sg13_hv_nmos", corner.name, "input devices at the replica levels")
                + f"vdd vdd 0 {corner.supply}\nvo o 0 0.5\n"
                + f"vgn gn 0 {level.gate_n}\nvgp gp 0 {level.gate_p}\n"
                + "in sn 0 2u\nxn o gn sn 0 sg13_hv_nmos w=80u l=5u ng=1 m=1\n"
                + "ip vdd sp 2u\nxp o gp sp sp sg13_hv_pmos w=200u l=2u ng=1 m=1\n"
                + ".control\nset num_threads=1\nop\nprint v(sn) v(sp)\nquit\n.endc\n.end\n")
        log = tables.run_ngspice(deck, tmp_path / corner.name, "inputs")
        found = dict(re.findall(r"^v\((\w+)\) = (\S+)$", log, re.M))
        tail_n, tail_p = float(found["sn"]), corner.supply - float(found["sp"])
        assert 0 <= tail_n - figures.headroom_tail_n < 0.015, corner.name
        assert tail_p == pytest.approx(figures.headroom_tail_p, abs=0.005), corner.name

        # the simulated rise of VGS over the table's lies under the body-effect term
        slope = sizing.slope_factor(chosen.input_n.table(corner), chosen.input_n.l, corner)
        rise = level.gate_n - tail_n - chosen.input_n.point(corner)["vgs"]
        assert rise < sizing.body_effect(slope, tail_n) < 1.3 * rise, corner.name


def test_replica_levels_hold_the_drops_of_the_bias_plan(levels):
    # the self-cascode drops that the tails are planned on, about 150 mV
    for level in levels.values():
        assert 0.13 < level.drop_n < 0.19 and 0.13 < level.drop_p < 0.19
        assert level.gate_n > level.drop_n and level.gate_p > 0


def test_replica_output_without_a_level_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "run_ngspice",
                        lambda text, folder, name: "v(vgn) = 7.6e-01\nv(xrn) = 1.5e-01\n"
                                                   "v(vbp) = garbled\n")
    with pytest.raises(sizing.SizingError, match=r"no value of v\(vbp\)"):
        sizing.replica_levels(tmp_path)
    monkeypatch.setattr(tables, "run_ngspice", lambda text, folder, name: "")
    with pytest.raises(sizing.SizingError, match=r"no value of v\(vgn\)"):
        sizing.replica_levels(tmp_path)


def test_replica_levels_without_ngspice_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sizing.SizingError, match="ngspice is not installed"):
        sizing.replica_levels(tmp_path)


def test_a_design_without_replica_levels_fails():
    with pytest.raises(sizing.SizingError, match="no replica levels at tt"):
        sizing.analyse(design(), TT)


def test_a_corner_without_an_element_value_is_a_miss(levels):
    chosen = design(levels)
    del chosen.pseudo["ff_cold_high"]
    _, misses = sizing.evaluate(chosen)
    found = {(m[0], m[1]) for m in misses if math.isnan(m[2])}
    assert ("gate DC shift", "ff_cold_high") in found
    assert ("high-pass corner, spec corners", "ff_cold_high") in found


def test_the_budget_table_prints_four_columns(levels):
    chosen = design(levels)
    figures, misses = sizing.evaluate(chosen)
    text = sizing.table_text(chosen, figures, misses)
    assert text.splitlines()[0].split()[2:6] == list(sizing.CORNER_NAMES)
    row = next(line for line in text.splitlines() if line.startswith("NMOS tail headroom"))
    assert row.split()[4:] == [f"{getattr(figures[name], 'headroom_tail_n') * 1e3:.4g}"
                               for name in sizing.CORNER_NAMES] + [">=", "100"]
    row = next(line for line in text.splitlines() if line.startswith("pseudo-resistance"))
    assert row.split()[5] == "-"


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
def chosen(levels):
    pseudo = sizing.pseudo_element("replica_hv", sizing.PSEUDO_LENGTH)
    bias, _ = sizing.pseudo_element(sizing.BIAS_ELEMENT, sizing.PSEUDO_LENGTH)
    (best, figures, misses, _), _ = sizing.choose((*pseudo, bias), levels)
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


def test_plain_thin_oxide_elements_miss_at_the_crossing(levels):
    # the second review's case: a plain stack holds the extreme corners less well than
    # it fails at ff 85 C, which the sizing must refuse
    chosen_design = design(levels)
    chosen_design.pseudo, chosen_design.pseudo_gate_current = sizing.pseudo_element("plain_lv", 10)
    _, misses = sizing.evaluate(chosen_design)
    assert ("high-pass corner at ff 85 C", "ff_hot") in [(m[0], m[1]) for m in misses]


# ---- input pairs within the kit maxima ---------------------------------------------------

INPUTS = (("lna_in_n", "input_n"), ("lna_in_p", "input_p"))


def written(chosen_design, tech, folder, names=None):
    """The records written for a design, every one or those named, loaded with the kit
    data given."""
    loaded = {}
    for name, text in sizing.records(chosen_design, tech).items():
        if names is not None and name not in names:
            continue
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
    records = written(design(), tech, tmp_path, names=("lna_in_n",))
    record = records["lna_in_n"]
    assert record.w == 4.0 and record.multiplier == {"A": 20, "B": 20}
    assert_gate_area_a_side(record, design().input_n)


def test_an_ota_set_over_a_narrower_kit_unit_is_refused(tmp_path):
    # the bias plan's sets keep their units, so the loader refuses the 8 um driver
    tech = kit_with(tmp_path, "nmosHV_maxW", "4u")
    with pytest.raises(RecordError, match="lna_drv.toml: w: 8.0 um is over the kit maximum"):
        written(design(), tech, tmp_path, names=("lna_drv",))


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


# ---- the OTA's matched sets ------------------------------------------------------------

SETS = sizing.matched_sets()


def ratio(name, letter, reference="A"):
    entry = SETS[name]
    return entry.units[letter] / entry.units[reference]


def test_the_bias_plan_gives_the_stage_currents():
    # ibias into the PMOS diode, which feeds the NMOS diode and both replicas
    reference = sizing.REFERENCE
    assert ratio("lna_bias_p", "B") * reference == pytest.approx(2 * sizing.FIRST_STAGE)
    assert ratio("lna_bias_p", "C") * reference == pytest.approx(100e-9)
    assert ratio("lna_bias_p", "D") * reference == pytest.approx(100e-9)
    nmos = ratio("lna_bias_p", "C") * reference
    assert ratio("lna_bias_n", "C") * nmos == pytest.approx(2 * sizing.SECOND_STAGE)
    assert ratio("lna_bias_n", "D") * nmos == pytest.approx(100e-9)

    # 3 uA fixed and 1 uA slaved to a 100 nA diode make the NMOS tail of both inputs
    assert ratio("lna_bias_n", "B") * nmos + ratio("lna_tail_s", "B") * 100e-9 == \
        pytest.approx(2 * sizing.FIRST_STAGE)

    # the output loop's tails, 0.5 um units against the 1 um diode units of equal l
    tail, diode = SETS["lna_cm2_tail"], SETS["lna_bias_n"]
    assert (tail.device, tail.l) == (diode.device, diode.l)
    each = tail.units["A"] * tail.w / (diode.units["A"] * diode.w) * nmos
    assert each == pytest.approx(50e-9)
    # at balance half of each tail reaches the load diode, which the loads copy
    assert ratio("lna_load", "B") * each == pytest.approx(sizing.SECOND_STAGE)
    assert ratio("lna_load", "C") == ratio("lna_load", "B")


def test_the_second_stage_of_the_sizing_is_the_drawn_one():
    driver, load = sizing.second_stage()
    assert (driver.model, driver.w, driver.l) == ("sg13_hv_nmos", 64.0, 1.0)
    assert (load.model, load.w, load.l) == ("sg13_lv_pmos", 16.0, 5.0)


@pytest.mark.parametrize("name", sorted(SETS))
def test_every_set_is_written_with_its_nets(name, tech, tmp_path):
    entry = SETS[name]
    path = tmp_path / f"{name}.toml"
    path.write_text(sizing.set_text(entry))
    record = load(path, tech)
    assert record.multiplier == entry.units and record.dummies == 1
    named = {net for key, value in entry.nets.items()
             for net in (value.values() if isinstance(value, dict) else [value])}
    assert set(record.pins()) == named | {record.body}
    if entry.kind == "mirror":
        assert record.net("A", "d") == entry.nets["g"]


@pytest.mark.parametrize("name", [name for name in sorted(SETS) if SETS[name].device != "cap_cmim"])
def test_every_set_keeps_its_centre_within_the_latch_up_distance(name, tech):
    entry = SETS[name]
    polarity = "p" if "pmos" in entry.device else "n"
    reach = tech.rule(sizing.LATCH_UP[polarity])
    rows, columns = len(entry.pattern), len(entry.pattern[0])
    width = (columns + 2) * entry.fingers * (entry.l + sizing.FINGER_SPACE)
    height = (rows + 2) * (entry.w / entry.fingers + sizing.ROW_SPACE)
    assert min(width, height) / 2 <= reach


@pytest.mark.parametrize("name", [n for n in sorted(SETS) if SETS[n].kind == "mirror"])
def test_every_mirror_map_turns_into_itself(name):
    pattern = SETS[name].pattern
    assert [row[::-1] for row in reversed(pattern)] == pattern
    rows, columns = len(pattern), len(pattern[0])
    centre = {pattern[row][column] for row in ((rows - 1) // 2, rows // 2)
              for column in ((columns - 1) // 2, columns // 2)}
    assert "A" in centre


def test_a_miller_capacitor_unlike_the_sizing_fails(tech):
    chosen_design = design()
    chosen_design.miller_units = MILLER + 1
    with pytest.raises(sizing.SizingError, match="lna_cc_p holds 120 MIM units"):
        sizing.records(chosen_design, tech)
