# ----------------------------------------------------------------------------
# views.py                   SPICE subcircuit and xschem symbol writers
# ----------------------------------------------------------------------------

def um(value):
    """A length in um as a SPICE value, at most four decimals."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


def spice(record, lines):
    """The subcircuit of a record around its device lines."""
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
    """A box symbol, pins on the left then the right, in subcircuit order.

    The symbol is a primitive, so xschem writes its instance line only and a block's
    netlist takes the subcircuit from the record's own SPICE view.
    """
    return box_symbol(record.pins(), "primitive", 120)


def box_symbol(pins, kind, width):
    """A box symbol of the given xschem type, pins on the left then the right."""
    left = pins[: (len(pins) + 1) // 2]
    right = pins[len(left):]
    rows = max(len(left), len(right))
    height = 20 * rows + 20
    top = -height // 2
    lines = [
        SYMBOL_HEADER,
        "G {}",
        f"K {{type={kind}",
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
