# ----------------------------------------------------------------------------
# record.py                  parameter record loader and validation
# ----------------------------------------------------------------------------

import re
import tomllib
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from .dimensions import EMPTY
from .tech import DEVICES, MOS_DEVICES, TechError, default_tech, on_grid

KINDS = ("pair", "mirror", "cap_array", "pseudo_res", "ring")
BUILT_KINDS = ("pair", "mirror", "cap_array", "pseudo_res")
RINGS = ("none", "substrate", "nwell", "isolated")
TERMINALS = ("d", "g", "s")

# devices each kind may hold, and the terminals of one device letter
FITS = {
    "pair": tuple(MOS_DEVICES) + ("rppd",),
    "mirror": tuple(MOS_DEVICES),
    "cap_array": ("cap_cmim",),
    "pseudo_res": ("sg13_lv_pmos", "sg13_hv_pmos"),
    "ring": tuple(MOS_DEVICES),
}

KEYS = {
    "name", "kind", "device", "w", "l", "fingers", "stages", "multiplier",
    "pattern", "dummies", "ring", "nets",
}
REQUIRED = ("name", "kind", "device", "w", "l", "multiplier", "pattern")


class RecordError(Exception):
    def __init__(self, path, key, reason):
        self.path, self.key, self.reason = str(path), key, reason
        where = f"{self.path}: {key}" if key else self.path
        super().__init__(f"{where}: {reason}")


@dataclass
class Record:
    path: str
    name: str
    kind: str
    device: str
    w: float
    l: float
    fingers: int
    multiplier: dict
    pattern: list
    dummies: int
    ring: str
    stages: int = 2
    nets: dict = field(default_factory=dict)

    @property
    def letters(self):
        return sorted(self.multiplier)

    @property
    def is_mos(self):
        return self.device in MOS_DEVICES

    @property
    def terminals(self):
        if self.device == "cap_cmim":
            return ("t", "b")
        if self.device == "rppd":
            return ("a", "b")
        if self.kind == "pseudo_res":
            return ("a", "b", "g", "w")
        return TERMINALS

    @property
    def polarity(self):
        return MOS_DEVICES[self.device].polarity if self.is_mos else None

    @property
    def finger_w(self):
        return self.w / self.fingers

    def net(self, letter, terminal):
        """Pin name of one device terminal, from the nets table or its default.

        A mirror's gates default to one net, ref, which is also the drain of its
        first letter, so the reference device is diode-connected.
        """
        named = self.nets.get(letter, {})
        if terminal in named:
            return named[terminal]
        if self.device == "cap_cmim" and terminal == "t":
            # every unit of a ratio array shares its top plate
            return self.nets.get("t", "top")
        if self.kind == "pseudo_res" and terminal == "w":
            return self.net(letter, "b")
        if terminal == "s" and "s" in self.nets and isinstance(self.nets["s"], str):
            return self.nets["s"]
        if terminal == "s":
            return "s"
        if self.kind == "mirror":
            if terminal == "g":
                return self.nets.get("g", "ref")
            if letter == self.letters[0]:
                return self.net(letter, "g")
        return f"{terminal}{letter.lower()}"

    @property
    def body(self):
        if "body" in self.nets:
            return self.nets["body"]
        return "vdd" if self.polarity == "p" else "vss"

    def inner_node(self, letter, number, stage):
        """Net between stage and stage + 1 of a pseudo-resistor element, numbered from 1."""
        if self.multiplier[letter] == 1:
            return f"n{letter.lower()}{stage}"
        return f"n{letter.lower()}{number}_{stage}"

    @property
    def iso(self):
        """Net of the NWell ring and nBuLay of an isolated ring, or None."""
        if self.ring != "isolated":
            return None
        return self.nets.get("iso", "iso")

    def pins(self):
        order = []
        for letter in self.letters:
            for terminal in self.terminals:
                net = self.net(letter, terminal)
                if net not in order:
                    order.append(net)
        # a pseudo-resistor's wells are its own nets, so it has no body pin
        if self.body not in order and self.kind != "pseudo_res":
            order.append(self.body)
        if self.iso is not None:
            order.append(self.iso)
        return order


# ---- loading -----------------------------------------------------------------

def load(path, tech=None):
    path = Path(path)
    if not path.is_file():
        raise RecordError(path, None, "file not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RecordError(path, None, f"not valid TOML ({error})") from None
    return validate(data, path, tech or default_tech())


def validate(data, path, tech):
    def refuse(key, reason):
        raise RecordError(path, key, reason)

    for key in data:
        if key not in KEYS:
            refuse(key, "unknown key")
    for key in REQUIRED:
        if key not in data:
            refuse(key, "missing")

    name = data["name"]
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        refuse("name", f"{name!r} is not a cell name (letters, digits and _)")

    kind = data["kind"]
    if kind not in KINDS:
        refuse("kind", f"unknown kind {kind!r}; known kinds are {', '.join(KINDS)}")
    if kind not in BUILT_KINDS:
        refuse("kind", f"kind {kind!r} is not built yet")

    device = data["device"]
    if device not in DEVICES:
        refuse("device", f"unknown device {device!r}; known devices are {', '.join(DEVICES)}")
    if device not in FITS[kind]:
        refuse("device", f"device {device!r} does not fit kind {kind!r}")
    mos = device in MOS_DEVICES

    fingers = _count(data.get("fingers", 1), "fingers", refuse, minimum=1)
    dummies = _count(data.get("dummies", 0), "dummies", refuse, minimum=0)
    stages = _count(data.get("stages", 2), "stages", refuse, minimum=1)

    try:
        min_w, min_l = tech.min_w(device), tech.min_l(device)
        max_w, max_l = tech.max_w(device), tech.max_l(device)
        max_fingers = tech.max_fingers(device)
    except TechError as error:
        refuse("device", str(error))
    w = _length(data["w"], "w", refuse)
    l = _length(data["l"], "l", refuse)
    if w < min_w - 1e-9:
        refuse("w", f"{w} um is under the kit minimum of {min_w} um for {device}")
    if l < min_l - 1e-9:
        refuse("l", f"{l} um is under the kit minimum of {min_l} um for {device}")

    # kit maxima, on one MOS unit and one rppd segment
    if w > max_w + 1e-9:
        refuse("w", f"{w} um is over the kit maximum of {max_w:g} um for {device}")
    if device == "rppd" and l / fingers > max_l + 1e-9:
        refuse("l", f"{l} um over {fingers} segments gives {l / fingers:g} um a segment, "
                    f"over the kit maximum of {max_l:g} um")
    if device != "rppd" and l > max_l + 1e-9:
        refuse("l", f"{l} um is over the kit maximum of {max_l:g} um for {device}")
    if max_fingers is not None and fingers > max_fingers:
        refuse("fingers", f"{fingers} is over the kit maximum of {max_fingers} for {device}")
    split, across = (w, "w") if mos else (l, "l")
    segment = Fraction(str(split)) / fingers
    if mos and segment < Fraction(str(min_w)):
        refuse("w", f"{w} um over {fingers} fingers gives {float(segment)} um a finger, "
                    f"under the kit minimum of {min_w} um")
    if not mos and segment < Fraction(str(min_l)):
        refuse("l", f"{l} um over {fingers} segments gives {float(segment)} um a segment, "
                    f"under the kit minimum of {min_l} um")
    if segment * 200 != int(segment * 200):
        refuse(across, f"{split} um over {fingers} fingers is off the 5 nm grid")
    if device == "cap_cmim" and fingers != 1:
        refuse("fingers", "a MIM unit is one plate")

    ring = data.get("ring", "none")
    if ring not in RINGS:
        refuse("ring", f"unknown ring {ring!r}; known rings are {', '.join(RINGS)}")
    if not mos and ring not in ("none", "substrate"):
        refuse("ring", f"a {device} array takes a substrate ring or none")
    polarity = MOS_DEVICES[device].polarity if mos else "n"
    if ring == "substrate" and polarity == "p":
        refuse("ring", "a PMOS row sits in an n-well and takes an nwell ring")
    if ring == "nwell" and polarity == "n":
        refuse("ring", "an NMOS row takes a substrate or isolated ring")
    if ring == "isolated" and polarity == "p":
        refuse("ring", "a PMOS row already sits in an n-well and takes an nwell ring")

    multiplier = data["multiplier"]
    if not isinstance(multiplier, dict) or not multiplier:
        refuse("multiplier", "must be a table of device letters and unit counts")
    for letter, count in multiplier.items():
        if not re.fullmatch(r"[A-Z]", letter):
            refuse("multiplier", f"{letter!r} is not a single capital letter")
        _count(count, f"multiplier.{letter}", refuse, minimum=1)

    rows = data["pattern"]
    if isinstance(rows, str):
        rows = [rows]
    if not isinstance(rows, list) or not rows or not all(isinstance(r, str) and r for r in rows):
        refuse("pattern", "must be a string or a list of strings")
    if len({len(row) for row in rows}) > 1:
        refuse("pattern", "every row of a 2-D map must hold as many units")
    for row in rows:
        for letter in row:
            if letter == EMPTY and kind == "cap_array":
                continue
            if letter not in multiplier:
                refuse("pattern", f"letter {letter!r} has no multiplier")
    for letter, count in multiplier.items():
        placed = sum(row.count(letter) for row in rows)
        if placed != count:
            refuse("pattern", f"letter {letter!r} is placed {placed} times, "
                              f"its multiplier is {count}")
    if kind == "pseudo_res" and len(rows) > 1:
        refuse("pattern", "the elements of a pseudo-resistor stand in one row")
    # one element a letter cannot share a centroid, and each element has its own well
    if kind != "pseudo_res" or any(count > 1 for count in multiplier.values()):
        _check_centroid(rows, refuse)

    nets = data.get("nets", {})
    if not isinstance(nets, dict):
        refuse("nets", "must be a table")
    terminals = Record(str(path), name, kind, device, w, l, fingers, {}, [], 0, ring).terminals
    for key, value in nets.items():
        if key in multiplier:
            if not isinstance(value, dict):
                refuse(f"nets.{key}", "must be a table of terminals")
            for terminal, net in value.items():
                if terminal not in terminals:
                    refuse(f"nets.{key}.{terminal}",
                           f"unknown terminal (a {device} has {', '.join(terminals)})")
                _net_name(net, f"nets.{key}.{terminal}", refuse)
        elif kind == "pseudo_res":
            refuse(f"nets.{key}", "a pseudo-resistor names its nets under its device letters")
        elif key == "body" or (key == "s" and mos) or (key == "g" and kind == "mirror") or (
                key == "t" and device == "cap_cmim"):
            _net_name(value, f"nets.{key}", refuse)
        elif key == "iso":
            if ring != "isolated":
                refuse("nets.iso", "only an isolated ring has an iso net")
            _net_name(value, "nets.iso", refuse)
        else:
            refuse(f"nets.{key}", "neither a device letter nor s, g (mirrors), t (MIM arrays), "
                                  "body or iso")

    record = Record(str(path), name, kind, device, w, l, fingers,
                    dict(multiplier), rows, dummies, ring, stages, nets)
    every = {record.net(x, t) for x in record.letters for t in record.terminals}
    if kind == "pseudo_res":
        _check_pseudo(record, every, refuse)
        return record
    if not mos:
        if record.body in every:
            refuse("nets.body", "the dummy net is also a device net")
        if device == "cap_cmim":
            from .caps import refusal
            found = refusal(record, tech)
            if found:
                refuse(*found)
        return record

    sources = {record.net(letter, "s") for letter in record.letters}
    if len(sources) > 1:
        refuse("nets", "the units share source diffusions, so every letter needs one "
                       f"source net (found {', '.join(sorted(sources))})")
    if record.body in {record.net(x, t) for x in record.letters for t in ("d", "g")}:
        refuse("nets.body", "the body net is also a drain or gate net")
    if record.iso is not None and record.iso in every | {record.body}:
        # the NWell ring is a separate tap, so a shared name would join two unconnected pins
        refuse("nets.iso", f"the iso net {record.iso} is also a device or body net")
    if kind == "mirror" and len({record.net(x, "g") for x in record.letters}) > 1:
        refuse("nets", "the devices of a mirror share one gate net")
    if fingers % 2 == 1:
        from .mos import PlacementError, chain_units
        for row in rows:
            try:
                chain_units(row, fingers)
            except PlacementError as error:
                refuse("pattern", str(error))
    return record


def _check_pseudo(record, every, refuse):
    if record.ring != "nwell":
        refuse("ring", "every pseudo-resistor element sits in its own n-well inside an nwell ring")
    if record.fingers % 2 == 0:
        refuse("fingers", f"a stage of {record.fingers} fingers starts and ends on the same node, "
                          "so series stages cannot share one diffusion; use an odd count")
    joins = {}
    for letter in record.letters:
        a, b, g, w = (record.net(letter, t) for t in ("a", "b", "g", "w"))
        if a == b:
            refuse(f"nets.{letter}", f"both ends are {a}, so the element is shorted")
        if w == a:
            # the well's junction to the substrate would leak into the node the element biases
            refuse(f"nets.{letter}.w", f"the well is on {a}, the element's high-impedance end; "
                                       "tie it to the b end or a net of its own")
        if w == g and g not in (a, b):
            # a gate on an end net of its own (a plain element) may share that net with the well
            refuse(f"nets.{letter}.w", f"the well is on the gate net {g}, which sits below the "
                                       "ends and would forward-bias the p+ junctions")
        key = (frozenset((a, b)), g)
        if key in joins:
            refuse("nets", f"letters {joins[key]} and {letter} join the same ends and gate, "
                           "so they are one element in parallel; give one letter a multiplier")
        joins[key] = letter
    for letter in record.letters:
        for number in range(1, record.multiplier[letter] + 1):
            for stage in range(1, record.stages):
                node = record.inner_node(letter, number, stage)
                if node in every:
                    refuse("nets", f"{node} names an inner node of element {letter}")


def _count(value, key, refuse, minimum):
    if isinstance(value, bool) or not isinstance(value, int):
        refuse(key, f"{value!r} is not a whole number")
    if value < minimum:
        refuse(key, f"{value} is under {minimum}")
    return value


def _length(value, key, refuse):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        refuse(key, f"{value!r} is not a length in um")
    if value <= 0:
        refuse(key, f"{value} is not a positive length")
    if not on_grid(value):
        refuse(key, f"{value} um is off the 5 nm grid")
    return float(value)


def _net_name(value, key, refuse):
    if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", value):
        refuse(key, f"{value!r} is not a net name")


def _check_centroid(rows, refuse):
    # unit positions by letter; x is the unit index, y the row index
    positions = {}
    for y, row in enumerate(rows):
        for x, letter in enumerate(row):
            if letter != EMPTY:
                positions.setdefault(letter, []).append((Fraction(x), Fraction(y)))
    every = [p for places in positions.values() for p in places]
    centre = (sum(p[0] for p in every) / len(every), sum(p[1] for p in every) / len(every))
    for letter, places in sorted(positions.items()):
        own = (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))
        if own != centre:
            refuse("pattern", f"letter {letter!r} has its centroid at unit "
                              f"({float(own[0])}, {float(own[1])}), off the common centre "
                              f"({float(centre[0])}, {float(centre[1])})")
