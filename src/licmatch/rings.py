# ----------------------------------------------------------------------------
# rings.py                   closed tap rings around a device area
# ----------------------------------------------------------------------------

import klayout.db as kdb

BAND = 300


def ring_band(inner, width=BAND):
    outer = inner.enlarged(width, width)
    return kdb.Region(outer) - kdb.Region(inner)


def tap_ring(canvas, inner, kind):
    """Draw a substrate (p+) or nwell (n+) tap ring whose hole is inner; returns its outer box."""
    tech = canvas.tech
    cont = tech.nm("Cnt_a")
    pitch = cont + tech.nm("Cnt_b")
    band = ring_band(inner)
    outer = inner.enlarged(BAND, BAND)
    canvas.region("Activ", band)
    canvas.region("Metal1", band)
    if kind == "substrate":
        grow = tech.nm("pSD_c")
        canvas.region("pSD", ring_band(inner.enlarged(-grow, -grow), BAND + 2 * grow))

    # contacts along the band's centre line, corners first
    middle = inner.enlarged(BAND // 2, BAND // 2)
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
    return outer
