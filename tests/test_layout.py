# ----------------------------------------------------------------------------
# test_layout.py             drawn cells: grid, pins and rings
# ----------------------------------------------------------------------------

import tomllib

import klayout.db as kdb
import pytest

from conftest import RECORDS, ROOT
from licmatch.build import draw
from licmatch.record import load


def has_one_ring(path):
    # a pseudo-resistor pair draws one ring for each element, tested in test_pseudo.py
    record = tomllib.loads(path.read_text())
    return record.get("ring", "none") != "none" and record["kind"] != "pseudo_res"


RINGED = [path for path in RECORDS if has_one_ring(path)]


@pytest.fixture(scope="module")
def cells(tech):
    return {path.stem: (load(path, tech), draw(load(path, tech), tech)[0]) for path in RECORDS}


@pytest.mark.parametrize("path", RECORDS, ids=lambda p: p.stem)
def test_every_vertex_is_on_the_grid(cells, path):
    _, canvas = cells[path.stem]
    for layer in canvas.layout.layer_indexes():
        for shape in canvas.cell.shapes(layer).each():
            if shape.is_text():
                continue
            for point in shape.polygon.each_point_hull():
                assert point.x % 5 == 0 and point.y % 5 == 0, (shape, layer)


@pytest.mark.parametrize("path", RECORDS, ids=lambda p: p.stem)
def test_every_pin_is_labelled_on_its_metal(cells, tech, path):
    record, canvas = cells[path.stem]
    labels = {}
    for metal in ("Metal1", "Metal3", "TopMetal2"):
        pins = canvas.shapes(f"{metal}.pin")
        for shape in canvas.cell.shapes(canvas.index(f"{metal}.text")).each():
            point = kdb.Point(shape.text.x, shape.text.y)
            inside = not pins.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).is_empty()
            assert inside, shape.text.string
            labels[shape.text.string] = metal
    assert sorted(labels) == sorted(record.pins())


@pytest.mark.parametrize("path", RINGED, ids=lambda p: p.stem)
def test_ring_is_one_polygon_with_one_hole(cells, path):
    record, canvas = cells[path.stem]
    for layer in ("Activ", "Metal1"):
        merged = canvas.shapes(layer).merged()
        rings = [p for p in merged.each() if p.holes() == 1]
        assert len(rings) == (2 if record.ring == "isolated" else 1)
        hole = kdb.Region(rings[0].bbox()) - kdb.Region(rings[0])
        devices = canvas.shapes("GatPoly").bbox()
        assert rings[0].bbox().contains(devices.p1) and rings[0].bbox().contains(devices.p2)
        assert not hole.is_empty()


def test_signoff_lists_every_record():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert sorted(config["library"]["cells"]) == sorted(p.stem for p in RECORDS)
