#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# schematic.py               writes the OTA and amplifier schematics
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

from licmatch.views import box_symbol

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
SYMBOLS = ROOT / "symbols"
KIT_SYMBOLS = Path("ihp-sg13g2/libs.tech/xschem/sg13g2_pr")
COMMAND = "build/venv/bin/python blocks/lna/schematic.py"
HEADER = "v {xschem version=3.4.7 file_version=1.2}"

# ---- the OTA -----------------------------------------------------------------

PINS = ["gn_p", "gn_n", "gp_p", "gp_n", "outp", "outn", "vbp", "vgn", "ibias", "vdd", "vss"]

# matched sets, each a licmatch record whose pins carry the OTA's net names
RECORDS = [
    "lna_bias_p", "lna_bias_n", "lna_in_n", "lna_in_p", "lna_tail_s", "lna_cm1_mirror",
    "lna_drv", "lna_load", "lna_cm2_a", "lna_cm2_b", "lna_cm2_tail", "lna_cc_p", "lna_cc_n",
]

# lone devices: name, model, w, l, fingers, drain, gate, source, bulk
DEVICES = [
    # first-stage common-mode sense, a self-cascode on each output
    ("MS1",  "sg13_hv_nmos", 4,   1,  1, "s_d",  "o1p",  "s1x",  "vss"),
    ("MS1B", "sg13_hv_nmos", 1,   10, 1, "s1x",  "o1p",  "vss",  "vss"),
    ("MS2",  "sg13_hv_nmos", 4,   1,  1, "s_d",  "o1n",  "s2x",  "vss"),
    ("MS2B", "sg13_hv_nmos", 1,   10, 1, "s2x",  "o1n",  "vss",  "vss"),
    # NMOS gate level: input replica over its self-cascode drop
    ("MRN",  "sg13_hv_nmos", 4,   5,  1, "vgn",  "vgn",  "xrn",  "vss"),
    ("MRNB", "sg13_hv_nmos", 0.7, 10, 1, "xrn",  "vgn",  "vss",  "vss"),
    # PMOS gate level: input replica, bulk on its source, under its drop
    ("MRP",  "sg13_hv_pmos", 10,  2,  1, "vbp",  "vbp",  "xrp",  "xrp"),
    ("MRPB", "sg13_hv_pmos", 4,   10, 1, "xrp",  "vbp",  "vdd",  "vdd"),
    # output common-mode loop, diode of the sensing half
    ("MD1",  "sg13_lv_pmos", 2,   5,  4, "vcmd", "vcmd", "vdd",  "vdd"),
]

# ---- the amplifier ---------------------------------------------------------------

AMP_PINS = ["inp", "inn", "outp", "outn", "rst", "ibias", "vdd", "vss"]

# the OTA, both capacitive paths and the pseudo-resistor halves
AMP_RECORDS = [
    "lna_ota", "lna_cap_np", "lna_cap_nn", "lna_cap_pp", "lna_cap_pn",
    "lna_pr_no", "lna_pr_ng", "lna_pr_p",
]

# In operation the output half's gates gpo follow the output through a pass switch
# and the gate half's gates gpg sit on vgn, the replica of the gate node's level,
# so the element's current stays odd in its voltage under the swing. The PMOS-path
# gates gpr sit on vbp. In reset every element gate is pulled to vss, so each stage
# conducts (about 5 MOhm). The gate nodes then charge at a limited rate; the
# amplifier datasheet, section 2.3, gives the pulses that recover them. Eight
# stages keep the OTA, which is compensated for the amplifier's feedback factor,
# out of the low-ohmic unity feedback in which it peaks. The PMOS gates are tied
# to vbp, through a PMOS and an NMOS in an isolated p-well on vbp, because vbp
# falls to 0.24 V at ss 0 C, where the PMOS alone is off. The outputs are shorted
# to each other, so a reset pulls the outputs back from the rails, where a
# stimulation artifact leaves them and no element stage beside the low output has
# gate drive.
# No switch has a diffusion on a gate node outside the well that holds it: the
# NMOS pull-downs leak into the output, vgn or vbp through the pass switch.
AMP_DEVICES = [
    ("MOP",  "sg13_hv_pmos", 0.3, 1,    1, "gpo_p", "rst",  "outn",  "outn"),
    ("MOR",  "sg13_hv_nmos", 0.3, 1,    1, "gpo_p", "rst",  "vss",   "vss"),
    ("MON",  "sg13_hv_pmos", 0.3, 1,    1, "gpo_n", "rst",  "outp",  "outp"),
    ("MORN", "sg13_hv_nmos", 0.3, 1,    1, "gpo_n", "rst",  "vss",   "vss"),
    ("MGP",  "sg13_hv_pmos", 0.3, 1,    1, "gpg",   "rst",  "vgn",   "vgn"),
    ("MGR",  "sg13_hv_nmos", 0.3, 1,    1, "gpg",   "rst",  "vss",   "vss"),
    ("MSPP", "sg13_hv_pmos", 20,  0.5,  4, "gp_p",  "rstb", "vbp",   "vbp"),
    ("MSPN", "sg13_hv_pmos", 20,  0.5,  4, "gp_n",  "rstb", "vbp",   "vbp"),
    ("MSNP", "sg13_hv_nmos", 1,   0.45, 1, "gp_p",  "rst",  "vbp",   "vbp"),
    ("MSNN", "sg13_hv_nmos", 1,   0.45, 1, "gp_n",  "rst",  "vbp",   "vbp"),
    ("MPR",  "sg13_hv_nmos", 0.3, 1,    1, "gpr",   "rstb", "vbp",   "vss"),
    ("MPRR", "sg13_hv_nmos", 0.3, 1,    1, "gpr",   "rst",  "vss",   "vss"),
    # output short
    ("MSO",  "sg13_hv_nmos", 4,   0.45, 1, "outp",  "rst",  "outn",  "vss"),
    ("MSOP", "sg13_hv_pmos", 4,   0.45, 1, "outp",  "rstb", "outn",  "vdd"),
    # inverted reset
    ("MIP",  "sg13_hv_pmos", 1,   0.5,  1, "rstb",  "rst",  "vdd",   "vdd"),
    ("MIN",  "sg13_hv_nmos", 1,   0.5,  1, "rstb",  "rst",  "vss",   "vss"),
]

SPACING_X = 400
SPACING_Y = 300
PER_ROW = 6


# ---- symbols -------------------------------------------------------------------

def pin_places(path, text=None):
    """Pin name -> connection point of an xschem symbol, in symbol order."""
    if text is None:
        if not path.is_file():
            raise SystemExit(f"schematic.py: symbol {path} not found")
        text = path.read_text()
    places = {}
    for line in text.splitlines():
        if line.startswith("B 5 ") and "name=" in line:
            x1, y1, x2, y2 = (float(value) for value in line.split()[2:6])
            name = re.search(r"name=(\S+?)[ }]", line).group(1)
            places[name] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not places:
        raise SystemExit(f"schematic.py: {path} has no pins")
    return places


def kit_symbol(model):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("schematic.py: PDK_ROOT is not set")
    return Path(root) / KIT_SYMBOLS / f"{model}.sym"


# ---- schematic -----------------------------------------------------------------

def schematic(cell, records, devices, pins, symbols):
    lines = [HEADER, "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{cell}: generated by blocks/lna/schematic.py ({COMMAND}); "
             f"edit the generator, not this file}} -200 -400 0 0 0.4 0.4 {{}}"]
    label = 0

    def place(index):
        return (index % PER_ROW) * SPACING_X, (index // PER_ROW) * SPACING_Y

    def labels(x, y, places, nets):
        nonlocal label
        for pin, net in nets.items():
            px, py = places[pin]
            lines.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} 0 0 "
                         f"{{name=l{label} lab={net}}}")
            label += 1

    index = 0
    for name in records:
        places = symbols(name)
        x, y = place(index)
        lines.append(f"C {{{name}.sym}} {x} {y} 0 0 {{name=x_{name[4:]}}}")
        labels(x, y, places, {pin: pin for pin in places})
        index += 1
    for name, model, w, l, fingers, drain, gate, source, bulk in devices:
        places = pin_places(kit_symbol(model))
        x, y = place(index)
        lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} w={w:g}u "
                     f"l={l:g}u ng={fingers} m=1 model={model} spiceprefix=X}}")
        labels(x, y, places, {"D": drain, "G": gate, "S": source, "B": bulk})
        index += 1

    # ports, numbered in the symbol's order
    x0, y0 = -400, 0
    for number, pin in enumerate(pins, 1):
        lines.append(f"C {{iopin.sym}} {x0} {y0 + 40 * number} 0 0 "
                     f"{{name=p{number} lab={pin} sim_pinnumber={number}}}")
    return "\n".join(lines) + "\n"


def ota_symbol():
    return box_symbol(PINS, "subcircuit", 160)


def symbol_pins(name):
    # the amplifier takes the OTA's symbol as it is written now, not as committed
    if name == "lna_ota":
        return pin_places(HERE / "lna_ota.sym", ota_symbol())
    return pin_places(SYMBOLS / f"{name}.sym")


def outputs():
    return {
        HERE / "lna_ota.sch": schematic("lna_ota", RECORDS, DEVICES, PINS, symbol_pins),
        HERE / "lna_ota.sym": ota_symbol(),
        HERE / "lna.sch": schematic("lna", AMP_RECORDS, AMP_DEVICES, AMP_PINS, symbol_pins),
        HERE / "lna.sym": box_symbol(AMP_PINS, "subcircuit", 120),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blocks/lna/schematic.py")
    parser.add_argument("--check", action="store_true",
                        help="compare the committed files with what would be written")
    args = parser.parse_args(argv)
    written = outputs()
    if args.check:
        stale = [str(path) for path, text in written.items()
                 if not path.is_file() or path.read_text() != text]
        for path in stale:
            print(f"schematic.py: {path} differs from what the generator writes")
        return 1 if stale else 0
    for path, text in written.items():
        path.write_text(text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
