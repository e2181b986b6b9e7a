# ----------------------------------------------------------------------------
# test_dummies.py            drawn dummy count against the record
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from conftest import CASES
from licmatch import checks
from licmatch.build import build
from licmatch.checks.extract import Finger
from licmatch.checks.extract import labels_of
from licmatch.checks.matching import dummy_rows, shorts
from licmatch.record import Record, load


def verdicts(path, gds, tech):
    return {v.check: v for v in checks.run(load(path, tech), gds, tech)}


def delete_gate(gds, tech, x_um):
    """Remove the gate poly, pad included, of the finger whose gate centre is at x_um."""
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.top_cells()[0]
    poly = layout.find_layer(*tech.layer("GatPoly"))
    activ = kdb.Region(cell.shapes(layout.find_layer(*tech.layer("Activ")))).merged()
    gates = kdb.Region(cell.shapes(poly)).merged()
    x = round(x_um * 1000)
    row = next(p for p in activ.each() if p.bbox().left < x < p.bbox().right)
    point = kdb.Point(x, row.bbox().center().y)
    finger = [p for p in gates.each() if p.inside(point)]
    assert len(finger) == 1, f"no single gate at x {x_um} um"
    cell.shapes(poly).clear()
    cell.shapes(poly).insert(gates - kdb.Region(finger[0]))
    layout.write(str(gds))


# ---- the cases of the issue ------------------------------------------------------

@pytest.mark.parametrize("name, x_um", [
    ("pair_n_abba_tail", 10.120),
    ("iso_n_pair", 10.120),
    ("mirror_hvn_1to2", 36.890),
])
def test_outer_dummy_deleted_fails(tech, tmp_path, name, x_um):
    path = CASES / f"{name}.toml"
    gds = build(load(path, tech), tech, tmp_path)["gds"]
    assert verdicts(path, gds, tech)["dummies"].passed
    delete_gate(gds, tech, x_um)
    verdict = verdicts(path, gds, tech)["dummies"]
    assert not verdict.passed
    assert "1 dummy finger at its right end" in verdict.detail
    assert "the record gives 2" in verdict.detail


@pytest.mark.parametrize("x_um, side", [(9.240, "right"), (1.320, "left")])
def test_inner_dummy_deleted_names_the_missing_dummy(tech, tmp_path, x_um, side):
    # the gap shorts the active end diffusion to the outer dummy's, which neighbours sees
    path = CASES / "pair_n_abba_tail.toml"
    gds = build(load(path, tech), tech, tmp_path)["gds"]
    delete_gate(gds, tech, x_um)
    found = verdicts(path, gds, tech)
    assert not found["dummies"].passed
    assert f"1 dummy finger at its {side} end" in found["dummies"].detail
    assert not found["neighbours"].passed
    assert found["shorts"].detail == "1 shorted: tail and vss"
    assert found["centroid"].passed


def test_dummy_row_of_a_map_deleted_fails(tech, tmp_path):
    path = CASES / "quad_n_cross.toml"
    gds = build(load(path, tech), tech, tmp_path)["gds"]
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.top_cells()[0]
    poly = layout.find_layer(*tech.layer("GatPoly"))
    gates = kdb.Region(cell.shapes(poly)).merged()
    lowest = min(p.bbox().bottom for p in gates.each())
    kept = kdb.Region([p for p in gates.each() if p.bbox().bottom != lowest])
    cell.shapes(poly).clear()
    cell.shapes(poly).insert(kept)
    layout.write(str(gds))
    verdict = verdicts(path, gds, tech)["dummies"]
    assert not verdict.passed
    assert "0 dummy rows below the map, the record gives 1" in verdict.detail


def built_with_two_dummies(path, tech, folder):
    """The cell of a one-dummy record drawn with two dummies, checked against the record."""
    wider = folder / path.name
    wider.write_text(path.read_text().replace("dummies    = 1", "dummies    = 2"))
    return build(load(wider, tech), tech, folder)["gds"]


def test_cell_with_more_dummies_than_its_record_fails(tech, tmp_path):
    path = CASES / "pair_n_abba_tail.toml"
    gds = built_with_two_dummies(path, tech, tmp_path)
    verdict = verdicts(path, gds, tech)["dummies"]
    assert not verdict.passed
    assert "4 dummy fingers at its left end" in verdict.detail
    assert "4 dummy fingers at its right end" in verdict.detail


@pytest.mark.parametrize("name", ["pr_pair_2st", "rppd_pair_abba", "rppd_pair_map"])
def test_other_kinds_count_their_dummies(tech, tmp_path, name):
    path = CASES / f"{name}.toml"
    gds = build(load(path, tech), tech, tmp_path)["gds"]
    assert verdicts(path, gds, tech)["dummies"].passed
    fewer = tmp_path / "fewer" / f"{name}.toml"
    fewer.parent.mkdir()
    fewer.write_text(path.read_text().replace("dummies    = 1", "dummies    = 0")
                     .replace("dummies    = 2", "dummies    = 1"))
    gds = build(load(fewer, tech), tech, tmp_path / "fewer")["gds"]
    assert not verdicts(path, gds, tech)["dummies"].passed


# ---- synthetic rows ----------------------------------------------------------------

def row(units, y=0, diffusion=0):
    fingers = []
    for k, unit in enumerate(units):
        box = kdb.Box(1000 * k, y, 1000 * k + 100, y + 1000)
        fingers.append(Finger(box, "g", "d", "s", diffusion, "dummy" if unit == "x" else unit))
    return fingers


def record(dummies, pattern=("AB",)):
    return Record("synthetic", "synthetic", "pair", "sg13_lv_nmos", 1.0, 0.1, 1,
                  {"A": 1, "B": 1}, list(pattern), dummies, "none")


@pytest.mark.parametrize("units, words", [
    ("xxABx", "2 dummy fingers at its left end"),
    ("xABxx", "2 dummy fingers at its right end"),
])
def test_one_extra_dummy_at_either_end_fails(units, words):
    verdict = dummy_rows(record(1), row(units))
    assert not verdict.passed
    assert words in verdict.detail


def test_row_without_its_dummies_fails_and_an_exact_one_passes():
    assert not dummy_rows(record(1), row("AB")).passed
    assert dummy_rows(record(1), row("xABx")).passed
    assert dummy_rows(record(0), row("AB")).passed


@pytest.mark.parametrize("below, above, where", [
    ("xxxx", "xxx", "y 6.000 um"),
    ("xxx", "xxxx", "y 0.000 um"),
])
def test_short_dummy_row_of_a_map_fails_below_or_above(below, above, where):
    fingers = row(below, 0, 0) + row("xABx", 2000, 1) + row("xBAx", 4000, 2) + row(above, 6000, 3)
    verdict = dummy_rows(record(1, ("AB", "BA")), fingers)
    assert not verdict.passed
    assert f"the dummy row at {where} has 3 fingers, a row of units 4" in verdict.detail


def test_dummy_row_between_rows_of_units_fails():
    fingers = (row("xxxx", 0, 0) + row("xABx", 2000, 1) + row("xxxx", 3000, 4)
               + row("xBAx", 4000, 2) + row("xxxx", 6000, 3))
    verdict = dummy_rows(record(1, ("AB", "BA")), fingers)
    assert not verdict.passed
    assert "a dummy row at y 3.000 um stands between rows of units" in verdict.detail


def test_no_fingers_fail():
    assert not dummy_rows(record(1), []).passed


def test_shorts_name_each_joined_pair():
    found = row("xABx")
    assert shorts(record(1), [], found).passed
    verdict = shorts(record(1), ["vss,tail", "outp,inn,outn"], found)
    assert not verdict.passed
    assert verdict.detail == "2 shorted: tail and vss; inn and outn and outp"


def test_shorts_are_not_judged_without_the_devices():
    verdict = shorts(record(1), [], row("xAx"))
    assert not verdict.passed
    assert verdict.detail.startswith("not judged, the record's devices are not found: B has 0")
    assert labels_of("tail,vss") == {"tail", "vss"}
    assert labels_of(None) == set()


# ---- MIM arrays --------------------------------------------------------------------

def test_mim_corner_dummy_deleted_fails(tech, tmp_path):
    path = CASES / "cap_1to4.toml"
    gds = build(load(path, tech), tech, tmp_path)["gds"]
    assert verdicts(path, gds, tech)["dummies"].passed
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.top_cells()[0]
    mim = layout.find_layer(*tech.layer("MIM"))
    corner = min(cell.shapes(mim).each(), key=lambda s: (s.box.right, s.box.top))
    cell.shapes(mim).erase(corner)
    layout.write(str(gds))
    verdict = verdicts(path, gds, tech)["dummies"]
    assert not verdict.passed
    assert "column 0 row 0 holds no plate, the record gives dummy" in verdict.detail


def test_mim_array_with_one_ring_too_many_fails(tech, tmp_path):
    path = CASES / "cap_1to4.toml"
    gds = built_with_two_dummies(path, tech, tmp_path)
    verdict = verdicts(path, gds, tech)["dummies"]
    assert not verdict.passed
    assert "stand in 9 columns and 6 rows, the record gives 7 and 4" in verdict.detail
