# ----------------------------------------------------------------------------
# test_lna_layout_review.py  OTA layout cases from the layout review
# ----------------------------------------------------------------------------

import sys

import klayout.db as kdb
import pytest

from conftest import ROOT, mirrored
from licmatch.mos import matched_letters
from licmatch.record import load

sys.path.insert(0, str(ROOT / "blocks" / "lna"))

import layout as ota                               # noqa: E402

FACING = 800       # strap centres this close face each other


def box(x1, y1, x2, y2):
    return kdb.Box(x1, y1, x2, y2)


def read_cell(folder, name):
    layout = kdb.Layout()
    layout.read(str(folder / f"{name}.gds"))
    return layout, layout.cell(name)


def boxes(layout, cell, tech, name):
    index = layout.find_layer(*tech.layer(name))
    return [s.box for s in cell.shapes(index).each() if s.is_box()] if index is not None else []


def spines(layout, cell, tech):
    """x of each labelled Metal3 spine, by net."""
    index = layout.find_layer(*tech.layer("Metal3.text"))
    labels = [(s.text.x, s.text.y, s.text.string) for s in cell.shapes(index).each()
              if s.is_text()]
    found = {}
    for b in boxes(layout, cell, tech, "Metal3"):
        if b.height() <= b.width():
            continue
        for x, y, net in labels:
            if b.contains(kdb.Point(x, y)):
                found[net] = b.center().x
    return found


def straps(layout, cell, tech):
    """(net, box) of each Metal2 strap, its net taken from the spine its Via2 lands on."""
    by_x = {x: net for net, x in spines(layout, cell, tech).items()}
    vias = [b.center() for b in boxes(layout, cell, tech, "Via2")]
    found = []
    for b in boxes(layout, cell, tech, "Metal2"):
        nets = {by_x[p.x] for p in vias if b.contains(p) and p.x in by_x}
        if len(nets) == 1:
            found.append((nets.pop(), b))
    return found


def facing(found, first, second):
    """Length in um over which a strap of first runs beside a strap of second."""
    total = 0
    for net, a in found:
        for other, b in found:
            if net != first or other != second:
                continue
            if abs(a.center().y - b.center().y) <= FACING:
                total += max(0, min(a.right, b.right) - max(a.left, b.left))
    return total / 1000


def letter_pairs(record_path, tech):
    record = load(record_path, tech)
    return record, matched_letters(record)


# ---- floorplan_faults on drawn cases ----------------------------------------------------

def test_a_supply_on_metal2_under_one_pair_stub_is_a_fault():
    # the ring taps put vdd and vss on Metal2 at the top level; Metal2 is not in the
    # crossing stack, so a pad under one stub only goes unseen
    left = [("Metal3", box(-5150, 0, -4850, 3000))]
    shapes = {"o1n": left, "o1p": mirrored(left),
              "vss": [("Metal2", box(-5150, 1000, -4850, 1500))]}
    faults = ota.floorplan_faults(shapes, [], pairs=[("o1n", "o1p")])
    assert faults == ["o1n and o1p differ in crossings or neighbours"]


def test_a_neighbour_under_a_micron_on_one_side_is_a_fault():
    # two tracks away (0.9 um edge to edge) on one side only
    left = [("Metal4", box(-50000, 0, -1000, 300))]
    shapes = {"o1n": left, "o1p": mirrored(left),
              "vbn": [("Metal4", box(-50000, 1200, -1000, 1500))]}
    faults = ota.floorplan_faults(shapes, [], pairs=[("o1n", "o1p")])
    assert faults == ["o1n and o1p differ in crossings or neighbours"]


def test_a_supply_beside_a_gate_net_is_a_fault():
    # 0.4 um from the gate wire on its own layer, over a 40 um run
    shapes = {"gn_p": [("Metal4", box(-50000, 0, -10000, 300))],
              "vdd": [("Metal4", box(-50000, 700, -10000, 1000))]}
    faults = ota.floorplan_faults(shapes, [], pairs=[])
    assert faults == ["vdd runs beside the gate net gn_p"]


# ---- matched records as the OTA places them -----------------------------------------------

@pytest.mark.parametrize("name", ["lna_in_n", "lna_in_p", "lna_drv"])
def test_each_gate_strap_faces_the_mirror_drains(ota_cells, tech, name):
    layout, cell = read_cell(ota_cells, name)
    found = straps(layout, cell, tech)
    record, pairs = letter_pairs(ROOT / "blocks" / "lna" / "records" / f"{name}.toml", tech)
    for first, second in pairs:
        gate_a, gate_b = record.net(first, "g"), record.net(second, "g")
        drain_a, drain_b = record.net(first, "d"), record.net(second, "d")
        across = (facing(found, gate_a, drain_b), facing(found, gate_b, drain_a))
        own = (facing(found, gate_a, drain_a), facing(found, gate_b, drain_b))
        assert across[0] == pytest.approx(across[1], abs=1.0), \
            f"{gate_a} beside {drain_b} {across[0]} um, {gate_b} beside {drain_a} {across[1]} um"
        assert own[0] == pytest.approx(own[1], abs=1.0), \
            f"{gate_a} beside {drain_a} {own[0]} um, {gate_b} beside {drain_b} {own[1]} um"


# records whose two letters are the two halves of a differential path
# Listed misses: lna_load and lna_cm2_tail share two nets between their matched
# letters, one leaving at each edge, so no order of four spines mirrors them
# (outp beside vdd and outn beside vcm2; ta beside vss and tb beside vbn).
ODD_CENTRE = "two shared spines between the matched letters cannot be mirrored"


@pytest.mark.parametrize("name", [
    "lna_in_n", "lna_in_p", "lna_drv",
    pytest.param("lna_load", marks=pytest.mark.xfail(strict=True, reason=ODD_CENTRE)),
    pytest.param("lna_cm2_tail", marks=pytest.mark.xfail(strict=True, reason=ODD_CENTRE)),
])
def test_spine_neighbours_of_matched_letters_are_mirrored(ota_cells, tech, name):
    layout, cell = read_cell(ota_cells, name)
    order = [net for net, _ in sorted(spines(layout, cell, tech).items(), key=lambda i: i[1])]
    record, pairs = letter_pairs(ROOT / "blocks" / "lna" / "records" / f"{name}.toml", tech)
    swap = {}
    for first, second in pairs:
        for terminal in ("d", "g"):
            a, b = record.net(first, terminal), record.net(second, terminal)
            if a != b:
                swap[a], swap[b] = b, a
    assert [swap.get(net, net) for net in reversed(order)] == order, \
        f"spines left to right: {', '.join(order)}"
