# ----------------------------------------------------------------------------
# draw.py                    shape helpers over a klayout.db cell
# ----------------------------------------------------------------------------

import klayout.db as kdb

from .dimensions import MIN_STRAP, TRACK_WIDTH
from .tech import DBU_UM


class DrawError(Exception):
    pass


def snap(value, grid=5, up=False):
    """Largest (or smallest, with up) grid multiple below (above) value, in nm."""
    steps = value / grid
    whole = int(steps) if steps >= 0 else -int(-steps)
    if up and whole * grid < value:
        whole += 1
    if not up and whole * grid > value:
        whole -= 1
    return whole * grid


class Canvas:
    def __init__(self, tech, name):
        self.tech = tech
        self.layout = kdb.Layout()
        self.layout.dbu = DBU_UM
        self.cell = self.layout.create_cell(name)
        self.grid = tech.grid_nm
        self._indices = {}

    def index(self, name):
        if name not in self._indices:
            layer, datatype = self.tech.layer(name)
            self._indices[name] = self.layout.layer(layer, datatype)
        return self._indices[name]

    def box(self, layer, x1, y1, x2, y2):
        for value in (x1, y1, x2, y2):
            if int(value) != value or int(value) % self.grid:
                raise DrawError(f"{layer} box corner {value} nm is off the {self.grid} nm grid")
        if x2 <= x1 or y2 <= y1:
            raise DrawError(f"{layer} box ({x1}, {y1}) ({x2}, {y2}) is empty")
        shape = kdb.Box(int(x1), int(y1), int(x2), int(y2))
        self.cell.shapes(self.index(layer)).insert(shape)
        return shape

    def region(self, layer, region):
        self.cell.shapes(self.index(layer)).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index(layer)).insert(kdb.Text(text, int(x), int(y)))

    def shapes(self, layer):
        return kdb.Region(self.cell.begin_shapes_rec(self.index(layer)))

    def bbox(self, layers):
        total = kdb.Box()
        for layer in layers:
            total += self.shapes(layer).bbox()
        return total

    def write(self, path):
        self.layout.write(str(path))


# ---- straps and spines --------------------------------------------------------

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
