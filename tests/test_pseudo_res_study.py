# ----------------------------------------------------------------------------
# test_pseudo_res_study.py   pseudo-resistor study against hand values
# ----------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

STUDY_PATH = Path(__file__).resolve().parent.parent / "blocks/lna/studies/pseudo_res/study.py"


def load_study():
    spec = importlib.util.spec_from_file_location("pseudo_res_study", STUDY_PATH)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


study = load_study()


@pytest.fixture(scope="module")
def rows(tmp_path_factory, ngspice):
    return study.run_study(tmp_path_factory.mktemp("pseudo_res"))


def where(row):
    return f"{row['stage'].label} {row['corner'].label}"


# ---- output parsing ----------------------------------------------------------

def test_figures_are_parsed():
    output = "Circuit: x\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\nr_ohm = 1.5E+12\n"
    assert study.parse(output, ["r_ohm"], "test") == {"r_ohm": 1.5e12}


def test_empty_figure_fails():
    with pytest.raises(study.StudyError, match="unparsed"):
        study.parse("r_ohm = \n", ["r_ohm"], "test")


def test_nan_figure_fails():
    with pytest.raises(study.StudyError, match="nan"):
        study.parse("r_ohm = nan\n", ["r_ohm"], "test")


def test_missing_figure_fails():
    with pytest.raises(study.StudyError, match="no chord_ohm"):
        study.parse("r_ohm = 1e12\n", ["r_ohm", "chord_ohm"], "test")


def test_simulator_error_fails():
    output = "r_ohm = 1e12\nError: The operating point could not be simulated successfully.\n"
    with pytest.raises(study.StudyError, match="could not be simulated"):
        study.parse(output, ["r_ohm"], "test")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(study.StudyError, match="ngspice is not on PATH"):
        study.run("device.sp", tmp_path / "run", "", study.DEVICE_FIGURES)


# ---- hand network ------------------------------------------------------------

def test_network_without_junctions():
    assert study.element_conductance(2e-12, 0, 2) == pytest.approx(1e-12)
    assert study.element_conductance(2e-12, 0, 1) == pytest.approx(2e-12)
    assert study.quiet_conductance(2e-12, 0) == pytest.approx(1e-12)


def test_junction_caps_the_element():
    assert study.element_conductance(1e-18, 1e-12, 2) == pytest.approx(1e-12, rel=1e-5)


# ---- plain element -----------------------------------------------------------

@pytest.mark.usefixtures("ngspice")
def test_every_point_was_run(rows):
    plain_rows, replica_rows = rows
    assert len(plain_rows) == len(study.PLAIN_STAGES) * len(study.CORNERS)
    assert len(replica_rows) == len(study.REPLICA_STAGES) * len(study.CORNERS)


@pytest.mark.usefixtures("ngspice")
def test_resistance_matches_hand_value(rows):
    plain_rows, _ = rows
    for row in plain_rows:
        for figure, hand in (("r_two_ohm", "hand_two_ohm"), ("r_one_ohm", "hand_one_ohm"),
                             ("r_quiet_ohm", "hand_quiet_ohm")):
            assert row[figure] == pytest.approx(row[hand], rel=study.HAND_TOLERANCE), where(row)


@pytest.mark.usefixtures("ngspice")
def test_hand_value_tells_one_stage_from_two(rows):
    plain_rows, _ = rows
    for row in plain_rows:
        assert row["r_two_ohm"] != pytest.approx(row["hand_one_ohm"],
                                                 rel=study.HAND_TOLERANCE), where(row)


@pytest.mark.usefixtures("ngspice")
def test_two_ut_over_isat_holds_where_the_channel_dominates(rows):
    plain_rows, _ = rows
    for row in plain_rows:
        if row["corner"].temp < 85:
            assert row["r_two_ohm"] == pytest.approx(row["hand_channel_ohm"],
                                                     rel=study.HAND_TOLERANCE), where(row)


@pytest.mark.usefixtures("ngspice")
def test_two_stages_give_twice_one_stage(rows):
    plain_rows, _ = rows
    for row in plain_rows:
        ratio = row["chord_two_ohm"] / row["chord_one_ohm"]
        hand = row["hand_two_ohm"] / row["hand_one_ohm"]
        assert ratio == pytest.approx(hand, rel=study.RATIO_TOLERANCE), where(row)
        if row["corner"].name == "tt_27":
            assert ratio == pytest.approx(2, rel=study.RATIO_TOLERANCE), where(row)


@pytest.mark.usefixtures("ngspice")
def test_mim_unit_matches_kit(rows):
    plain_rows, _ = rows
    for row in plain_rows:
        assert row["c_unit_f"] == pytest.approx(row["hand_c_unit_f"], rel=0.01), where(row)


@pytest.mark.usefixtures("ngspice")
def test_no_plain_stack_holds_fast_and_hot(rows):
    found = study.verdicts(*rows)
    assert not any(any(item["hot_holds"]) for item in found if item["gates"] == "plain")


# ---- replica bias ------------------------------------------------------------

@pytest.mark.usefixtures("ngspice")
def test_replica_resistance_matches_hand_value_and_chord(rows):
    _, replica_rows = rows
    checked = [row for row in replica_rows if not row["loop_lost"]]
    assert {row["stage"].device for row in checked} == {"sg13_hv_pmos"}
    for row in checked:
        assert row["r_two_ohm"] == pytest.approx(row["hand_two_ohm"],
                                                 rel=study.HAND_TOLERANCE), where(row)
        assert row["r_two_ohm"] == pytest.approx(row["chord_two_ohm"],
                                                 rel=study.HAND_TOLERANCE), where(row)


@pytest.mark.usefixtures("ngspice")
def test_replica_resistance_follows_its_current_below_85_c(rows):
    _, replica_rows = rows
    for row in replica_rows:
        if row["stage"].device == "sg13_hv_pmos" and row["corner"].temp < 85:
            assert row["r_two_ohm"] == pytest.approx(row["design_ohm"],
                                                     rel=study.HAND_TOLERANCE), where(row)


@pytest.mark.usefixtures("ngspice")
def test_thick_oxide_replica_holds_budget_and_every_corner(rows):
    plain_rows, replica_rows = rows
    units = {row["corner"]: row["c_unit_f"] for row in plain_rows}
    for row in replica_rows:
        if row["stage"].device != "sg13_hv_pmos":
            continue
        if row["corner"].name == "ss_85":
            assert row["r_two_ohm"] >= study.BUDGET_RESISTANCE
        for count in study.FEEDBACK_UNITS:
            corner = study.high_pass(row["r_two_ohm"], count * units[row["corner"]])
            assert corner <= study.HIGH_PASS_LIMIT, where(row)


@pytest.mark.usefixtures("ngspice")
def test_gate_shift_agrees_with_current_times_resistance(rows):
    _, replica_rows = rows
    for row in replica_rows:
        thermal = study.thermal_voltage(row["corner"].temp)
        if abs(row["linear_shift_v"]) < thermal / 2:
            assert row["shift_v"] == pytest.approx(row["linear_shift_v"], rel=0.1,
                                                   abs=1e-4), where(row)


@pytest.mark.usefixtures("ngspice")
def test_thin_oxide_gates_feed_end_b(rows):
    _, replica_rows = rows
    for row in replica_rows:
        if row["stage"].device == "sg13_lv_pmos":
            assert row["into_b_a"] > 1e-15, where(row)


@pytest.mark.usefixtures("ngspice")
def test_committed_element_table_is_current(rows):
    # the amplifier sizing reads this table, which the study writes with --table
    plain_rows, replica_rows = rows
    def cells(text):
        lines = [line.split(",") for line in text.splitlines() if not line.startswith("#")]
        return [[float(c) if c[:1].isdigit() or c[:1] == "-" else c for c in line]
                for line in lines]
    committed = cells(study.TABLE.read_text())
    fresh = cells(study.table_text(plain_rows, replica_rows))
    assert len(committed) == len(fresh)
    for old, new in zip(committed, fresh):
        assert len(old) == len(new)
        for a, b in zip(old, new):
            assert a == b if isinstance(a, str) else a == pytest.approx(b, rel=1e-4, abs=1e-30)
