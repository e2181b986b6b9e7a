# ----------------------------------------------------------------------------
# ring.py                    guard-ring closure, contacts and pin
# ----------------------------------------------------------------------------

import klayout.db as kdb

from .extract import Extraction
from .matching import Verdict

MAX_GAP_NM = 2000


def _ring_polygon(region, devices_box):
    """The merged polygon that holds the devices in its single hole."""
    candidates = [p for p in region.merged().each() if p.holes() > 0]
    holding = [p for p in candidates if p.bbox().contains(devices_box.p1)
               and p.bbox().contains(devices_box.p2)]
    return holding


def _side_gaps(contacts, outer, hole):
    """Largest space between neighbouring contacts, or a contact and a corner, on each side."""
    sides = {
        "bottom": (kdb.Box(outer.left, outer.bottom, outer.right, hole.bottom), "x"),
        "top": (kdb.Box(outer.left, hole.top, outer.right, outer.top), "x"),
        "left": (kdb.Box(outer.left, outer.bottom, hole.left, outer.top), "y"),
        "right": (kdb.Box(hole.right, outer.bottom, outer.right, outer.top), "y"),
    }
    gaps = {}
    for name, (band, axis) in sides.items():
        spans = []
        for box in contacts:
            if band.contains(box.center()):
                spans.append((box.left, box.right) if axis == "x" else (box.bottom, box.top))
        start, stop = (band.left, band.right) if axis == "x" else (band.bottom, band.top)
        spans.sort()
        edges = [start] + [e for span in spans for e in span] + [stop]
        gaps[name] = max(edges[k + 1] - edges[k] for k in range(0, len(edges) - 1, 2))
    return gaps


def ring(record, extraction, max_gap_nm=MAX_GAP_NM):
    subject = record.ring
    activ = extraction.regions["Activ"]
    metal = extraction.regions["Metal1"]
    devices = extraction.gate_area.bbox()
    if devices.empty():
        return Verdict("ring", subject, False, "no gate in the cell")

    # an isolated ring is a p+ ring inside an NWell ring, so two concentric rings
    expected = 2 if subject == "isolated" else 1
    found = {}
    for name, region in (("Activ", activ), ("Metal1", metal)):
        polygons = _ring_polygon(region, devices)
        if len(polygons) != expected:
            return Verdict("ring", subject, False,
                           f"{len(polygons)} closed {name} rings around the devices, "
                           f"expected {expected}")
        polygons.sort(key=lambda polygon: polygon.bbox().area())
        for polygon in polygons:
            if polygon.holes() != 1:
                return Verdict("ring", subject, False,
                               f"the {name} ring has {polygon.holes()} holes")
        found[name] = polygons

    rings_activ = kdb.Region()
    for polygon in found["Activ"]:
        rings_activ.insert(polygon)
    innermost = found["Activ"][0]
    hole = kdb.Region(innermost.bbox()) - kdb.Region(innermost)
    outside = (activ - rings_activ) - hole
    if not outside.is_empty():
        return Verdict("ring", subject, False, "device diffusion outside the ring's hole")

    if expected == 2:
        # without the buried layer the p-well is the substrate, which LVS alone does not show
        layer, datatype = extraction.tech.layer("nBuLay")
        index = extraction.layout.find_layer(layer, datatype)
        buried = kdb.Region() if index is None else kdb.Region(
            extraction.cell.begin_shapes_rec(index)).merged()
        well = kdb.Region(kdb.Polygon(innermost.bbox()))
        if not (well - buried).is_empty():
            return Verdict("ring", subject, False, "nBuLay does not cover the isolated p-well")

    parts, nets, worst_gap = [], [], 0
    for activ_ring, metal_ring in zip(found["Activ"], found["Metal1"]):
        ring_activ = kdb.Region(activ_ring)
        ring_hole = kdb.Region(activ_ring.bbox()) - ring_activ
        contacts = extraction.regions["Cont"] & ring_activ & kdb.Region(metal_ring)
        boxes = [p.bbox() for p in contacts.merged().each()]
        if not boxes:
            return Verdict("ring", subject, False, "no contact joins the ring's Activ and Metal1")
        gaps = _side_gaps(boxes, activ_ring.bbox(), ring_hole.bbox())
        worst = max(gaps, key=lambda side: (gaps[side], side))
        worst_gap = max(worst_gap, gaps[worst])
        net = extraction.net_name("Metal1", boxes[0].center())
        nets.append(net)
        parts.append((gaps[worst], worst, net))

    limit = f"(limit {max_gap_nm / 1000:.3f} um)"
    if expected == 1:
        gap, side, net = parts[0]
        detail = (f"one polygon with one hole on Activ and Metal1, widest contact gap "
                  f"{gap / 1000:.3f} um on the {side} side {limit}, net {net}")
    else:
        gaps = " and ".join(f"{gap / 1000:.3f} um on the {side} side of the {place} ring"
                            for place, (gap, side, _) in zip(("inner", "outer"), parts))
        detail = (f"two rings, each one polygon with one hole on Activ and Metal1, widest "
                  f"contact gap {gaps} {limit}, nets {' and '.join(map(str, nets))}")
    if worst_gap > max_gap_nm:
        return Verdict("ring", subject, False, detail)

    # A ring joined to a signal spine instead of the body spine is still on a labelled
    # pin, so each ring is compared with the net the record gives it.
    wanted = [record.body] if expected == 1 else [record.body, record.iso]
    for place, net, want in zip(("inner", "outer"), nets, wanted):
        which = "the ring" if expected == 1 else f"the {place} ring"
        if net not in record.pins():
            return Verdict("ring", subject, False,
                           detail + f", and {which} is on {net}, which is no labelled pin")
        if net != want:
            return Verdict("ring", subject, False,
                           detail + f", and {which} is on {net}, the record gives {want}")
    return Verdict("ring", subject, True, detail)


def ring_around(record, gds, tech, devices):
    """The ring verdict of a cell whose devices (resistor bodies, MIM plates) have no gate."""
    extraction = Extraction(gds, tech, record.name)
    extraction.gate_area = devices
    return ring(record, extraction)
