# ----------------------------------------------------------------------------
# mos.py                     MOS finger row, straps and pins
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


@dataclass
class RowGeometry:
    columns: list                      # x centre of each diffusion contact column
    gates: list                        # (left, right) of each finger's poly
    activ_bottom: int
    activ_top: int
    bottom_tracks: dict = field(default_factory=dict)   # net -> y centre
    top_tracks: dict = field(default_factory=dict)
    spines: dict = field(default_factory=dict)          # net -> x centre
    body_down: list = field(default_factory=list)       # columns tied to the ring
    body_up: list = field(default_factory=list)         # gates tied to the ring


class MosRow:
    """One diffusion row drawn from a placement Row, with its straps."""

    def __init__(self, canvas, record, row):
        self.canvas = canvas
        self.tech = canvas.tech
        self.record = record
        self.row = row
        kind = MOS_DEVICES[record.device]
        self.pmos = kind.polarity == "p"
        self.thick = kind.thick_oxide
        t = self.tech
        self.cont = t.nm("Cnt_a")
        self.cont_space = t.nm("Cnt_b")
        self.cont_activ = t.nm("Cnt_c")
        self.gate_cont = t.nm("Cnt_f")
        self.gate_ext = t.nm("Gat_c")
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

    # ---- devices -------------------------------------------------------------

    def draw(self, x0=0, y0=0):
        c = self.canvas
        pitch = self.length + 2 * self.gate_cont + self.cont
        half = self.cont // 2
        columns = [x0 + k * pitch for k in range(len(self.row.diffusions))]
        gates = []
        for finger in self.row.fingers:
            left = columns[finger.left] + half + self.gate_cont
            gates.append((left, left + self.length))

        bottom, top = y0 - self.dogbone, y0 + self.width + self.dogbone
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
        self.gate_cont_y = top + 200
        for left, right in gates:
            c.box("GatPoly", left, y0 - self.gate_ext, right, self.gate_cont_y)
            cont_left = left + snap((self.length - self.cont) / 2)
            pad_left = min(left, cont_left - 70)
            pad_right = max(right, cont_left + self.cont + 70)
            c.box("GatPoly", pad_left, self.gate_cont_y - 70, pad_right,
                  self.gate_cont_y + self.cont + 70)
            c.box("Cont", cont_left, self.gate_cont_y, cont_left + self.cont,
                  self.gate_cont_y + self.cont)

        geometry = RowGeometry(columns, gates, bottom, top)
        self.geometry = geometry
        return geometry

    def implants(self, margin):
        """pSD over a PMOS row and thick oxide over hv devices; margin in nm."""
        g = self.geometry
        edge = self.cont // 2 + self.cont_activ
        x1, x2 = g.columns[0] - edge, g.columns[-1] + edge
        if self.pmos:
            self.canvas.box("pSD", x1 - margin, g.activ_bottom - margin,
                            x2 + margin, g.activ_top + margin)

    # ---- straps --------------------------------------------------------------

    def route(self, body_to_ring):
        """Metal1 to the terminals, Metal2 straps by net, Metal3 spines to the pins.

        Without a ring the body is tied by a tap column at each row end.
        """
        c = self.canvas
        g = self.geometry
        body = self.record.body
        half = self.cont // 2

        bottom_nets, top_nets = [], []
        for net in self.row.diffusions:
            if net == body and body_to_ring:
                continue
            if net not in bottom_nets:
                bottom_nets.append(net)
        for finger in self.row.fingers:
            if finger.gate == body and body_to_ring:
                continue
            if finger.gate not in top_nets:
                top_nets.append(finger.gate)
        if not body_to_ring and body not in bottom_nets:
            bottom_nets.append(body)
        bottom_nets = sorted(bottom_nets, key=self._net_order)
        top_nets = sorted(top_nets, key=self._net_order)

        below = g.activ_bottom - 500
        for j, net in enumerate(bottom_nets):
            g.bottom_tracks[net] = below - j * TRACK_PITCH
        above = self.gate_cont_y + self.cont + 50 + 400
        for j, net in enumerate(top_nets):
            g.top_tracks[net] = above + j * TRACK_PITCH

        # spines near the row centre, one per strapped net
        nets = []
        for net in bottom_nets + top_nets:
            if net not in nets:
                nets.append(net)
        centre = (g.columns[0] + g.columns[-1]) // 2
        for k, net in enumerate(nets):
            offset = (2 * k - (len(nets) - 1)) * SPINE_PITCH // 2
            g.spines[net] = snap(centre + offset)

        # Metal1 columns over the diffusions
        landing = self.via // 2 + self.via_m1_side
        reach = {}
        for k, (x, net) in enumerate(zip(g.columns, self.row.diffusions)):
            top = self.cont_top + self.m1_end
            if net == body and body_to_ring:
                g.body_down.append(x)
                c.box("Metal1", x - half, self.cont_bottom - self.m1_end, x + half, top)
                continue
            y = g.bottom_tracks[net]
            c.box("Metal1", x - half, y, x + half, top)
            self._via1(x, y)
            reach.setdefault(net, []).append(x)

        if not body_to_ring:
            for x in self._end_taps():
                y = g.bottom_tracks[body]
                c.box("Metal1", x - half, y, x + half, g.activ_top)
                self._via1(x, y)
                reach.setdefault(body, []).append(x)

        # Metal1 from each gate contact up to its strap
        for finger, (left, right) in zip(self.row.fingers, g.gates):
            x1 = left + snap((self.length - self.cont) / 2)
            bottom = self.gate_cont_y - self.m1_end
            if finger.gate == body and body_to_ring:
                g.body_up.append(x1)
                c.box("Metal1", x1, bottom, x1 + self.cont, self.gate_cont_y + self.cont + self.m1_end)
                continue
            y = g.top_tracks[finger.gate]
            c.box("Metal1", x1, bottom, x1 + self.cont, y)
            self._via1(x1 + half, y)
            reach.setdefault(finger.gate, []).append(x1 + half)

        # Metal2 straps, each long enough to reach its landings and its spine
        half_track = TRACK_WIDTH // 2
        for tracks in (g.bottom_tracks, g.top_tracks):
            for net, y in tracks.items():
                xs = reach.get(net, []) + [g.spines[net]]
                left, right = min(xs) - half_track, max(xs) + half_track
                if right - left < MIN_STRAP:
                    # a strap with one landing is a square under the kit's minimum area
                    grow = snap((MIN_STRAP - (right - left)) / 2, up=True)
                    left, right = left - grow, right + grow
                c.box("Metal2", left, y - half_track, right, y + half_track)
                self._via2(g.spines[net], y)
        self.reach = reach
        return g

    def spines(self, bottom_edge, top_edge):
        """Metal3 spines from the straps to the cell edge, with a pin at the end."""
        c = self.canvas
        g = self.geometry
        half = TRACK_WIDTH // 2
        pins = {}
        for net, x in g.spines.items():
            ys = [t[net] for t in (g.bottom_tracks, g.top_tracks) if net in t]
            if net in g.top_tracks:
                y1, y2 = min(ys) - half, top_edge
                pin = (x - half, top_edge - TRACK_WIDTH, x + half, top_edge)
            else:
                y1, y2 = bottom_edge, max(ys) + half
                pin = (x - half, bottom_edge, x + half, bottom_edge + TRACK_WIDTH)
            c.box("Metal3", x - half, y1, x + half, y2)
            pins[net] = pin
        return pins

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
