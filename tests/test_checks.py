# ----------------------------------------------------------------------------
# test_checks.py             centroid, neighbour and ring checks
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import CASES, RECORDS, ROOT
from licmatch import checks, cli
from licmatch.build import build
from licmatch.checks.ring import _side_gaps
from licmatch.checks.extract import CheckError, Finger
from licmatch.checks.matching import centroid, neighbours
from licmatch.record import Record, load
from licmatch.tech import Tech

FAULTS = ROOT / "tests" / "faults"


def built(record_path, tech, out):
    record = load(record_path, tech)
    return record, build(record, tech, out)["gds"]


def verdicts(record_path, gds, tech):
    return {v.check: v for v in checks.run(load(record_path, tech), gds, tech)}


# ---- synthetic fingers ---------------------------------------------------------

def synthetic(letters, shifts=None, fingers=2, width=1000):
    """Letters side by side, mirrored about x = 0, each finger 100 nm long."""
    shifts = shifts or {}
    record = Record("synthetic", "synthetic", "pair", "sg13_lv_nmos", 1.0, 0.1, 1,
                    {x: fingers for x in letters}, ["".join(letters)], 0, "none")
    result = []
    for k, letter in enumerate(letters):
        for side in (-1, 1):
            x = side * 1000 * (k + 1) + shifts.get(letter, 0)
            box = kdb.Box(x - 50, 0, x + 50, width)
            result.append(Finger(box, letter, "d", "s", 0, letter))
    return record, result


def test_centroid_one_grid_step_passes_and_two_fail():
    # moving one A finger by 4 steps puts A 2 steps from its own mean and 1 from the common centre
    record, fingers = synthetic("AB")
    fingers[0].box.move(kdb.Vector(20, 0))
    verdict = centroid(record, fingers)
    assert verdict.passed
    assert verdict.figures["offset"][0] == pytest.approx(5.0)
    record, fingers = synthetic("AB")
    fingers[0].box.move(kdb.Vector(40, 0))
    verdict = centroid(record, fingers)
    assert not verdict.passed
    assert verdict.figures["offset"][0] == pytest.approx(10.0)


@pytest.mark.parametrize("shifts, worst", [
    ({"A": 30, "C": -60}, "C"),
    ({"A": -60, "C": 30}, "A"),
])
def test_centroid_reports_the_worst_letter_in_either_order(shifts, worst):
    record, fingers = synthetic("ABC", shifts)
    verdict = centroid(record, fingers)
    assert not verdict.passed
    assert verdict.figures["worst"] == worst
    assert f"worst {worst} " in verdict.detail


def test_centroid_worked_by_hand_on_unequal_widths():
    record, fingers = synthetic("AB")
    fingers[1].box = kdb.Box(950, 0, 1050, 3000)
    verdict = centroid(record, fingers)
    # A: x (-1000*1000 + 1000*3000) / 4000 = 500, y (500*1000 + 1500*3000) / 4000 = 1250
    # B: x 0, y 500; all: x 2000000 / 6000, y (5000000 + 1000000) / 6000
    assert verdict.figures["centre"] == pytest.approx((2000000 / 6000, 1000.0))
    assert verdict.figures["worst"] == "B"
    assert verdict.figures["offset"] == pytest.approx((-1000 / 3, -500.0))


def test_centroid_of_a_built_pair_worked_by_hand(tech, tmp_path):
    record, gds = built(CASES / "pair_n_min.toml", tech, tmp_path)
    # finger pitch is l + 2 Cnt_f + Cnt_a; the gate of finger k starts Cnt_a / 2 + Cnt_f after column k
    pitch = 130 + 2 * tech.nm("Cnt_f") + tech.nm("Cnt_a")
    centre = [pitch * k + tech.nm("Cnt_a") // 2 + tech.nm("Cnt_f") + 130 / 2 for k in range(6)]
    # row is dummy A B B A dummy with one finger a unit
    expected_x = (centre[1] + centre[2] + centre[3] + centre[4]) / 4
    verdict = verdicts(CASES / "pair_n_min.toml", gds, tech)["centroid"]
    assert verdict.passed
    assert verdict.figures["centre"] == (expected_x, 250.0)
    assert expected_x == 1530


def test_wrong_finger_count_fails():
    record, fingers = synthetic("AB")
    record.multiplier["B"] = 3
    verdict = centroid(record, fingers)
    assert not verdict.passed
    assert "B has 2 fingers, the record gives 3" in verdict.detail


def test_no_fingers_fails():
    record, _ = synthetic("AB")
    assert not centroid(record, []).passed
    assert not neighbours(record, []).passed


# ---- neighbours ----------------------------------------------------------------

def test_end_finger_without_dummy_fails_neighbours(tech, tmp_path):
    path = CASES / "checks" / "no_dummies.toml"
    _, gds = built(path, tech, tmp_path)
    found = verdicts(path, gds, tech)
    assert found["centroid"].passed
    assert not found["neighbours"].passed
    assert "end on the left and gate on the right" in found["neighbours"].detail


def test_finger_at_another_pitch_fails_neighbours():
    record, fingers = synthetic("AB")
    for finger in fingers:
        finger.box = kdb.Box(finger.box.left, 0, finger.box.right, 1000)
    # B at +-2000, A at +-1000: the inner A fingers see a gap of 2000 on one side
    assert not neighbours(record, fingers).passed


def test_map_without_dummy_rows_fails_neighbours(tech, tmp_path):
    path = CASES / "checks" / "quad_no_dummies.toml"
    _, gds = built(path, tech, tmp_path)
    found = verdicts(path, gds, tech)
    assert found["centroid"].passed
    assert not found["neighbours"].passed


def test_map_row_without_a_row_below_fails_neighbours():
    # two rows of dummy, A, B, dummy over dummy, B, A, dummy: alike along each row only
    record = Record("quad", "quad", "pair", "sg13_lv_nmos", 1.0, 0.1, 1,
                    {"A": 2, "B": 2}, ["AB", "BA"], 1, "none")
    fingers = []
    for y, letters in ((0, "xABx"), (3000, "xBAx")):
        for k, letter in enumerate(letters):
            box = kdb.Box(1000 * k - 50, y, 1000 * k + 50, y + 1000)
            unit = "dummy" if letter == "x" else letter
            fingers.append(Finger(box, unit, "d", "s", y, unit))
    verdict = neighbours(record, fingers)
    assert not verdict.passed
    assert "end below and gate above" in verdict.detail


def test_map_with_dummy_rows_passes_neighbours(tech, tmp_path):
    path = CASES / "quad_n_cross.toml"
    _, gds = built(path, tech, tmp_path)
    assert verdicts(path, gds, tech)["neighbours"].passed


# ---- rings ---------------------------------------------------------------------

def test_ring_with_one_side_deleted_fails(tech, tmp_path):
    path = CASES / "pair_n_abba_tail.toml"
    _, gds = built(path, tech, tmp_path)
    subprocess.run([sys.executable, str(FAULTS / "delete_ring_side.py"), str(gds)], check=True)
    found = verdicts(path, gds, tech)
    assert not found["ring"].passed
    assert found["centroid"].passed and found["neighbours"].passed


def gapped_ring(tech, tmp_path, gap):
    """The tail case with bottom-side ring contacts removed so that one space is gap nm."""
    path = CASES / "pair_n_abba_tail.toml"
    _, gds = built(path, tech, tmp_path)
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.top_cells()[0]
    cont = layout.find_layer(*tech.layer("Cont"))
    activ = kdb.Region(cell.shapes(layout.find_layer(*tech.layer("Activ")))).merged()
    outer = [p for p in activ.each() if p.holes() == 1][0].bbox()
    bottom = sorted((s for s in cell.shapes(cont).each()
                     if s.box.bottom < outer.bottom + 300), key=lambda s: s.box.left)
    keep, gone = bottom[2], bottom[3:9]
    stop = bottom[9].box.left
    for shape in gone:
        cell.shapes(cont).erase(shape)
    left = stop - gap - 160
    cell.shapes(cont).insert(kdb.Box(left, keep.box.bottom, left + 160, keep.box.top))
    layout.write(str(gds))
    return path, gds


@pytest.mark.parametrize("gap, passes", [(1995, True), (2005, False)])
def test_ring_contact_gap_limit(tech, tmp_path, gap, passes):
    path, gds = gapped_ring(tech, tmp_path, gap)
    verdict = verdicts(path, gds, tech)["ring"]
    assert verdict.passed is passes, verdict.detail
    if not passes:
        assert "2.005 um on the bottom side" in verdict.detail


def test_side_gaps_count_the_corners():
    outer, hole = kdb.Box(0, 0, 10000, 3000), kdb.Box(300, 300, 9700, 2700)
    contacts = [kdb.Box(x, 70, x + 160, 230) for x in range(2500, 9000, 340)]
    gaps = _side_gaps(contacts, outer, hole)
    assert gaps["bottom"] == 2500
    assert gaps["top"] == 10000


# ---- inputs that must fail -----------------------------------------------------

def test_missing_gds_fails(tech, tmp_path):
    with pytest.raises(CheckError, match="GDS not found"):
        checks.run(load(CASES / "pair_n_min.toml", tech), tmp_path / "none.gds", tech)
    assert cli.main(["check", str(CASES / "pair_n_min.toml"), str(tmp_path / "none.gds")]) == 1


def test_garbled_gds_fails(tmp_path, capsys):
    gds = tmp_path / "pair_n_min.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    assert cli.main(["check", str(CASES / "pair_n_min.toml"), str(gds)]) == 1
    assert "cannot read the GDS" in capsys.readouterr().err


def test_empty_cell_fails(tech, tmp_path):
    layout = kdb.Layout()
    layout.create_cell("pair_n_min")
    gds = tmp_path / "empty.gds"
    layout.write(str(gds))
    with pytest.raises(CheckError, match="layer Activ .1/0. has no shapes"):
        checks.run(load(CASES / "pair_n_min.toml", tech), gds, tech)


def test_wrong_layer_map_fails(tech, tmp_path):
    record, gds = built(CASES / "pair_n_abba_tail.toml", tech, tmp_path)
    wrong = Tech()
    wrong.layers = dict(tech.layers)
    wrong.layers["GatPoly.drawing"], wrong.layers["Metal1.drawing"] = (
        tech.layers["Metal1.drawing"], tech.layers["GatPoly.drawing"])
    found = {v.check: v for v in checks.run(record, gds, wrong)}
    assert not any(v.passed for v in found.values())


# ---- the library ---------------------------------------------------------------

@pytest.mark.parametrize("path", RECORDS, ids=lambda p: p.stem)
def test_every_record_passes_its_checks(tech, tmp_path, path):
    _, gds = built(path, tech, tmp_path)
    for verdict in checks.run(load(path, tech), gds, tech):
        assert verdict.passed, verdict.line(path.stem)


def test_placement_fault_builds_and_fails_only_the_centroid(tech, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src")
    with open(FAULTS / "finger_off_centroid.patch") as patch:
        subprocess.run(["patch", "-p1"], cwd=copy, stdin=patch, check=True, capture_output=True)
    record = CASES / "pair_n_abba_tail.toml"
    environment = dict(os.environ, PYTHONPATH=str(copy / "src"))
    run = lambda *args: subprocess.run([sys.executable, "-m", "licmatch", *args], cwd=copy,
                                       env=environment, capture_output=True, text=True)
    assert run("build", str(record), "-o", "out").returncode == 0
    result = run("check", str(record), "out/gds/pair_n_abba_tail.gds")
    assert result.returncode == 1
    assert "centroid pair_n_abba_tail A,B: FAIL" in result.stdout
    assert "neighbours pair_n_abba_tail A,B: PASS" in result.stdout
    assert "ring pair_n_abba_tail substrate: PASS" in result.stdout
