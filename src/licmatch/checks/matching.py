# ----------------------------------------------------------------------------
# matching.py                centroid and neighbour checks of matched sets
# ----------------------------------------------------------------------------

from collections import defaultdict
from dataclasses import dataclass, field

GRID_NM = 5


@dataclass
class Verdict:
    check: str
    subject: str
    passed: bool
    detail: str
    figures: dict = field(default_factory=dict)

    def line(self, cell):
        word = "PASS" if self.passed else "FAIL"
        return f"{self.check} {cell} {self.subject}: {word} {self.detail}"


def matched_set(record, fingers):
    """Active fingers by letter; a count that differs from the record is a failure."""
    by_letter = defaultdict(list)
    for finger in fingers:
        if finger.unit and finger.unit != "dummy":
            by_letter[finger.unit].append(finger)
    problems = []
    for letter in record.letters:
        expected = record.multiplier[letter] * record.fingers
        found = len(by_letter.get(letter, []))
        if found != expected:
            problems.append(f"{letter} has {found} fingers, the record gives {expected}")
    stray = [f for f in fingers if not f.unit]
    if stray:
        first = stray[0]
        problems.append(f"{len(stray)} fingers match no device of the record, the first at "
                        f"({first.x / 1000:.3f}, {first.y / 1000:.3f}) um with gate {first.gate}, "
                        f"diffusions {first.left} and {first.right}")
    return by_letter, problems


def weighted_centre(fingers):
    total = sum(f.width for f in fingers)
    return (sum(f.x * f.width for f in fingers) / total,
            sum(f.y * f.width for f in fingers) / total)


def centroid(record, fingers, limit_nm=GRID_NM):
    subject = ",".join(record.letters)
    by_letter, problems = matched_set(record, fingers)
    if problems:
        return Verdict("centroid", subject, False, "; ".join(problems))
    every = [f for letter in record.letters for f in by_letter[letter]]
    cx, cy = weighted_centre(every)
    worst = None
    for letter in record.letters:
        x, y = weighted_centre(by_letter[letter])
        offset = max(abs(x - cx), abs(y - cy))
        if worst is None or offset > worst[1]:
            worst = (letter, offset, x - cx, y - cy)
    letter, offset, dx, dy = worst
    detail = (f"centre ({cx / 1000:.4f}, {cy / 1000:.4f}) um, worst {letter} "
              f"dx {dx / 1000:+.4f} dy {dy / 1000:+.4f} um, limit {limit_nm / 1000:.3f} um")
    figures = {"centre": (cx, cy), "worst": letter, "offset": (dx, dy)}
    return Verdict("centroid", subject, offset <= limit_nm, detail, figures)


def neighbour_kinds(fingers):
    """Kind of neighbour on the left and right of every finger along its diffusion."""
    rows = defaultdict(list)
    for finger in fingers:
        rows[(finger.diffusion, finger.box.bottom, finger.box.top)].append(finger)
    pitch_of = {}
    for row in rows.values():
        row.sort(key=lambda f: f.x)
        steps = [round(b.x - a.x) for a, b in zip(row, row[1:])]
        # the unit pitch is the step that occurs most often in the row
        pitch = max(set(steps), key=lambda s: (steps.count(s), -s)) if steps else None
        for k, finger in enumerate(row):
            sides = []
            for other in (row[k - 1] if k else None, row[k + 1] if k + 1 < len(row) else None):
                if other is None:
                    sides.append("end")
                elif round(abs(other.x - finger.x)) == pitch:
                    sides.append("gate")
                else:
                    sides.append("gate at another pitch")
            pitch_of[id(finger)] = tuple(sides)
    return pitch_of


def vertical_kinds(fingers):
    """Kind of neighbour above and below every finger, from the fingers at the same x."""
    bands = sorted({(f.box.bottom, f.box.top) for f in fingers})
    steps = [b[0] - a[0] for a, b in zip(bands, bands[1:])]
    pitch = max(set(steps), key=lambda s: (steps.count(s), -s)) if steps else None
    columns = defaultdict(list)
    for finger in fingers:
        columns[round(finger.x)].append(finger)
    kinds = {}
    for column in columns.values():
        column.sort(key=lambda f: f.y)
        for k, finger in enumerate(column):
            sides = []
            for other in (column[k - 1] if k else None, column[k + 1] if k + 1 < len(column) else None):
                if other is None:
                    sides.append("end")
                elif abs(other.box.bottom - finger.box.bottom) == pitch:
                    sides.append("gate")
                else:
                    sides.append("gate at another pitch")
            kinds[id(finger)] = tuple(sides)
    return kinds


def neighbours(record, fingers):
    subject = ",".join(record.letters)
    by_letter, problems = matched_set(record, fingers)
    if problems:
        return Verdict("neighbours", subject, False, "; ".join(problems))
    kinds = neighbour_kinds(fingers)
    stacked = vertical_kinds(fingers) if len(record.pattern) > 1 else {}
    bad = []
    for letter in record.letters:
        for finger in by_letter[letter]:
            left, right = kinds[id(finger)]
            where = f"{letter} at ({finger.x / 1000:.3f}, {finger.y / 1000:.3f}) um"
            if left != right:
                bad.append(f"{where} has {left} on the left and {right} on the right")
            if id(finger) in stacked:
                below, above = stacked[id(finger)]
                if below != above:
                    bad.append(f"{where} has {below} below and {above} above")
    if bad:
        return Verdict("neighbours", subject, False, f"{len(bad)} fingers differ: {bad[0]}")
    count = sum(len(v) for v in by_letter.values())
    return Verdict("neighbours", subject, True, f"{count} fingers alike on both sides")


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def dummy_rows(record, fingers):
    """Dummy fingers at both ends of every row, and dummy rows below and above a map.

    A row is one diffusion (a MOS row or a pseudo-resistor element) or one band of
    resistor bodies; its fingers are taken left to right.
    """
    subject = ",".join(record.letters)
    expected = record.dummies * record.fingers
    rows = defaultdict(list)
    for finger in fingers:
        rows[finger.diffusion].append(finger)
    if not rows:
        return Verdict("dummies", subject, False, "no fingers found")

    problems = []
    active, idle = [], []
    for members in rows.values():
        members.sort(key=lambda f: f.x)
        where = f"row at y {min(f.box.bottom for f in members) / 1000:.3f} um"
        if all(f.unit == "dummy" for f in members):
            idle.append((min(f.y for f in members), len(members), where))
            continue
        active.append((min(f.y for f in members), len(members)))
        kinds = [f.unit == "dummy" for f in members]
        left = kinds.index(False)
        right = kinds[::-1].index(False)
        for side, count, finger in (("left", left, members[0]), ("right", right, members[-1])):
            if count != expected:
                problems.append(f"{where} has {counted(count, 'dummy finger')} at its {side} end "
                                f"(outermost gate at x {finger.x / 1000:.3f} um), the record "
                                f"gives {expected}")

    # a 2-D map has its dummy rows below and above, each as long as a row of units
    wanted = record.dummies if len(record.pattern) > 1 else 0
    low, high = min(y for y, _ in active), max(y for y, _ in active)
    below = [row for row in idle if row[0] < low]
    above = [row for row in idle if row[0] > high]
    between = [row for row in idle if low <= row[0] <= high]
    for side, found in (("below", below), ("above", above)):
        if len(found) != wanted:
            problems.append(f"{counted(len(found), 'dummy row')} {side} the map, "
                            f"the record gives {wanted}")
    if between:
        problems.append(f"a dummy {between[0][2]} stands between rows of units")
    length = max(count for _, count in active)
    for _, count, where in below + above:
        if count != length:
            problems.append(f"the dummy {where} has {count} fingers, a row of units {length}")
    if problems:
        return Verdict("dummies", subject, False, "; ".join(problems))
    detail = f"{counted(expected, 'dummy finger')} at both ends of {counted(len(active), 'row')}"
    if wanted:
        detail += f", {counted(wanted, 'dummy row')} below and above"
    return Verdict("dummies", subject, True, detail)


def shorts(record, names, fingers):
    """Every labelled net found apart from every other, once the devices are found."""
    subject = ",".join(record.letters)
    _, problems = matched_set(record, fingers)
    if problems:
        # a wrong layer map finds no short either, which is no pass
        return Verdict("shorts", subject, False,
                       "not judged, the record's devices are not found: " + "; ".join(problems))
    if names:
        joined = [" and ".join(sorted(name.split(","))) for name in names]
        return Verdict("shorts", subject, False, f"{len(names)} shorted: {'; '.join(joined)}")
    return Verdict("shorts", subject, True, "no net carries two labels")
