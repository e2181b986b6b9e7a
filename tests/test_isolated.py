# ----------------------------------------------------------------------------
# test_isolated.py           isolated NMOS rows, their rings and refusals
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from conftest import CASES, build_all, cut_out, read, region
from licmatch import checks, cli, views
from licmatch.build import build
from licmatch.record import RecordError, load

ISOLATED = [CASES / "iso_n_pair.toml", CASES / "iso_hvn_pair.toml"]
REFUSED = CASES / "refused"


@pytest.fixture(scope="module")
def built(tmp_path_factory, tech):
    return build_all(ISOLATED, tech, tmp_path_factory.mktemp("isolated"))


def closed_rings(shapes, devices):
    return sorted((p for p in shapes.each() if p.holes() == 1 and devices.inside(p.bbox())),
                  key=lambda p: p.bbox().area())


# ---- views ---------------------------------------------------------------------

@pytest.mark.parametrize("path", ISOLATED, ids=lambda p: p.stem)
def test_isolated_record_builds_with_its_iso_pin(built, path):
    record, paths = built[path.stem]
    spice = paths["spice"].read_text()
    pins = views.spice_pins(spice, record.name)
    assert pins == views.symbol_pins(paths["sym"].read_text())
    assert pins[-2:] == [record.body, record.iso]

    # Magic extracts no well diode, so no device of the subcircuit lands on the iso net
    devices = [line.split() for line in spice.splitlines() if line.startswith("X")]
    assert devices and all(record.iso not in words for words in devices)
    assert all(words[4] == record.body for words in devices)


def test_iso_net_defaults_to_iso(tech):
    assert load(CASES / "iso_hvn_pair.toml", tech).iso == "iso"
    assert load(CASES / "pair_n_abba_tail.toml", tech).iso is None


# ---- rings and wells -------------------------------------------------------------

@pytest.mark.parametrize("path", ISOLATED, ids=lambda p: p.stem)
def test_both_rings_are_closed_and_nested(built, tech, path):
    _, paths = built[path.stem]
    layout, cell = read(paths["gds"])
    devices = (region(layout, cell, tech, "Activ") & region(layout, cell, tech, "GatPoly")).bbox()
    for name in ("Activ", "Metal1"):
        inner, outer = closed_rings(region(layout, cell, tech, name), devices)
        hole = kdb.Region(outer.bbox()) - kdb.Region(outer)
        assert (kdb.Region(inner) - hole).is_empty(), name


@pytest.mark.parametrize("path", ISOLATED, ids=lambda p: p.stem)
def test_ring_check_passes_on_body_and_iso(built, tech, path, capsys):
    record, paths = built[path.stem]
    verdict = {v.check: v for v in checks.run(record, paths["gds"], tech)}["ring"]
    assert verdict.passed, verdict.detail
    assert f"nets {record.body} and {record.iso}" in verdict.detail
    assert cli.main(["check", str(path), str(paths["gds"])]) == 0
    assert f"ring {record.name} isolated: PASS" in capsys.readouterr().out


@pytest.mark.parametrize("path", ISOLATED, ids=lambda p: p.stem)
def test_gates_sit_in_the_isolated_well(built, tech, path):
    _, paths = built[path.stem]
    layout, cell = read(paths["gds"])
    activ = region(layout, cell, tech, "Activ")
    nwell = region(layout, cell, tech, "NWell")
    buried = region(layout, cell, tech, "nBuLay")
    gates = activ & region(layout, cell, tech, "GatPoly")
    assert not gates.is_empty()
    assert (gates - buried).is_empty() and (gates & nwell).is_empty()

    # the NWell over nBuLay closes around the gates, as nmosi.d asks
    walls = (nwell & buried).merged()
    assert walls.count() == 1
    wall = next(walls.each())
    assert wall.holes() == 1 and gates.bbox().inside(wall.bbox())
    assert walls.width_check(tech.nm("nmosi_d")).is_empty()

    # p-well diffusion: nBuLay enclosure (nmosi.b) and NWell space (nmosi.c)
    inside = (activ & buried) - nwell
    assert buried.enclosing_check(inside, tech.nm("nmosi_b")).is_empty()
    assert nwell.separation_check(inside, tech.nm("nmosi_c")).is_empty()


@pytest.mark.parametrize("which", ["inner", "outer"])
def test_ring_check_fails_with_a_side_cut_from_either_ring(built, tech, tmp_path, which):
    record, paths = built["iso_n_pair"]
    layout, cell = read(paths["gds"])
    devices = (region(layout, cell, tech, "Activ") & region(layout, cell, tech, "GatPoly")).bbox()
    rings = closed_rings(region(layout, cell, tech, "Activ"), devices)
    ring = rings[0 if which == "inner" else 1]
    hole = (kdb.Region(ring.bbox()) - kdb.Region(ring)).bbox()
    box = ring.bbox()
    cut = kdb.Region(kdb.Box(hole.left, hole.top, hole.right, box.top))
    cut_out(layout, cell, tech, cut)
    gds = tmp_path / "cut.gds"
    layout.write(str(gds))
    verdict = {v.check: v for v in checks.run(record, gds, tech)}["ring"]
    assert not verdict.passed
    assert "1 closed Activ rings around the devices, expected 2" in verdict.detail


# ---- refusals --------------------------------------------------------------------

def test_pmos_isolated_is_refused(tech, tmp_path, capsys):
    path = REFUSED / "pmos_isolated.toml"
    with pytest.raises(RecordError) as caught:
        load(path, tech)
    assert caught.value.key == "ring"
    assert "already sits in an n-well" in caught.value.reason
    out = tmp_path / "build"
    assert cli.main(["build", str(CASES / "iso_n_pair.toml"), str(path), "-o", str(out)]) != 0
    assert not out.exists()


@pytest.mark.parametrize("ring, iso, words", [
    ("substrate", "vdd", "only an isolated ring has an iso net"),
    ("isolated", "vss", "is also a device or body net"),
    ("isolated", "tail", "is also a device or body net"),
])
def test_iso_net_refusals(tech, tmp_path, ring, iso, words):
    text = (CASES / "pair_n_abba_tail.toml").read_text()
    text = text.replace('ring       = "substrate"', f'ring       = "{ring}"')
    text = text.replace('s = "tail"}', f's = "tail", iso = "{iso}"}}')
    path = tmp_path / "iso_net.toml"
    path.write_text(text)
    with pytest.raises(RecordError) as caught:
        load(path, tech)
    assert caught.value.key == "nets.iso"
    assert words in caught.value.reason


def test_isolated_ring_without_buried_layer_fails(tech, tmp_path):
    # LVS of the lone cell still matches without nBuLay, so the ring check must catch it
    record = load(CASES / "iso_n_pair.toml", tech)
    gds = build(record, tech, tmp_path)["gds"]
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.top_cells()[0]
    cell.shapes(layout.find_layer(*tech.layer("nBuLay"))).clear()
    layout.write(str(gds))
    verdict = [v for v in checks.run(record, gds, tech) if v.check == "ring"][0]
    assert not verdict.passed
    assert "nBuLay" in verdict.detail
