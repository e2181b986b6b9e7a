#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cm_extracted.py            amplifier CMRR with the extracted OTA
# ----------------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path


def subckt(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}\s*$", text, re.M | re.S | re.I)
    if not match:
        raise SystemExit(f"cm_extracted: no .subckt {name}")
    return match


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blocks/lna/studies/ota_wiring/cm_extracted.py")
    parser.add_argument("run", type=Path, help="folder of a schematic cm run (run.sp, cells.spice)")
    parser.add_argument("extracted", type=Path, help="extracted lna_ota netlist")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--spiceinit", type=Path, required=True)
    parser.add_argument("--extra", action="append", default=[],
                        help="NODE1:NODE2:FARADS added inside lna_ota")
    parser.add_argument("--nodeset", default="",
                        help="a .nodeset line's values, such as 'v(outp)=0.77 v(outn)=0.77'")
    arguments = parser.parse_args(argv)

    cells = (arguments.run / "cells.spice").read_text()
    extracted = arguments.extracted.read_text()
    ota = subckt(extracted, "lna_ota").group(0)
    lines = ota.splitlines()
    for k, extra in enumerate(arguments.extra):
        first, second, value = extra.split(":")
        lines.insert(-1, f"Creview{k} {first} {second} {value}")
    old = subckt(cells, "lna_ota")
    cells = cells[:old.start()] + "\n".join(lines) + cells[old.end():]

    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "cells.spice").write_text(cells)
    deck = (arguments.run / "run.sp").read_text()
    if arguments.nodeset:
        # the extracted OTA can settle with its NMOS gates at vss and both first-stage
        # outputs at vdd, so the amplifier's operating point is started near its own
        deck = deck.replace(".control\n", f".nodeset {arguments.nodeset}\n.control\n", 1)
    (arguments.out / "run.sp").write_text(deck)
    # ngspice loads the kit's OSDI models from the run folder's .spiceinit
    shutil.copy(arguments.spiceinit, arguments.out / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=arguments.out, capture_output=True,
                          text=True, timeout=600)
    (arguments.out / "run.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"^(cmrr\d+_db)\s*=\s*(\S+)", done.stdout, re.M)
    if done.returncode or len(found) != 2:
        raise SystemExit(f"cm_extracted: ngspice failed, see {arguments.out / 'run.log'}")
    for name, value in found:
        print(f"{name} = {float(value):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
