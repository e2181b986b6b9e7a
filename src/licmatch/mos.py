# ----------------------------------------------------------------------------
# mos.py                     MOS pairs and mirrors: rows, netlist, checks
# ----------------------------------------------------------------------------

from collections import Counter
from dataclasses import dataclass, field

from .checks.extract import Extraction, labels_of
from .checks.matching import centroid, dummy_rows, neighbours, shorts
from .checks.ring import ring
from .dimensions import (
    DUMMY, EDGE_CLEARANCE, GATE_CONTACT_RISE, GATE_TRACK_GAP, MIN_TAP, PIN_SIZE, PSD_MARGIN,
    RING_CENTRE, RING_MARGIN, ROW_GAP, SPINE_PITCH, TAP_GAP, TGO_MARGIN, THICK_MARGIN,
    TIE_GAP, TIE_HEIGHT, TIE_RISE, TRACK_CLEARANCE, TRACK_PITCH, TRACK_WIDTH,
)
from .draw import Canvas, draw_spine, draw_strap, snap
from .rings import isolation_ring, tap_ring
from .tech import MOS_DEVICES, to_dbu
from .views import um


# ---- placement ---------------------------------------------------------------

class PlacementError(Exception):
    pass


@dataclass
class Finger:
    unit: str          # device letter, or DUMMY
    unit_index: int    # position of its unit along the row, dummies included
    gate: str
    left: int          # index of the diffusion on its left
    right: int


@dataclass
class Row:
    diffusions: list   # net of each diffusion, left to right
    fingers: list

    def active(self):
        return [f for f in self.fingers if f.unit != DUMMY]


def chain_units(pattern, fingers):
    """Terminal ('s' or 'd') that starts each unit, so that neighbours share a net.

    With an even finger count every unit starts and ends on its source. With an
    odd count a unit ends on the other terminal, so a drain may only be shared
    with a unit of the same letter.
    """
    if fingers % 2 == 0:
        return ["s"] * len(pattern)
    for first in ("d", "s"):
        starts = [first]
        for previous, letter in zip(pattern, pattern[1:]):
            ends = "d" if starts[-1] == "s" else "s"
            if ends == "s":
                starts.append("s")
            elif letter == previous:
                starts.append("d")
            else:
                break
        else:
            return starts
    raise PlacementError(
        f"pattern {pattern} with an odd finger count ({fingers}) puts the drains of "
        "two letters on one diffusion; use an even finger count")


def build_row(record, pattern=None):
    pattern = pattern or record.pattern[0]
    nf = record.fingers
    starts = chain_units(pattern, nf)
    body = record.body

    diffusions = []
    fingers = []
    unit_index = record.dummies

    for letter, start in zip(pattern, starts):
        terminal = {"s": record.net(letter, "s"), "d": record.net(letter, "d")}
        other = "d" if start == "s" else "s"
        sequence = [terminal[start] if k % 2 == 0 else terminal[other] for k in range(nf + 1)]
        if not diffusions:
            diffusions.append(sequence[0])
        elif diffusions[-1] != sequence[0]:
            raise PlacementError(f"unit {letter} cannot share diffusion {diffusions[-1]}")
        base = len(diffusions) - 1
        diffusions.extend(sequence[1:])
        gate = record.net(letter, "g")
        for k in range(nf):
            fingers.append(Finger(letter, unit_index, gate, base + k, base + k + 1))
        unit_index += 1

    # dummies: the diffusion shared with the row keeps its net, the rest go to body
    count = record.dummies * nf
    if count:
        left = [body] * count + diffusions[:1]
        right = diffusions[-1:] + [body] * count
        diffusions = left[:-1] + diffusions + right[1:]
        for finger in fingers:
            finger.left += count
            finger.right += count
        dummies_left = [Finger(DUMMY, k // nf, body, k, k + 1) for k in range(count)]
        first = len(diffusions) - count - 1
        dummies_right = [
            Finger(DUMMY, unit_index + k // nf, body, first + k, first + k + 1)
            for k in range(count)
        ]
        fingers = dummies_left + fingers + dummies_right
    return Row(diffusions, fingers)


def build_map(record):
    """Rows of the record's map, bottom to top, with dummy rows above and below a 2-D map."""
    rows = [build_row(record, pattern) for pattern in record.pattern]
    if len(rows) == 1 or not record.dummies:
        return rows
    width = len(rows[0].fingers)
    body = record.body
    def dummy_row():
        return Row([body] * (width + 1),
                   [Finger(DUMMY, k // record.fingers, body, k, k + 1) for k in range(width)])
    extra = [dummy_row() for _ in range(record.dummies)]
    return extra + rows + [dummy_row() for _ in range(record.dummies)]


# ---- rows --------------------------------------------------------------------

@dataclass
class RowGeometry:
    columns: list                      # x centre of each diffusion contact column
    gates: list                        # (left, right) of each finger's poly
    activ_bottom: int
    activ_top: int
    bottom_tracks: dict = field(default_factory=dict)   # net -> y centre
    top_tracks: dict = field(default_factory=dict)
    ties: list = field(default_factory=list)            # (side, y1, y2, x) Metal1 to the ring


class MosRow:
    """One diffusion row drawn from a placement Row, with its straps."""

    def __init__(self, canvas, record, row, body_to_ring, swapped=False):
        self.canvas = canvas
        self.tech = canvas.tech
        self.record = record
        self.row = row
        self.body_to_ring = body_to_ring
        kind = MOS_DEVICES[record.device]
        self.pmos = kind.polarity == "p"
        self.thick = kind.thick_oxide
        t = self.tech
        self.cont = t.nm("Cnt_a")
        self.cont_space = t.nm("Cnt_b")
        self.cont_activ = t.nm("Cnt_c")
        self.gate_cont = t.nm("Cnt_f")
        self.gate_ext = t.nm("Gat_c")
        self.poly_cont = t.nm("Cnt_d")
        self.m1_end = t.nm("M1_c1")
        self.via = t.nm("V1_a")
        self.via_m1_side = t.nm("V1_c")
        self.via_m1_end = t.nm("V1_c1")
        self.length = to_dbu(record.l)
        self.width = to_dbu(record.finger_w)
        self.contact_min = 2 * self.cont_activ + self.cont
        self.dogbone = 0
        if self.width < self.contact_min:
            # narrow fingers: widen the diffusion around each contact column
            self.dogbone = snap((self.contact_min - self.width) / 2, up=True)
            self.gate_cont = self.cont_activ + t.nm("Gat_d")
        self.pitch = self.length + 2 * self.gate_cont + self.cont
        self.swapped = swapped
        self.bottom_nets, self.top_nets = self._plan_nets()

    # ---- plan ----------------------------------------------------------------

    def _tied_columns(self):
        """Body diffusions in the runs at the row ends, which the ring ties directly."""
        if not self.body_to_ring:
            return set()
        body = self.record.body
        nets = self.row.diffusions
        tied = set()
        for order in (range(len(nets)), range(len(nets) - 1, -1, -1)):
            for k in order:
                if nets[k] != body:
                    break
                tied.add(k)
        return tied

    def _plan_nets(self):
        body = self.record.body
        bottom, top = [], []
        tied = self._tied_columns()
        for k, net in enumerate(self.row.diffusions):
            if k in tied:
                continue
            if net not in bottom:
                bottom.append(net)
        for finger in self.row.fingers:
            if finger.gate == body and self.body_to_ring:
                continue
            if finger.gate not in top:
                top.append(finger.gate)
        if not self.body_to_ring and body not in bottom:
            bottom.append(body)
        bottom, top = sorted(bottom, key=self._net_order), sorted(top, key=self._net_order)
        if matched_letters(self.record):
            # The strap farthest from a row faces the gate straps of the row
            # below it across the gap, so it carries the source or body that both
            # letters share and never one letter's drain.
            shared = {self.record.net(letter, "s") for letter in self.record.letters} | {body}
            bottom = [n for n in bottom if n not in shared] + [n for n in bottom if n in shared]
        if self.swapped:
            # every other row trades the straps of each matched pair, so both
            # letters see the devices and the next row equally often
            for first, second in matched_letters(self.record):
                for nets, terminal in ((bottom, "d"), (top, "g")):
                    a, b = self.record.net(first, terminal), self.record.net(second, terminal)
                    if a != b and a in nets and b in nets:
                        i, j = nets.index(a), nets.index(b)
                        nets[i], nets[j] = b, a
        return bottom, top

    @property
    def is_dummy_row(self):
        return all(f.unit == DUMMY for f in self.row.fingers)

    def _levels(self):
        """Heights of the row's features relative to the channel bottom."""
        bottom = -self.dogbone
        top = self.width + self.dogbone
        gate_contact = top + GATE_CONTACT_RISE
        pad_top = gate_contact + self.cont + self.m1_end
        below = bottom - TRACK_CLEARANCE
        above = pad_top + GATE_TRACK_GAP
        return bottom, top, gate_contact, pad_top, below, above

    def extent(self):
        """Lowest and highest y of the row's shapes, relative to the channel bottom."""
        bottom, top, gate_contact, pad_top, below, above = self._levels()
        half = TRACK_WIDTH // 2
        low = bottom - self.gate_ext
        high = gate_contact + self.cont + self.poly_cont
        if self.bottom_nets:
            low = min(low, below - (len(self.bottom_nets) - 1) * TRACK_PITCH - half)
        if self.top_nets:
            high = max(high, above + (len(self.top_nets) - 1) * TRACK_PITCH + half)
        if self.body_to_ring:
            low = min(low, bottom - TIE_GAP - TIE_HEIGHT)
            high = max(high, pad_top + TIE_RISE + TIE_HEIGHT)
        return low, high

    def width_span(self):
        edge = self.cont // 2 + self.cont_activ
        return -edge, (len(self.row.diffusions) - 1) * self.pitch + edge

    # ---- devices -------------------------------------------------------------

    def draw(self, y0):
        c = self.canvas
        half = self.cont // 2
        columns = [k * self.pitch for k in range(len(self.row.diffusions))]
        gates = []
        for finger in self.row.fingers:
            left = columns[finger.left] + half + self.gate_cont
            gates.append((left, left + self.length))

        rel_bottom, rel_top, rel_gate, rel_pad, rel_below, rel_above = self._levels()
        bottom, top = y0 + rel_bottom, y0 + rel_top
        edge = half + self.cont_activ
        c.box("Activ", columns[0] - edge, y0, columns[-1] + edge, y0 + self.width)
        if self.dogbone:
            for x in columns:
                c.box("Activ", x - edge, bottom, x + edge, top)

        span = top - bottom - 2 * self.cont_activ
        count = max(1, (span + self.cont_space) // (self.cont + self.cont_space))
        used = count * self.cont + (count - 1) * self.cont_space
        first = bottom + self.cont_activ + snap((span - used) / 2)
        for x in columns:
            for k in range(count):
                y = first + k * (self.cont + self.cont_space)
                c.box("Cont", x - half, y, x + half, y + self.cont)
        self.cont_bottom = first
        self.cont_top = first + used

        # gate poly, contacted above the diffusion
        self.gate_cont_y = y0 + rel_gate
        enclosure = self.poly_cont
        for left, right in gates:
            c.box("GatPoly", left, y0 - self.gate_ext, right, self.gate_cont_y)
            cont_left = left + snap((self.length - self.cont) / 2)
            pad_left = min(left, cont_left - enclosure)
            pad_right = max(right, cont_left + self.cont + enclosure)
            c.box("GatPoly", pad_left, self.gate_cont_y - enclosure, pad_right,
                  self.gate_cont_y + self.cont + enclosure)
            c.box("Cont", cont_left, self.gate_cont_y, cont_left + self.cont,
                  self.gate_cont_y + self.cont)

        self.y0 = y0
        self.pad_top = y0 + rel_pad
        self.geometry = RowGeometry(columns, gates, bottom, top)
        for j, net in enumerate(self.bottom_nets):
            self.geometry.bottom_tracks[net] = y0 + rel_below - j * TRACK_PITCH
        for j, net in enumerate(self.top_nets):
            self.geometry.top_tracks[net] = y0 + rel_above + j * TRACK_PITCH
        return self.geometry

    # ---- straps --------------------------------------------------------------

    def route(self, spines):
        """Metal1 to the terminals and a Metal2 strap for every net, reaching its spine.

        With a ring the body is tied by Metal1 stubs to the ring's sides, one below the
        row for the dummy diffusions and one above it for the dummy gates. Without a
        ring a tap column at each row end is joined to a body strap.
        """
        c = self.canvas
        g = self.geometry
        body = self.record.body
        half = self.cont // 2
        reach = {}

        # Metal1 columns over the diffusions
        body_columns = []
        tied = self._tied_columns()
        for k, (x, net) in enumerate(zip(g.columns, self.row.diffusions)):
            top = self.cont_top + self.m1_end
            if k in tied:
                body_columns.append(x)
                c.box("Metal1", x - half, g.activ_bottom - TIE_GAP - TIE_HEIGHT, x + half, top)
                continue
            y = g.bottom_tracks[net]
            c.box("Metal1", x - half, y, x + half, top)
            self._via1(x, y)
            reach.setdefault(net, []).append(x)

        if not self.body_to_ring:
            for x in self._end_taps():
                y = g.bottom_tracks[body]
                c.box("Metal1", x - half, y, x + half, g.activ_top)
                self._via1(x, y)
                reach.setdefault(body, []).append(x)

        body_gates = self._route_gates(
            reach, lambda finger: finger.gate == body and self.body_to_ring)

        if self.body_to_ring:
            low = (g.activ_bottom - TIE_GAP - TIE_HEIGHT, g.activ_bottom - TIE_GAP)
            high = (self.pad_top + TIE_RISE, self.pad_top + TIE_RISE + TIE_HEIGHT)
            for (y1, y2), xs, width in ((low, body_columns, half), (high, body_gates, None)):
                if not xs:
                    continue
                # the body fingers sit at the row ends, so each side's stub meets only body
                lefts = [x for x in xs if x < g.columns[len(g.columns) // 2]] or xs
                rights = [x for x in xs if x >= g.columns[len(g.columns) // 2]] or xs
                if width is None:
                    g.ties.append(("left", y1, y2, max(lefts) + self.cont))
                    g.ties.append(("right", y1, y2, min(rights)))
                else:
                    g.ties.append(("left", y1, y2, max(lefts) + half))
                    g.ties.append(("right", y1, y2, min(rights) - half))

        # Metal2 straps, each long enough to reach its landings and its spine
        for tracks in (g.bottom_tracks, g.top_tracks):
            for net, y in tracks.items():
                draw_strap(c, reach.get(net, []) + [spines[net]], y)
                self._via2(spines[net], y)
        return g

    def _route_gates(self, reach, to_ring):
        """Metal1 from each gate contact up to its strap, or up to the ring's tie level.

        Returns the left edges of the gate strips that the ring ties.
        """
        c = self.canvas
        g = self.geometry
        half = self.cont // 2
        tied = []
        for finger, (left, right) in zip(self.row.fingers, g.gates):
            x1 = left + snap((self.length - self.cont) / 2)
            bottom = self.gate_cont_y - self.m1_end
            if to_ring(finger):
                tied.append(x1)
                c.box("Metal1", x1, bottom, x1 + self.cont, self.pad_top + TIE_RISE + TIE_HEIGHT)
                continue
            y = g.top_tracks[finger.gate]
            c.box("Metal1", x1, bottom, x1 + self.cont, y)
            self._via1(x1 + half, y)
            reach.setdefault(finger.gate, []).append(x1 + half)
        return tied

    def _end_taps(self):
        c = self.canvas
        g = self.geometry
        edge = self.cont // 2 + self.cont_activ
        half = self.cont // 2
        pitch = self.cont + self.cont_space
        centres = [g.columns[0] - edge - TAP_GAP - edge, g.columns[-1] + edge + TAP_GAP + edge]
        middle = snap((g.activ_bottom + g.activ_top) / 2)
        bottom = min(g.activ_bottom, middle - MIN_TAP // 2)
        top = max(g.activ_top, middle + MIN_TAP // 2)
        count = max(1, (top - bottom - 2 * self.cont_activ + self.cont_space) // pitch)
        used = count * self.cont + (count - 1) * self.cont_space
        first = bottom + snap((top - bottom - used) / 2)
        for x in centres:
            c.box("Activ", x - edge, bottom, x + edge, top)
            if not self.pmos:
                grow = self.tech.nm("pSD_c")
                c.box("pSD", x - edge - grow, bottom - grow, x + edge + grow, top + grow)
            for k in range(count):
                y = first + k * pitch
                c.box("Cont", x - half, y, x + half, y + self.cont)
        return centres

    def _via1(self, x, y):
        c = self.canvas
        v = self.via // 2
        side = v + self.via_m1_side
        end = v + self.via_m1_end
        c.box("Via1", x - v, y - v, x + v, y + v)
        c.box("Metal1", x - side, y - end, x + side, y + end)

    def _via2(self, x, y):
        v = self.via // 2
        self.canvas.box("Via2", x - v, y - v, x + v, y + v)

    def _net_order(self, net):
        # source strap nearest the row, then drains and gates by letter
        record = self.record
        order = []
        for letter in record.letters:
            order.append(record.net(letter, "s"))
        for letter in record.letters:
            order += [record.net(letter, "d"), record.net(letter, "g")]
        order.append(record.body)
        return order.index(net) if net in order else len(order)


def spine_positions(rows, centre):
    """One Metal3 spine for every strapped net, side by side about the row centre."""
    nets = []
    for row in rows:
        for net in row.bottom_nets + row.top_nets:
            if net not in nets:
                nets.append(net)
    nets.sort(key=rows[0]._net_order)
    nets = mirrored_order(rows[0].record, nets)
    return {net: snap(centre + (2 * k - (len(nets) - 1)) * SPINE_PITCH // 2)
            for k, net in enumerate(nets)}


def matched_letters(record):
    """Letters taken two by two in order, each pair of equal count; a mirror's reference stays out."""
    letters = record.letters[1:] if record.kind == "mirror" else record.letters
    pairs = []
    k = 0
    while k + 1 < len(letters):
        first, second = letters[k], letters[k + 1]
        if record.multiplier[first] == record.multiplier[second]:
            pairs.append((first, second))
            k += 2
        else:
            k += 1
    return pairs


def mirrored_order(record, nets):
    """Spine order with the nets of each matched pair of letters at mirrored places.

    A pair's drains sit either side of the shared nets and its gates outside
    them, so a block that mirrors its cells about the spines' centre sees each
    pin of one letter where the other letter's pin is.
    """
    left, right, used = [], [], set()
    for first, second in matched_letters(record):
        for terminal in ("d", "g"):
            a, b = record.net(first, terminal), record.net(second, terminal)
            if a == b or a in used or b in used or a not in nets or b not in nets:
                continue
            left.append(a)
            right.append(b)
            used |= {a, b}
    centre = [net for net in nets if net not in used]
    return left[::-1] + centre + right


def draw_spines(canvas, rows, spines, bottom_edge, top_edge):
    """Metal3 spines from the straps to the cell edge; returns each net's pin box."""
    pins = {}
    for net, x in spines.items():
        bottoms = [r.geometry.bottom_tracks[net] for r in rows if net in r.geometry.bottom_tracks]
        tops = [r.geometry.top_tracks[net] for r in rows if net in r.geometry.top_tracks]
        pins[net] = draw_spine(canvas, x, bottoms + tops, bool(tops), bottom_edge, top_edge)
    return pins


# ---- cell --------------------------------------------------------------------

def draw(record, tech, placement=build_map):
    """Rows of MOS units stacked bottom to top, strapped, ringed and pinned."""
    rows = placement(record)
    canvas = Canvas(tech, record.name)
    with_ring = record.ring != "none"
    units = [MosRow(canvas, record, row, with_ring, swapped=k % 2 == 1)
             for k, row in enumerate(rows)]

    # one row pitch for the whole map, so every unit sees the same rows above and below
    extents = [unit.extent() for unit in units]
    step = max(high for _, high in extents) - min(low for low, _ in extents) + ROW_GAP
    for k, unit in enumerate(units):
        unit.draw(k * step)

    devices = canvas.bbox(["Activ", "GatPoly"])
    activ = canvas.bbox(["Activ"])
    if record.polarity == "p":
        # thick-oxide PMOS gates need a wider pSD enclosure (pSD.i1)
        margin = tech.nm("pSD_i1") if units[0].thick else PSD_MARGIN
        canvas.box("pSD", activ.left - margin, activ.bottom - margin,
                   activ.right + margin, activ.top + margin)
    if units[0].thick:
        canvas.box("ThickGateOx", devices.left - TGO_MARGIN, devices.bottom - TGO_MARGIN,
                   devices.right + TGO_MARGIN, devices.top + TGO_MARGIN)

    left, right = units[0].width_span()
    spines = spine_positions(units, snap((left + right) / 2))
    for unit in units:
        unit.route(spines)
    content = canvas.bbox(["Activ", "GatPoly", "Metal1", "Metal2"])

    if with_ring:
        margin = RING_MARGIN[record.polarity] + (THICK_MARGIN if units[0].thick else 0)
        inner = content.enlarged(margin, margin)
        frame = tap_ring(canvas, inner, "substrate" if record.ring == "isolated" else record.ring)
        for unit in units:
            for side, y1, y2, x in unit.geometry.ties:
                if side == "left":
                    canvas.box("Metal1", inner.left - RING_CENTRE, y1, x, y2)
                else:
                    canvas.box("Metal1", x, y1, inner.right + RING_CENTRE, y2)
    else:
        frame = content

    if record.polarity == "p":
        # a bare thick-oxide row's p+ diffusion needs the wider enclosure (NW.c1)
        well = tech.nm("NW_c1" if units[0].thick and not with_ring else "NW_c")
        area = frame if with_ring else canvas.bbox(["Activ"])
        canvas.box("NWell", area.left - well, area.bottom - well, area.right + well, area.top + well)

    outline = frame
    if record.ring == "isolated":
        outline, tap = isolation_ring(canvas, frame)
        canvas.box("Metal1.pin", tap.left, tap.bottom, tap.left + PIN_SIZE, tap.bottom + PIN_SIZE)
        canvas.label("Metal1.text", record.iso, tap.left + PIN_SIZE // 2, tap.bottom + PIN_SIZE // 2)

    bottom_edge = outline.bottom - TRACK_WIDTH - EDGE_CLEARANCE
    top_edge = outline.top + TRACK_WIDTH + EDGE_CLEARANCE
    pins = draw_spines(canvas, units, spines, bottom_edge, top_edge)
    for net, (x1, y1, x2, y2) in pins.items():
        canvas.box("Metal3.pin", x1, y1, x2, y2)
        canvas.label("Metal3.text", net, (x1 + x2) // 2, (y1 + y2) // 2)
    if with_ring and record.body in spines:
        # a body shared with a strapped net (a PMOS pair's well on its tail) joins its spine
        x = spines[record.body]
        on_top = any(record.body in unit.geometry.top_tracks for unit in units)
        y = frame.top - RING_CENTRE if on_top else frame.bottom + RING_CENTRE
        units[0]._via1(x, y)
        units[0]._via2(x, y)
        canvas.box("Metal2", x - TRACK_WIDTH, y - TRACK_WIDTH // 2, x + TRACK_WIDTH, y + TRACK_WIDTH // 2)
    elif with_ring:
        x, y = frame.left, frame.bottom
        canvas.box("Metal1.pin", x, y, x + PIN_SIZE, y + PIN_SIZE)
        canvas.label("Metal1.text", record.body, x + PIN_SIZE // 2, y + PIN_SIZE // 2)
    return canvas, rows


# ---- netlist -----------------------------------------------------------------

def device_lines(record, rows):
    """Kit device lines of MOS rows: one per letter, then the dummies as drawn."""
    size = f"l={um(record.l)}"
    lines = []
    for letter in record.letters:
        d, g, s = (record.net(letter, t) for t in ("d", "g", "s"))
        lines.append(f"X{letter} {d} {g} {s} {record.body} {record.device} "
                     f"w={um(record.w)} {size} ng={record.fingers} m={record.multiplier[letter]}")

    # each dummy finger on the nets it is drawn on; shared diffusion as drain
    body = record.body
    groups = Counter()
    for row in rows:
        for finger in row.fingers:
            if finger.unit != DUMMY:
                continue
            left, right = row.diffusions[finger.left], row.diffusions[finger.right]
            drain, source = (left, right) if left != body else (right, left)
            groups[(drain, finger.gate, source)] += 1
    for k, ((drain, gate, source), count) in enumerate(sorted(groups.items())):
        lines.append(f"XDUMMY{k} {drain} {gate} {source} {body} {record.device} "
                     f"w={um(record.finger_w)} {size} ng=1 m={count}")
    return lines


# ---- checks ------------------------------------------------------------------

def classify(fingers, record):
    """Name each finger after the record letter whose nets it carries.

    A net shorted to another carries both labels and still names its fingers, so the
    shorts verdict and not a lost finger reports it.
    """
    for finger in fingers:
        gate, left, right = (labels_of(n) for n in (finger.gate, finger.left, finger.right))
        if record.body in gate:
            finger.unit = "dummy"
            continue
        for letter in record.letters:
            d, g, s = (record.net(letter, t) for t in ("d", "g", "s"))
            if g in gate and ((d in left and s in right) or (s in left and d in right)):
                finger.unit = letter
                break
    return fingers


def check(record, gds, tech):
    extraction = Extraction(gds, tech, record.name)
    fingers = classify(extraction.fingers(), record)
    verdicts = [centroid(record, fingers), neighbours(record, fingers),
                dummy_rows(record, fingers), shorts(record, extraction.shorted_nets(), fingers)]
    if record.ring != "none":
        verdicts.append(ring(record, extraction))
    return verdicts
