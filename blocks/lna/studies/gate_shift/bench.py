#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py             gate shift under the swing at one corner
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import shift  # noqa: E402
from shift import ELEMENT_BRACKET, StudyError  # noqa: E402

RECORDS = HERE.parents[1] / "records"
SETTINGS = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
            "SIGNOFF_DIR")


def settings(environ):
    missing = [name for name in SETTINGS if not environ.get(name)]
    if missing:
        raise StudyError(f"{', '.join(missing)} not set")
    try:
        temp = float(environ["SIGNOFF_TEMP"])
    except ValueError:
        raise StudyError(f"temperature {environ['SIGNOFF_TEMP']!r} must be a number") from None
    header, netlist = Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise StudyError(f"no {path}")
    section = f"mos_{environ['SIGNOFF_PROCESS']}"
    if not re.search(rf"\s{section}(_mismatch)?\s", header.read_text()):
        raise StudyError(f"{header.name} loads no section {section}")
    corner = environ["SIGNOFF_CORNER"]
    return {"corner": corner, "offset": shift.corner_offset(corner), "temp": temp,
            "header": header, "netlist": netlist, "folder": Path(environ["SIGNOFF_DIR"]) / "gate_swing"}


def rectified_shift(environ=None, records=None):
    """Magnitude of gn less the output common mode under the swing at this corner."""
    told = settings(os.environ if environ is None else environ)
    records = Path(RECORDS if records is None else records)
    halves = [shift.read_half(records / f"{name}.toml") for name in shift.HALF_RECORDS]

    # The models come in with the cells, as sign-off asks, but the element is
    # built from its records, so the figure holds for any cell of the bench.
    models = [f'.include "{told["header"]}"', f'.include "{told["netlist"]}"']
    folder, temp = told["folder"], told["temp"]

    tables = {}
    for name, half in zip(("output", "gate"), halves):
        if half.stage not in tables:
            tables[half.stage] = shift.HalfTables(
                shift.build_table(folder / name, models, half.stage, shift.element_planes(), temp),
                shift.build_tie(folder / f"{name}_dummy", models, half.stage, temp))
    network = shift.element(tables[halves[0].stage], tables[halves[1].stage], halves)
    offset = told["offset"]
    return abs(shift.gate_shift(network, ELEMENT_BRACKET, offset) - offset)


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
