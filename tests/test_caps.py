# ----------------------------------------------------------------------------
# test_caps.py               MIM capacitor arrays
# ----------------------------------------------------------------------------

import re
import tomllib

import klayout.db as kdb
import pytest

from conftest import CASES, RECORDS, ROOT, cut_out, read, region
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
    ring = ["ring"] if record.ring != "none" else []
    assert [v.check for v in verdicts] == ["centroid", "neighbours", "size", "dummies"] + ring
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


# ---- plate sizes -----------------------------------------------------------------

def plate_boxes(layout, cell, tech):
    index = layout.find_layer(*tech.layer("MIM"))
    return sorted((s.box for s in cell.shapes(index).each()), key=lambda b: (b.bottom, b.left))


def centre_plate(boxes):
    every = kdb.Region()
    for box in boxes:
        every.insert(box)
    middle = every.bbox().center()
    return next(b for b in boxes if b.center() == middle)


def replace_plates(tech, gds, out, changes):
    """A copy of the cell with each plate in changes swapped for its new shape."""
    layout, cell = read(gds)
    index = layout.find_layer(*tech.layer("MIM"))
    chosen = [s for s in cell.shapes(index).each() if s.box in changes]
    assert len(chosen) == len(changes)
    for shape in chosen:
        new = changes[shape.box]
        cell.shapes(index).erase(shape)
        cell.shapes(index).insert(new)
    path = out / "changed.gds"
    layout.write(str(path))
    return path


def size_verdict(record, gds, tech):
    return {v.check: v for v in checks.run(record, gds, tech)}["size"]


@pytest.fixture
def large(tech, tmp_path):
    record, gds, _ = built(CASES / "cap_1to100.toml", tech, tmp_path)
    return record, gds, plate_boxes(*read(gds), tech)


def test_plates_of_the_record_size_pass(tech, large):
    record, gds, _ = large
    verdict = size_verdict(record, gds, tech)
    assert verdict.passed, verdict.detail
    assert verdict.detail == "169 plates of 7.000 x 7.000 um"
    assert verdict.subject == "A,B,dummy"


def test_centre_plate_shrunk_on_every_side_fails(tech, tmp_path, large):
    # 0.1 um on each side of a 7 um plate is about 2.8 % of its area
    record, gds, boxes = large
    centre = centre_plate(boxes)
    gds = replace_plates(tech, gds, tmp_path, {centre: centre.enlarged(-100, -100)})
    verdict = size_verdict(record, gds, tech)
    assert not verdict.passed
    x, y = centre.center().x / 1000, centre.center().y / 1000
    assert verdict.detail == (f"1 of 169 plates differ from the record's 7.000 x 7.000 um, "
                              f"the first A at ({x:.3f}, {y:.3f}) um is 6.800 x 6.800 um")
    found = {v.check: v for v in checks.run(record, gds, tech)}
    assert found["neighbours"].passed


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
@pytest.mark.parametrize("step", [-5, 5], ids=["shrunk", "grown"])
def test_plate_one_grid_step_off_on_one_side_fails(tech, tmp_path, large, side, step):
    record, gds, boxes = large
    centre = centre_plate(boxes)
    plate = min((b for b in boxes if b.bottom == centre.bottom and b.left > centre.left),
                key=lambda b: b.left)
    left, bottom, right, top = plate.left, plate.bottom, plate.right, plate.top
    if side == "left":
        left -= step
    elif side == "right":
        right += step
    elif side == "bottom":
        bottom -= step
    else:
        top += step
    gds = replace_plates(tech, gds, tmp_path, {plate: kdb.Box(left, bottom, right, top)})
    verdict = size_verdict(record, gds, tech)
    assert not verdict.passed
    width, length = (7.0 + step / 1000, 7.0) if side in ("left", "right") else (
        7.0, 7.0 + step / 1000)
    assert "1 of 169 plates differ" in verdict.detail and "the first B at " in verdict.detail
    assert verdict.detail.endswith(f"um is {width:.3f} x {length:.3f} um")


def test_dummy_plate_shrunk_fails(tech, tmp_path, large):
    record, gds, boxes = large
    corner = boxes[0]
    gds = replace_plates(tech, gds, tmp_path, {corner: corner.enlarged(-100, -100)})
    verdict = size_verdict(record, gds, tech)
    assert not verdict.passed
    assert "1 of 169 plates differ" in verdict.detail
    assert "the first dummy at " in verdict.detail and "is 6.800 x 6.800 um" in verdict.detail


def test_notched_plate_fails(tech, tmp_path, large):
    # the notch leaves the bounding box at the record's size
    record, gds, boxes = large
    centre = centre_plate(boxes)
    notch = kdb.Box(centre.left, centre.bottom, centre.left + 5, centre.bottom + 5)
    notched = next((kdb.Region(centre) - kdb.Region(notch)).each())
    gds = replace_plates(tech, gds, tmp_path, {centre: notched})
    verdict = size_verdict(record, gds, tech)
    assert not verdict.passed
    x, y = centre.center().x / 1000, centre.center().y / 1000
    assert verdict.detail.endswith(f"the first A at ({x:.3f}, {y:.3f}) um is not a rectangle")


@pytest.mark.parametrize("lower, upper", [(-100, -5), (-5, -100)])
def test_first_differing_plate_is_the_lowest(tech, tmp_path, large, lower, upper):
    record, gds, boxes = large
    first, last = boxes[0], boxes[-1]
    gds = replace_plates(tech, gds, tmp_path, {first: first.enlarged(lower, lower),
                                                last: last.enlarged(upper, upper)})
    verdict = size_verdict(record, gds, tech)
    assert not verdict.passed
    size = 7.0 + 2 * lower / 1000
    x, y = first.center().x / 1000, first.center().y / 1000
    assert "2 of 169 plates differ" in verdict.detail
    assert verdict.detail.endswith(f"dummy at ({x:.3f}, {y:.3f}) um is {size:.3f} x {size:.3f} um")


# ---- ring --------------------------------------------------------------------------

@pytest.fixture
def ringed(tech, tmp_path):
    record, gds, _ = built(CASES / "cap_1to4.toml", tech, tmp_path)
    layout, cell = read(gds)
    ring = next(p for p in region(layout, cell, tech, "Activ").each() if p.holes() == 1)
    outer = ring.bbox()
    hole = (kdb.Region(outer) - kdb.Region(ring)).bbox()
    return record, gds, outer, hole


def ring_verdict(record, gds, tech):
    return {v.check: v for v in checks.run(record, gds, tech)}["ring"]


def test_ring_of_an_array_passes(tech, ringed):
    record, gds, _, _ = ringed
    verdict = ring_verdict(record, gds, tech)
    assert verdict.passed, verdict.detail
    assert verdict.detail.endswith("net vss")


def test_ring_top_side_cut_from_activ_fails(tech, tmp_path, ringed):
    record, gds, outer, hole = ringed
    layout, cell = read(gds)
    cut_out(layout, cell, tech, kdb.Region(kdb.Box(hole.left, hole.top, hole.right, outer.top)),
            names=("Activ",))
    gds = tmp_path / "cut.gds"
    layout.write(str(gds))
    verdict = ring_verdict(record, gds, tech)
    assert not verdict.passed
    assert "0 closed Activ rings around the devices" in verdict.detail


def test_ring_left_side_cut_from_metal1_fails(tech, tmp_path, ringed):
    record, gds, outer, hole = ringed
    layout, cell = read(gds)
    cut_out(layout, cell, tech, kdb.Region(kdb.Box(outer.left, hole.bottom, hole.left, hole.top)),
            names=("Metal1",))
    gds = tmp_path / "cut.gds"
    layout.write(str(gds))
    verdict = ring_verdict(record, gds, tech)
    assert not verdict.passed
    assert "0 closed Metal1 rings around the devices" in verdict.detail


def top_contacts(layout, cell, tech, hole):
    index = layout.find_layer(*tech.layer("Cont"))
    shapes = [s for s in cell.shapes(index).each() if s.box.bottom > hole.top]
    return index, sorted(shapes, key=lambda s: s.box.left)


def test_one_ring_contact_deleted_passes(tech, tmp_path, ringed):
    # one missing contact leaves a 0.52 um gap, well inside the 2 um contact-gap rule
    record, gds, _, hole = ringed
    layout, cell = read(gds)
    index, top = top_contacts(layout, cell, tech, hole)
    cell.shapes(index).erase(top[len(top) // 2])
    gds = tmp_path / "contact.gds"
    layout.write(str(gds))
    verdict = ring_verdict(record, gds, tech)
    assert verdict.passed, verdict.detail
    assert "widest contact gap 0.520 um on the top side" in verdict.detail


@pytest.mark.parametrize("gap, passes", [(1995, True), (2005, False)])
def test_ring_contact_gap_limit(tech, tmp_path, ringed, gap, passes):
    # six top-side contacts go and one is put back so that its space to the next is gap nm
    record, gds, _, hole = ringed
    layout, cell = read(gds)
    index, top = top_contacts(layout, cell, tech, hole)
    keep, stop = top[2].box, top[9].box.left
    for shape in top[3:9]:
        cell.shapes(index).erase(shape)
    size = tech.nm("Cnt_a")
    left = stop - gap - size
    cell.shapes(index).insert(kdb.Box(left, keep.bottom, left + size, keep.top))
    gds = tmp_path / "gap.gds"
    layout.write(str(gds))
    verdict = ring_verdict(record, gds, tech)
    assert verdict.passed is passes, verdict.detail
    width = "1.995" if passes else "2.005"
    assert f"widest contact gap {width} um on the top side" in verdict.detail


def join_shapes(layout, cell, tech):
    """The Via1, Metal2 and Via2 that join the ring to the dummy spine."""
    found = {}
    for name in ("Via1", "Metal2", "Via2"):
        index = layout.find_layer(*tech.layer(name))
        found[name] = (index, list(cell.shapes(index).each()))
        assert len(found[name][1]) == 1, name
    return found


def test_ring_left_off_the_dummy_spine_fails(tech, tmp_path, ringed):
    record, gds, _, _ = ringed
    layout, cell = read(gds)
    index, (via,) = join_shapes(layout, cell, tech)["Via2"]
    cell.shapes(index).erase(via)
    gds = tmp_path / "loose.gds"
    layout.write(str(gds))
    verdict = ring_verdict(record, gds, tech)
    assert not verdict.passed
    assert "which is no labelled pin" in verdict.detail


def test_ring_on_a_signal_spine_fails(tech, tmp_path, ringed):
    # the join moves from the vss spine to the in spine, which is also a labelled pin
    record, gds, _, _ = ringed
    layout, cell = read(gds)
    texts = layout.find_layer(*tech.layer("Metal3.text"))
    spine = {s.text.string: s.text.x for s in cell.shapes(texts).each()}
    shift = kdb.Vector(spine["in"] - spine["vss"], 0)
    for index, shapes in join_shapes(layout, cell, tech).values():
        for shape in shapes:
            cell.shapes(index).transform(shape, kdb.Trans(shift))
    gds = tmp_path / "moved.gds"
    layout.write(str(gds))
    verdict = ring_verdict(record, gds, tech)
    assert not verdict.passed
    assert verdict.detail.endswith("and the ring is on in, the record gives vss")


def test_isolated_rings_with_their_pins_swapped_fail(tech, tmp_path):
    # the shared ring check names each ring's net against the record's body and iso nets
    record = load(CASES / "iso_n_pair.toml", tech)
    gds = build(record, tech, tmp_path)["gds"]
    layout, cell = read(gds)
    texts = layout.find_layer(*tech.layer("Metal1.text"))
    swap = {record.body: record.iso, record.iso: record.body}
    for shape in list(cell.shapes(texts).each()):
        text = shape.text
        text.string = swap[text.string]
        shape.text = text
    layout.write(str(gds))
    verdict = ring_verdict(record, gds, tech)
    assert not verdict.passed
    assert verdict.detail.endswith(f"and the inner ring is on {record.iso}, "
                                   f"the record gives {record.body}")


RINGED = [path for path in RECORDS
          if tomllib.loads(path.read_text()).get("ring", "none") != "none"]


@pytest.mark.parametrize("path", RINGED, ids=lambda p: p.stem)
def test_every_ringed_record_runs_the_ring_check(tech, tmp_path, path):
    record = load(path, tech)
    gds = build(record, tech, tmp_path)["gds"]
    rings = [v for v in checks.run(record, gds, tech) if v.check == "ring"]
    expected = sum(record.multiplier.values()) if record.kind == "pseudo_res" else 1
    assert len(rings) == expected, [v.line(record.name) for v in rings]
    assert all(v.passed for v in rings), [v.line(record.name) for v in rings]


def test_ringed_records_include_every_kind():
    kinds = {tomllib.loads(path.read_text())["kind"] for path in RINGED}
    assert kinds == {"pair", "mirror", "cap_array", "pseudo_res"}


# ---- inputs that must fail -----------------------------------------------------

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
    found = {v.check: v for v in checks.run(record, gds, wrong)}
    assert not found["centroid"].passed and not found["neighbours"].passed
    # the plate outlines and the ring are read from MIM, Activ and Metal1, which keep their layers
    assert found["size"].passed and found["ring"].passed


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
