# ----------------------------------------------------------------------------
# rings.py                   closed tap rings around a device area
# ----------------------------------------------------------------------------

import klayout.db as kdb

from .dimensions import BAND
from .draw import snap


def ring_band(inner, width=BAND):
    outer = inner.enlarged(width, width)
    return kdb.Region(outer) - kdb.Region(inner)


def tap_ring(canvas, inner, kind):
    """Draw a substrate (p+) or nwell (n+) tap ring whose hole is inner; returns its outer box."""
    tech = canvas.tech
    band = ring_band(inner)
    outer = inner.enlarged(BAND, BAND)
    canvas.region("Activ", band)
    canvas.region("Metal1", band)
    if kind == "substrate":
        grow = tech.nm("pSD_c")
        canvas.region("pSD", ring_band(inner.enlarged(-grow, -grow), BAND + 2 * grow))
    _ring_contacts(canvas, inner.enlarged(BAND // 2, BAND // 2))
    return outer


def isolation_ring(canvas, frame):
    """NWell ring with an n+ tap around the p+ ring frame, and nBuLay under both.

    Returns the outer box of the NWell, which is also the nBuLay box, and the outer
    box of the n+ tap.
    """
    tech = canvas.tech
    space = tech.nm("nmosi_c")
    enclosure = tech.nm("NW_e")

    # The nBuLay edge is placed nmosi.b outside the p+ ring and flush with the NWell's
    # outer edge, so the NWell ring is nmosi.b less nmosi.c wide and all of it lies on nBuLay.
    width = max(tech.nm("nmosi_b") - space, tech.nm("nmosi_d"), tech.nm("NW_a"),
                2 * enclosure + BAND)

    # wells
    well_inner = frame.enlarged(space, space)
    well_outer = well_inner.enlarged(width, width)
    canvas.region("NWell", kdb.Region(well_outer) - kdb.Region(well_inner))
    canvas.box("nBuLay", well_outer.left, well_outer.bottom, well_outer.right, well_outer.top)

    # n+ tap over the whole well ring, less the well's enclosure on both sides
    tap_inner = well_inner.enlarged(enclosure, enclosure)
    tap_width = width - 2 * enclosure
    tap = ring_band(tap_inner, tap_width)
    canvas.region("Activ", tap)
    canvas.region("Metal1", tap)
    middle = snap(tap_width / 2)
    _ring_contacts(canvas, tap_inner.enlarged(middle, middle))
    return well_outer, tap_inner.enlarged(tap_width, tap_width)


def _ring_contacts(canvas, middle):
    """Contacts along a ring's centre line at the kit's minimum pitch, corners first."""
    tech = canvas.tech
    cont = tech.nm("Cnt_a")
    pitch = cont + tech.nm("Cnt_b")
    half = cont // 2
    x1, y1, x2, y2 = middle.left, middle.bottom, middle.right, middle.top

    def spread(start, stop):
        count = (stop - start) // pitch + 1
        used = (count - 1) * pitch
        first = start + ((stop - start - used) // 2 // 5) * 5
        return [first + k * pitch for k in range(count)]

    xs = spread(x1, x2)
    ys = spread(y1, y2)
    points = [(x, y1) for x in xs] + [(x, y2) for x in xs]
    points += [(x1, y) for y in ys[1:-1]] + [(x2, y) for y in ys[1:-1]]
    for x, y in points:
        canvas.box("Cont", x - half, y - half, x + half, y + half)
