# ----------------------------------------------------------------------------
# test_caps.py               MIM capacitor arrays
# ----------------------------------------------------------------------------

import re

import klayout.db as kdb
import pytest

from conftest import CASES, ROOT
from licmatch import caps, checks, views
from licmatch.build import build
from licmatch.checks.extract import CheckError
from licmatch.record import load
from licmatch.tech import Tech

ARRAYS = sorted(CASES.glob("cap_*.toml"))


def built(path, tech, out, placement=caps.array_map):
    record = load(path, tech)
    canvas, drawn = caps.draw(record, tech, placement)
    gds = out / f"{record.name}.gds"
    canvas.write(gds)
    return record, gds, drawn


@pytest.mark.parametrize("path", ARRAYS, ids=lambda p: p.stem)
def test_arrays_pass_their_checks(tech, tmp_path, path):
    record, gds, _ = built(path, tech, tmp_path)
    verdicts = checks.run(record, gds, tech)
    assert [v.check for v in verdicts] == ["centroid", "neighbours"]
    assert all(v.passed for v in verdicts), [v.line(record.name) for v in verdicts]


def test_dummy_slots_and_rings_are_dummies(tech):
    record = load(CASES / "cap_1to100.toml", tech)
    drawn = caps.array_map(record)
    assert (drawn.columns, drawn.rows) == (13, 13)
    letters = [u.letter for u in drawn.units]
    assert letters.count("A") == 1 and letters.count("B") == 100
    assert letters.count(caps.DUMMY) == 169 - 101
    lines = caps.device_lines(record, drawn)
    assert lines == [
        "XCA x out cap_cmim w=7u l=7u m=1",
        "XCB x in cap_cmim w=7u l=7u m=100",
        "XCDUMMY vss vss cap_cmim w=7u l=7u m=68",
    ]


def swapped(record):
    # the A unit trades places with the B unit on its right after validation
    drawn = caps.array_map(record)
    grid = {(u.column, u.row): u for u in drawn.units}
    a = next(u for u in drawn.units if u.letter == "A")
    b = grid[(a.column + 1, a.row)]
    a.column, b.column = b.column, a.column
    return drawn


def test_moved_unit_fails_the_centroid(tech, tmp_path):
    record, gds, _ = built(CASES / "cap_1to100.toml", tech, tmp_path, swapped)
    found = {v.check: v for v in checks.run(record, gds, tech)}
    assert not found["centroid"].passed
    assert "worst A dx +9.0000" in found["centroid"].detail
    assert found["neighbours"].passed


def test_array_without_dummies_fails_neighbours(tech, tmp_path):
    record, gds, _ = built(CASES / "checks" / "cap_no_dummies.toml", tech, tmp_path)
    found = {v.check: v for v in checks.run(record, gds, tech)}
    assert found["centroid"].passed
    assert not found["neighbours"].passed


def test_empty_cell_fails(tech, tmp_path):
    record = load(CASES / "cap_1to1.toml", tech)
    layout = kdb.Layout()
    layout.create_cell(record.name)
    gds = tmp_path / "empty.gds"
    layout.write(str(gds))
    with pytest.raises(CheckError, match="layer MIM"):
        checks.run(record, gds, tech)


def test_wrong_layer_map_fails(tech, tmp_path):
    record, gds, _ = built(CASES / "cap_1to4.toml", tech, tmp_path)
    wrong = Tech()
    wrong.layers = dict(tech.layers)
    wrong.layers["Metal5.drawing"], wrong.layers["Metal4.drawing"] = (
        tech.layers["Metal4.drawing"], tech.layers["Metal5.drawing"])
    verdicts = checks.run(record, gds, wrong)
    assert not any(v.passed for v in verdicts)


def test_cap_bench_instances_follow_the_subcircuit_pins(tech, tmp_path):
    deck = (ROOT / "benches" / "primitives" / "cap.sp").read_text()
    instances = [line.split() for line in deck.splitlines() if re.match(r"X\d+\s", line)]
    assert sorted(words[-1] for words in instances) == sorted(p.stem for p in ARRAYS)
    for words in instances:
        record = load(CASES / f"{words[-1]}.toml", tech)
        pins = record.pins()
        nodes = words[1:-1]
        # shared top plate, then each letter's bottom plate, then the dummies to ground
        assert pins[0] == record.net("A", "t")
        assert pins[1:3] == [record.net("A", "b"), record.net("B", "b")]
        assert nodes[0].startswith("x") and nodes[1].startswith("a") and nodes[2].startswith("b")
        assert nodes[3] == "0" and pins[3] == record.body


def test_views_of_an_array(tech, tmp_path):
    record = load(CASES / "cap_1to4.toml", tech)
    paths = build(record, tech, tmp_path)
    assert views.spice_pins(paths["spice"].read_text(), record.name) == ["x", "out", "in", "vss"]
    assert views.symbol_pins(paths["sym"].read_text()) == ["x", "out", "in", "vss"]
