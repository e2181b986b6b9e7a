# ----------------------------------------------------------------------------
# test_pcell_study.py        MOS row against the kit PCell
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# loaded under its own name, because studies carry no package files
spec = importlib.util.spec_from_file_location("pcell_study",
                                              ROOT / "studies" / "pcell" / "study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)
SWEEP, Device, StudyError = study.SWEEP, study.Device, study.StudyError

# Points whose extraction is known to differ, with the parameters that miss.
# A listed point that starts to agree fails too, so that this table stays true.
KNOWN_MISSES = {
    "n_odd": (
        {"as", "ad"},
        "0.155 um fingers: the project widens each contact column to 0.305 um "
        "(0.075 um a side, rounded up to the grid) where the PCell rounds down "
        "to 0.30 um, and the PCell draws no contacts at this width",
    ),
}

# ---- sweep -------------------------------------------------------------------

def test_sweep_covers_polarities_fingers_and_sizes():
    devices = {p.device for p in SWEEP}
    assert devices == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert {1, 2, 4} <= {p.fingers for p in SWEEP}
    assert any(p.finger_w < 0.3 for p in SWEEP)
    assert any(p.l >= 4.0 for p in SWEEP)
    assert len(SWEEP) >= 6
    assert len({p.name for p in SWEEP}) == len(SWEEP)


def test_known_misses_name_sweep_points():
    names = {p.name for p in SWEEP}
    for name, (parameters, reason) in KNOWN_MISSES.items():
        assert name in names
        assert parameters <= set(study.PARAMETERS)
        assert reason


# ---- comparison --------------------------------------------------------------

def figures(**changes):
    values = {"class": "sg13_lv_nmos", "w": 2.0, "l": 0.5, "ng": 2,
              "as": 0.68, "ad": 0.38, "ps": 5.36, "pd": 2.76}
    values.update(changes)
    return values


def failing(rows):
    return [row.parameter for row in rows if not row.agrees]


def test_compare_passes_half_a_percent():
    kit = figures()
    rows = study.compare(figures(**{"as": 0.68 * 1.005, "pd": 2.76 * 0.995}), kit)
    assert failing(rows) == []


def test_compare_fails_one_and_a_half_percent():
    kit = figures()
    assert failing(study.compare(figures(**{"as": 0.68 * 1.015}), kit)) == ["as"]
    assert failing(study.compare(figures(w=2.0 * 0.985), kit)) == ["w"]


def test_compare_fails_a_missing_parameter():
    project = figures()
    del project["pd"]
    rows = study.compare(project, figures())
    assert failing(rows) == ["pd"]
    assert math.isinf(rows[-1].difference)


def test_compare_fails_another_class_or_finger_count():
    assert failing(study.compare(figures(**{"class": "sg13_lv_pmos"}), figures())) == ["class"]
    assert failing(study.compare(figures(ng=4), figures())) == ["ng"]


# ---- netlist reading ---------------------------------------------------------

def finger(name, source, drain, gate="g", **values):
    sizes = {"W": 1.0, "L": 0.5, "AS": 0.34, "AD": 0.19, "PS": 2.68, "PD": 1.38}
    sizes.update(values)
    return Device(name, "sg13_lv_nmos", {"S": source, "G": gate, "D": drain, "B": "b"}, sizes)


def test_fingers_are_added_by_net():
    # the second finger is reported with S on the drain net
    devices = [finger("M1", "s", "da"), finger("M2", "da", "s", AS=0.19, AD=0.34, PS=1.38, PD=2.68)]
    role = {"s": "s", "da": "d"}.get
    total = study.combine(devices, lambda d: True, role, "test")
    assert total["ng"] == 2 and total["turned"] == 1
    assert total["as"] == pytest.approx(0.68) and total["ad"] == pytest.approx(0.38)
    assert total["ps"] == pytest.approx(5.36) and total["pd"] == pytest.approx(2.76)


def test_unlabelled_chain_is_numbered_from_an_end():
    devices = [finger("M1", "$2", "$1"), finger("M2", "$2", "$3"), finger("M3", "$4", "$3")]
    roles = study.chain_roles(devices, "test")
    assert roles in ({"$1": "s", "$2": "d", "$3": "s", "$4": "d"},
                     {"$4": "s", "$3": "d", "$2": "s", "$1": "d"})


def test_label_against_its_place_fails():
    devices = [finger("M1", "s0", "s1"), finger("M2", "s1", "s2")]
    with pytest.raises(StudyError, match="by its place"):
        study.chain_roles(devices, "test")


def test_no_finger_fails():
    with pytest.raises(StudyError, match="no MOS finger"):
        study.combine([finger("M1", "s", "d")], lambda d: False, {}.get, "test")


def test_unparsed_netlist_fails(tmp_path):
    empty = tmp_path / "empty.cir"
    empty.write_text("* nothing was extracted\n")
    with pytest.raises(StudyError, match="no .SUBCKT"):
        study.read_netlist(empty)
    garbled = tmp_path / "garbled.cir"
    garbled.write_text(".SUBCKT x\nM$1 a b c d sg13_lv_nmos L=0.5u W=oneu\n.ENDS x\n")
    with pytest.raises(StudyError, match="cannot read W=oneu"):
        study.read_netlist(garbled)
    short = tmp_path / "short.cir"
    short.write_text(".SUBCKT x\nM$1 a b\n.ENDS x\n")
    with pytest.raises(StudyError, match="cannot read device line"):
        study.read_netlist(short)


def test_missing_finger_value_fails():
    device = finger("M1", "s", "d")
    del device.values["PD"]
    with pytest.raises(StudyError, match="has no PD"):
        study.combine([device], lambda d: True, {"s": "s", "d": "d"}.get, "test")


# ---- kit and deck ------------------------------------------------------------

def test_missing_deck_fails(tmp_path):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"")
    with pytest.raises(StudyError, match="LVS deck not found"):
        study.extract(gds, tmp_path, "cell", root=tmp_path / "nokit")


def test_missing_pcell_library_fails(tmp_path):
    with pytest.raises(StudyError, match="PCell library not found"):
        study.kit_cell(SWEEP[0], tmp_path, root=tmp_path / "nokit")


@pytest.mark.usefixtures("klayout")
def test_deck_crash_fails(tmp_path):
    gds = tmp_path / "broken.gds"
    gds.write_text("not a layout\n")
    with pytest.raises(StudyError, match="exited with"):
        study.extract(gds, tmp_path, "broken")


# ---- study -------------------------------------------------------------------

@pytest.fixture(scope="module")
def results(tmp_path_factory, tech, klayout):
    out = tmp_path_factory.mktemp("pcell_study")
    return {r.point.name: r for r in study.run_study(out, SWEEP, tech=tech)}


@pytest.mark.usefixtures("klayout")
@pytest.mark.parametrize("point", SWEEP, ids=lambda p: p.name)
def test_row_extracts_as_the_kit_pcell(results, point):
    result = results[point.name]
    assert result.error is None, result.error
    assert result.folder.name == point.name

    known, reason = KNOWN_MISSES.get(point.name, (set(), ""))
    detail = "\n".join(
        f"{row.parameter:6} project {row.project}  kit {row.kit}  {100 * row.difference:.2f} %"
        for row in result.rows)
    if known:
        assert set(result.misses) == known, (
            f"known miss ({reason}) has changed; update KNOWN_MISSES\n{detail}")
    else:
        assert result.misses == [], f"differs by more than 1 %\n{detail}"
