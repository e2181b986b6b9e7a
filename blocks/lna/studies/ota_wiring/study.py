#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# study.py                   OTA loops with lumped wiring capacitance
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[3]
sys.path.insert(0, str(HERE.parent / "pseudo_res"))

from study import StudyError, kit_models                  # noqa: E402

BENCH = ROOT / "blocks" / "lna" / "benches" / "ota_ac.sp"
CELLS = ROOT / "build" / "spice" / "lna_ota.spice"
RUNS = ROOT / "build" / "studies" / "ota_wiring"
FIGURES = ["ugf_hz", "fc_diff_hz", "pm_diff_deg", "fc_cm1_hz", "pm_cm1_deg", "fc_cm2_hz",
           "pm_cm2_deg"]

# wiring capacitance of each first-stage and output net after extraction, in fF
# (blocks/lna/wiring.py on the sign-off netlist of lna_ota)
CASES = {"schematic": (0, 0), "first stage": (520, 0), "outputs": (0, 720),
         "both": (520, 720)}
HEADER = """.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
"""


def deck(first, outputs):
    """ota_ac at tt with the wiring capacitance lumped to ground on both OTAs of the bench."""
    body = BENCH.read_text().split("\n", 1)[1].replace("{vdd}", "1.2")
    lines = []
    for inst in ("xdut", "xol"):
        for net in ("o1n", "o1p"):
            if first:
                lines.append(f"C{inst}{net} {inst}.{net} 0 {first}f")
    for net in ("outp", "outn", "op", "on"):
        if outputs:
            lines.append(f"C{net} {net} 0 {outputs}f")
    return (f"* ota_ac with {first} fF on o1 and {outputs} fF on the outputs\n" + HEADER +
            CELLS.read_text() + "\n" + "\n".join(lines) + "\n" + body)


FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)")


def parse(output, name):
    """The figures of one run; a missing, repeated or unreadable one fails."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match[1] not in FIGURES:
            continue
        if match[1] in figures:
            raise StudyError(f"{name}: {match[1]} printed twice")
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise StudyError(f"{name}: cannot read {line.strip()!r}") from None
    missing = [key for key in FIGURES if key not in figures]
    if missing:
        raise StudyError(f"{name}: no {', '.join(missing)}")
    return figures


def run(name, text):
    executable = shutil.which("ngspice")
    if executable is None:
        raise StudyError("ngspice is not on PATH")
    folder = RUNS / name.replace(" ", "_")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_models() / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    result = subprocess.run([executable, "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    if result.returncode != 0:
        raise StudyError(f"{name}: ngspice exited with {result.returncode}")
    return parse(output, name)


def main():
    if not CELLS.is_file():
        print(f"study.py: {CELLS} not built (make schematics)", file=sys.stderr)
        return 1
    print(f"{'case':12s} " + " ".join(f"{key:>11s}" for key in FIGURES))
    try:
        for name, (first, outputs) in CASES.items():
            figures = run(name, deck(first, outputs))
            print(f"{name:12s} " + " ".join(f"{figures[key]:11.4g}" for key in FIGURES))
    except StudyError as error:
        print(f"study.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
