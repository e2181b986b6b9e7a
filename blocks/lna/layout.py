#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout.py                  the OTA's layout from its record cells
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent))

from licmatch import mos                                     # noqa: E402
from licmatch.draw import snap                               # noqa: E402
from licmatch.record import validate                         # noqa: E402
from licmatch.tech import DBU_UM, default_tech               # noqa: E402
from schematic import DEVICES, PINS, RECORDS                 # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent

# ---- floorplan -----------------------------------------------------------------

# Rows from the bottom up. Each row holds a cell on the axis and pairs of cells
# from the axis outwards, the right one drawn as the mirror image of its place.
ROWS = [
    {"centre": None,             "sides": [("lna_cc_p", "lna_cc_n")]},
    {"centre": "lna_load",       "sides": []},
    {"centre": "lna_ota_md1",    "sides": []},
    {"centre": "lna_cm2_tail",   "sides": [("lna_cm2_a", "lna_cm2_b")]},
    {"centre": "lna_drv",        "sides": [("lna_ota_ms2", "lna_ota_ms1"),
                                           ("lna_ota_ms2b", "lna_ota_ms1b")]},
    {"centre": "lna_tail_s",     "sides": []},
    {"centre": "lna_cm1_mirror", "sides": []},
    {"centre": "lna_bias_n",     "sides": [("lna_ota_mrn", "lna_ota_mrp"),
                                           ("lna_ota_mrnb", "lna_ota_mrpb")]},
    {"centre": "lna_bias_p",     "sides": []},
    {"centre": "lna_in_n",       "sides": []},
    {"centre": "lna_in_p",       "sides": []},
]

# differential nets, left and right; every other net with a trunk has one on
# each side, so both halves see the same neighbours
PAIRS = [("o1n", "o1p"), ("outp", "outn"), ("gn_p", "gn_n"), ("gp_p", "gp_n"), ("ta", "tb"),
         ("s2x", "s1x")]

# Supply spines that sit beside one output of their cell; the cell's ring
# carries the same net, so it is tapped at both lower corners instead.
RING_TAPPED = {"lna_load": "vdd"}

# NMOS input gates rise beside the PMOS input pair to the top edge
RISERS = {"gn_p": -1, "gn_n": 1}

# ---- dimensions, nm --------------------------------------------------------------

GAP_X        = 4000      # between cells of a row
CHANNEL_EDGE = 1500      # from a cell to the nearest track
WIDTH        = 300       # Metal3 and Metal4 wires
PITCH        = 600
CLEAR        = 510       # centre distance below which two wires of a layer touch
FREE_ROWS    = 2         # empty track rows between stub groups in a channel
TRUNK_GAP    = 3000      # from the widest row to the first trunk
RISER_GAP    = 2000      # from the PMOS input pair to a gate riser
STUB_LAYERS  = {"Metal3", "TopMetal2"}


class LayoutError(Exception):
    pass


# ---- cells -------------------------------------------------------------------------

def lone_record(device, tech):
    """A one-letter record for a lone device, drawn by the project's MOS rows."""
    name, model, w, l, fingers, drain, gate, source, bulk = device
    data = {
        "name": f"lna_ota_{name.lower()}", "kind": "pair", "device": model,
        "w": w, "l": l, "fingers": fingers, "multiplier": {"A": 1}, "pattern": "A",
        "ring": "none",
        "nets": {"A": {"d": drain, "g": gate, "s": source}, "body": bulk},
    }
    return validate(data, f"<{name}>", tech)


def load_cells(layout, gds_dir, tech):
    """Every OTA cell in layout: record cells from their GDS, lone devices drawn here."""
    cells = {}
    for name in RECORDS:
        path = Path(gds_dir) / f"{name}.gds"
        if not path.is_file():
            raise LayoutError(f"{path}: record cell not built (make views)")
        source = kdb.Layout()
        source.read(str(path))
        cells[name] = copy_cell(layout, source.cell(name), name)
    for device in DEVICES:
        record = lone_record(device, tech)
        canvas, _ = mos.draw(record, tech)
        cells[record.name] = copy_cell(layout, canvas.cell, record.name)
    return cells


def copy_cell(layout, source, name):
    if source is None:
        raise LayoutError(f"cell {name} missing from its GDS")
    target = layout.create_cell(name)
    target.copy_tree(source)
    return target


# ---- pins of a placed cell --------------------------------------------------------

@dataclass
class Pin:
    net: str
    layer: str
    box: kdb.Box
    above: bool          # pin on the cell's top edge, so its stub rises
    cell: str

    @property
    def x(self):
        return self.box.center().x


def cell_pins(tech, layout, cell, trans):
    """Pins of a placed cell, each with the side of the cell its stub leaves from."""
    bbox = cell.bbox().transformed(trans)
    names = {tech.layer(f"{layer}.text"): layer for layer in ("Metal1", "Metal3", "TopMetal2")}
    pins = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = names.get((info.layer, info.datatype))
        if layer is None:
            continue
        pin_index = layout.find_layer(*tech.layer(f"{layer}.pin"))
        boxes = [s.box.transformed(trans) for s in cell.shapes(pin_index).each() if s.is_box()]
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            point = trans.trans(kdb.Point(shape.text.x, shape.text.y))
            box = next((b for b in boxes if b.contains(point)), None)
            if box is None:
                raise LayoutError(f"{cell.name}: label {shape.text.string} has no pin box")
            if layer == "Metal1":
                above = False
            elif box.top == bbox.top:
                above = True
            elif box.bottom == bbox.bottom:
                above = False
            else:
                raise LayoutError(f"{cell.name}: pin {shape.text.string} is on no edge")
            pins.append(Pin(shape.text.string, layer, box, above, cell.name))
    return pins


# ---- placement --------------------------------------------------------------------

@dataclass
class Placed:
    name: str
    trans: kdb.Trans
    box: kdb.Box


def place_rows(cells):
    """x of each cell about the axis; rows are stacked once the channels are known."""
    rows = []
    for row in ROWS:
        placed = []
        inner = GAP_X // 2
        if row["centre"]:
            box = cells[row["centre"]].bbox()
            left = -snap(box.width() / 2)
            placed.append((row["centre"], False, left - box.left))
            inner = box.width() - snap(box.width() / 2) + GAP_X
        for left_name, right_name in row["sides"]:
            lbox, rbox = cells[left_name].bbox(), cells[right_name].bbox()
            placed.append((left_name, False, -inner - lbox.right))
            # a mirror about the axis takes x to -x, so its left edge becomes -right
            placed.append((right_name, True, inner + rbox.right))
            inner += max(lbox.width(), rbox.width()) + GAP_X
        rows.append(placed)
    return rows


def transform(x, mirrored, y):
    shift = kdb.Trans(int(x), int(y))
    return shift * kdb.Trans(kdb.Trans.M90) if mirrored else shift


# ---- routing ------------------------------------------------------------------------

@dataclass
class Channel:
    below: list = field(default_factory=list)   # pins of the row under it, stubs rising
    above: list = field(default_factory=list)   # pins of the row over it, stubs falling
    tracks: dict = field(default_factory=dict)  # net -> y
    bottom: int = 0
    top: int = 0

    def nets(self):
        return {p.net for p in self.below + self.above}


def order_tracks(channel):
    """Track rows bottom to top, so no falling stub meets a rising stub of another net.

    The two nets of a pair share a row, one on each side of the axis. Nets with
    rising stubs only come first and nets with falling stubs only last. Among
    nets with both, a net whose falling stub stands over another's rising stub
    takes the higher row.
    """
    present = channel.nets()
    def key(net):
        for left, right in PAIRS:
            if net in (left, right) and left in present and right in present:
                return left
        return net
    lower = {key(p.net) for p in channel.below}
    upper = {key(p.net) for p in channel.above}
    shared = lower & upper
    over = {k: set() for k in shared}
    for rise in channel.below:
        for fall in channel.above:
            a, b = key(rise.net), key(fall.net)
            if a in shared and b in shared and a != b and \
                    stub_layer(rise) == stub_layer(fall) and abs(rise.x - fall.x) < CLEAR:
                over[b].add(a)
    # free rows between the groups keep the stub ends of one group farther
    # than NEAR from those of the next
    order = sorted(lower - shared)
    if order and shared:
        order += [None] * FREE_ROWS
    placed = set()
    while len(placed) < len(shared):
        ready = sorted(k for k in shared if k not in placed and over[k] <= placed)
        if not ready:
            left = sorted(shared - placed)
            raise LayoutError(f"stubs cross in a channel among {', '.join(left)}")
        order.append(ready[0])
        placed.add(ready[0])
    if (shared or order) and upper - shared:
        order += [None] * FREE_ROWS
    order += sorted(upper - shared)
    return [sorted(net for net in present if key(net) == k) for k in order]


def stub_layer(pin):
    return "TopMetal2" if pin.layer == "TopMetal2" else "Metal3"


def trunk_nets(channels):
    """Nets that leave their channel: those in more than one, and the OTA's pins."""
    seen = {}
    for k, channel in enumerate(channels):
        for net in channel.nets():
            seen.setdefault(net, set()).add(k)
    top = len(channels) - 1
    direct = {net for net, where in seen.items()
              if net in PINS and where == {top} and net not in RISERS}
    trunks = {net for net, where in seen.items()
              if (len(where) > 1 or net in PINS) and net not in direct and net not in RISERS}
    return seen, trunks, direct


def trunk_columns(trunks, half_width):
    """x of each trunk: pairs from the inside out, then the rest on both sides."""
    columns = {}
    k = 0
    for left, right in PAIRS:
        if left in trunks or right in trunks:
            x = half_width + TRUNK_GAP + k * PITCH
            columns[left] = [-x]
            columns[right] = [x]
            k += 1
    paired = {net for pair in PAIRS for net in pair}
    for net in sorted(trunks - paired):
        x = half_width + TRUNK_GAP + k * PITCH
        columns[net] = [-x, x]
        k += 1
    return columns, half_width + TRUNK_GAP + k * PITCH


class Router:
    """Top-level wires, each shape kept under the net it carries."""

    def __init__(self, tech, top):
        self.tech = tech
        self.top = top
        self.layout = top.layout()
        self.net = None
        self.shapes = {}

    def box(self, layer, x1, y1, x2, y2):
        shape = kdb.Box(int(x1), int(y1), int(x2), int(y2))
        index = self.layout.layer(*self.tech.layer(layer))
        self.top.shapes(index).insert(shape)
        if "." not in layer:
            self.shapes.setdefault(self.net, []).append((layer, shape))

    def wire_v(self, layer, x, y1, y2, width=WIDTH):
        low, high = min(y1, y2), max(y1, y2)
        self.box(layer, x - width // 2, low, x + width // 2, high)

    def wire_h(self, layer, y, x1, x2):
        low, high = min(x1, x2), max(x1, x2)
        self.box(layer, low - WIDTH // 2, y - WIDTH // 2, high + WIDTH // 2, y + WIDTH // 2)

    def via(self, layer, x, y, size=190):
        half = size // 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def ring_tap(self, x, y):
        """Metal1 ring corner up to a Metal3 stub."""
        self.via("Via1", x, y)
        self.box("Metal2", x - 150, y - 250, x + 150, y + 250)
        self.via("Via2", x, y)
        self.box("Metal3", x - 150, y - 250, x + 150, y + 250)

    def top_plate(self, x, y):
        """TopMetal2 down to a Metal4 track."""
        self.via("TopVia2", x, y, self.tech.nm("TV2_a"))
        self.box("TopMetal1", x - 1000, y - 1000, x + 1000, y + 1000)
        self.via("TopVia1", x, y, self.tech.nm("TV1_a"))
        self.box("Metal5", x - 600, y - 600, x + 600, y + 600)
        self.via("Via4", x, y)

    def label(self, net, x, y, layer="Metal3"):
        self.box(f"{layer}.pin", x - WIDTH // 2, y - WIDTH // 2, x + WIDTH // 2, y + WIDTH // 2)
        index = self.layout.layer(*self.tech.layer(f"{layer}.text"))
        self.top.shapes(index).insert(kdb.Text(net, int(x), int(y)))


def ring_corner_pins(tech, layout, cell, trans, net):
    """Pins at both lower corners of the cell's Metal1 ring."""
    metal1 = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*tech.layer("Metal1")))).merged()
    rings = [polygon for polygon in metal1.each() if polygon.holes() == 1]
    if len(rings) != 1:
        raise LayoutError(f"{cell.name}: expected one Metal1 ring, found {len(rings)}")
    outer = rings[0].bbox()
    band = 300
    corners = [kdb.Box(outer.left, outer.bottom, outer.left + band, outer.bottom + band),
               kdb.Box(outer.right - band, outer.bottom, outer.right, outer.bottom + band)]
    return [Pin(net, "Metal1", box.transformed(trans), False, cell.name) for box in corners]


def mirrored_ring_pins(tech, layout, cell, trans, pins):
    """A centred cell's ring tap repeated at the mirrored corner, where the ring also runs."""
    metal1 = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*tech.layer("Metal1"))))
    metal1.transform(trans)
    extra = []
    for pin in pins:
        if pin.layer != "Metal1":
            continue
        box = pin.box.transformed(kdb.Trans(kdb.Trans.M90))
        if not (kdb.Region(box) - metal1).is_empty():
            raise LayoutError(f"{cell.name}: no ring under the mirror of its {pin.net} pin")
        extra.append(Pin(pin.net, pin.layer, box, pin.above, pin.cell))
    return extra


# ---- build ----------------------------------------------------------------------------

@dataclass
class Built:
    layout: kdb.Layout
    top: kdb.Cell
    shapes: dict          # net -> [(layer, box)] of the top-level wires
    guarded: list         # boxes of the input pair cells
    rows: list            # [(cell, mirrored, box)] of each row
    columns: dict = field(default_factory=dict)   # net -> x of its trunks and risers


def build(gds_dir, tech):
    layout = kdb.Layout()
    layout.dbu = DBU_UM
    top = layout.create_cell("lna_ota")
    cells = load_cells(layout, gds_dir, tech)

    # x placement, then pins on each row standing at y = 0
    rows = place_rows(cells)
    row_pins, heights, bottoms = [], [], []
    for plan, row in zip(ROWS, rows):
        boxes = [cells[name].bbox().transformed(transform(x, m, 0)) for name, m, x in row]
        bottom = min(b.bottom for b in boxes)
        pins = []
        for name, mirrored, x in row:
            trans = transform(x, mirrored, -bottom)
            found = cell_pins(tech, layout, cells[name], trans)
            if name in RING_TAPPED:
                net = RING_TAPPED[name]
                pins += [pin for pin in found if pin.net != net]
                pins += ring_corner_pins(tech, layout, cells[name], trans, net)
                continue
            pins += found
            if name == plan["centre"]:
                pins += mirrored_ring_pins(tech, layout, cells[name], trans, found)
        row_pins.append(pins)
        heights.append(max(b.top for b in boxes) - bottom)
        bottoms.append(bottom)

    # channels: 0 under the first row, len(rows) over the last
    channels = [Channel() for _ in range(len(rows) + 1)]
    for k, pins in enumerate(row_pins):
        for pin in pins:
            (channels[k + 1].below if pin.above else channels[k].above).append(pin)
    orders = [order_tracks(channel) for channel in channels]

    # stack the rows over their channels
    y = 0
    offsets = []
    for k, channel in enumerate(channels):
        channel.bottom = y
        first = y + CHANNEL_EDGE + WIDTH // 2
        for j, nets in enumerate(orders[k]):
            for net in nets:
                channel.tracks[net] = first + j * PITCH
        y += 2 * CHANNEL_EDGE + max(len(orders[k]) - 1, 0) * PITCH + WIDTH
        channel.top = y
        if k < len(rows):
            offsets.append(y)
            y += heights[k]
    placed_rows = []
    for k, row in enumerate(rows):
        placed = []
        for name, mirrored, x in row:
            trans = transform(x, mirrored, offsets[k] - bottoms[k])
            top.insert(kdb.CellInstArray(cells[name].cell_index(), trans))
            placed.append((name, mirrored, cells[name].bbox().transformed(trans)))
        placed_rows.append(placed)
        for pin in row_pins[k]:
            pin.box = pin.box.moved(0, offsets[k])

    half_width = max(max(-box.left, box.right) for row in placed_rows for _, _, box in row)
    seen, trunks, direct = trunk_nets(channels)
    columns, outer = trunk_columns(trunks, half_width)
    top_edge = channels[-1].top

    # gate risers beside the PMOS input pair
    in_p = cells[ROWS[-1]["centre"]].bbox()
    for net, side in RISERS.items():
        columns[net] = [side * (snap(in_p.width() / 2) + RISER_GAP)]

    # stubs from the pins into their channels
    router = Router(tech, top)
    spans = {}
    for k, channel in enumerate(channels):
        for pin in channel.below + channel.above:
            router.net = pin.net
            if pin.net in direct:
                router.wire_v(pin.layer, pin.x, pin.box.top, top_edge, pin.box.width())
                router.label(pin.net, pin.x, top_edge - WIDTH // 2, pin.layer)
                continue
            track = channel.tracks[pin.net]
            start = pin.box.top if pin.above else pin.box.bottom
            if pin.layer == "Metal1":
                x, y = pin.box.center().x, pin.box.center().y
                router.ring_tap(x, y)
                router.wire_v("Metal3", x, y, track - WIDTH // 2)
                router.via("Via3", x, track)
            elif pin.layer == "TopMetal2":
                reach = track + 1000 if pin.above else track - 1000
                router.wire_v("TopMetal2", pin.x, start, reach, pin.box.width())
                router.top_plate(pin.x, track)
            else:
                end = track + WIDTH // 2 if pin.above else track - WIDTH // 2
                router.wire_v("Metal3", pin.x, start, end)
                router.via("Via3", pin.x, track)
            spans.setdefault((k, pin.net), []).append(pin.x)

    # tracks from the pins to the trunks, and the trunks
    reach = {}
    for (k, net), xs in sorted(spans.items()):
        router.net = net
        y = channels[k].tracks[net]
        ends = xs + columns.get(net, [])
        if len(ends) < 2:
            raise LayoutError(f"net {net} has one pin in channel {k} and nowhere to go")
        router.wire_h("Metal4", y, min(ends), max(ends))
        for x in columns.get(net, []):
            router.via("Via3", x, y)
            reach.setdefault((net, x), []).append(y)
    for net, xs in sorted(columns.items()):
        router.net = net
        for x in xs:
            ys = reach.get((net, x), [])
            if not ys:
                raise LayoutError(f"trunk of {net} reaches no track")
            pinned = net in PINS and x == xs[0]
            low = min(ys) - WIDTH // 2
            high = top_edge if net in PINS else max(ys) + WIDTH // 2
            if high - low < 2 * WIDTH:
                # a trunk with one track still needs the kit's minimum area
                low, high = low - WIDTH // 2, high + WIDTH // 2
            router.wire_v("Metal3", x, low, high)
            if pinned:
                router.label(net, x, top_edge - WIDTH // 2)

    missing = [net for net in PINS if net not in columns and net not in direct]
    if missing:
        raise LayoutError(f"pins without a route: {', '.join(missing)}")
    guarded = [box for row in placed_rows for name, _, box in row
               if name in ("lna_in_n", "lna_in_p")]
    return Built(layout, top, router.shapes, guarded, placed_rows, columns)


# ---- floorplan checks -------------------------------------------------------------------

# every differential pair of the OTA, and the nets that may not run over its gates
MATCHED = [("gn_p", "gn_n"), ("gp_p", "gp_n"), ("o1n", "o1p"), ("outp", "outn")]
GATES = ["gn_p", "gn_n", "gp_p", "gp_n"]
AGGRESSORS = ["vdd", "vss", "outp", "outn"]
NEAR = 1000          # a wire of another net this close on one layer is a neighbour
BESIDE = 1000        # no supply or output wire this close to a gate net on its layer
GUARD_EDGE = 1000    # an input pair's own ring, where its body is tapped
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2",
         "TopMetal2"]


def mirror_shapes(shapes):
    flip = kdb.Trans(kdb.Trans.M90)
    return sorted((layer, box.transformed(flip)) for layer, box in shapes)


def partner(net):
    for left, right in PAIRS:
        if net == left:
            return right
        if net == right:
            return left
    return net


def contacts(net, shapes):
    """Crossings (other net on the next layer, overlapping) and neighbours (same layer, near)."""
    found = []
    own = shapes.get(net, [])
    for other, theirs in shapes.items():
        if other == net:
            continue
        for layer, box in own:
            for their_layer, their_box in theirs:
                if layer == their_layer and box.enlarged(NEAR, NEAR).overlaps(their_box):
                    found.append(("near", layer, other, their_box))
                elif layer in STACK and their_layer in STACK and \
                        abs(STACK.index(layer) - STACK.index(their_layer)) == 2 and \
                        box.overlaps(their_box):
                    found.append(("cross", layer, other, box & their_box))
    return found


def floorplan_faults(shapes, guarded, pairs=MATCHED, gates=GATES, aggressors=AGGRESSORS):
    """Every way the top-level wiring breaks the floorplan's rules, as sentences."""
    faults = []
    for left, right in pairs:
        for net in (left, right):
            if net not in shapes:
                faults.append(f"{net} has no wire")
        if left not in shapes or right not in shapes:
            continue
        if mirror_shapes(shapes[left]) != sorted(shapes[right]):
            faults.append(f"{left} and {right} are not mirror images")
        mine = sorted((kind, layer, partner(other), box.transformed(kdb.Trans(kdb.Trans.M90)))
                      for kind, layer, other, box in contacts(left, shapes))
        theirs = sorted((kind, layer, other, box) for kind, layer, other, box in
                        contacts(right, shapes))
        if mine != theirs:
            faults.append(f"{left} and {right} differ in crossings or neighbours")
    for gate in gates:
        for net in aggressors:
            theirs = shapes.get(net, [])
            mine = shapes.get(gate, [])
            if any(box.overlaps(other) for _, box in mine for _, other in theirs):
                faults.append(f"{net} runs over the gate net {gate}")
            elif any(layer == their_layer and box.enlarged(BESIDE, BESIDE).overlaps(other)
                     for layer, box in mine for their_layer, other in theirs):
                faults.append(f"{net} runs beside the gate net {gate}")
    for net in aggressors:
        for _, box in shapes.get(net, []):
            if any(box.overlaps(cell.enlarged(-GUARD_EDGE, -GUARD_EDGE)) for cell in guarded):
                faults.append(f"{net} runs over an input pair")
                break
    return faults


def wire_lengths(shapes, net):
    """Centre-line length of a net's top-level wires, in um, from its Metal3 and Metal4."""
    total = 0
    for layer, box in shapes.get(net, []):
        if layer in ("Metal3", "Metal4"):
            total += max(box.width(), box.height()) - min(box.width(), box.height())
    return total * DBU_UM


# ---- floorplan figure -------------------------------------------------------------------

SCALE = 2.0            # px per um
FILLS = {"cap": "#f2d49b", "p": "#b9d3ee", "n": "#c8e6c0"}


def cell_class(name):
    if name.startswith("lna_cc"):
        return "cap"
    if name in ("lna_bias_p", "lna_in_p", "lna_load", "lna_cm1_mirror", "lna_ota_md1",
                "lna_ota_mrp", "lna_ota_mrpb"):
        return "p"
    return "n"


def floorplan_svg(built):
    """The placed cells, the axis, the trunks and the gate risers as an SVG drawing."""
    box = built.top.bbox()
    margin = 40
    width = box.width() * DBU_UM * SCALE + 2 * margin
    height = box.height() * DBU_UM * SCALE + 2 * margin + 30

    def x_of(x):
        return margin + (x - box.left) * DBU_UM * SCALE

    def y_of(y):
        return margin + 30 + (box.top - y) * DBU_UM * SCALE

    lines = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width:.0f}" height="{height:.0f}" '
             'font-family="sans-serif" font-size="9">',
             '<!-- written by blocks/lna/layout.py (option figure); edit the generator, not this file -->',
             f'<rect x="0" y="0" width="{width:.0f}" height="{height:.0f}" fill="white"/>',
             f'<rect x="{x_of(box.left):.1f}" y="{y_of(box.top):.1f}" '
             f'width="{box.width() * DBU_UM * SCALE:.1f}" height="{box.height() * DBU_UM * SCALE:.1f}" '
             'fill="none" stroke="black"/>']
    for row in built.rows:
        for name, mirrored, cell_box in row:
            lines.append(f'<rect x="{x_of(cell_box.left):.1f}" y="{y_of(cell_box.top):.1f}" '
                         f'width="{cell_box.width() * DBU_UM * SCALE:.1f}" '
                         f'height="{cell_box.height() * DBU_UM * SCALE:.1f}" '
                         f'fill="{FILLS[cell_class(name)]}" stroke="#555"/>')
            label = name.replace("lna_ota_", "").replace("lna_", "") + (" (m)" if mirrored else "")
            centre = cell_box.center()
            lines.append(f'<text x="{x_of(centre.x):.1f}" y="{y_of(centre.y) + 3:.1f}" '
                         f'text-anchor="middle">{label}</text>')
    for net, xs in sorted(built.columns.items()):
        colour = "#c03030" if net in ("vdd", "vss") else "#3050c0"
        for x in xs:
            ys = [b.top for layer, b in built.shapes[net] if layer == "Metal3" and
                  b.left <= x <= b.right] + [b.bottom for layer, b in built.shapes[net]
                                             if layer == "Metal3" and b.left <= x <= b.right]
            lines.append(f'<line x1="{x_of(x):.1f}" y1="{y_of(max(ys)):.1f}" x2="{x_of(x):.1f}" '
                         f'y2="{y_of(min(ys)):.1f}" stroke="{colour}" stroke-width="0.8"/>')
    axis = x_of(0)
    lines.append(f'<line x1="{axis:.1f}" y1="{margin + 22}" x2="{axis:.1f}" y2="{height - margin + 10:.1f}" '
                 'stroke="black" stroke-dasharray="6,3"/>')
    lines.append(f'<text x="{axis + 4:.1f}" y="{height - margin + 10:.1f}">axis</text>')
    for x, text in ((box.left, "trunks, left half"), (box.right, "trunks, right half")):
        anchor = "start" if x == box.left else "end"
        lines.append(f'<text x="{x_of(x):.1f}" y="{margin + 20}" text-anchor="{anchor}">{text}</text>')
    lines.append('</svg>')
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blocks/lna/layout.py")
    parser.add_argument("--gds", default="build/gds", help="folder of the record cells")
    parser.add_argument("-o", "--output", default="build/gds/lna_ota.gds")
    parser.add_argument("--figure", help="also write the floorplan as SVG here")
    args = parser.parse_args(argv)
    tech = default_tech()
    try:
        built = build(args.gds, tech)
    except LayoutError as error:
        print(f"layout.py: {error}", file=sys.stderr)
        return 1
    faults = floorplan_faults(built.shapes, built.guarded)
    for fault in faults:
        print(f"layout.py: {fault}", file=sys.stderr)
    if faults:
        return 1
    built.layout.write(args.output)
    if args.figure:
        Path(args.figure).write_text(floorplan_svg(built))
    box = built.top.bbox()
    print(f"wrote {args.output}: {box.width() * DBU_UM:.1f} x {box.height() * DBU_UM:.1f} um")
    for left, right in MATCHED:
        print(f"  {left:5s} {wire_lengths(built.shapes, left):7.1f} um   "
              f"{right:5s} {wire_lengths(built.shapes, right):7.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
