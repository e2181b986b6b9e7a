# ----------------------------------------------------------------------------
# caps.py                    common-centroid MIM capacitor arrays
# ----------------------------------------------------------------------------

from collections import Counter, defaultdict
from dataclasses import dataclass, field

import klayout.db as kdb

from .checks.extract import CheckError, Finger, read_layout, require_labels
from .checks.matching import Verdict, centroid
from .checks.ring import ring_around
from .dimensions import (
    DUMMY, EMPTY, MIM_EDGE, MIM_RING_MARGIN, MIM_SPINE_PITCH, PLATE_GAP, STRAP, STRAP_PITCH,
    TOP_OFFSET, TOP_SPINE_GAP, TOP_STRAP, VMIM_SPACE,
)
from .draw import Canvas, DrawError, snap
from .rings import tap_ring
from .tech import to_dbu


@dataclass
class Unit:
    letter: str          # device letter, or DUMMY
    column: int
    row: int
    top: str
    bottom: str


@dataclass
class ArrayMap:
    units: list
    columns: int
    rows: int
    bottom_nets: list = field(default_factory=list)
    top_nets: list = field(default_factory=list)


# ---- placement ----------------------------------------------------------------

def array_map(record):
    """Units of the map with dummy rings around it; '.' slots become dummies."""
    ring = record.dummies
    body = record.body
    width = len(record.pattern[0]) + 2 * ring
    height = len(record.pattern) + 2 * ring
    units = []
    for row in range(height):
        for column in range(width):
            inner_row, inner_column = row - ring, column - ring
            letter = DUMMY
            if 0 <= inner_row < len(record.pattern) and 0 <= inner_column < len(record.pattern[0]):
                letter = record.pattern[inner_row][inner_column]
                letter = DUMMY if letter == EMPTY else letter
            if letter == DUMMY:
                units.append(Unit(DUMMY, column, row, body, body))
            else:
                units.append(Unit(letter, column, row, record.net(letter, "t"),
                                  record.net(letter, "b")))
    drawn = ArrayMap(units, width, height)
    for unit in units:
        if unit.bottom not in drawn.bottom_nets:
            drawn.bottom_nets.append(unit.bottom)
        if unit.top not in drawn.top_nets:
            drawn.top_nets.append(unit.top)
    return drawn


# ---- limits -------------------------------------------------------------------

def refusal(record, tech):
    """Key and reason for a valid record that no array can be drawn from, or None."""
    drawn = array_map(record)
    array = CapArray(Canvas(tech, record.name), record, drawn)
    for key, size in (("w", array.width), ("l", array.length)):
        try:
            array._spread(size)
        except DrawError as error:
            return key, str(error)

    # a row with dummies or another letter's top net needs a second TopMetal2 strap
    most = max(len({unit.top for unit in units}) for units in array.rows().values())
    if most > 2:
        return "nets", (f"a row holds {most} top-plate nets, and a MIM row has room for "
                        "two TopMetal2 straps")
    if most == 2 and not array.two_straps_fit(array.length):
        shortest = array.length
        while not array.two_straps_fit(shortest):
            shortest += tech.grid_nm
        return "l", (f"a {record.l:g} um MIM plate is too short for the two TopMetal2 straps "
                     f"of a row with two top-plate nets; the shortest that holds them is "
                     f"{shortest / 1000:g} um")
    return None


# ---- drawing ------------------------------------------------------------------

class CapArray:
    def __init__(self, canvas, record, drawn):
        self.canvas = canvas
        self.tech = canvas.tech
        self.record = record
        self.drawn = drawn
        t = self.tech
        self.width = to_dbu(record.w)
        self.length = to_dbu(record.l)
        self.plate = t.nm("Mim_c")
        self.vmim = t.nm("TV1_a")
        self.vmim_edge = t.nm("Mim_d")
        self.vmim_space = VMIM_SPACE
        self.tv1_pad = t.nm("TV1_d")
        self.tv2 = t.nm("TV2_a")
        self.tv2_pad = max(t.nm("TV2_c"), t.nm("TV2_d"))
        self.via = t.nm("Vn_a")
        self.pitch_x = self.width + 2 * self.plate + PLATE_GAP
        self.pitch_y = self.length + 2 * self.plate + PLATE_GAP

    def origin(self, unit):
        return unit.column * self.pitch_x, unit.row * self.pitch_y

    def draw_units(self):
        c = self.canvas
        for unit in self.drawn.units:
            x, y = self.origin(unit)
            c.box("MIM", x, y, x + self.width, y + self.length)
            c.box("Metal5", x - self.plate, y - self.plate,
                  x + self.width + self.plate, y + self.length + self.plate)
            xs = self._spread(self.width)
            ys = self._spread(self.length)
            for vx in xs:
                for vy in ys:
                    c.box("Vmim", x + vx, y + vy, x + vx + self.vmim, y + vy + self.vmim)
            self.pad = (xs[0] - self.tv1_pad, ys[0] - self.tv1_pad,
                        xs[-1] + self.vmim + self.tv1_pad, ys[-1] + self.vmim + self.tv1_pad)
            x1, y1, x2, y2 = self.pad
            c.box("TopMetal1", x + x1, y + y1, x + x2, y + y2)

    def two_straps_fit(self, length):
        """Whether a plate of this length holds two TopMetal2 straps on its TopMetal1 pad."""
        ys = self._spread(length)
        low, high = ys[0] - self.tv1_pad, ys[-1] + self.vmim + self.tv1_pad
        reach = self.tv2 // 2 + self.tv2_pad
        centre = length // 2
        return centre - TOP_OFFSET - reach >= low and centre + TOP_OFFSET + reach <= high

    def _spread(self, size):
        pitch = self.vmim + self.vmim_space
        count = (size - 2 * self.vmim_edge + self.vmim_space) // pitch
        if count < 1:
            raise DrawError(f"a {size / 1000} um MIM plate holds no via")
        used = count * self.vmim + (count - 1) * self.vmim_space
        first = self.vmim_edge + snap((size - 2 * self.vmim_edge - used) / 2)
        return [first + k * pitch for k in range(count)]

    # ---- straps ----------------------------------------------------------------

    def rows(self):
        by_row = defaultdict(list)
        for unit in self.drawn.units:
            by_row[unit.row].append(unit)
        return by_row

    def route(self):
        c = self.canvas
        record = self.record
        body = record.body
        half = self.via // 2
        left = -self.plate - MIM_EDGE
        right = (self.drawn.columns - 1) * self.pitch_x + self.width + self.plate + MIM_EDGE

        # bottom nets on Metal3 spines left of the array, top nets on TopMetal2 spines;
        # the dummy net runs between two letters' straps to shield them from each other
        bottoms = [n for n in self.drawn.bottom_nets if n != body]
        bottoms.insert(1 if len(bottoms) > 1 else len(bottoms), body)
        self.bottom_straps = defaultdict(list)
        self.top_straps = defaultdict(list)
        self.bottom_spines = {net: left - k * MIM_SPINE_PITCH for k, net in enumerate(bottoms)}
        tops = [n for n in self.drawn.top_nets if n != body]
        self.top_spines = {net: right + k * (TOP_STRAP + TOP_SPINE_GAP) for k, net in enumerate(tops)}
        if body in self.drawn.top_nets:
            self.top_spines[body] = left - len(bottoms) * MIM_SPINE_PITCH - TOP_STRAP

        for row, units in sorted(self.rows().items()):
            y0 = row * self.pitch_y
            centre = y0 + self.length // 2

            # bottom plates: Via4 to one Metal4 strap per net under the row
            nets = [n for n in bottoms if any(u.bottom == n for u in units)]
            first = centre - (len(nets) - 1) * STRAP_PITCH // 2
            for k, net in enumerate(nets):
                y = first + k * STRAP_PITCH
                xs = [self.origin(u)[0] + self.width // 2 for u in units if u.bottom == net]
                spine = self.bottom_spines[net]
                c.box("Metal4", spine - STRAP // 2, y - STRAP // 2, max(xs) + STRAP // 2,
                      y + STRAP // 2)
                for x in xs:
                    c.box("Via4", x - half, y - half, x + half, y + half)
                c.box("Via3", spine - half, y - half, spine + half, y + half)
                self.bottom_straps[net].append(y)

            # top plates: TopVia2 to one TopMetal2 strap per net over the row
            nets = [n for n in self.drawn.top_nets if any(u.top == n for u in units)]
            if len(nets) > 2 or (len(nets) == 2 and not self.two_straps_fit(self.length)):
                raise DrawError(f"row {row} of {record.name} needs {len(nets)} TopMetal2 "
                                f"straps, which a {record.l} um MIM plate cannot hold")
            offsets = [0] if len(nets) == 1 else [TOP_OFFSET, -TOP_OFFSET]
            for net, offset in zip(sorted(nets, key=lambda n: n == body), offsets):
                y = centre + offset
                xs = [self.origin(u)[0] + self.width // 2 for u in units if u.top == net]
                spine = self.top_spines[net]
                x1, x2 = min(xs + [spine]), max(xs + [spine])
                c.box("TopMetal2", x1 - TOP_STRAP // 2, y - TOP_STRAP // 2,
                      x2 + TOP_STRAP // 2, y + TOP_STRAP // 2)
                v = self.tv2 // 2
                for x in xs:
                    c.box("TopVia2", x - v, y - v, x + v, y + v)
                self.top_straps[net].append(y)

    def spines(self, bottom_edge, top_edge):
        """Spines to the cell edge; returns (layer, net, box) of every pin."""
        c = self.canvas
        record = self.record
        pins = []
        for net, x in self.bottom_spines.items():
            # an array without dummies still carries its dummy net's pin
            ys = self.bottom_straps[net] or [bottom_edge + 2 * STRAP]
            c.box("Metal3", x - STRAP // 2, bottom_edge, x + STRAP // 2, max(ys) + STRAP // 2)
            pins.append(("Metal3", net, (x - STRAP // 2, bottom_edge, x + STRAP // 2,
                                         bottom_edge + STRAP)))
        for net, x in self.top_spines.items():
            ys = self.top_straps[net]
            half = TOP_STRAP // 2
            if net == record.body:
                # join the dummy top plates to the dummy bottom plates below the array
                join = bottom_edge + 2 * TOP_STRAP
                c.box("TopMetal2", x - half, join - half, x + half, max(ys) + half)
                self._stack(x, join, self.bottom_spines[net])
                continue
            c.box("TopMetal2", x - half, min(ys) - half, x + half, top_edge)
            pins.append(("TopMetal2", net, (x - half, top_edge - TOP_STRAP, x + half, top_edge)))
        return pins

    def _stack(self, x, y, spine):
        """TopMetal2 down to a Metal3 spine through every via layer."""
        c = self.canvas
        v = self.via // 2
        c.box("TopVia2", x - self.tv2 // 2, y - self.tv2 // 2, x + self.tv2 // 2, y + self.tv2 // 2)
        c.box("TopMetal1", x - 1000, y - 1000, x + 1000, y + 1000)
        c.box("TopVia1", x - 210, y - 210, x + 210, y + 210)
        c.box("Metal5", x - 600, y - 600, spine + 600, y + 600)
        c.box("Via4", spine - v, y - v, spine + v, y + v)
        c.box("Metal4", spine - 300, y - 300, spine + 300, y + 300)
        c.box("Via3", spine - v, y - v, spine + v, y + v)


def draw(record, tech, placement=array_map):
    drawn = placement(record)
    canvas = Canvas(tech, record.name)
    array = CapArray(canvas, record, drawn)
    array.draw_units()
    array.route()
    content = canvas.bbox(["Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"])
    frame = content
    if record.ring == "substrate":
        inner = content.enlarged(MIM_RING_MARGIN, MIM_RING_MARGIN)
        frame = tap_ring(canvas, inner, "substrate")
    bottom_edge = frame.bottom - 3 * TOP_STRAP
    top_edge = frame.top + TOP_STRAP
    for layer, net, (x1, y1, x2, y2) in array.spines(bottom_edge, top_edge):
        canvas.box(f"{layer}.pin", x1, y1, x2, y2)
        canvas.label(f"{layer}.text", net, (x1 + x2) // 2, (y1 + y2) // 2)
    if record.ring == "substrate":
        # the ring shares the dummies' net, joined where the dummy spine crosses it
        x = array.bottom_spines[record.body]
        y = frame.bottom + 150
        canvas.box("Via1", x - 95, y - 95, x + 95, y + 95)
        canvas.box("Metal2", x - 300, y - 150, x + 300, y + 150)
        canvas.box("Via2", x - 95, y - 95, x + 95, y + 95)
    return canvas, drawn


# ---- netlist ------------------------------------------------------------------

def device_lines(record, drawn):
    size = f"w={record.w:g}u l={record.l:g}u"
    lines = []
    for letter in record.letters:
        lines.append(f"XC{letter} {record.net(letter, 't')} {record.net(letter, 'b')} cap_cmim "
                     f"{size} m={record.multiplier[letter]}")
    dummies = sum(1 for unit in drawn.units if unit.letter == DUMMY)
    if dummies:
        lines.append(f"XCDUMMY {record.body} {record.body} cap_cmim {size} m={dummies}")
    return lines


# ---- checks -------------------------------------------------------------------

LAYERS = ["MIM", "Vmim", "TopMetal1", "TopVia2", "TopMetal2", "TopVia1", "Metal5", "Via4",
          "Metal4", "Via3", "Metal3"]
LABELS = {"TopMetal2": "TopMetal2.text", "Metal3": "Metal3.text"}


class Plate(Finger):
    """A MIM plate as the matching checks see a finger: its top net in place of a gate."""

    def __init__(self, box, top, bottom, unit="", rectangle=True):
        super().__init__(box, top, bottom, bottom, 0, unit)
        self.rectangle = rectangle

    @property
    def top(self):
        return self.gate

    @property
    def bottom(self):
        return self.left

    @property
    def width(self):
        return self.box.area()


def read_plates(record, gds, tech):
    """Every MIM plate with the nets of its top and bottom plate, and the MIM region."""
    path = gds
    layout, cell = read_layout(gds, record.name)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    regions = {}
    for name in LAYERS:
        layer, datatype = tech.layer(name)
        index = layout.find_layer(layer, datatype)
        if index is None:
            index = layout.layer(layer, datatype)
        regions[name] = l2n.make_layer(index, name)
    for name in ("MIM", "Vmim"):
        if regions[name].is_empty():
            raise CheckError(f"{path}: layer {name} {tech.layer(name)} has no shapes")
    require_labels(layout, cell, tech, LABELS.values(), path)
    for name in ("MIM", "TopMetal1", "TopMetal2", "Metal5", "Metal4", "Metal3"):
        l2n.connect(regions[name])
    chain = [("MIM", "Vmim"), ("Vmim", "TopMetal1"), ("TopMetal1", "TopVia2"),
             ("TopVia2", "TopMetal2"), ("TopMetal1", "TopVia1"), ("TopVia1", "Metal5"),
             ("Metal5", "Via4"), ("Via4", "Metal4"), ("Metal4", "Via3"), ("Via3", "Metal3")]
    for a, b in chain:
        l2n.connect(regions[a], regions[b])
    for metal, label in LABELS.items():
        layer, datatype = tech.layer(label)
        index = layout.find_layer(layer, datatype)
        if index is None:
            index = layout.layer(layer, datatype)
        texts = l2n.make_text_layer(index, label)
        l2n.connect(regions[metal], texts)
    l2n.extract_netlist()

    def name(layer, point):
        net = l2n.probe_net(regions[layer], point)
        return None if net is None else (net.name or net.expanded_name())

    # a flat copy, since the extraction's shape store goes with l2n
    plates, flat = [], kdb.Region()
    for polygon in regions["MIM"].merged().each():
        flat.insert(polygon)
        box = polygon.bbox()
        centre = box.center()
        plates.append(Plate(box, name("MIM", centre), name("Metal5", centre),
                            rectangle=polygon.is_box()))
    return plates, flat


def classify(record, plates):
    for plate in plates:
        if plate.top == record.body and plate.bottom == record.body:
            plate.unit = DUMMY
            continue
        for letter in record.letters:
            if (plate.top, plate.bottom) == (record.net(letter, "t"), record.net(letter, "b")):
                plate.unit = letter
    return plates


def check(record, gds, tech):
    found, region = read_plates(record, gds, tech)
    plates = classify(record, found)
    verdicts = [centroid(record, plates), neighbours(record, plates), sizes(record, plates),
                dummy_rings(record, plates)]
    if record.ring != "none":
        verdicts.append(ring_around(record, gds, tech, region))
    return verdicts


def sizes(record, plates):
    """Every plate, dummies included, is a rectangle of exactly the record's w by l."""
    subject = ",".join(record.letters + [DUMMY])
    width, length = to_dbu(record.w), to_dbu(record.l)
    wanted = f"{width / 1000:.3f} x {length / 1000:.3f} um"
    ordered = sorted(plates, key=lambda p: (p.y, p.x))
    bad = [p for p in ordered
           if not p.rectangle or (p.box.width(), p.box.height()) != (width, length)]
    if not bad:
        return Verdict("size", subject, True, f"{len(plates)} plates of {wanted}")
    first = bad[0]
    shape = (f"{first.box.width() / 1000:.3f} x {first.box.height() / 1000:.3f} um"
             if first.rectangle else "not a rectangle")
    return Verdict("size", subject, False,
                   f"{len(bad)} of {len(plates)} plates differ from the record's {wanted}, "
                   f"the first {first.unit or 'unmatched plate'} at ({first.x / 1000:.3f}, "
                   f"{first.y / 1000:.3f}) um is {shape}")


def neighbours(record, plates):
    """Every active plate has the same kind of neighbour left and right, above and below."""
    subject = ",".join(record.letters)
    counts = Counter(p.unit for p in plates)
    problems = [f"{x} has {counts.get(x, 0)} plates, the record gives {record.multiplier[x]}"
                for x in record.letters if counts.get(x, 0) != record.multiplier[x]]
    if any(not p.unit for p in plates):
        problems.append("a plate matches no device of the record")
    if problems:
        return Verdict("neighbours", subject, False, "; ".join(problems))
    xs = sorted({round(p.x) for p in plates})
    ys = sorted({round(p.y) for p in plates})
    place = {(round(p.x), round(p.y)) for p in plates}
    steps_x = Counter(b - a for a, b in zip(xs, xs[1:]))
    steps_y = Counter(b - a for a, b in zip(ys, ys[1:]))
    pitch_x = steps_x.most_common(1)[0][0] if steps_x else 0
    pitch_y = steps_y.most_common(1)[0][0] if steps_y else 0
    bad = []
    for plate in plates:
        if plate.unit == DUMMY:
            continue
        x, y = round(plate.x), round(plate.y)
        left, right = (x - pitch_x, y) in place, (x + pitch_x, y) in place
        below, above = (x, y - pitch_y) in place, (x, y + pitch_y) in place
        if left != right or below != above:
            bad.append(f"{plate.unit} at ({x / 1000:.2f}, {y / 1000:.2f}) um")
    if bad:
        return Verdict("neighbours", subject, False,
                       f"{len(bad)} plates see an end on one side only, the first {bad[0]}")
    active = sum(1 for p in plates if p.unit != DUMMY)
    return Verdict("neighbours", subject, True, f"{active} plates alike on every side")


def dummy_rings(record, plates):
    """The map's slots and dummy rings as the record gives them, one plate a place."""
    subject = ",".join(record.letters)
    if not plates:
        return Verdict("dummies", subject, False, "no plates found")
    ring = record.dummies
    columns = len(record.pattern[0]) + 2 * ring
    rows = len(record.pattern) + 2 * ring
    xs = sorted({round(p.x) for p in plates})
    ys = sorted({round(p.y) for p in plates})
    problems = []
    if (len(xs), len(ys)) != (columns, rows):
        problems.append(f"the plates stand in {len(xs)} columns and {len(ys)} rows, the "
                        f"record gives {columns} and {rows} with {ring} dummy rings")
    else:
        place = {(xs.index(round(p.x)), ys.index(round(p.y))): p for p in plates}
        for row in range(rows):
            for column in range(columns):
                inner_row, inner_column = row - ring, column - ring
                inside = 0 <= inner_row < len(record.pattern) and \
                    0 <= inner_column < len(record.pattern[0])
                letter = record.pattern[inner_row][inner_column] if inside else EMPTY
                wanted = DUMMY if letter == EMPTY else letter
                plate = place.get((column, row))
                found = (plate.unit or "an unmatched plate") if plate else "no plate"
                if found != wanted:
                    problems.append(f"column {column} row {row} holds {found}, "
                                    f"the record gives {wanted}")
    if problems:
        return Verdict("dummies", subject, False,
                       f"{len(problems)} places differ, the first: {problems[0]}")
    count = sum(1 for p in plates if p.unit == DUMMY)
    return Verdict("dummies", subject, True,
                   f"{count} dummy plates in {ring} rings and the empty slots")


__all__ = ["check", "device_lines", "draw"]
