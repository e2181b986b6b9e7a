# ----------------------------------------------------------------------------
# mos.py                     MOS finger rows, straps and pins
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from .draw import snap
from .placement import DUMMY
from .tech import MOS_DEVICES, to_dbu

TRACK_WIDTH = 300
TRACK_PITCH = 600
SPINE_PITCH = 600
MIN_STRAP = 600
TAP_GAP = 1000
MIN_TAP = 600
ROW_GAP = 400

# heights above the channel top and below the channel bottom, in nm
GATE_CONTACT_RISE = 200
TRACK_CLEARANCE = 500
TIE_HEIGHT = 160


@dataclass
class RowGeometry:
    columns: list                      # x centre of each diffusion contact column
    gates: list                        # (left, right) of each finger's poly
    activ_bottom: int
    activ_top: int
    bottom_tracks: dict = field(default_factory=dict)   # net -> y centre
    top_tracks: dict = field(default_factory=dict)
    ties: list = field(default_factory=list)            # (side, y1, y2, x) Metal1 to the ring


def draw_strap(canvas, xs, y):
    """A Metal2 strap over the x positions it must reach, at least the kit's minimum area."""
    half = TRACK_WIDTH // 2
    left, right = min(xs) - half, max(xs) + half
    if right - left < MIN_STRAP:
        # a strap with one landing is a square under the kit's minimum area
        grow = snap((MIN_STRAP - (right - left)) / 2, up=True)
        left, right = left - grow, right + grow
    canvas.box("Metal2", left, y - half, right, y + half)


def draw_spine(canvas, x, ys, to_top, bottom_edge, top_edge):
    """A Metal3 spine from its straps at ys to one cell edge; returns its pin box."""
    half = TRACK_WIDTH // 2
    if to_top:
        y1, y2 = min(ys) - half, top_edge
        pin = (x - half, top_edge - TRACK_WIDTH, x + half, top_edge)
    else:
        y1, y2 = bottom_edge, max(ys) + half
        pin = (x - half, bottom_edge, x + half, bottom_edge + TRACK_WIDTH)
    canvas.box("Metal3", x - half, y1, x + half, y2)
    return pin


class MosRow:
    """One diffusion row drawn from a placement Row, with its straps."""

    def __init__(self, canvas, record, row, body_to_ring):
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
        return sorted(bottom, key=self._net_order), sorted(top, key=self._net_order)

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
        above = pad_top + TRACK_CLEARANCE - 100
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
            low = min(low, bottom - 140 - TIE_HEIGHT)
            high = max(high, pad_top + 100 + TIE_HEIGHT)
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
                c.box("Metal1", x - half, g.activ_bottom - 140 - TIE_HEIGHT, x + half, top)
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
            low = (g.activ_bottom - 140 - TIE_HEIGHT, g.activ_bottom - 140)
            high = (self.pad_top + 100, self.pad_top + 100 + TIE_HEIGHT)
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
                c.box("Metal1", x1, bottom, x1 + self.cont, self.pad_top + 100 + TIE_HEIGHT)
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
    return {net: snap(centre + (2 * k - (len(nets) - 1)) * SPINE_PITCH // 2)
            for k, net in enumerate(nets)}


def draw_spines(canvas, rows, spines, bottom_edge, top_edge):
    """Metal3 spines from the straps to the cell edge; returns each net's pin box."""
    pins = {}
    for net, x in spines.items():
        bottoms = [r.geometry.bottom_tracks[net] for r in rows if net in r.geometry.bottom_tracks]
        tops = [r.geometry.top_tracks[net] for r in rows if net in r.geometry.top_tracks]
        pins[net] = draw_spine(canvas, x, bottoms + tops, bool(tops), bottom_edge, top_edge)
    return pins
