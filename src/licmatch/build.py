# ----------------------------------------------------------------------------
# build.py                   record to GDS, SPICE and symbol views
# ----------------------------------------------------------------------------

from pathlib import Path

from . import views
from .draw import Canvas, snap
from .mos import ROW_GAP, TRACK_WIDTH, MosRow, draw_spines, spine_positions
from .placement import build_map
from .rings import isolation_ring, tap_ring

RING_MARGIN = {"n": 500, "p": 700}
THICK_MARGIN = 300
PSD_MARGIN = 300
TGO_MARGIN = 340


def draw_mos(record, tech, placement=build_map):
    """Rows of MOS units stacked bottom to top, strapped, ringed and pinned."""
    rows = placement(record)
    canvas = Canvas(tech, record.name)
    with_ring = record.ring != "none"
    units = [MosRow(canvas, record, row, with_ring) for row in rows]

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
                    canvas.box("Metal1", inner.left - 150, y1, x, y2)
                else:
                    canvas.box("Metal1", x, y1, inner.right + 150, y2)
    else:
        frame = content

    if record.polarity == "p":
        well = tech.nm("NW_c")
        area = frame if with_ring else canvas.bbox(["Activ"])
        canvas.box("NWell", area.left - well, area.bottom - well, area.right + well, area.top + well)

    outline = frame
    if record.ring == "isolated":
        outline, tap = isolation_ring(canvas, frame)
        canvas.box("Metal1.pin", tap.left, tap.bottom, tap.left + 300, tap.bottom + 300)
        canvas.label("Metal1.text", record.iso, tap.left + 150, tap.bottom + 150)

    bottom_edge = outline.bottom - TRACK_WIDTH - 200
    top_edge = outline.top + TRACK_WIDTH + 200
    pins = draw_spines(canvas, units, spines, bottom_edge, top_edge)
    for net, (x1, y1, x2, y2) in pins.items():
        canvas.box("Metal3.pin", x1, y1, x2, y2)
        canvas.label("Metal3.text", net, (x1 + x2) // 2, (y1 + y2) // 2)
    if with_ring and record.body in spines:
        # a body shared with a strapped net (a PMOS pair's well on its tail) joins its spine
        x = spines[record.body]
        on_top = any(record.body in unit.geometry.top_tracks for unit in units)
        y = frame.top - 150 if on_top else frame.bottom + 150
        units[0]._via1(x, y)
        units[0]._via2(x, y)
        canvas.box("Metal2", x - 300, y - 150, x + 300, y + 150)
    elif with_ring:
        x, y = frame.left, frame.bottom
        canvas.box("Metal1.pin", x, y, x + 300, y + 300)
        canvas.label("Metal1.text", record.body, x + 150, y + 150)
    return canvas, rows


draw_pair = draw_mos


def kind_module(record):
    """The drawing module of a record's kind, or None for MOS rows."""
    if record.device == "cap_cmim":
        from . import caps
        return caps
    if record.device == "rppd":
        from . import resistors
        return resistors
    if record.kind == "pseudo_res":
        from . import pseudo
        return pseudo
    return None


def draw(record, tech, placement=build_map):
    """The drawn cell and what its netlist writer needs to know of it."""
    module = kind_module(record)
    if module is None:
        return draw_mos(record, tech, placement)
    return module.draw(record, tech)


def build(record, tech, out, placement=build_map):
    """Write NAME.gds, NAME.spice and NAME.sym under out/gds, out/spice, out/sym."""
    out = Path(out)
    canvas, drawn = draw(record, tech, placement)
    paths = {
        "gds": out / "gds" / f"{record.name}.gds",
        "spice": out / "spice" / f"{record.name}.spice",
        "sym": out / "sym" / f"{record.name}.sym",
    }
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(paths["gds"])
    paths["spice"].write_text(views.spice(record, drawn))
    paths["sym"].write_text(views.symbol(record))
    return paths
