#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# study.py             pseudo-resistor corners, hand values and bias
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[3]
RUNS = ROOT / "build" / "pseudo_res_study"
BOLTZMANN_OVER_Q = 8.617333e-5

BUDGET_RESISTANCE = 1.93e12
HIGH_PASS_LIMIT = 1.0
HAND_TOLERANCE = 0.10
RATIO_TOLERANCE = 0.10
WORKERS = 2

# deck levels and the offset of every held end b above end a, in V
COMMON_MODE = 0.72
ELEMENT_LEVEL = 0.0
HELD_OFFSET = 1e-6

# feedback capacitors as counts of the 7 um x 7 um MIM unit (75 fF and 150 fF)
MIM_SIDE = 7.0
FEEDBACK_UNITS = (1, 2)

# replica bias, ten stage devices in parallel at 4 fA each
REPLICA_COUNT = 10
REPLICA_CURRENT = 40e-15
FOLLOWER_CURRENT = 5e-9

# parallel copies of each element or device in a deck
COPIES = 100


class StudyError(Exception):
    pass


# ---- corners and stages ------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    cap: str
    temp: float
    vdd: float

    @property
    def label(self):
        return f"{self.mos[4:]} {self.temp:g} C"


CORNERS = (
    Corner("tt_27", "mos_tt", "cap_typ", 27, 1.2),
    Corner("ss_85", "mos_ss", "cap_wcs", 85, 1.08),
    Corner("ff_0",  "mos_ff", "cap_bcs", 0,  1.32),
    Corner("ff_85", "mos_ff", "cap_bcs", 85, 1.08),
)


@dataclass(frozen=True)
class Stage:
    device: str
    width: float
    length: float

    @property
    def name(self):
        return f"{self.device[5:7]}_{self.length:g}"

    @property
    def label(self):
        return f"{self.device[5:7]} {self.width:g}/{self.length:g}"


PLAIN_STAGES = (
    Stage("sg13_lv_pmos", 0.15, 2),
    Stage("sg13_lv_pmos", 0.15, 5),
    Stage("sg13_lv_pmos", 0.15, 10),
    Stage("sg13_hv_pmos", 0.30, 10),
)
REPLICA_STAGES = (
    Stage("sg13_lv_pmos", 0.15, 10),
    Stage("sg13_hv_pmos", 0.30, 10),
)


# ---- kit ---------------------------------------------------------------------

def kit_models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def mim_unit_hand(corner):
    """One MIM unit from the kit's area term of the corner and its fixed edge term."""
    models = kit_models() / "models"
    corners = (models / "cornerCAP.lib").read_text()
    section = re.search(rf"^\.LIB {corner.cap}\n(.*?)^\.ENDL", corners, re.S | re.M | re.I)
    if section is None:
        raise StudyError(f"cornerCAP.lib has no section {corner.cap}")
    area = re.search(r"cap_carea\s*=\s*([0-9.eE*+-]+)", section.group(1)).group(1)
    per_um2 = math.prod(float(factor) for factor in area.split("*"))
    edge = re.search(r"cmim_core.*CJSW=([0-9.eE+-]+)", (models / "capacitors_mod.lib").read_text())
    return per_um2 * MIM_SIDE ** 2 + float(edge.group(1)) * 4 * MIM_SIDE


# ---- runs --------------------------------------------------------------------

def bench_include(corner, stage, level=ELEMENT_LEVEL, **params):
    values = {"vcm": level, "vdd": corner.vdd, "lift": 0.0, "copies": COPIES, **params}
    return "\n".join([
        f".lib cornerMOSlv.lib {corner.mos}",
        f".lib cornerMOShv.lib {corner.mos}",
        f".lib cornerCAP.lib {corner.cap}",
        f".temp {corner.temp}",
        ".param " + " ".join(f"{key}={value:.9g}" for key, value in values.items()),
        ".subckt stage d g s b mult=1",
        f"xdevice d g s b {stage.device} w={stage.width}u l={stage.length}u ng=1 m={{mult}}",
        ".ends stage",
        "",
    ])


FIGURE = re.compile(r"^(\w+) =(.*)$")
FATAL = re.compile(r"^\s*error|aborted|could not be simulated|operating point failed", re.I)


def parse(output, expected, where):
    figures = {}
    for line in output.splitlines():
        if FATAL.search(line):
            raise StudyError(f"{where}: {line.strip()}")
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match[1], match[2].strip()
        try:
            value = float(text)
        except ValueError:
            raise StudyError(f"{where}: unparsed figure line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise StudyError(f"{where}: {name} is {text}")
        if name in figures:
            raise StudyError(f"{where}: {name} printed twice")
        figures[name] = value
    missing = set(expected) - set(figures)
    if missing:
        raise StudyError(f"{where}: no {', '.join(sorted(missing))}")
    return figures


def run(deck, folder, include, expected):
    executable = shutil.which("ngspice")
    if executable is None:
        raise StudyError("ngspice is not on PATH")
    spiceinit = kit_models() / ".spiceinit"
    if not spiceinit.is_file():
        raise StudyError(f"no {spiceinit}")

    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    shutil.copy(HERE / deck, folder / deck)
    (folder / "bench.inc").write_text(include)
    result = subprocess.run([executable, "-b", deck], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)

    where = f"{folder.parent.name}/{deck}"
    if result.returncode != 0:
        raise StudyError(f"{where}: ngspice exited with {result.returncode}")
    return parse(output, expected, where)


# ---- hand values -------------------------------------------------------------

def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def element_conductance(channel, junction, stages):
    """Conductance from end a to end b with every well on end a."""
    if stages == 1:
        return channel + junction
    if stages == 2:
        return junction + channel * (channel + 2 * junction) / (2 * channel + 2 * junction)
    raise ValueError(stages)


def quiet_conductance(channel, junction):
    """Transfer conductance of two stages whose well is on a quiet node."""
    return channel * channel / (2 * channel + 2 * junction)


def high_pass(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


def difference(value, hand):
    return value / hand - 1


# ---- points ------------------------------------------------------------------

ELEMENT_FIGURES = ("r_two_ohm", "r_one_ohm", "r_quiet_ohm", "c_unit_f",
                   "chord_two_ohm", "chord_one_ohm")
DEVICE_FIGURES = ("isat_a", "gj_s")
REPLICA_FIGURES = ("lift_v", "replica_vsd_v", "into_b_a", "shift_v", "r_two_ohm",
                   "chord_two_ohm")


def plain_point(corner, stage, runs):
    name = f"plain_{stage.name}_{corner.name}"
    element = run("element.sp", runs / name / "element", bench_include(corner, stage),
                  ELEMENT_FIGURES)
    device = run("device.sp", runs / name / "device", bench_include(corner, stage),
                 DEVICE_FIGURES)

    thermal = thermal_voltage(corner.temp)
    channel = device["isat_a"] / thermal
    junction = device["gj_s"]
    return {
        "corner": corner, "stage": stage, **element, **device,
        "hand_two_ohm": 1 / element_conductance(channel, junction, 2),
        "hand_one_ohm": 1 / element_conductance(channel, junction, 1),
        "hand_quiet_ohm": 1 / quiet_conductance(channel, junction),
        "hand_channel_ohm": 2 * thermal / device["isat_a"],
        "hand_c_unit_f": mim_unit_hand(corner),
    }


def replica_point(corner, stage, runs):
    name = f"replica_{stage.name}_{corner.name}"
    include = bench_include(corner, stage, level=COMMON_MODE, irep=REPLICA_CURRENT,
                            mrep=REPLICA_COUNT, ifol=FOLLOWER_CURRENT)
    element = run("replica.sp", runs / name / "replica", include, REPLICA_FIGURES)

    # the same stage alone at the gate lift the loop settled on
    device = run("device.sp", runs / name / "device",
                 bench_include(corner, stage, lift=element["lift_v"]), DEVICE_FIGURES)

    # end b is held 1 uV above a, so it also gives 1 uV / R back through the element
    element["into_b_a"] += HELD_OFFSET / element["r_two_ohm"]
    thermal = thermal_voltage(corner.temp)
    junction = device["gj_s"]
    design = REPLICA_CURRENT / REPLICA_COUNT / thermal
    return {
        "corner": corner, "stage": stage, **element, **device,
        "design_ohm": 1 / element_conductance(design, junction, 2),
        "hand_two_ohm": 1 / element_conductance(device["isat_a"] / thermal, junction, 2),
        "linear_shift_v": element["into_b_a"] * element["r_two_ohm"],
        "loop_lost": element["replica_vsd_v"] < 0,
    }


def run_study(runs=RUNS, plain=PLAIN_STAGES, replica=REPLICA_STAGES, corners=CORNERS,
              workers=WORKERS):
    runs = Path(runs)
    jobs = [(plain_point, corner, stage) for stage in plain for corner in corners]
    jobs += [(replica_point, corner, stage) for stage in replica for corner in corners]

    # a job runs its two decks in turn, so no more than `workers` ngspice run at once
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job, corner, stage, runs) for job, corner, stage in jobs]
        results = [future.result() for future in futures]
    plain_rows = [row for row, (job, _, _) in zip(results, jobs) if job is plain_point]
    replica_rows = [row for row, (job, _, _) in zip(results, jobs) if job is replica_point]
    return plain_rows, replica_rows


# ---- checks ------------------------------------------------------------------

def misses(plain_rows, replica_rows):
    found = []
    for row in plain_rows:
        where = f"plain {row['stage'].label} {row['corner'].label}"
        for figure, hand in (("r_two_ohm", "hand_two_ohm"), ("r_one_ohm", "hand_one_ohm"),
                             ("r_quiet_ohm", "hand_quiet_ohm"), ("c_unit_f", "hand_c_unit_f")):
            if abs(difference(row[figure], row[hand])) > HAND_TOLERANCE:
                found.append(f"{where}: {figure} {row[figure]:.4g} against {row[hand]:.4g}")
        ratio = row["chord_two_ohm"] / row["chord_one_ohm"]
        hand_ratio = row["hand_two_ohm"] / row["hand_one_ohm"]
        if abs(ratio / hand_ratio - 1) > RATIO_TOLERANCE:
            found.append(f"{where}: two-stage ratio {ratio:.3f} against {hand_ratio:.3f}")

    # A lost loop leaves the gates where the gate current puts them, and the
    # element is then no resistor, so those rows are printed but not checked.
    for row in replica_rows:
        if row["loop_lost"]:
            continue
        where = f"replica {row['stage'].label} {row['corner'].label}"
        for other in ("hand_two_ohm", "chord_two_ohm"):
            if abs(difference(row["r_two_ohm"], row[other])) > HAND_TOLERANCE:
                found.append(f"{where}: r_two_ohm {row['r_two_ohm']:.4g} against "
                             f"{other} {row[other]:.4g}")
    return found


def verdicts(plain_rows, replica_rows):
    units = {row["corner"]: row["c_unit_f"] for row in plain_rows}
    found = []
    for gates, group in (("plain", plain_rows), ("replica", replica_rows)):
        for stage in dict.fromkeys(row["stage"] for row in group):
            rows = {row["corner"].name: row for row in group if row["stage"] == stage}
            hot = rows["ff_85"]
            corners = [high_pass(hot["r_two_ohm"], count * units[hot["corner"]])
                       for count in FEEDBACK_UNITS]
            found.append({"gates": gates, "stage": stage,
                          "budget_ohm": rows["ss_85"]["r_two_ohm"],
                          "budget_holds": rows["ss_85"]["r_two_ohm"] >= BUDGET_RESISTANCE,
                          "hot_hz": corners,
                          "hot_holds": [value <= HIGH_PASS_LIMIT for value in corners]})
    return found


# ---- tables ------------------------------------------------------------------

def table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(),
             rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in cells[1:]]
    return "\n".join(lines + [rule])


def tera(value):
    return f"{value / 1e12:.4g}"


def percent(value):
    return f"{100 * value:+.1f}"


def hertz(value):
    return f"{value:.0f}" if value >= 100 else f"{value:.3g}"


def femtoamperes(value):
    value *= 1e15
    return f"{value:.4g}" if abs(value) < 1e3 else f"{value:.0f}"


def millivolts(value):
    value *= 1e3
    return f"{value:.1f}" if abs(value) < 1e3 else f"{value:.0f}"


def resistance_table(plain_rows):
    typical = {row["stage"]: row["r_two_ohm"] for row in plain_rows
               if row["corner"].name == "tt_27"}
    rows = [[row["stage"].label, row["corner"].label, femtoamperes(row["isat_a"]),
             f"{row['gj_s'] * 1e15:.4g}", tera(row["r_two_ohm"]), tera(row["hand_two_ohm"]),
             percent(difference(row["r_two_ohm"], row["hand_two_ohm"])),
             tera(row["hand_channel_ohm"]), tera(row["r_quiet_ohm"]),
             f"{typical[row['stage']] / row['r_two_ohm']:.3g}"] for row in plain_rows]
    return table(["stage", "corner", "Isat (fA)", "gj (fS)", "R (TOhm)", "hand (TOhm)",
                  "diff (%)", "2UT/Isat (TOhm)", "quiet well (TOhm)", "fall"], rows)


def mim_table(plain_rows):
    rows = {}
    for row in plain_rows:
        rows.setdefault(row["corner"], [
            row["corner"].label, row["corner"].cap, f"{row['c_unit_f'] * 1e15:.2f}",
            f"{row['hand_c_unit_f'] * 1e15:.2f}",
            percent(difference(row["c_unit_f"], row["hand_c_unit_f"]))])
    return table(["corner", "cap section", "MIM unit (fF)", "hand (fF)", "diff (%)"],
                 rows.values())


def high_pass_table(plain_rows, replica_rows):
    units = {row["corner"]: row["c_unit_f"] for row in plain_rows}
    rows = []
    for gates, group in (("plain", plain_rows), ("replica", replica_rows)):
        for row in group:
            unit = units[row["corner"]]
            rows.append([gates, row["stage"].label, row["corner"].label, row["corner"].cap,
                         tera(row["r_two_ohm"])]
                        + [hertz(high_pass(row["r_two_ohm"], count * unit))
                           for count in FEEDBACK_UNITS])
    return table(["gates", "stage", "corner", "cap", "R (TOhm)", "fHP 75 fF (Hz)",
                  "fHP 150 fF (Hz)"], rows)


def ratio_table(plain_rows):
    rows = []
    for row in plain_rows:
        ratio = row["chord_two_ohm"] / row["chord_one_ohm"]
        hand = row["hand_two_ohm"] / row["hand_one_ohm"]
        rows.append([row["stage"].label, row["corner"].label, tera(row["chord_one_ohm"]),
                     tera(row["chord_two_ohm"]), f"{ratio:.3f}", f"{hand:.3f}",
                     percent(ratio / hand - 1)])
    return table(["stage", "corner", "one stage (TOhm)", "two stages (TOhm)", "ratio",
                  "hand ratio", "diff (%)"], rows)


def replica_table(replica_rows):
    rows = [[row["stage"].label, row["corner"].label, f"{row['lift_v']:+.3f}",
             f"{row['replica_vsd_v']:+.3f}", f"{row['isat_a'] * 1e15:.3g}",
             tera(row["r_two_ohm"]),
             "lost" if row["loop_lost"] else tera(row["hand_two_ohm"]),
             tera(row["chord_two_ohm"]), tera(row["design_ohm"])] for row in replica_rows]
    return table(["stage", "corner", "lift (V)", "replica Vsd (V)", "I stage (fA)", "R (TOhm)",
                  "hand (TOhm)", "DC chord (TOhm)", "from Irep (TOhm)"], rows)


def gate_table(replica_rows):
    rows = [[row["stage"].label, row["corner"].label, f"{row['into_b_a'] * 1e15:.1f}",
             millivolts(row["linear_shift_v"]), millivolts(row["shift_v"])]
            for row in replica_rows]
    return table(["stage", "corner", "into b (fA)", "I x R (mV)", "floating b (mV)"], rows)


def verdict_table(plain_rows, replica_rows):
    def word(holds):
        return "holds" if holds else "misses"

    rows = [[found["gates"], found["stage"].label, tera(found["budget_ohm"]),
             word(found["budget_holds"])]
            + [f"{hertz(value)} ({word(holds)})"
               for value, holds in zip(found["hot_hz"], found["hot_holds"])]
            for found in verdicts(plain_rows, replica_rows)]
    return table(["gates", "stage", "R ss 85 C (TOhm)", "1.93 TOhm", "ff 85 C, 75 fF (Hz)",
                  "ff 85 C, 150 fF (Hz)"], rows)


def report(plain_rows, replica_rows):
    sections = [
        ("Plain element at zero bias", resistance_table(plain_rows)),
        ("MIM unit", mim_table(plain_rows)),
        ("High-pass corner", high_pass_table(plain_rows, replica_rows)),
        ("Two stages against one, DC chord over +-5 mV", ratio_table(plain_rows)),
        ("Replica-biased element", replica_table(replica_rows)),
        ("Gate current into end b", gate_table(replica_rows)),
        ("Budget and high-pass row", verdict_table(plain_rows, replica_rows)),
    ]
    return "\n\n".join(f"{title}\n\n{body}" for title, body in sections)


# the amplifier's corners in the sizing tables; ff 85 C is a crossing of its own
SIZING_CORNERS = {"tt_27": "tt", "ss_85": "ss_hot_low", "ff_0": "ff_cold_high", "ff_85": "ff_hot"}
TABLE = ROOT / "blocks" / "lna" / "tables" / "pseudo_res.csv"
TABLE_COMMAND = "build/venv/bin/python blocks/lna/studies/pseudo_res/study.py --table"


def table_text(plain_rows, replica_rows):
    """Element resistance and current into the gate-side end, for the sizing code."""
    lines = [f"# generated by blocks/lna/studies/pseudo_res/study.py, command: {TABLE_COMMAND}",
             "# two-stage element at zero bias; ig_a is the current into the gate-side end b",
             "variant,length_um,corner,r_ohm,ig_a"]
    for gates, rows in (("plain", plain_rows), ("replica", replica_rows)):
        for row in rows:
            stage = row["stage"]
            current = abs(row.get("into_b_a", 0.0))
            lines.append(f"{gates}_{stage.device[5:7]},{stage.length:g},"
                         f"{SIZING_CORNERS[row['corner'].name]},{row['r_two_ohm']:.6g},"
                         f"{current:.6g}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study.py")
    parser.add_argument("--out", default=str(RUNS), help="run folders, one a point and deck")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=(1, 2))
    parser.add_argument("--table", action="store_true",
                        help="write the element table that the amplifier sizing reads")
    args = parser.parse_args(argv)
    try:
        plain_rows, replica_rows = run_study(args.out, workers=args.workers)
    except StudyError as error:
        print(f"study.py: {error}", file=sys.stderr)
        return 2
    print(report(plain_rows, replica_rows))
    if args.table:
        TABLE.write_text(table_text(plain_rows, replica_rows))
    found = misses(plain_rows, replica_rows)
    for line in found:
        print(f"miss: {line}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
