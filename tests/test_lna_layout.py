# ----------------------------------------------------------------------------
# test_lna_layout.py         the OTA's floorplan, placement and wiring rules
# ----------------------------------------------------------------------------

import sys

import klayout.db as kdb
import pytest

from conftest import ROOT, mirrored

sys.path.insert(0, str(ROOT / "blocks" / "lna"))

import layout as ota                               # noqa: E402
from schematic import DEVICES, PINS, RECORDS       # noqa: E402


@pytest.fixture(scope="module")
def built(ota_cells, tech):
    return ota.build(ota_cells, tech)


def box(x1, y1, x2, y2):
    return kdb.Box(x1, y1, x2, y2)


# ---- the built OTA ---------------------------------------------------------------

def test_every_record_cell_and_lone_device_is_placed(built):
    placed = [name for row in built.rows for name, _, _ in row]
    lone = [f"lna_ota_{device[0].lower()}" for device in DEVICES]
    assert sorted(placed) == sorted(RECORDS + lone)


def test_each_side_pair_sits_at_mirrored_places(built):
    for plan, row in zip(ota.ROWS, built.rows):
        boxes = {name: (mirror, cell_box) for name, mirror, cell_box in row}
        if plan["centre"]:
            mirror, cell_box = boxes[plan["centre"]]
            assert not mirror and abs(cell_box.left + cell_box.right) <= 10
        for left, right in plan["sides"]:
            (left_mirror, left_box), (right_mirror, right_box) = boxes[left], boxes[right]
            assert not left_mirror and right_mirror
            assert right_box.left == -left_box.right
            if left.replace("_a", "_b") == right or left.startswith("lna_cc"):
                # one record drawn twice, for both halves
                assert right_box == left_box.transformed(kdb.Trans(kdb.Trans.M90))


def test_floorplan_rules_hold(built):
    assert ota.floorplan_faults(built.shapes, built.guarded) == []


def test_every_pin_is_labelled_in_the_top_cell(built, tech):
    labels = set()
    for layer in ("Metal3", "TopMetal2"):
        index = built.layout.find_layer(*tech.layer(f"{layer}.text"))
        if index is None:
            continue
        labels |= {s.text.string for s in built.top.shapes(index).each() if s.is_text()}
    assert labels == set(PINS)


def test_matched_nets_run_equal_lengths(built):
    for left, right in ota.MATCHED:
        assert ota.wire_lengths(built.shapes, left) == ota.wire_lengths(built.shapes, right)
        assert ota.wire_lengths(built.shapes, left) > 0


def test_a_missing_record_cell_is_named(tmp_path, tech):
    with pytest.raises(ota.LayoutError, match="lna_bias_p.gds"):
        ota.build(tmp_path, tech)


# ---- floorplan checks on drawn cases ------------------------------------------------

def test_mirror_image_pair_passes():
    left = [("Metal4", box(-5000, 0, -1000, 300)), ("Metal3", box(-5000, 0, -4700, 2000))]
    shapes = {"o1n": left, "o1p": mirrored(left)}
    assert ota.floorplan_faults(shapes, [], pairs=[("o1n", "o1p")]) == []


@pytest.mark.parametrize("longer", ["o1n", "o1p"])
def test_a_pair_one_track_longer_fails(longer):
    left = [("Metal4", box(-5000, 0, -1000, 300))]
    shapes = {"o1n": left, "o1p": mirrored(left)}
    layer, b = shapes[longer][0]
    shapes[longer] = [(layer, b.enlarged(600, 0))]
    faults = ota.floorplan_faults(shapes, [], pairs=[("o1n", "o1p")])
    assert "o1n and o1p are not mirror images" in faults


@pytest.mark.parametrize("side", [-1, 1])
def test_a_crossing_on_one_side_only_fails(side):
    left = [("Metal4", box(-5000, 0, -1000, 300))]
    shapes = {"o1n": left, "o1p": mirrored(left),
              "vbn": [("Metal3", box(side * 3000 - 150, -1000, side * 3000 + 150, 1000))]}
    faults = ota.floorplan_faults(shapes, [], pairs=[("o1n", "o1p")])
    assert faults == ["o1n and o1p differ in crossings or neighbours"]


def test_a_neighbour_on_one_side_only_fails():
    left = [("Metal4", box(-5000, 0, -1000, 300))]
    shapes = {"o1n": left, "o1p": mirrored(left),
              "vbn": [("Metal4", box(-5000, 600, -1000, 900))]}
    faults = ota.floorplan_faults(shapes, [], pairs=[("o1n", "o1p")])
    assert faults == ["o1n and o1p differ in crossings or neighbours"]


def test_a_crossing_on_both_sides_passes():
    left = [("Metal4", box(-5000, 0, -1000, 300))]
    shapes = {"o1n": left, "o1p": mirrored(left),
              "vbn": [("Metal3", box(-3150, -1000, -2850, 1000)),
                      ("Metal3", box(2850, -1000, 3150, 1000))]}
    assert ota.floorplan_faults(shapes, [], pairs=[("o1n", "o1p")]) == []


def test_a_wire_on_the_next_metal_crosses():
    left = [("Metal4", box(-5000, 0, -1000, 300))]
    shapes = {"o1n": left, "o1p": mirrored(left),
              "vbn": [("Metal5", box(-3150, -1000, -2850, 1000))]}
    faults = ota.floorplan_faults(shapes, [], pairs=[("o1n", "o1p")])
    assert faults == ["o1n and o1p differ in crossings or neighbours"]


def test_a_wire_two_metals_away_is_no_crossing():
    left = [("Metal3", box(-5000, 0, -1000, 300))]
    shapes = {"o1n": left, "o1p": mirrored(left),
              "vbn": [("Metal5", box(-3150, -1000, -2850, 1000))]}
    assert ota.floorplan_faults(shapes, [], pairs=[("o1n", "o1p")]) == []


@pytest.mark.parametrize("net", ["vdd", "outn"])
def test_supply_or_output_over_a_gate_net_fails(net):
    shapes = {"gn_p": [("Metal4", box(-5000, 0, -1000, 300))],
              net: [("Metal5", box(-3000, -500, -2700, 500))]}
    faults = ota.floorplan_faults(shapes, [], pairs=[])
    assert faults == [f"{net} runs over the gate net gn_p"]


def test_a_bias_line_over_a_gate_net_is_allowed():
    shapes = {"gn_p": [("Metal4", box(-5000, 0, -1000, 300))],
              "vbn": [("Metal5", box(-3000, -500, -2700, 500))]}
    assert ota.floorplan_faults(shapes, [], pairs=[]) == []


def test_supply_over_an_input_pair_fails():
    pair = box(0, 0, 20000, 20000)
    inside = {"vss": [("Metal4", box(5000, 5000, 6000, 5300))]}
    at_ring = {"vss": [("Metal3", box(0, 0, 300, 300))]}
    assert ota.floorplan_faults(inside, [pair], pairs=[]) == ["vss runs over an input pair"]
    assert ota.floorplan_faults(at_ring, [pair], pairs=[]) == []


def test_a_pair_net_without_wires_fails():
    shapes = {"o1n": [("Metal4", box(-5000, 0, -1000, 300))]}
    faults = ota.floorplan_faults(shapes, [], pairs=[("o1n", "o1p")])
    assert faults == ["o1p has no wire"]


# ---- track order ---------------------------------------------------------------------

def pin(net, x, above):
    return ota.Pin(net, "Metal3", box(x - 150, 0, x + 150, 300), above, "cell")


def test_falling_stub_takes_the_higher_track():
    # vbn rises at x = 0 and falls at 3 um; t2 falls at 0 and rises at 3 um
    channel = ota.Channel(below=[pin("vbn", 0, True), pin("t2", 3000, True)],
                          above=[pin("t2", 0, False), pin("vbn", 3000, False)])
    with pytest.raises(ota.LayoutError, match="stubs cross"):
        ota.order_tracks(channel)
    channel = ota.Channel(below=[pin("vbn", 0, True), pin("t2", 3000, True)],
                          above=[pin("t2", 0, False), pin("vbn", 6000, False)])
    assert ota.order_tracks(channel) == [["vbn"], ["t2"]]
    channel = ota.Channel(below=[pin("t2", 0, True), pin("vbn", 3000, True)],
                          above=[pin("vbn", 0, False), pin("t2", 6000, False)])
    assert ota.order_tracks(channel) == [["t2"], ["vbn"]]


def test_rising_only_below_falling_only_with_free_rows():
    channel = ota.Channel(below=[pin("vbn", 0, True), pin("o1n", -3000, True),
                                 pin("o1p", 3000, True)],
                          above=[pin("t2", 0, False), pin("vbn", 9000, False)])
    assert ota.order_tracks(channel) == [["o1n", "o1p"], [], [], ["vbn"], [], [], ["t2"]]


def test_wire_length_against_a_hand_calculation():
    # a 10 um Metal4 track and a 2 um Metal3 stub, both 0.3 um wide; vias add nothing
    shapes = {"o1n": [("Metal4", box(0, 0, 10300, 300)), ("Metal3", box(0, 0, 300, 2300)),
                      ("Via3", box(55, 55, 245, 245))]}
    assert ota.wire_lengths(shapes, "o1n") == pytest.approx(12.0)


def test_floorplan_figure_names_every_cell(built):
    figure = ota.floorplan_svg(built)
    assert figure.startswith("<svg")
    for row in built.rows:
        for name, mirror, _ in row:
            label = name.replace("lna_ota_", "").replace("lna_", "") + (" (m)" if mirror else "")
            assert f">{label}</text>" in figure
