# ----------------------------------------------------------------------------
# resistors.py               matched rppd resistor rows and their checks
# ----------------------------------------------------------------------------

from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .checks.extract import CheckError, Finger, read_layout, require_labels
from .checks.matching import centroid, dummy_rows, neighbours
from .checks.ring import ring_around
from .dimensions import (
    DUMMY, EDGE_CLEARANCE, PIN_SIZE, RING_CENTRE, RPPD_RING_MARGIN, RPPD_ROW_GAP, RPPD_TAP_GAP,
    RPPD_TRACK_CLEARANCE, SPINE_PITCH, TRACK_PITCH, TRACK_WIDTH,
)
from .draw import Canvas, draw_spine, draw_strap, snap
from .rings import tap_ring
from .tech import to_dbu
from .views import um


@dataclass
class Segment:
    unit: str            # device letter, or DUMMY
    unit_index: int      # position of its unit along the row, dummies included
    index: int           # segment within its unit
    x: int               # left edge of the body
    bottom: str          # net of the lower head
    top: str             # net of the upper head


@dataclass
class Row:
    segments: list
    bottom_nets: list = field(default_factory=list)
    top_nets: list = field(default_factory=list)

    def active(self):
        return [s for s in self.segments if s.unit != DUMMY]


# ---- placement ----------------------------------------------------------------

def inner_node(record, letter, k):
    """Name of the node between segments k - 1 and k of a letter's units."""
    name = f"{letter.lower()}_mid{k}"
    while name in record.pins():
        name = "_" + name
    return name


def unit_nodes(record, letter):
    nodes = [record.net(letter, "a")]
    nodes += [inner_node(record, letter, k) for k in range(1, record.fingers)]
    return nodes + [record.net(letter, "b")]


def place(record, tech):
    """Rows of segments bottom to top, with dummy units at the row ends and dummy rows
    above and below a 2-D map. Even segments run upwards from their unit's a side."""
    fingers = record.fingers
    pitch = to_dbu(record.w) + tech.nm("rppd_minPS")
    body = record.body

    def row_of(letters):
        segments = []
        for unit_index, letter in enumerate(letters):
            nodes = unit_nodes(record, letter) if letter != DUMMY else [body] * (fingers + 1)
            for k in range(fingers):
                first, second = nodes[k], nodes[k + 1]
                bottom, top = (first, second) if k % 2 == 0 else (second, first)
                x = (unit_index * fingers + k) * pitch
                segments.append(Segment(letter, unit_index, k, x, bottom, top))
        row = Row(segments)
        pins = record.pins()
        for segment in row.active():
            for nets, net in ((row.bottom_nets, segment.bottom), (row.top_nets, segment.top)):
                if net in pins and net not in nets:
                    nets.append(net)
        row.bottom_nets.sort(key=pins.index)
        row.top_nets.sort(key=pins.index)
        return row

    ends = [DUMMY] * record.dummies
    rows = [row_of(ends + list(pattern) + ends) for pattern in record.pattern]
    if len(rows) > 1 and record.dummies:
        width = len(record.pattern[0]) + 2 * record.dummies
        extra = [row_of([DUMMY] * width) for _ in range(record.dummies)]
        rows = extra + rows + [row_of([DUMMY] * width) for _ in range(record.dummies)]
    return rows


# ---- drawing ------------------------------------------------------------------

class ResistorArray:
    """Rows of rppd segments on one pitch, with heads, jumpers, straps and dummy ties."""

    def __init__(self, canvas, record, rows):
        t = canvas.tech
        self.canvas = canvas
        self.rows = rows
        self.width = to_dbu(record.w)
        self.length = to_dbu(record.l) // record.fingers
        self.cont = t.nm("Cnt_a")
        self.cont_space = t.nm("Cnt_b")
        self.poly_cont = t.nm("Cnt_d")
        self.sal_cont = t.nm("Sal_e")
        self.sal_over = t.nm("Sal_c")
        self.implant_over = max(t.nm("Rppd_b"), t.nm("Rppd_d"))
        self.m1_over = t.nm("rppd_met_over_cont")
        # head Metal1 stops short of the poly edge but keeps M1.c1 over the outer contacts
        self.m1_inset = self.poly_cont - t.nm("M1_c1")
        self.via = t.nm("V1_a")
        self.via_side = t.nm("V1_c")
        self.via_end = t.nm("V1_c1")

        # heights relative to the body bottom of a row
        self.cont_low = -(self.sal_cont + self.cont)
        self.head = self.sal_cont + self.cont + self.poly_cont
        self.metal_low = self.cont_low - self.m1_over
        self.metal_high = -self.sal_cont + self.m1_over
        self.implant = self.head + self.implant_over
        self.step = self._row_step()

    # ---- rows ----------------------------------------------------------------

    def track_y(self, side, j):
        if side == "bottom":
            return self.metal_low - RPPD_TRACK_CLEARANCE - j * TRACK_PITCH
        return self.length - self.metal_low + RPPD_TRACK_CLEARANCE + j * TRACK_PITCH

    def _extent(self, row):
        low, high = -self.implant, self.length + self.implant
        half = TRACK_WIDTH // 2
        if row.bottom_nets:
            low = min(low, self.track_y("bottom", len(row.bottom_nets) - 1) - half)
        if row.top_nets:
            high = max(high, self.track_y("top", len(row.top_nets) - 1) + half)
        return low, high

    def _row_step(self):
        # one row pitch for the whole map, so every row sees the same rows above and below
        extents = [self._extent(row) for row in self.rows]
        return max(h for _, h in extents) - min(low for low, _ in extents) + RPPD_ROW_GAP

    def row_bottom(self, k):
        return k * self.step

    def span(self):
        xs = [s.x for row in self.rows for s in row.segments]
        return min(xs), max(xs) + self.width

    def implant_box(self):
        left, right = self.span()
        side = max(self.implant_over, self.sal_over)
        top = self.row_bottom(len(self.rows) - 1) + self.length + self.implant
        return kdb.Box(left - side, -self.implant, right + side, top)

    # ---- devices -------------------------------------------------------------

    def draw_rows(self):
        c = self.canvas
        left, right = self.span()
        side = max(self.implant_over, self.sal_over)
        for k, row in enumerate(self.rows):
            y0 = self.row_bottom(k)
            for segment in row.segments:
                self._segment(segment.x, y0)
            c.box("SalBlock", left - self.sal_over, y0, right + self.sal_over, y0 + self.length)
            c.box("pSD", left - side, y0 - self.implant, right + side,
                  y0 + self.length + self.implant)
            c.box("EXTBlock", left - side, y0 - self.implant, right + side,
                  y0 + self.length + self.implant)

    def _segment(self, x, y0):
        c = self.canvas
        w, top = self.width, y0 + self.length
        c.box("GatPoly", x, y0 - self.head, x + w, top + self.head)
        for marker in ("PolyRes", "HeatRes"):
            c.box(marker, x, y0, x + w, top)

        # one row of square contacts in each head, Sal.e from the SalBlock
        pitch = self.cont + self.cont_space
        span = w - 2 * self.poly_cont
        count = max(1, (span + self.cont_space) // pitch)
        first = x + self.poly_cont + snap((span - count * pitch + self.cont_space) / 2)
        for y in (y0 + self.cont_low, top + self.sal_cont):
            for n in range(count):
                left = first + n * pitch
                c.box("Cont", left, y, left + self.cont, y + self.cont)
        for y1, y2 in self.head_metal(y0):
            c.box("Metal1", x + self.m1_inset, y1, x + w - self.m1_inset, y2)

    def head_metal(self, y0):
        """Metal1 spans of the lower and upper heads of a row."""
        top = y0 + self.length
        return ((y0 + self.metal_low, y0 + self.metal_high),
                (top - self.metal_high, top - self.metal_low))

    # ---- wiring --------------------------------------------------------------

    def jumpers(self):
        """Metal1 between the heads that two segments of one unit share."""
        for k, row in enumerate(self.rows):
            low, high = self.head_metal(self.row_bottom(k))
            for first, second in zip(row.segments, row.segments[1:]):
                if first.unit == DUMMY or first.unit_index != second.unit_index:
                    continue
                y1, y2 = high if first.index % 2 == 0 else low
                self.canvas.box("Metal1", first.x + self.m1_inset, y1,
                                second.x + self.width - self.m1_inset, y2)

    def tracks(self):
        """Strap heights of every net, and the terminal heads that land on each strap."""
        straps = defaultdict(list)
        landings = defaultdict(list)
        for k, row in enumerate(self.rows):
            y0 = self.row_bottom(k)
            for side, nets in (("bottom", row.bottom_nets), ("top", row.top_nets)):
                for j, net in enumerate(nets):
                    y = y0 + self.track_y(side, j)
                    straps[net].append(y)
                    for segment in row.active():
                        if getattr(segment, side) == net:
                            landings[(net, y)].append((self.centre(segment), k, side))
        return straps, landings

    def centre(self, segment):
        return snap(segment.x + self.width / 2)

    def stubs(self, landings):
        """Metal1 from each terminal head to its strap, with a Via1 there."""
        half = self.cont // 2
        for (net, y), heads in landings.items():
            for x, k, side in heads:
                low, high = self.head_metal(self.row_bottom(k))
                if side == "bottom":
                    self.canvas.box("Metal1", x - half, y, x + half, low[1])
                else:
                    self.canvas.box("Metal1", x - half, high[0], x + half, y)
                self.via1(x, y)

    def via1(self, x, y):
        c = self.canvas
        v = self.via // 2
        c.box("Via1", x - v, y - v, x + v, y + v)
        c.box("Metal1", x - v - self.via_side, y - v - self.via_end,
              x + v + self.via_side, y + v + self.via_end)

    def via2(self, x, y):
        v = self.via // 2
        self.canvas.box("Via2", x - v, y - v, x + v, y + v)

    def straps(self, straps, landings, spines):
        for net, ys in straps.items():
            for y in ys:
                draw_strap(self.canvas, [x for x, *_ in landings[(net, y)]] + [spines[net]], y)
                self.via2(spines[net], y)

    def dummy_ties(self, left_x, right_x):
        """Metal1 bars over the dummy heads at each row end, out to the body ties.

        A dummy row's bars reach the left tie only, so a ring's Metal1 hole stays whole.
        """
        c = self.canvas
        for k, row in enumerate(self.rows):
            dummies = [s for s in row.segments if s.unit == DUMMY]
            if not dummies:
                continue
            active = row.active()
            first = active[0].x if active else None
            groups = [[s for s in dummies if first is None or s.x < first],
                      [s for s in dummies if first is not None and s.x > first]]
            for spans in self.head_metal(self.row_bottom(k)):
                y1, y2 = spans
                if groups[0]:
                    edge = max(s.x for s in groups[0]) + self.width - self.m1_inset
                    c.box("Metal1", left_x, y1, edge, y2)
                if groups[1]:
                    edge = min(s.x for s in groups[1]) + self.m1_inset
                    c.box("Metal1", edge, y1, right_x, y2)


def spine_positions(nets, centre):
    return {net: snap(centre + (2 * k - (len(nets) - 1)) * SPINE_PITCH // 2)
            for k, net in enumerate(nets)}


def tap_columns(canvas, array, low_y):
    """p+ substrate tap columns at both row ends, joined to the body strap at low_y."""
    tech = canvas.tech
    implant = array.implant_box()
    cont = tech.nm("Cnt_a")
    edge = cont // 2 + tech.nm("Cnt_c")
    grow = tech.nm("pSD_c")
    pitch = cont + tech.nm("Cnt_b")
    bottom = array.head_metal(array.row_bottom(0))[0][0]
    top = array.head_metal(array.row_bottom(len(array.rows) - 1))[1][1]
    centres = [implant.left - RPPD_TAP_GAP - grow - edge, implant.right + RPPD_TAP_GAP + grow + edge]
    count = (top - bottom - 2 * tech.nm("Cnt_c") + tech.nm("Cnt_b")) // pitch
    first = bottom + snap((top - bottom - count * pitch + tech.nm("Cnt_b")) / 2)
    for x in centres:
        canvas.box("Activ", x - edge, bottom, x + edge, top)
        canvas.box("pSD", x - edge - grow, bottom - grow, x + edge + grow, top + grow)
        for k in range(count):
            y = first + k * pitch
            canvas.box("Cont", x - cont // 2, y, x + cont // 2, y + cont)
        canvas.box("Metal1", x - edge, low_y - TRACK_WIDTH // 2, x + edge, top)
        array.via1(x, low_y)
    return centres


def draw(record, tech, placement=place):
    rows = placement(record, tech)
    canvas = Canvas(tech, record.name)
    array = ResistorArray(canvas, record, rows)
    array.draw_rows()
    array.jumpers()
    straps, landings = array.tracks()

    # without a ring the body is a strapped net of its own, below the lowest row
    body = record.body
    with_ring = record.ring != "none"
    if not with_ring:
        below = len(rows[0].bottom_nets)
        low_y = array.track_y("bottom", below)
        straps[body].append(low_y)
        columns = tap_columns(canvas, array, low_y)
        landings[(body, low_y)] = [(x, 0, "bottom") for x in columns]
        ties = columns

    left, right = array.span()
    order = [net for net in record.pins() if net in straps]
    spines = spine_positions(order, snap((left + right) / 2))
    array.stubs({key: xs for key, xs in landings.items() if key[0] != body})
    array.straps(straps, landings, spines)

    content = canvas.bbox(["GatPoly", "pSD", "EXTBlock", "SalBlock", "Activ", "Metal1",
                           "Metal2"])
    if with_ring:
        inner = content.enlarged(RPPD_RING_MARGIN, RPPD_RING_MARGIN)
        frame = tap_ring(canvas, inner, "substrate")
        ties = [inner.left - RING_CENTRE, inner.right + RING_CENTRE]
    else:
        frame = content
    array.dummy_ties(*ties)

    # Metal3 spines out to the pins at the cell edge
    bottom_edge = frame.bottom - TRACK_WIDTH - EDGE_CLEARANCE
    top_edge = frame.top + TRACK_WIDTH + EDGE_CLEARANCE
    top_nets = {net for row in rows for net in row.top_nets}
    for net, x in spines.items():
        pin = draw_spine(canvas, x, straps[net], net in top_nets, bottom_edge, top_edge)
        canvas.box("Metal3.pin", *pin)
        canvas.label("Metal3.text", net, (pin[0] + pin[2]) // 2, (pin[1] + pin[3]) // 2)
    if with_ring:
        x, y = frame.left, frame.bottom
        canvas.box("Metal1.pin", x, y, x + PIN_SIZE, y + PIN_SIZE)
        canvas.label("Metal1.text", body, x + PIN_SIZE // 2, y + PIN_SIZE // 2)
    return canvas, rows


# ---- netlist ------------------------------------------------------------------

def device_lines(record, drawn):
    """One kit device per segment position of a letter, m units in parallel, then the
    dummy segments as drawn. Each segment keeps its own heads in simulation."""
    segment = record.l / record.fingers
    size = f"w={um(record.w)} l={um(segment)} b=0"
    body = record.body
    lines = []
    for letter in record.letters:
        nodes = unit_nodes(record, letter)
        for k in range(record.fingers):
            name = f"X{letter}" if record.fingers == 1 else f"X{letter}{k + 1}"
            lines.append(f"{name} {nodes[k]} {nodes[k + 1]} {body} rppd {size} "
                         f"m={record.multiplier[letter]}")
    dummies = sum(1 for row in drawn for s in row.segments if s.unit == DUMMY)
    if dummies:
        lines.append(f"XDUMMY {body} {body} {body} rppd {size} m={dummies}")
    return lines


# ---- checks -------------------------------------------------------------------

CONDUCTORS = ["Activ", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
MARKERS = ["GatPoly", "PolyRes", "SalBlock", "pSD", "EXTBlock"]
LABELS = {"Metal1": "Metal1.text", "Metal3": "Metal3.text"}


@dataclass
class Body:
    box: kdb.Box
    bottom: str
    top: str
    row: int


def read_bodies(record, gds, tech):
    """Every rppd body (poly under SalBlock, pSD and EXTBlock) with its head nets."""
    path = Path(gds)
    layout, cell = read_layout(path, record.name)

    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def index(name):
        layer, datatype = tech.layer(name)
        found = layout.find_layer(layer, datatype)
        return layout.layer(layer, datatype) if found is None else found

    regions = {name: l2n.make_layer(index(name), name) for name in CONDUCTORS + MARKERS}
    for name in ("GatPoly", "SalBlock"):
        if regions[name].is_empty():
            raise CheckError(f"{path}: layer {name} {tech.layer(name)} has no shapes")
    require_labels(layout, cell, tech, LABELS.values(), path)
    salblock = regions["SalBlock"]
    # the kit's PCell draws the body on PolyRes alone, this module on GatPoly as well
    poly = regions["GatPoly"] | regions["PolyRes"]
    bodies = poly & salblock & regions["pSD"] & regions["EXTBlock"]

    # the heads are the poly outside the SalBlock, so a body does not join its two heads
    heads = regions["GatPoly"] - salblock
    l2n.register(heads, "heads")
    for name in ("Activ", "Metal1", "Metal2", "Metal3"):
        l2n.connect(regions[name])
    l2n.connect(heads)
    chain = [(heads, "Cont"), ("Activ", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"),
             ("Via1", "Metal2"), ("Metal2", "Via2"), ("Via2", "Metal3")]
    for a, b in chain:
        l2n.connect(regions[a] if isinstance(a, str) else a, regions[b])
    for metal, label in LABELS.items():
        l2n.connect(regions[metal], l2n.make_text_layer(index(label), label))
    l2n.extract_netlist()

    def net_name(point):
        net = l2n.probe_net(heads, point)
        return None if net is None else (net.name or net.expanded_name())

    bands = list(salblock.merged().each())
    found = []
    # a flat copy, since the extraction's shape store goes with l2n
    flat = kdb.Region()
    for polygon in bodies.merged().each():
        flat.insert(polygon)
        box = polygon.bbox()
        middle = (box.left + box.right) // 2
        bottom = net_name(kdb.Point(middle, box.bottom - 1))
        top = net_name(kdb.Point(middle, box.top + 1))
        row = next((k for k, band in enumerate(bands) if band.inside(box.center())), -1)
        found.append(Body(box, bottom, top, row))
    return found, flat


def classify(record, bodies):
    """Join bodies in series through unlabelled nodes and name each chain by its end nets."""
    pins = set(record.pins())
    users = defaultdict(list)
    for k, body in enumerate(bodies):
        for net in (body.bottom, body.top):
            users[net].append(k)
    parent = list(range(len(bodies)))

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    inner = {net for net, ks in users.items()
             if net is not None and net not in pins and len(ks) == 2}
    for net in inner:
        first, second = users[net]
        parent[root(first)] = root(second)

    ends = defaultdict(list)
    for k, body in enumerate(bodies):
        ends[root(k)] += [net for net in (body.bottom, body.top) if net not in inner]
    wanted = {tuple(sorted((record.net(x, "a"), record.net(x, "b")))): x for x in record.letters}
    units = {}
    for chain, nets in ends.items():
        if nets == [record.body, record.body]:
            units[chain] = "dummy"
        elif len(nets) == 2 and None not in nets:
            units[chain] = wanted.get(tuple(sorted(nets)), "")
        else:
            units[chain] = ""
    return [units[root(k)] for k in range(len(bodies))]


def check(record, gds, tech):
    bodies, region = read_bodies(record, gds, tech)
    fingers = [Finger(b.box, "", b.bottom, b.top, b.row, unit)
               for b, unit in zip(bodies, classify(record, bodies))]
    verdicts = [centroid(record, fingers), neighbours(record, fingers),
                dummy_rows(record, fingers)]
    if record.ring != "none":
        verdicts.append(ring_around(record, gds, tech, region))
    return verdicts
