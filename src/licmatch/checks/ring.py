# ----------------------------------------------------------------------------
# ring.py                    guard-ring closure, contacts and pin
# ----------------------------------------------------------------------------

import klayout.db as kdb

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

    found = {}
    for name, region in (("Activ", activ), ("Metal1", metal)):
        polygons = _ring_polygon(region, devices)
        if len(polygons) != 1:
            return Verdict("ring", subject, False,
                           f"{len(polygons)} closed {name} rings around the devices, expected 1")
        polygon = polygons[0]
        if polygon.holes() != 1:
            return Verdict("ring", subject, False, f"the {name} ring has {polygon.holes()} holes")
        found[name] = polygon

    ring_activ = kdb.Region(found["Activ"])
    hole = kdb.Region(found["Activ"].bbox()) - ring_activ
    outside = (activ - ring_activ) - hole
    if not outside.is_empty():
        return Verdict("ring", subject, False, "device diffusion outside the ring's hole")

    contacts = extraction.regions["Cont"] & ring_activ & kdb.Region(found["Metal1"])
    boxes = [p.bbox() for p in contacts.merged().each()]
    if not boxes:
        return Verdict("ring", subject, False, "no contact joins the ring's Activ and Metal1")
    gaps = _side_gaps(boxes, found["Activ"].bbox(), hole.bbox())
    worst = max(gaps, key=lambda side: (gaps[side], side))

    net = extraction.net_name("Metal1", boxes[0].center())
    detail = (f"one polygon with one hole on Activ and Metal1, widest contact gap "
              f"{gaps[worst] / 1000:.3f} um on the {worst} side (limit {max_gap_nm / 1000:.3f} um), "
              f"net {net}")
    if gaps[worst] > max_gap_nm:
        return Verdict("ring", subject, False, detail)
    if net not in record.pins():
        return Verdict("ring", subject, False, detail + ", which is no labelled pin")
    return Verdict("ring", subject, True, detail)
