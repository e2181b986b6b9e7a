# ----------------------------------------------------------------------------
# test_gate_shift.py         gate shift study, hand values and bench
# ----------------------------------------------------------------------------

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

FOLDER = Path(__file__).resolve().parent.parent / "blocks/lna/studies/gate_shift"


def load(name):
    spec = importlib.util.spec_from_file_location(f"gate_shift_{name}", FOLDER / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


study = load("study")
bench = load("bench")
shift = study.shift

TEMP = 27
LIFT = 0.005
STAGE = study.DEFAULT_HALF.stage
HALVES = [study.DEFAULT_HALF, study.DEFAULT_HALF]
TT = study.SECTIONS["tt_27"]
OFFSET = shift.OFFSET["tt"]


@pytest.fixture(scope="module")
def tables(tmp_path_factory, ngspice):
    folder = tmp_path_factory.mktemp("gate_shift")
    return shift.HalfTables(shift.build_table(folder / "element", TT.models, STAGE,
                                              shift.element_planes((LIFT,)), TEMP),
                            shift.build_tie(folder / "dummy", TT.models, STAGE, TEMP))


def network(tables, lift=0.0, dummies=True, reference="vgn"):
    return shift.element(tables, tables, HALVES, lift, dummies, reference)


def matched_shift(tables, offset=0.0):
    return shift.gate_shift(network(tables), shift.ELEMENT_BRACKET, offset)


def parallel(resistance, shunt):
    return resistance * shunt / (resistance + shunt)


# ---- hand values -------------------------------------------------------------

def test_stage_resistance_follows_saturation_current(tables):
    resistance, hand = shift.stage_hand(tables.stage, TEMP)
    assert resistance == pytest.approx(hand, rel=0.05)


# Turning the element end for end and moving every potential by -v maps it onto
# itself with the swing reversed, the vgn well taking the place of out, so at
# zero offset and zero shift the mean currents into gn and into vgn cancel.
def test_current_into_gn_is_the_vgn_well_current(tables):
    matched = network(tables)
    into_gn, into_vgn = matched.average(0.0), matched.average(0.0, terminal="vgn")
    assert into_gn == pytest.approx(-into_vgn, rel=1e-3)


# The weak-inversion model without junctions has the odd current
# (I_sat / 4) tanh(v / 2), so at zero offset gn sits on vgn. The diffusions in
# the vgn well break the symmetry, and at tt this case misses with about 2.4 mV.
@pytest.mark.xfail(strict=True, reason="listed miss: the vgn well's junctions move gn "
                                       "about 2.4 mV at tt against the 0.5 mV bound")
def test_matched_element_holds_the_gate_at_tt(tables):
    assert abs(matched_shift(tables)) < 0.5e-3


# To first order the well current of the case above moves gn by itself times
# the DC path, R in parallel with the shunt.
def test_zero_offset_shift_is_the_well_current_over_the_dc_path(tables):
    resistance, shunt = network(tables).small_signal()
    hand = network(tables).average(0.0) * parallel(resistance, shunt)
    assert matched_shift(tables) == pytest.approx(hand, rel=0.10)


def test_gate_half_on_gn_does_not_rectify(tables):
    element = network(tables, dummies=False, reference="gn")
    assert abs(shift.gate_shift(element, shift.ELEMENT_BRACKET)) < 1e-5


# The hand values are first-order changes, so each is compared with the change
# from the matched element at zero offset. They leave out the junctions.
def test_offset_moves_the_gate_by_the_hand_value(tables):
    resistance, shunt = network(tables).small_signal()
    change = matched_shift(tables, OFFSET) - matched_shift(tables)
    assert change == pytest.approx(shift.offset_hand(OFFSET, TEMP, resistance, shunt), rel=0.20)


@pytest.mark.parametrize("lift", [LIFT, -LIFT])
def test_lifted_gate_half_follows_hand_value(tables, lift):
    resistance, shunt = network(tables).small_signal()
    hand = shift.mismatch_hand(lift, TEMP, shift.slope_factor(tables.stage, TEMP), resistance, shunt)
    change = shift.gate_shift(network(tables, lift), shift.ELEMENT_BRACKET) - matched_shift(tables)
    assert change == pytest.approx(hand, rel=0.20)


def test_hand_values_of_an_ideal_element():
    swing = shift.swing_factor(TEMP)
    assert shift.mismatch_hand(1e-3, TEMP, 1.5, 1.0, math.inf) == pytest.approx(1e-3 * swing / 1.5)
    assert shift.offset_hand(1e-3, TEMP, 1.0, 1.0) == pytest.approx(1e-3 * (1 - swing) / 2)


def test_corner_without_an_offset_fails():
    with pytest.raises(shift.StudyError, match="no output common-mode offset for corner nokit"):
        shift.corner_offset("nokit")


# ---- table and solver --------------------------------------------------------

def test_spline_reproduces_a_cubic():
    axis = np.linspace(-0.02, 0.02, 9)
    grid = shift.grid()
    gate, drain, source = np.meshgrid(axis, grid, grid, indexing="ij")
    cubic = drain ** 3 - 2 * drain * source + 0.5 * gate * source ** 2
    table = shift.DeviceTable(axis, grid, np.stack([cubic] * 3, axis=-1))
    value, slope_drain, _ = table(0.0123, 0.0711, -0.1234)
    assert value[0] == pytest.approx(0.0711 ** 3 + 2 * 0.0711 * 0.1234 + 0.5 * 0.0123 * 0.1234 ** 2,
                                     rel=1e-4)
    assert slope_drain[0] == pytest.approx(3 * 0.0711 ** 2 + 2 * 0.1234, rel=1e-4)


def test_query_outside_the_table_fails(tables):
    with pytest.raises(shift.StudyError, match="outside the table"):
        tables.stage(0.0, shift.GRID_SPAN + 0.01, 0.0)


def test_query_outside_the_dummy_table_fails(tables):
    with pytest.raises(shift.StudyError, match="outside the table"):
        tables.dummy(-shift.TIE_SPAN - 0.01)


def test_dummy_beyond_the_chain_fails(tables):
    with pytest.raises(shift.StudyError, match="beyond the chain"):
        shift.Chain([shift.Link(tables.stage, "out", "out")] * 2, [shift.Tie(tables.dummy, 3, "out")])


@pytest.mark.parametrize("sign", [1, -1])
def test_bisection_finds_a_zero_of_either_slope(sign):
    assert shift.bisect(lambda x: sign * (x - 0.0123), -0.04, 0.04) == pytest.approx(0.0123, abs=1e-9)


def test_bisection_without_a_zero_fails():
    with pytest.raises(shift.StudyError, match="no zero"):
        shift.bisect(lambda x: 1e-15 + x * 1e-20, -0.04, 0.04)


def test_settling_extrapolates_a_geometric_drift():
    settled = study.settle(-30e-3, -34e-3, -35e-3)
    assert settled["settled"] == pytest.approx(-35e-3 - 1e-3 / 3)


# ---- ngspice output ----------------------------------------------------------

def write_raw(path, names, values, points=None):
    values = np.asarray(values, float)
    points = values.shape[0] if points is None else points
    header = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tcurrent" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.astype("<f8").tobytes())


def test_raw_file_is_read(tmp_path):
    write_raw(tmp_path / "t.raw", ["v(d)", "i(vd0)"], [[0.1, 1e-15], [0.2, 2e-15]])
    vectors = shift.read_raw(tmp_path / "t.raw", ["v(d)", "i(vd0)"])
    assert list(vectors["i(vd0)"]) == [1e-15, 2e-15]


def test_truncated_raw_file_fails(tmp_path):
    write_raw(tmp_path / "t.raw", ["v(d)", "i(vd0)"], [[0.1, 1e-15]], points=2)
    with pytest.raises(shift.StudyError, match="data bytes"):
        shift.read_raw(tmp_path / "t.raw", ["v(d)"])


def test_raw_file_without_a_vector_fails(tmp_path):
    write_raw(tmp_path / "t.raw", ["v(d)"], [[0.1]])
    with pytest.raises(shift.StudyError, match="no vector i"):
        shift.read_raw(tmp_path / "t.raw", ["v(d)", "i(vs0)"])


def test_nan_in_raw_file_fails(tmp_path):
    write_raw(tmp_path / "t.raw", ["i(vd0)"], [[float("nan")]])
    with pytest.raises(shift.StudyError, match="not finite"):
        shift.read_raw(tmp_path / "t.raw", ["i(vd0)"])


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(shift.StudyError, match="no .*table.raw"):
        shift.read_table(tmp_path, [0.0, 0.005, 0.01, 0.015])


def test_dummy_sweep_off_its_axis_fails(tmp_path, monkeypatch):
    axis = shift.tie_axis()
    monkeypatch.setattr(shift, "run", lambda *args: "")
    write_raw(tmp_path / "tie.raw", ["v(t)", "i(vm)"], np.column_stack([axis + 0.001, axis * 0]))
    with pytest.raises(shift.StudyError, match="does not follow the dummy axis"):
        shift.build_tie(tmp_path, [], STAGE)


def test_dummy_sweep_with_a_failed_point_fails(tmp_path, monkeypatch):
    axis = shift.tie_axis()
    currents = np.exp(axis / 0.025) * 1e-16
    currents[70] += 1e-11
    monkeypatch.setattr(shift, "run", lambda *args: "")
    write_raw(tmp_path / "tie.raw", ["v(t)", "i(vm)"], np.column_stack([axis, currents]))
    with pytest.raises(shift.StudyError, match="dummy current falls"):
        shift.build_tie(tmp_path, [], STAGE, copies=1)


def test_sweep_off_the_grid_fails(tmp_path):
    grid = shift.grid()
    count = len(grid)
    names = ["v(d)", "v(s)"] + [f"i({kind}0)" for kind in ("vd", "vs", "vg")]
    columns = [np.tile(grid, count) + 0.001, np.repeat(grid, count)] + [np.zeros(count * count)] * 3
    write_raw(tmp_path / "table.raw", names, np.column_stack(columns))
    with pytest.raises(shift.StudyError, match="does not follow the table grid"):
        shift.read_table(tmp_path, [0.0])


def fake_ngspice(tmp_path, monkeypatch, text):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in text.splitlines()))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))


def test_ngspice_error_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Doing analysis at TEMP = 27.000000\n"
                 "doAnalyses: DC:  Timestep too small;  vd = 0.805")
    with pytest.raises(shift.StudyError, match="Timestep too small"):
        shift.run("table.sp", tmp_path / "run", "", 27)


def test_wrong_temperature_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Doing analysis at TEMP = 27.000000")
    with pytest.raises(shift.StudyError, match="not 85 C"):
        shift.run("table.sp", tmp_path / "run", "", 85)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(shift.StudyError, match="ngspice is not on PATH"):
        shift.run("table.sp", tmp_path / "run", "", 27)


@pytest.mark.parametrize("text, match", [
    ("late_v = 1e-3\n", "early_v printed 0 times"),
    ("early_v = 1e-3\nearly_v = 2e-3\n", "early_v printed 2 times"),
    ("early_v = \n", "unparsed"),
    ("early_v = nan\n", "is nan"),
])
def test_garbled_figure_fails(text, match):
    with pytest.raises(shift.StudyError, match=match):
        shift.figures(text, ["early_v"], "test")


# ---- checks of the study -----------------------------------------------------

def result_with(hand=1.0, review=0.0, transient=0.0):
    section = study.SECTIONS["ff_85"]
    corner = study.Corner("ff_hot_low", section, "bcs", 1.08)
    old = study.REVIEW_SHIFT["ff_85"] + review
    return {
        "hands": {section: {"section": section, "r_ohm": hand * 1e12, "hand_ohm": 1e12}},
        "rows": [{"corner": corner, "new": {"shift_v": 2e-3}, "old": {"shift_v": old}}],
        "transients": {"old": {"settled": old + transient}},
    }


@pytest.mark.parametrize("changes, missed", [
    ({"hand": 1.049}, False), ({"hand": 1.051}, True), ({"hand": 0.949}, True),
    ({"review": 2.99e-3}, False), ({"review": 3.01e-3}, True), ({"review": -3.01e-3}, True),
])
def test_checks_at_their_limits(changes, missed):
    assert bool(study.misses(result_with(**changes))) == missed


@pytest.mark.parametrize("offset, missed", [(0.99, False), (1.01, True), (-1.01, True)])
def test_transient_check_at_its_limit(offset, missed):
    tolerance = study.transient_tolerance(study.REVIEW_SHIFT["ff_85"])
    assert bool(study.misses(result_with(transient=offset * tolerance))) == missed


# ---- bench -------------------------------------------------------------------

def signoff_settings(tmp_path, temp=TEMP):
    models = shift.kit_models() / "models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models}/cornerMOShv.lib mos_tt\n.option seed=1\n.temp {temp}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench gate_swing\n")
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": str(temp),
            "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(tmp_path / "run")}


def write_records(folder, stages=4, **changes):
    folder.mkdir(exist_ok=True)
    for name in shift.HALF_RECORDS:
        fields = {"name": f'"{name}"', "kind": '"pseudo_res"', "device": '"sg13_hv_pmos"', "w": 0.3,
                  "l": 10, "fingers": 1, "stages": stages, "dummies": 1, **changes}
        (folder / f"{name}.toml").write_text("".join(f"{key} = {value}\n"
                                                     for key, value in fields.items()))
    return folder


def test_bench_prints_the_drop_of_its_corner(tmp_path, tables):
    value = bench.rectified_shift(signoff_settings(tmp_path), write_records(tmp_path / "records"))
    assert value == pytest.approx(abs(matched_shift(tables, OFFSET) - OFFSET), rel=1e-6)


def test_bench_fails_without_a_record(tmp_path):
    folder = write_records(tmp_path / "records")
    (folder / "lna_pr_ng.toml").unlink()
    with pytest.raises(shift.MissingRecord, match="lna_pr_ng"):
        bench.rectified_shift(signoff_settings(tmp_path), folder)


@pytest.mark.parametrize("changes, match", [
    ({"stages": '"four"'}, "must be counts"),
    ({"dummies": -1}, "must be counts"),
    ({"w": '"wide"'}, "must be numbers"),
])
def test_bench_fails_on_a_garbled_record(tmp_path, changes, match):
    folder = write_records(tmp_path / "records", **changes)
    with pytest.raises(shift.StudyError, match=match):
        bench.rectified_shift(signoff_settings(tmp_path), folder)


def test_bench_fails_on_a_record_without_a_key(tmp_path):
    folder = write_records(tmp_path / "records")
    path = folder / "lna_pr_no.toml"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("l ")))
    with pytest.raises(shift.StudyError, match="no l"):
        bench.rectified_shift(signoff_settings(tmp_path), folder)


def test_bench_fails_without_its_settings(tmp_path, monkeypatch):
    for name in bench.SETTINGS:
        monkeypatch.delenv(name, raising=False)
    assert bench.main() != 0


def test_bench_fails_at_a_corner_without_an_offset(tmp_path):
    settings = signoff_settings(tmp_path) | {"SIGNOFF_CORNER": "nokit"}
    with pytest.raises(shift.StudyError, match="no output common-mode offset"):
        bench.rectified_shift(settings, write_records(tmp_path / "records"))


def test_bench_fails_on_a_header_of_another_process(tmp_path):
    settings = signoff_settings(tmp_path) | {"SIGNOFF_PROCESS": "ss"}
    with pytest.raises(shift.StudyError, match="no section mos_ss"):
        bench.rectified_shift(settings, write_records(tmp_path / "records"))
