#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py             rectified gate shift at one sign-off corner
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import shift  # noqa: E402
from shift import ELEMENT_BRACKET, SWITCH_STAGE, StudyError  # noqa: E402

RECORDS = HERE.parents[1] / "records"
SETTINGS = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_HEADER",
            "SIGNOFF_NETLIST", "SIGNOFF_DIR")


def settings(environ):
    missing = [name for name in SETTINGS if not environ.get(name)]
    if missing:
        raise StudyError(f"{', '.join(missing)} not set")
    try:
        temp, vdd = float(environ["SIGNOFF_TEMP"]), float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise StudyError(f"temperature {environ['SIGNOFF_TEMP']!r} and supply "
                         f"{environ['SIGNOFF_VDD']!r} must be numbers") from None
    header, netlist = Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise StudyError(f"no {path}")
    section = f"mos_{environ['SIGNOFF_PROCESS']}"
    if not re.search(rf"\s{section}(_mismatch)?\s", header.read_text()):
        raise StudyError(f"{header.name} loads no section {section}")
    return {"corner": environ["SIGNOFF_CORNER"], "temp": temp, "vdd": vdd, "header": header,
            "netlist": netlist, "folder": Path(environ["SIGNOFF_DIR"]) / "gate_shift"}


def rectified_shift(environ=None, records=None):
    """Magnitude of the cycle-averaged gate shift of the element at this corner."""
    told = settings(os.environ if environ is None else environ)
    records = Path(RECORDS if records is None else records)
    halves = [shift.read_half(records / f"{name}.toml") for name in shift.HALF_RECORDS]
    # The cells are loaded with the models, as sign-off asks, but the element is
    # built from its records, so the figure holds for any cell of the bench.
    models = [f'.include "{told["header"]}"', f'.include "{told["netlist"]}"']
    folder, temp = told["folder"], told["temp"]

    (outer_stage, _), (inner_stage, _) = halves
    planes = shift.element_planes()
    output = shift.build_table(folder / "output", models, outer_stage, planes, temp)
    gate = (output if inner_stage == outer_stage else
            shift.build_table(folder / "gate", models, inner_stage, planes, temp))
    switch = shift.build_table(folder / "switch", models, SWITCH_STAGE,
                               shift.switch_planes([told["vdd"]]), temp)

    network = shift.element_network(output, gate, switch, halves, told["vdd"])
    return abs(shift.gate_shift(network, ELEMENT_BRACKET))


def main():
    try:
        value = rectified_shift()
    except StudyError as error:
        print(f"bench.py: {error}", file=sys.stderr)
        return 2
    print(f"rectified_mv = {value * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
