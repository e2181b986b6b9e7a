# ----------------------------------------------------------------------------
# build.py                   record to GDS, SPICE and symbol views
# ----------------------------------------------------------------------------

from pathlib import Path

from . import kinds, views


def draw(record, tech, placement=None):
    """The drawn cell and what its netlist writer needs to know of it."""
    module = kinds.module(record)
    if placement is None:
        return module.draw(record, tech)
    return module.draw(record, tech, placement)


def netlist(record, drawn):
    return views.spice(record, kinds.module(record).device_lines(record, drawn))


def views_of(record, tech, placement=None):
    """The drawn cell and the text of its SPICE and symbol views, nothing written."""
    canvas, drawn = draw(record, tech, placement)
    return canvas, {"spice": netlist(record, drawn), "sym": views.symbol(record)}


def write(record, canvas, texts, out):
    """Write NAME.gds, NAME.spice and NAME.sym under out/gds, out/spice, out/sym."""
    out = Path(out)
    paths = {
        "gds": out / "gds" / f"{record.name}.gds",
        "spice": out / "spice" / f"{record.name}.spice",
        "sym": out / "sym" / f"{record.name}.sym",
    }
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(paths["gds"])
    for view, text in texts.items():
        paths[view].write_text(text)
    return paths


def build(record, tech, out, placement=None):
    return write(record, *views_of(record, tech, placement), out)
