# ----------------------------------------------------------------------------
# views.py                   SPICE subcircuit and xschem symbol writers
# ----------------------------------------------------------------------------

from collections import Counter

from .placement import DUMMY


def _um(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


def device_lines(record, rows):
    """Kit device lines of MOS rows: one per letter, then the dummies as drawn."""
    size = f"l={_um(record.l)}"
    lines = []
    for letter in record.letters:
        d, g, s = (record.net(letter, t) for t in ("d", "g", "s"))
        lines.append(f"X{letter} {d} {g} {s} {record.body} {record.device} "
                     f"w={_um(record.w)} {size} ng={record.fingers} m={record.multiplier[letter]}")

    # each dummy finger on the nets it is drawn on; shared diffusion as drain
    body = record.body
    groups = Counter()
    for row in rows:
        for finger in row.fingers:
            if finger.unit != DUMMY:
                continue
            left, right = row.diffusions[finger.left], row.diffusions[finger.right]
            drain, source = (left, right) if left != body else (right, left)
            groups[(drain, finger.gate, source)] += 1
    for k, ((drain, gate, source), count) in enumerate(sorted(groups.items())):
        lines.append(f"XDUMMY{k} {drain} {gate} {source} {body} {record.device} "
                     f"w={_um(record.finger_w)} {size} ng=1 m={count}")
    return lines


def spice(record, drawn):
    """The subcircuit, from the record and the placement it was drawn from."""
    from .build import kind_module
    module = kind_module(record)
    lines = device_lines(record, drawn) if module is None else module.device_lines(record, drawn)
    pins = record.pins()
    text = [
        f"* {record.name}: written by licmatch from {record.path}",
        f".subckt {record.name} {' '.join(pins)}",
        *lines,
        f".ends {record.name}",
        "",
    ]
    return "\n".join(text)


def spice_pins(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ValueError(f"no .subckt {name} in the netlist")


# ---- xschem symbol -----------------------------------------------------------

SYMBOL_HEADER = "v {xschem version=3.4.7 file_version=1.2}"


def symbol(record):
    """A box symbol, pins on the left then the right, in subcircuit order."""
    pins = record.pins()
    left = pins[: (len(pins) + 1) // 2]
    right = pins[len(left):]
    rows = max(len(left), len(right))
    height = 20 * rows + 20
    width = 120
    top = -height // 2
    lines = [
        SYMBOL_HEADER,
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"P 4 5 {-width // 2} {top} {width // 2} {top} {width // 2} {-top} {-width // 2} {-top} "
        f"{-width // 2} {top} {{}}",
    ]
    for side, names in ((-1, left), (1, right)):
        edge = side * (width // 2)
        end = side * (width // 2 + 20)
        for k, name in enumerate(names):
            y = top + 20 + 20 * k
            lines.append(f"L 7 {min(edge, end)} {y} {max(edge, end)} {y} {{}}")
            lines.append(f"B 5 {end - 2.5} {y - 2.5} {end + 2.5} {y + 2.5} "
                         f"{{name={name} dir=inout}}")
            anchor = 0 if side < 0 else 1
            x = edge + 5 if side < 0 else edge - 5
            lines.append(f"T {{{name}}} {x} {y - 6} 0 {anchor} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} 0 {top - 20} 0 0 0.3 0.3 {{hcenter=true}}")
    lines.append(f"T {{@name}} 0 {-top + 5} 0 0 0.25 0.25 {{hcenter=true}}")
    return "\n".join(lines) + "\n"


def symbol_pins(text):
    pins = []
    for line in text.splitlines():
        if line.startswith("B 5 ") and "name=" in line:
            attributes = line[line.index("{") + 1: line.rindex("}")]
            for word in attributes.split():
                if word.startswith("name="):
                    pins.append(word[5:])
    return pins
