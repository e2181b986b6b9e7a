# ----------------------------------------------------------------------------
# draw.py                    shape helpers over a klayout.db cell
# ----------------------------------------------------------------------------

import klayout.db as kdb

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
