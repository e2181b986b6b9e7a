# ----------------------------------------------------------------------------
# extract.py                 gate fingers and nets read back from a GDS
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..tech import TechError

CONDUCTORS = ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
LABELS = {"Metal1": "Metal1.text", "Metal3": "Metal3.text"}


class CheckError(Exception):
    pass


def labels_of(name):
    """The labels a net was found with; a short joins them with commas."""
    return set(name.split(",")) if name else set()


@dataclass
class Finger:
    box: kdb.Box          # gate area, Activ under GatPoly
    gate: str
    left: str
    right: str
    diffusion: int        # index of the merged Activ polygon it sits on
    unit: str = ""        # device letter, "dummy", or "" when no device matches

    @property
    def x(self):
        return (self.box.left + self.box.right) / 2

    @property
    def y(self):
        return (self.box.bottom + self.box.top) / 2

    @property
    def width(self):
        return self.box.height()


def read_layout(gds, cell_name=None):
    """The layout of a GDS and its named (or only) top cell; anything else fails."""
    path = Path(gds)
    if not path.is_file():
        raise CheckError(f"{path}: GDS not found")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read the GDS ({error})") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def require_labels(layout, cell, tech, names, path):
    """Fail unless the cell holds a label on at least one of the named text layers."""
    wanted = {tech.layer(name): name for name in names}
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        count = sum(1 for shape in cell.begin_shapes_rec(index).each() if shape.shape().is_text())
        if count:
            found[(info.layer, info.datatype)] = count
    if any(key in found for key in wanted):
        return
    layers = " and ".join(f"{name} ({layer}/{datatype})"
                          for (layer, datatype), name in sorted(wanted.items()))
    message = f"{path}: the cell holds no labels on the text layers that the checks read, {layers}"
    if found:
        others = ", ".join(f"{layer}/{datatype} ({count})"
                           for (layer, datatype), count in sorted(found.items()))
        message += f"; it holds labels on {others}"
    raise CheckError(message)


class Extraction:
    """Nets of a cell from klayout.db's LayoutToNetlist on the kit's layers."""

    def __init__(self, gds, tech, cell_name=None):
        path = Path(gds)
        self.layout, cell = read_layout(path, cell_name)
        self.cell = cell
        self.path = path
        self.tech = tech

        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, cell, []))
        self.regions = {}
        for name in CONDUCTORS:
            self.regions[name] = self._layer(name)
        self.texts = {metal: self._text_layer(label) for metal, label in LABELS.items()}

        activ, poly = self.regions["Activ"], self.regions["GatPoly"]
        self.gate_area = activ & poly
        self.diffusion = activ - poly
        self.l2n.register(self.gate_area, "gate_area")
        self.l2n.register(self.diffusion, "diffusion")

        chain = [("diffusion", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1"),
                 ("Metal1", "Via1"), ("Via1", "Metal2"), ("Metal2", "Via2"), ("Via2", "Metal3")]
        for name in ("diffusion", "GatPoly", "Metal1", "Metal2", "Metal3"):
            self.l2n.connect(self._region(name))
        for a, b in chain:
            self.l2n.connect(self._region(a), self._region(b))
        for metal, texts in self.texts.items():
            self.l2n.connect(self.regions[metal], texts)
        self.l2n.extract_netlist()

    def _region(self, name):
        return self.diffusion if name == "diffusion" else self.regions[name]

    def _layer(self, name):
        try:
            layer, datatype = self.tech.layer(name)
        except TechError as error:
            raise CheckError(str(error)) from None
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            index = self.layout.layer(layer, datatype)
        return self.l2n.make_layer(index, name)

    def _text_layer(self, name):
        layer, datatype = self.tech.layer(name)
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            index = self.layout.layer(layer, datatype)
        return self.l2n.make_text_layer(index, name)

    def require(self, names):
        for name in names:
            if self.regions[name].is_empty():
                layer, datatype = self.tech.layer(name)
                raise CheckError(f"{self.path}: layer {name} ({layer}/{datatype}) has no shapes")

    def net_name(self, name, point):
        net = self.l2n.probe_net(self._region(name), point)
        if net is None:
            return None
        return net.name or net.expanded_name()

    def shorted_nets(self):
        """Names of every extracted net that carries more than one label."""
        circuit = self.l2n.netlist().circuit_by_name(self.cell.name)
        if circuit is None:
            return []
        return sorted(net.name for net in circuit.each_net()
                      if net.name and len(labels_of(net.name)) > 1)

    # ---- fingers -------------------------------------------------------------

    def fingers(self):
        self.require(["Activ", "GatPoly"])
        require_labels(self.layout, self.cell, self.tech, LABELS.values(), self.path)
        diffusions = list(self.regions["Activ"].merged().each())
        result = []
        for polygon in self.gate_area.merged().each():
            box = polygon.bbox()
            middle = (box.bottom + box.top) // 2
            gate = self.net_name("GatPoly", kdb.Point((box.left + box.right) // 2, middle))
            left = self.net_name("diffusion", kdb.Point(box.left - 1, middle))
            right = self.net_name("diffusion", kdb.Point(box.right + 1, middle))
            owner = next((k for k, d in enumerate(diffusions)
                          if d.inside(kdb.Point((box.left + box.right) // 2, middle))), -1)
            result.append(Finger(box, gate, left, right, owner))
        result.sort(key=lambda f: (f.diffusion, f.box.bottom, f.box.left))
        return result
