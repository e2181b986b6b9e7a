# ----------------------------------------------------------------------------
# pseudo.py                  pseudo-resistor pairs in their own n-wells
# ----------------------------------------------------------------------------

from collections import Counter, defaultdict
from dataclasses import dataclass, field
from fractions import Fraction
from types import SimpleNamespace

import klayout.db as kdb

from .checks.extract import Extraction
from .checks.matching import (
    GRID_NM, Verdict, dummy_rows, matched_set, neighbours, shorts, weighted_centre,
)
from .checks.ring import MAX_GAP_NM, _ring_polygon, _side_gaps
from .dimensions import (
    BAND, BUS_CLEARANCE, DUMMY, PIN_CLEARANCE, PSD_MARGIN, RING_CENTRE, RING_MARGIN,
    SPINE_PITCH, TGO_MARGIN, THICK_MARGIN, TIE_GAP, TIE_HEIGHT, TIE_RISE, TRACK_PITCH,
    TRACK_WIDTH,
)
from .draw import Canvas, draw_strap, snap
from .mos import Finger, MosRow, Row
from .rings import tap_ring
from .views import um

TERMINALS = ("a", "b", "g", "w")
SPINE_ORDER = ("a", "g", "b", "w")


# ---- placement ----------------------------------------------------------------

@dataclass
class Element:
    letter: str
    number: int          # among the elements of its letter, from 1
    nets: dict           # terminal -> net
    nodes: list          # a, the inner nodes, b
    row: Row
    spines: dict = field(default_factory=dict)    # net -> (x, y where it leaves the element)


def element_row(record, letter, number):
    """Stages in series on one diffusion, with a dummy at each end on that end's net."""
    nets = {t: record.net(letter, t) for t in TERMINALS}
    nf = record.fingers
    inner = [record.inner_node(letter, number, stage) for stage in range(1, record.stages)]
    nodes = [nets["a"]] + inner + [nets["b"]]

    # an odd finger count ends every stage on its next node
    diffusions = [nodes[0]]
    fingers = []
    for stage in range(record.stages):
        for k in range(nf):
            fingers.append(Finger(letter, stage, nets["g"], len(diffusions) - 1, len(diffusions)))
            diffusions.append(nodes[stage + 1] if k % 2 == 0 else nodes[stage])

    # dummies: every terminal on the end they stand at. A dummy tied to the well as a
    # MOS row's dummies are would be a channel from a to b beside the element.
    count = record.dummies * nf
    if count:
        for finger in fingers:
            finger.left += count
            finger.right += count
        last = len(diffusions) + count - 1
        left = [Finger(DUMMY, k // nf, nets["a"], k, k + 1) for k in range(count)]
        right = [Finger(DUMMY, record.stages + k // nf, nets["b"], last + k, last + k + 1)
                 for k in range(count)]
        diffusions = [nets["a"]] * count + diffusions + [nets["b"]] * count
        fingers = left + fingers + right
    return Element(letter, number, nets, nodes, Row(diffusions, fingers))


def elements(record):
    """One element for every letter of the pattern, left to right."""
    numbers = Counter()
    result = []
    for letter in record.pattern[0]:
        numbers[letter] += 1
        result.append(element_row(record, letter, numbers[letter]))
    return result


# ---- drawing ------------------------------------------------------------------

class Frame:
    """A canvas seen from one element's origin, keeping the extent of what it draws."""

    def __init__(self, canvas, dx):
        self.canvas = canvas
        self.tech = canvas.tech
        self.dx = dx
        self.extents = defaultdict(kdb.Box)

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, x1 + self.dx, y1, x2 + self.dx, y2)
        self.extents[layer] += kdb.Box(x1, y1, x2, y2)

    def region(self, layer, region):
        self.canvas.region(layer, region.moved(self.dx, 0))
        self.extents[layer] += region.bbox()

    def bbox(self, layers):
        total = kdb.Box()
        for layer in layers:
            total += self.extents[layer]
        return total


class StageRow(MosRow):
    """A MOS row whose inner nodes stay local and whose well-net dummies are tied to the ring."""

    def __init__(self, canvas, record, element):
        self.element = element
        super().__init__(canvas, record, element.row, True)

    def _tied_columns(self):
        count = self.record.dummies * self.record.fingers
        last = len(self.row.diffusions) - 1
        ends = set(range(count)) | set(range(last - count + 1, last + 1))
        return {k for k in ends if self.row.diffusions[k] == self.element.nets["w"]}

    def _plan_nets(self):
        nets = self.element.nets
        tied = self._tied_columns()
        columns = Counter(net for k, net in enumerate(self.row.diffusions) if k not in tied)
        ends = [nets["a"], nets["b"]]
        bottom = ends + [net for net in columns if net not in ends and columns[net] > 1]
        top = [nets["g"]]
        for finger in self.row.fingers:
            if finger.gate not in top and finger.gate != nets["w"]:
                top.append(finger.gate)
        return bottom, top

    def centre(self):
        left, right = self.width_span()
        return snap((left + right) / 2)

    def route(self, spines):
        """Metal1 to every terminal, Metal2 straps, and the dummies' stubs to the ring."""
        c = self.canvas
        g = self.geometry
        half = self.cont // 2
        tied = self._tied_columns()
        reach = defaultdict(list)
        top = self.cont_top + self.m1_end

        # Metal1 columns over the diffusions
        body_columns = []
        local = snap(self.tech.rule("M1_d") * 1e6 / self.cont, up=True)
        for k, (x, net) in enumerate(zip(g.columns, self.row.diffusions)):
            if k in tied:
                body_columns.append(x)
                c.box("Metal1", x - half, g.activ_bottom - TIE_GAP - TIE_HEIGHT, x + half, top)
            elif net in g.bottom_tracks:
                y = g.bottom_tracks[net]
                c.box("Metal1", x - half, y, x + half, top)
                self._via1(x, y)
                reach[net].append(x)
            else:
                # an inner node of single-finger stages is one column, grown to the minimum area
                c.box("Metal1", x - half, min(self.cont_bottom - self.m1_end, top - local),
                      x + half, top)

        # a dummy on the well net goes to the ring, every other gate to its strap
        well = self.element.nets["w"]
        body_gates = self._route_gates(
            reach, lambda finger: finger.unit == DUMMY and finger.gate == well)

        # stubs to the ring's sides, drawn with the ring
        low = (g.activ_bottom - TIE_GAP - TIE_HEIGHT, g.activ_bottom - TIE_GAP)
        high = (self.pad_top + TIE_RISE, self.pad_top + TIE_RISE + TIE_HEIGHT)
        middle = g.columns[len(g.columns) // 2]
        for (y1, y2), xs, right_edge in ((low, body_columns, half), (high, body_gates, self.cont)):
            lefts = [x for x in xs if x < middle]
            rights = [x for x in xs if x >= middle]
            if lefts:
                g.ties.append(("left", y1, y2, max(lefts) + right_edge))
            if rights:
                g.ties.append(("right", y1, y2, min(rights) + right_edge - self.cont))

        # Metal2 straps; an inner node's strap has no spine
        for tracks in (g.bottom_tracks, g.top_tracks):
            for net, y in tracks.items():
                draw_strap(c, reach[net] + ([spines[net]] if net in spines else []), y)
                if net in spines:
                    self._via2(spines[net], y)
        return g


def _spine_positions(element, centre):
    nets = []
    for terminal in SPINE_ORDER:
        net = element.nets[terminal]
        if net not in nets:
            nets.append(net)
    return {net: snap(centre + (2 * k - (len(nets) - 1)) * SPINE_PITCH // 2)
            for k, net in enumerate(nets)}


def _draw_row(frame, record, element):
    """Row, implants and straps of one element in its own frame."""
    tech = frame.tech
    unit = StageRow(frame, record, element)
    unit.draw(0)
    activ = frame.bbox(["Activ"])
    devices = frame.bbox(["Activ", "GatPoly"])
    margin = tech.nm("pSD_i1") if unit.thick else PSD_MARGIN
    frame.box("pSD", activ.left - margin, activ.bottom - margin,
              activ.right + margin, activ.top + margin)
    if unit.thick:
        frame.box("ThickGateOx", devices.left - TGO_MARGIN, devices.bottom - TGO_MARGIN,
                  devices.right + TGO_MARGIN, devices.top + TGO_MARGIN)
    spines = _spine_positions(element, unit.centre())
    unit.route(spines)
    return unit, spines


def _draw_element(frame, record, element, inner, sides):
    """The element's row inside its ring and NWell; records where each spine leaves it."""
    tech = frame.tech
    unit, spines = _draw_row(frame, record, element)
    g = unit.geometry
    outer = tap_ring(frame, inner, "nwell")
    for side, y1, y2, x in g.ties:
        if side == "left":
            frame.box("Metal1", inner.left - RING_CENTRE, y1, x, y2)
        else:
            frame.box("Metal1", x, y1, inner.right + RING_CENTRE, y2)
    well = tech.nm("NW_c")
    frame.box("NWell", outer.left - well, outer.bottom - well, outer.right + well, outer.top + well)

    # the ring joins the well net's spine where the spine crosses it
    net = element.nets["w"]
    x = spines[net]
    y = inner.top + RING_CENTRE if sides[net] == "top" else inner.bottom - RING_CENTRE
    unit._via1(x, y)
    unit._via2(x, y)
    frame.box("Metal2", x - TRACK_WIDTH, y - TRACK_WIDTH // 2, x + TRACK_WIDTH, y + TRACK_WIDTH // 2)

    # each spine leaves the element at its strap or ring landing nearest the cell edge
    landings = defaultdict(list)
    for tracks in (g.bottom_tracks, g.top_tracks):
        for name, track in tracks.items():
            if name in spines:
                landings[name].append(track)
    landings[net].append(y)
    for name, x in spines.items():
        ys = landings[name]
        edge = min(ys) if sides[name] == "top" else max(ys)
        element.spines[name] = (x + frame.dx, edge)
    return kdb.Box(outer.left - well + frame.dx, outer.bottom - well,
                   outer.right + well + frame.dx, outer.top + well)


def draw(record, tech):
    """Elements side by side, each in its own ringed well, joined to pins on Metal3."""
    canvas = Canvas(tech, record.name)
    drawn = elements(record)
    gates = {record.net(letter, "g") for letter in record.letters}
    sides = {net: "top" if net in gates else "bottom"
             for letter in record.letters for net in (record.net(letter, t) for t in TERMINALS)}

    # one ring size for every element, centred on its row
    scratch = Canvas(tech, "scratch")
    contents = []
    for element in drawn:
        frame = Frame(scratch, 0)
        unit, _ = _draw_row(frame, record, element)
        contents.append(frame.bbox(["Activ", "GatPoly", "Metal1", "Metal2"]))
    centre = unit.centre()
    margin = RING_MARGIN["p"] + (THICK_MARGIN if unit.thick else 0)
    half = max(max(centre - box.left, box.right - centre) for box in contents) + margin
    inner = kdb.Box(snap(centre - half), min(box.bottom for box in contents) - margin,
                    snap(centre + half, up=True), max(box.top for box in contents) + margin)
    well = tech.nm("NW_c") + BAND
    pitch = snap(inner.width() + 2 * well + tech.nm("NW_b1"), up=True)

    wells = kdb.Box()
    for k, element in enumerate(drawn):
        wells += _draw_element(Frame(canvas, k * pitch), record, element, inner, sides)

    # Metal2 buses join the spines of a net that leaves more than one element
    places = defaultdict(list)
    for element in drawn:
        for net, place in element.spines.items():
            places[net].append(place)
    buses = {"bottom": [], "top": []}
    for net, found in places.items():
        if len(found) > 1:
            buses[sides[net]].append(net)
    half_track = TRACK_WIDTH // 2
    levels = {}
    for side, nets in buses.items():
        for k, net in enumerate(sorted(nets)):
            step = BUS_CLEARANCE + k * TRACK_PITCH
            levels[net] = wells.top + step if side == "top" else wells.bottom - step
    clearance = {side: BUS_CLEARANCE + len(nets) * TRACK_PITCH + PIN_CLEARANCE
                 for side, nets in buses.items()}
    edges = {"bottom": wells.bottom - clearance["bottom"], "top": wells.top + clearance["top"]}

    for net, found in sorted(places.items()):
        side = sides[net]
        for x, y in found:
            if side == "top":
                canvas.box("Metal3", x - half_track, y - half_track, x + half_track, edges["top"])
            else:
                canvas.box("Metal3", x - half_track, edges["bottom"], x + half_track, y + half_track)
        if net in levels:
            xs = [x for x, _ in found]
            y = levels[net]
            canvas.box("Metal2", min(xs) - half_track, y - half_track, max(xs) + half_track,
                       y + half_track)
            via = tech.nm("V1_a") // 2
            for x in xs:
                canvas.box("Via2", x - via, y - via, x + via, y + via)

        # one pin a net, on its leftmost spine
        x = min(x for x, _ in found)
        y1 = edges["top"] - TRACK_WIDTH if side == "top" else edges["bottom"]
        canvas.box("Metal3.pin", x - half_track, y1, x + half_track, y1 + TRACK_WIDTH)
        canvas.label("Metal3.text", net, x, y1 + half_track)
    return canvas, drawn


# ---- netlist ------------------------------------------------------------------

def device_lines(record, drawn):
    """One kit device line for every stage, then the dummies on the nets they are drawn on."""
    drawn = drawn or elements(record)
    size = f"l={um(record.l)}"
    lines = []
    for element in drawn:
        several = record.multiplier[element.letter] > 1
        g, w = element.nets["g"], element.nets["w"]
        for stage in range(1, record.stages + 1):
            name = f"{element.letter}{element.number}_{stage}" if several else \
                f"{element.letter}{stage}"
            drain, source = element.nodes[stage - 1], element.nodes[stage]
            lines.append(f"X{name} {drain} {g} {source} {w} {record.device} "
                         f"w={um(record.w)} {size} ng={record.fingers} m=1")

    # each dummy finger with its shared diffusion as drain
    groups = Counter()
    for element in drawn:
        row = element.row
        w = element.nets["w"]
        for finger in row.fingers:
            if finger.unit != DUMMY:
                continue
            left, right = row.diffusions[finger.left], row.diffusions[finger.right]
            drain, source = (left, right) if left != w else (right, left)
            groups[(drain, finger.gate, source, w)] += 1
    for k, ((drain, gate, source, well), count) in enumerate(sorted(groups.items())):
        lines.append(f"XDUMMY{k} {drain} {gate} {source} {well} {record.device} "
                     f"w={um(record.finger_w)} {size} ng=1 m={count}")
    return lines


# ---- geometry checks ----------------------------------------------------------

def classify(record, fingers):
    """Letter of every row found by its named nets, and each finger as a stage or a dummy.

    The inner nodes carry no label, so a row is matched by its gate net and its ends.
    """
    members = defaultdict(list)
    for finger in fingers:
        members[finger.diffusion].append(finger)
    rows = {}
    for index, row in members.items():
        named = {net for f in row for net in (f.gate, f.left, f.right)
                 if net and not net.startswith("$")}
        fits = []
        for letter in record.letters:
            a, b, g, w = (record.net(letter, t) for t in TERMINALS)
            if {a, b, g} <= named <= {a, b, g, w}:
                fits.append(letter)
        if len(fits) != 1:
            continue
        letter = fits[0]
        rows[index] = letter
        a, b, g, w = (record.net(letter, t) for t in TERMINALS)
        for finger in row:
            # a dummy stands on one net, which a plain element's gate may share
            if finger.left == finger.right and finger.gate in (a, b, w):
                finger.unit = DUMMY
            else:
                finger.unit = letter if finger.gate == g else ""
    return rows


def _stage_set(record):
    # the matching checks count fingers a letter as multiplier times fingers
    return SimpleNamespace(letters=record.letters, multiplier=record.multiplier,
                           fingers=record.fingers * record.stages, pattern=record.pattern)


def _shares_centroid(pattern):
    places = defaultdict(list)
    for k, letter in enumerate(pattern):
        places[letter].append(Fraction(k))
    means = {sum(p) / len(p) for p in places.values()}
    return len(means) == 1


def centroid(record, fingers, rows, diffusions, limit_nm=GRID_NM):
    """Letters about the common centre, and each row's stages about its own diffusion.

    With one element a letter the letters stand side by side, so they are compared in y
    only, and each element must hold its stages at the centre of its diffusion.
    """
    subject = ",".join(record.letters)
    by_letter, problems = matched_set(_stage_set(record), fingers)
    counts = Counter(rows.values())
    for letter in record.letters:
        if counts[letter] != record.multiplier[letter]:
            problems.append(f"{letter} has {counts[letter]} rows, the record gives "
                            f"{record.multiplier[letter]}")
    if problems:
        return Verdict("centroid", subject, False, "; ".join(problems))

    every = [f for letter in record.letters for f in by_letter[letter]]
    cx, cy = weighted_centre(every)
    shared = _shares_centroid(record.pattern[0])
    offsets = []
    for letter in record.letters:
        x, y = weighted_centre(by_letter[letter])
        offsets.append((letter, x - cx if shared else 0.0, y - cy))
    for index, letter in sorted(rows.items()):
        stages = [f for f in fingers if f.diffusion == index and f.unit == letter]
        box = diffusions[index].bbox()
        x, y = weighted_centre(stages)
        where = f"{letter} row at x {(box.left + box.right) / 2000:.3f} um"
        offsets.append((where, x - (box.left + box.right) / 2, y - (box.bottom + box.top) / 2))

    name, dx, dy = max(offsets, key=lambda item: max(abs(item[1]), abs(item[2])))
    offset = max(abs(dx), abs(dy))
    scope = "" if shared else ", letters side by side so compared in y"
    detail = (f"centre ({cx / 1000:.4f}, {cy / 1000:.4f}) um, worst {name} "
              f"dx {dx / 1000:+.4f} dy {dy / 1000:+.4f} um, limit {limit_nm / 1000:.3f} um{scope}")
    figures = {"centre": (cx, cy), "worst": name, "offset": (dx, dy)}
    return Verdict("centroid", subject, offset <= limit_nm, detail, figures)


def _region(extraction, name):
    layer, datatype = extraction.tech.layer(name)
    index = extraction.layout.find_layer(layer, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(extraction.cell.begin_shapes_rec(index)).merged()


def _element_ring(record, extraction, letter, index, fingers, max_gap_nm):
    devices = kdb.Box()
    for finger in fingers:
        if finger.diffusion == index:
            devices += finger.box
    others = kdb.Region()
    for f in fingers:
        if f.diffusion != index:
            others.insert(f.box)

    found = {}
    for name in ("Activ", "Metal1"):
        polygons = _ring_polygon(extraction.regions[name], devices)
        if len(polygons) != 1:
            return False, f"{len(polygons)} closed {name} rings around the row, expected 1"
        if polygons[0].holes() != 1:
            return False, f"the {name} ring has {polygons[0].holes()} holes"
        found[name] = polygons[0]

    ring_activ = kdb.Region(found["Activ"])
    outer = found["Activ"].bbox()
    hole = kdb.Region(outer) - ring_activ
    diffusion = extraction.regions["Activ"].merged().interacting(kdb.Region(devices))
    if not (diffusion - hole).is_empty():
        return False, "row diffusion outside the ring's hole"
    if not others.interacting(hole).is_empty():
        return False, "the ring's hole holds another element"

    wells = [p for p in _region(extraction, "NWell").each()
             if (ring_activ - kdb.Region(p)).is_empty()]
    if len(wells) != 1:
        return False, "the ring is not inside one NWell"
    if not others.interacting(kdb.Region(wells[0])).is_empty():
        return False, "the ring's NWell holds another element"

    contacts = extraction.regions["Cont"] & ring_activ & kdb.Region(found["Metal1"])
    boxes = [p.bbox() for p in contacts.merged().each()]
    if not boxes:
        return False, "no contact joins the ring's Activ and Metal1"
    gaps = _side_gaps(boxes, outer, hole.bbox())
    side = max(gaps, key=lambda name: (gaps[name], name))
    net = extraction.net_name("Metal1", boxes[0].center())
    detail = (f"one polygon with one hole on Activ and Metal1 in its own NWell, widest contact "
              f"gap {gaps[side] / 1000:.3f} um on the {side} side "
              f"(limit {max_gap_nm / 1000:.3f} um), net {net}")
    if gaps[side] > max_gap_nm:
        return False, detail
    if net != record.net(letter, "w"):
        return False, detail + f", not the well net {record.net(letter, 'w')}"
    return True, detail


def rings(record, extraction, fingers, rows, max_gap_nm=MAX_GAP_NM):
    """One verdict for every element of the record, zero found included."""
    found = defaultdict(list)
    for index, letter in rows.items():
        xs = [f.x for f in fingers if f.diffusion == index]
        found[letter].append((min(xs), index))
    verdicts = []
    for letter in record.letters:
        places = sorted(found[letter])
        count = record.multiplier[letter]
        for number in range(1, count + 1):
            subject = f"nwell {letter}" if count == 1 else f"nwell {letter}{number}"
            if number > len(places):
                verdicts.append(Verdict("ring", subject, False, f"no row of {letter} found"))
                continue
            passed, detail = _element_ring(record, extraction, letter, places[number - 1][1],
                                           fingers, max_gap_nm)
            verdicts.append(Verdict("ring", subject, passed, detail))
    return verdicts


def check(record, gds, tech):
    extraction = Extraction(gds, tech, record.name)
    extraction.require(["Activ", "GatPoly", "Cont", "Metal1"])
    fingers = extraction.fingers()
    diffusions = list(extraction.regions["Activ"].merged().each())
    rows = classify(record, fingers)
    verdicts = [centroid(record, fingers, rows, diffusions),
                neighbours(_stage_set(record), fingers), dummy_rows(record, fingers),
                shorts(_stage_set(record), extraction.shorted_nets(), fingers)]
    return verdicts + rings(record, extraction, fingers, rows)

