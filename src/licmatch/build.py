# ----------------------------------------------------------------------------
# build.py                   record to GDS, SPICE and symbol views
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb

from . import views
from .draw import Canvas
from .mos import TRACK_WIDTH, MosRow
from .placement import build_row
from .rings import tap_ring
from .tech import to_dbu

RING_MARGIN = {"n": 500, "p": 700}
PSD_MARGIN = 300


def draw_pair(record, tech, placement=build_row):
    row = placement(record)
    canvas = Canvas(tech, record.name)
    mos = MosRow(canvas, record, row)
    geometry = mos.draw()
    with_ring = record.ring != "none"
    mos.route(body_to_ring=with_ring)
    content = canvas.bbox(["Activ", "GatPoly", "Metal1", "Metal2"])

    half = mos.cont // 2
    if with_ring:
        inner = content.enlarged(RING_MARGIN[record.polarity], RING_MARGIN[record.polarity])
        outer = tap_ring(canvas, inner, record.ring)
        for x in geometry.body_down:
            canvas.box("Metal1", x - half, inner.bottom - 150, x + half, mos.cont_bottom)
        for x in geometry.body_up:
            canvas.box("Metal1", x, mos.gate_cont_y, x + mos.cont, inner.top + 150)
        frame = outer
    else:
        frame = content

    if record.polarity == "p":
        mos.implants(PSD_MARGIN)
        well = tech.nm("NW_c") if not with_ring else tech.nm("NW_c")
        area = frame if with_ring else canvas.bbox(["Activ"])
        canvas.box("NWell", area.left - well, area.bottom - well, area.right + well, area.top + well)

    bottom_edge = frame.bottom - TRACK_WIDTH - 200
    top_edge = frame.top + TRACK_WIDTH + 200
    pins = mos.spines(bottom_edge, top_edge)
    for net, (x1, y1, x2, y2) in pins.items():
        canvas.box("Metal3.pin", x1, y1, x2, y2)
        canvas.label("Metal3.text", net, (x1 + x2) // 2, (y1 + y2) // 2)
    if with_ring:
        x, y = frame.left, frame.bottom
        canvas.box("Metal1.pin", x, y, x + 300, y + 300)
        canvas.label("Metal1.text", record.body, x + 150, y + 150)
    return canvas, row


def build(record, tech, out, placement=build_row):
    """Write NAME.gds, NAME.spice and NAME.sym under out/gds, out/spice, out/sym."""
    out = Path(out)
    canvas, row = draw_pair(record, tech, placement)
    paths = {
        "gds": out / "gds" / f"{record.name}.gds",
        "spice": out / "spice" / f"{record.name}.spice",
        "sym": out / "sym" / f"{record.name}.sym",
    }
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(paths["gds"])
    paths["spice"].write_text(views.spice(record, row))
    paths["sym"].write_text(views.symbol(record))
    return paths


def area_um2(canvas):
    box = canvas.cell.bbox()
    return box.width() * box.height() * 1e-6


__all__ = ["build", "draw_pair", "kdb", "to_dbu"]
