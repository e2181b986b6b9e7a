# ----------------------------------------------------------------------------
# placement.py               unit order, diffusion nets and dummies of a row
# ----------------------------------------------------------------------------

from dataclasses import dataclass

DUMMY = "dummy"


class PlacementError(Exception):
    pass


@dataclass
class Finger:
    unit: str          # device letter, or DUMMY
    unit_index: int    # position of its unit along the row, dummies included
    gate: str
    left: int          # index of the diffusion on its left
    right: int


@dataclass
class Row:
    diffusions: list   # net of each diffusion, left to right
    fingers: list

    def active(self):
        return [f for f in self.fingers if f.unit != DUMMY]


def chain_units(pattern, fingers):
    """Terminal ('s' or 'd') that starts each unit, so that neighbours share a net.

    With an even finger count every unit starts and ends on its source. With an
    odd count a unit ends on the other terminal, so a drain may only be shared
    with a unit of the same letter.
    """
    if fingers % 2 == 0:
        return ["s"] * len(pattern)
    for first in ("d", "s"):
        starts = [first]
        for previous, letter in zip(pattern, pattern[1:]):
            ends = "d" if starts[-1] == "s" else "s"
            if ends == "s":
                starts.append("s")
            elif letter == previous:
                starts.append("d")
            else:
                break
        else:
            return starts
    raise PlacementError(
        f"pattern {pattern} with an odd finger count ({fingers}) puts the drains of "
        "two letters on one diffusion; use an even finger count")


def build_row(record, pattern=None):
    pattern = pattern or record.pattern[0]
    nf = record.fingers
    starts = chain_units(pattern, nf)
    body = record.body

    diffusions = []
    fingers = []
    unit_index = record.dummies

    for letter, start in zip(pattern, starts):
        terminal = {"s": record.net(letter, "s"), "d": record.net(letter, "d")}
        other = "d" if start == "s" else "s"
        sequence = [terminal[start] if k % 2 == 0 else terminal[other] for k in range(nf + 1)]
        if not diffusions:
            diffusions.append(sequence[0])
        elif diffusions[-1] != sequence[0]:
            raise PlacementError(f"unit {letter} cannot share diffusion {diffusions[-1]}")
        base = len(diffusions) - 1
        diffusions.extend(sequence[1:])
        gate = record.net(letter, "g")
        for k in range(nf):
            fingers.append(Finger(letter, unit_index, gate, base + k, base + k + 1))
        unit_index += 1

    # dummies: the diffusion shared with the row keeps its net, the rest go to body
    count = record.dummies * nf
    if count:
        left = [body] * count + diffusions[:1]
        right = diffusions[-1:] + [body] * count
        diffusions = left[:-1] + diffusions + right[1:]
        for finger in fingers:
            finger.left += count
            finger.right += count
        dummies_left = [Finger(DUMMY, k // nf, body, k, k + 1) for k in range(count)]
        first = len(diffusions) - count - 1
        dummies_right = [
            Finger(DUMMY, unit_index + k // nf, body, first + k, first + k + 1)
            for k in range(count)
        ]
        fingers = dummies_left + fingers + dummies_right
    return Row(diffusions, fingers)


def build_map(record):
    """Rows of the record's map, bottom to top, with dummy rows above and below a 2-D map."""
    rows = [build_row(record, pattern) for pattern in record.pattern]
    if len(rows) == 1 or not record.dummies:
        return rows
    width = len(rows[0].fingers)
    body = record.body
    def dummy_row():
        return Row([body] * (width + 1),
                   [Finger(DUMMY, k // record.fingers, body, k, k + 1) for k in range(width)])
    extra = [dummy_row() for _ in range(record.dummies)]
    return extra + rows + [dummy_row() for _ in range(record.dummies)]
