#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# study.py             gate shift of the pseudo-resistor under the swing
# ----------------------------------------------------------------------------

import argparse
import importlib.util
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import shift  # noqa: E402
from shift import (COMMON_MODE, COPIES, ELEMENT_BRACKET, MISMATCH_LIFTS, SWING,  # noqa: E402
                   Half, Stage, StudyError)

ROOT = HERE.parents[3]
RUNS = ROOT / "build" / "gate_shift_study"
RECORDS = ROOT / "blocks" / "lna" / "records"
CONFIGS = (ROOT / "signoff" / "lna.limits.toml", ROOT / "signoff" / "lna_crossings.toml")
WORKERS = 2

# halves when the records of the element are not in the tree
DEFAULT_HALF = Half(Stage("sg13_hv_pmos", 0.3, 10), 4, 1)

# replica-biased element of the amplifier sizing, section 5.6
OLD_STAGE = Stage("sg13_hv_pmos", 0.3, 10)
OLD_STAGES = 2

# gate planes and bisection bracket of the old element, in V
OLD_PLANE = 0.010
OLD_BRACKET = 0.080

# one MIM unit of each cap section (amplifier sizing, table 5.5)
MIM_UNIT = {"typ": 74.6e-15, "wcs": 82.0e-15, "bcs": 67.3e-15}

# old element's settled shift in the design review (C2), in V
REVIEW_SHIFT = {"tt_27": 0.0187, "ff_0": 0.0237, "ss_85": -0.0387, "ff_85": -0.0356}
REVIEW_TOLERANCE = 0.003
HAND_TOLERANCE = 0.05

# saturation current printed at these drain-source voltages, in V
HALF_DROPS = (0.1, shift.SATURATION_DROP)

# transient at one point, gate node capacitance and windows over the run
TRANSIENT_SECTION = "ff_85"
FREQUENCY = 10.0
GATE_CAPACITANCE = 7.6e-12
TRANSIENT_STOP = 300.0
TRANSIENT_STEP = 1e-3
TRANSIENT_MAX_STEP = 5e-3
WINDOW = 10.0
WINDOW_ENDS = (200.0, 250.0, 300.0)
LINE_RESISTANCE = 1e6
TRANSIENT_TOLERANCE = (0.001, 0.05)


# ---- corners -----------------------------------------------------------------

@dataclass(frozen=True)
class Section:
    name: str
    mos: str
    temp: float

    @property
    def label(self):
        return f"{self.mos[4:]} {self.temp:g} C"

    @property
    def models(self):
        return [f".lib cornerMOShv.lib {self.mos}", f".temp {self.temp:g}"]


SECTIONS = {
    "tt_27": Section("tt_27", "mos_tt", 27),
    "ss_85": Section("ss_85", "mos_ss", 85),
    "ff_0":  Section("ff_0",  "mos_ff", 0),
    "ss_0":  Section("ss_0",  "mos_ss", 0),
    "ff_85": Section("ff_85", "mos_ff", 85),
}


@dataclass(frozen=True)
class Corner:
    name: str
    section: Section
    cap: str
    vdd: float


def section_of(process, temp):
    for section in SECTIONS.values():
        if section.mos == f"mos_{process}" and section.temp == temp:
            return section
    raise StudyError(f"no table section for process {process} at {temp:g} C")


def corners(configs=CONFIGS):
    """The amplifier's corners and crossings, from the sign-off configurations."""
    found = []
    for config in configs:
        if not config.is_file():
            raise StudyError(f"no {config}")
        for entry in tomllib.loads(config.read_text()).get("corner", []):
            cap = entry.get("cap", "typ")
            if cap not in MIM_UNIT:
                raise StudyError(f"corner {entry['name']}: no MIM unit for cap {cap}")
            found.append(Corner(entry["name"], section_of(entry["process"], entry["temp"]), cap,
                                float(entry["vdd"])))
    if not found:
        raise StudyError("the configurations list no corner")
    return found


# ---- element -----------------------------------------------------------------

def element_halves(records=RECORDS):
    """Both halves, from the records or the study's defaults."""
    try:
        return [shift.read_half(records / f"{name}.toml") for name in shift.HALF_RECORDS], "records"
    except shift.MissingRecord as missing:
        return [DEFAULT_HALF, DEFAULT_HALF], f"defaults ({missing})"


def replica_lifts(sections, runs):
    """Gate lift of the replica loop of the amplifier sizing, section 5.6."""
    path = HERE.parent / "pseudo_res" / "study.py"
    spec = importlib.util.spec_from_file_location("pseudo_res_study", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    stage = module.Stage(OLD_STAGE.device, OLD_STAGE.width, OLD_STAGE.length)
    lifts = {}
    for section, vdd in sections:
        corner = module.Corner(section.name, section.mos, "cap_typ", section.temp, vdd)
        try:
            lifts[section.name] = module.replica_point(corner, stage, runs)["lift_v"]
        except module.StudyError as error:
            raise StudyError(str(error)) from None
    return lifts


@dataclass
class Tables:
    output: shift.HalfTables
    gate: shift.HalfTables
    old: shift.DeviceTable


def old_planes(lift):
    return shift.gate_planes(lift - SWING, lift + SWING, OLD_PLANE)


def new_network(tables, halves, lift=0.0, dummies=True, reference="vgn"):
    return shift.element(tables.output, tables.gate, halves, lift, dummies, reference)


def old_network(tables, lift):
    return shift.Network([shift.replica_element(tables.old, OLD_STAGES)], vpr=lift)


def instance_include(section, copies=COPIES):
    """One stage device with m = 1 and with m = copies, drains 20 mV either side."""
    lines = [*section.models, f".csparam copies={copies}", "vg g 0 dc 0", "vw w 0 dc 0"]
    for name, count in (("o", 1), ("b", copies)):
        for sign, level in (("p", 0.02), ("n", -0.02)):
            tag = f"{name}{sign}"
            lines += [f"vd{tag} d{tag} 0 dc {level}", f"vs{tag} s{tag} 0 dc 0",
                      OLD_STAGE.line(f"x{tag}", f"d{tag}", "g", f"s{tag}", "w", count)]
    return "\n".join(lines) + "\n"


def instance_row(section, runs):
    output = shift.run("instance.sp", Path(runs) / section.name / "instance",
                       instance_include(section), section.temp)
    found = shift.figures(output, ("g_one_s", "g_bank_s"), f"{section.name}/instance.sp")
    return {"section": section, **found}


# ---- transient ---------------------------------------------------------------

def element_lines(halves, copies=COPIES):
    """The new element and its dummies between out and gn, with inner nodes."""
    outer, inner = halves
    count = outer.count + inner.count
    nodes = ["out"] + [f"n{index}" for index in range(1, count)] + ["gn"]
    lines = []
    for index in range(count):
        half, gate, well = (outer, "out", "out") if index < outer.count else (inner, "vgn", "vgn")
        lines.append(half.stage.line(f"xs{index + 1}", nodes[index], gate, nodes[index + 1], well,
                                     copies))
    middle = nodes[outer.count]
    for half, ends, well in ((outer, ("out", middle), "out"), (inner, (middle, "gn"), "vgn")):
        for end in ends:
            for copy in range(half.dummies):
                lines.append(half.stage.line(f"xd{well}_{end}_{copy}", end, end, end, well, copies))
    return lines, nodes[1:-1]


def old_lines(copies=COPIES):
    nodes = ["out"] + [f"n{index}" for index in range(1, OLD_STAGES)] + ["gn"]
    lines = [OLD_STAGE.line(f"xs{index + 1}", nodes[index], "vpr", nodes[index + 1], "out", copies)
             for index in range(OLD_STAGES)]
    return lines, nodes[1:-1]


def transient_include(section, lines, inner, line_levels, offset=0.0):
    windows = {}
    for name, end in zip(("early", "middle", "late"), WINDOW_ENDS):
        windows[f"{name}_from"], windows[f"{name}_to"] = end - WINDOW, end
    controls = {"tstep": TRANSIENT_STEP, "tstop": TRANSIENT_STOP, "tmax": TRANSIENT_MAX_STEP, **windows}
    parameters = {"vcm": COMMON_MODE, "offset": offset, "swing": SWING, "frequency": FREQUENCY,
                  "cgate": GATE_CAPACITANCE, "copies": COPIES}
    text = [*section.models,
            ".param " + " ".join(f"{key}={value:.9g}" for key, value in parameters.items()),
            *(f".csparam {key}={value:.9g}" for key, value in controls.items())]

    # The gate lines drive only gate capacitance. Through an ideal source that
    # branch current fails to converge at every step, so each line has a series
    # resistor, which carries no DC current.
    for net, level in line_levels.items():
        text += [f"v{net} {net}_src 0 dc {level:.9g}", f"r{net} {net}_src {net} {LINE_RESISTANCE:g}"]
    text += lines
    text.append(".ic " + " ".join(f"v({node})={COMMON_MODE}" for node in ["gn", *inner]))
    return "\n".join(text) + "\n"


def transient(name, section, lines, inner, line_levels, runs, offset=0.0):
    output = shift.run("transient.sp", Path(runs) / f"transient_{name}",
                       transient_include(section, lines, inner, line_levels, offset), section.temp)
    found = shift.figures(output, ("early_v", "middle_v", "late_v"), f"transient_{name}")
    return settle(found["early_v"], found["middle_v"], found["late_v"])


def settle(early, middle, late):
    """Settled level from three equally spaced window means, the drift falling geometrically."""
    drift, before = late - middle, middle - early
    ratio = drift / before if before else 0.0
    rest = drift * ratio / (1 - ratio) if 0 < ratio < 1 else 0.0
    return {"early": early, "middle": middle, "late": late, "settled": late + rest, "rest": rest}


def transient_tolerance(study_shift):
    floor, fraction = TRANSIENT_TOLERANCE
    return max(floor, fraction * abs(study_shift))


# ---- study -------------------------------------------------------------------

def run_study(runs=RUNS, records=RECORDS, configs=CONFIGS, workers=WORKERS, transients=True):
    runs = Path(runs)
    halves, source = element_halves(records)
    points = corners(configs)
    offsets = {corner.name: shift.corner_offset(corner.name) for corner in points}
    sections = list(dict.fromkeys(corner.section for corner in points))
    first_vdd = {section: next(corner.vdd for corner in points if corner.section == section)
                 for section in sections}
    lifts = replica_lifts([(section, first_vdd[section]) for section in sections], runs / "replica")

    outer, inner = halves
    jobs = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for section in sections:
            folder = runs / section.name
            planes = shift.element_planes()
            for name, half in (("output", outer), ("gate", inner)):
                if name == "gate" and inner.stage == outer.stage:
                    jobs[section, "gate"], jobs[section, "gate_dummy"] = (
                        jobs[section, "output"], jobs[section, "output_dummy"])
                    continue
                jobs[section, name] = pool.submit(shift.build_table, folder / name, section.models,
                                                  half.stage, planes, section.temp)
                jobs[section, f"{name}_dummy"] = pool.submit(shift.build_tie, folder / f"{name}_dummy",
                                                             section.models, half.stage, section.temp)
            jobs[section, "instance"] = pool.submit(instance_row, section, runs)
            jobs[section, "old"] = pool.submit(shift.build_table, folder / "old", section.models,
                                               OLD_STAGE, old_planes(lifts[section.name]),
                                               section.temp)

        pending = {}
        if transients:
            section = SECTIONS[TRANSIENT_SECTION]
            corner = next(corner for corner in points if corner.section == section)
            lines, nodes = element_lines(halves)
            pending["new"] = pool.submit(transient, "new", section, lines, nodes, {}, runs,
                                         offsets[corner.name])
            lines, nodes = old_lines()
            pending["old"] = pool.submit(transient, "old", section, lines, nodes,
                                         {"vpr": COMMON_MODE + lifts[section.name]}, runs)

        tables = {section: Tables(*(shift.HalfTables(jobs[section, name].result(),
                                                     jobs[section, f"{name}_dummy"].result())
                                    for name in ("output", "gate")), jobs[section, "old"].result())
                  for section in sections}
        hands = {section: hand_row(section, tables[section]) for section in sections}
        instances = [jobs[section, "instance"].result() for section in sections]
        sources = {section: source_figures(tables[section], halves) for section in sections}
        old = {section: old_figures(tables[section], lifts[section.name]) for section in sections}
        rows = [corner_row(corner, new_figures(tables[corner.section], halves, corner.section,
                                               offsets[corner.name]),
                           old[corner.section], lifts[corner.section.name]) for corner in points]
        waves = {name: future.result() for name, future in pending.items()}
    return {"halves": halves, "source": source, "lifts": lifts, "hands": hands, "rows": rows,
            "instances": instances, "sources": sources, "transients": waves}


def hand_row(section, tables):
    resistance, hand = shift.stage_hand(tables.output.stage, section.temp)
    currents = {drop: tables.output.stage(0.0, -drop, 0.0)[0][1] for drop in HALF_DROPS}
    return {"section": section, "r_ohm": resistance, "hand_ohm": hand, "currents": currents,
            "slope": shift.slope_factor(tables.gate.stage, section.temp)}


def new_figures(tables, halves, section, offset):
    network = new_network(tables, halves)
    resistance, shunt = network.small_signal(offset)
    zero_resistance, zero_shunt = network.small_signal()
    figures = {"offset_v": offset, "r_ohm": resistance, "shunt_ohm": shunt,
               "shift_v": shift.gate_shift(network, ELEMENT_BRACKET, offset),
               "zero_v": shift.gate_shift(network, ELEMENT_BRACKET)}
    figures["drop_v"] = figures["shift_v"] - offset
    figures["hand_v"] = figures["zero_v"] + shift.offset_hand(offset, section.temp, zero_resistance,
                                                              zero_shunt)
    for lift in MISMATCH_LIFTS:
        figures[f"lifted_{lift:g}"] = shift.gate_shift(new_network(tables, halves, lift),
                                                       ELEMENT_BRACKET, offset) - offset
    slope = shift.slope_factor(tables.gate.stage, section.temp)
    figures["hand_change_v"] = shift.mismatch_hand(max(MISMATCH_LIFTS), section.temp, slope,
                                                   zero_resistance, zero_shunt)
    return figures


def source_figures(tables, halves):
    """The matched element at zero offset, without its dummies and with the gate half on gn."""
    network = new_network(tables, halves)
    figures = {"into_gn_a": network.average(0.0), "into_vgn_a": network.average(0.0, terminal="vgn"),
               "element_v": shift.gate_shift(network, ELEMENT_BRACKET)}
    for name, dummies, reference in (("bare_v", False, "vgn"), ("on_gn_v", False, "gn")):
        figures[name] = shift.gate_shift(new_network(tables, halves, 0.0, dummies, reference),
                                         ELEMENT_BRACKET)
    return figures


def old_figures(tables, lift):
    network = old_network(tables, lift)
    resistance, _ = network.small_signal()
    return {"r_ohm": resistance, "shift_v": shift.gate_shift(network, OLD_BRACKET)}


def corner_row(corner, new, old, lift):
    unit = MIM_UNIT[corner.cap]
    return {"corner": corner, "lift_v": lift, "unit_f": unit, "new": new, "old": old,
            "new_fhp": 1 / (2 * math.pi * new["r_ohm"] * unit),
            "old_fhp": 1 / (2 * math.pi * old["r_ohm"] * unit)}


# ---- checks ------------------------------------------------------------------

def misses(result):
    found = []
    for hand in result["hands"].values():
        if abs(hand["r_ohm"] / hand["hand_ohm"] - 1) > HAND_TOLERANCE:
            found.append(f"{hand['section'].label}: one stage {hand['r_ohm']:.4g} ohm against "
                         f"U_T/I_sat {hand['hand_ohm']:.4g} ohm")
    for row in result["rows"]:
        review = REVIEW_SHIFT.get(row["corner"].section.name)
        if review is not None and abs(row["old"]["shift_v"] - review) > REVIEW_TOLERANCE:
            found.append(f"{row['corner'].name}: old element {row['old']['shift_v'] * 1e3:+.1f} mV "
                         f"against the review's {review * 1e3:+.1f} mV")
    for name, wave in result["transients"].items():
        study = transient_row(result, name)["study_v"]
        if abs(wave["settled"] - study) > transient_tolerance(study):
            found.append(f"{name} element at {TRANSIENT_SECTION}: transient {wave['settled'] * 1e3:+.2f} mV "
                         f"against {study * 1e3:+.2f} mV")
    return found


def transient_row(result, name):
    section = SECTIONS[TRANSIENT_SECTION]
    row = next(row for row in result["rows"] if row["corner"].section == section)
    return {"corner": row["corner"], "study_v": row[name]["shift_v"]}


# ---- tables ------------------------------------------------------------------

def table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in cells[1:]]
    return "\n".join(lines + [rule])


def tera(value):
    return "open" if not math.isfinite(value) else f"{value / 1e12:.4g}"


def millivolts(value):
    return f"{value * 1e3:+.2f}"


def hertz(value):
    return f"{value:.3g}"


def hand_table(result):
    rows = [[hand["section"].label]
            + [f"{hand['currents'][drop] * 1e15:.4g}" for drop in HALF_DROPS]
            + [tera(hand["r_ohm"]), tera(hand["hand_ohm"]),
               f"{100 * (hand['r_ohm'] / hand['hand_ohm'] - 1):+.1f}", f"{hand['slope']:.3f}"]
            for hand in result["hands"].values()]
    return table(["section"] + [f"I at {drop:g} V (fA)" for drop in HALF_DROPS]
                 + ["R one stage (TOhm)", "U_T/I_sat (TOhm)", "diff (%)", "n"], rows)


def instance_table(result):
    rows = []
    for found, hand in zip(result["instances"], result["hands"].values()):
        extra = found["g_one_s"] - found["g_bank_s"]
        rows.append([found["section"].label, f"{found['g_one_s'] * 1e15:.4g}",
                     f"{found['g_bank_s'] * 1e15:.4g}", f"{extra * 1e15:.4g}",
                     f"{1e15 / hand['r_ohm']:.4g}"])
    return table(["section", "m = 1 (fS)", f"m = {COPIES}, a device (fS)", "difference (fS)",
                  "1/R one stage (fS)"], rows)


def shift_table(result):
    rows = []
    for row in result["rows"]:
        corner, new = row["corner"], row["new"]
        rows.append([corner.name, corner.section.label, corner.cap, f"{corner.vdd:g}",
                     f"{new['offset_v'] * 1e3:.2f}", tera(new["r_ohm"]), tera(new["shunt_ohm"]),
                     hertz(row["new_fhp"]), millivolts(new["drop_v"]), millivolts(new["shift_v"]),
                     millivolts(new["hand_v"]), millivolts(new["zero_v"])])
    return table(["corner", "section", "cap", "vdd (V)", "offset (mV)", "R (TOhm)", "shunt (TOhm)",
                  "fHP (Hz)", "gn - out (mV)", "gn - vgn (mV)", "hand (mV)", "at offset 0 (mV)"], rows)


def old_table(result):
    rows = [[row["corner"].name, f"{row['lift_v']:+.3f}", tera(row["old"]["r_ohm"]),
             hertz(row["old_fhp"]), millivolts(row["old"]["shift_v"])] for row in result["rows"]]
    return table(["corner", "lift (V)", "R (TOhm)", "fHP (Hz)", "shift (mV)"], rows)


def review_table(result):
    rows = {}
    for row in result["rows"]:
        section = row["corner"].section
        review = REVIEW_SHIFT.get(section.name)
        if review is not None:
            rows.setdefault(section, [section.label, millivolts(row["old"]["shift_v"]),
                                      millivolts(review), millivolts(row["old"]["shift_v"] - review)])
    return table(["section", "old shift (mV)", "review (mV)", "diff (mV)"], rows.values())


def mismatch_table(result):
    rows = []
    for row in result["rows"]:
        new = row["new"]
        rows.append([row["corner"].name, millivolts(new["drop_v"])]
                    + [millivolts(new[f"lifted_{lift:g}"]) for lift in MISMATCH_LIFTS]
                    + [millivolts(new[f"lifted_{max(MISMATCH_LIFTS):g}"] - new["drop_v"]),
                       millivolts(new["hand_change_v"])])
    return table(["corner", "matched (mV)"]
                 + [f"gate half +{lift * 1e3:g} mV (mV)" for lift in MISMATCH_LIFTS]
                 + ["change at +5 mV (mV)", "hand (mV)"], rows)


def source_table(result):
    rows = [[section.label, f"{found['into_gn_a'] * 1e18:+.4g}", f"{found['into_vgn_a'] * 1e18:+.4g}",
             millivolts(found["element_v"]), millivolts(found["bare_v"]), millivolts(found["on_gn_v"])]
            for section, found in result["sources"].items()]
    return table(["section", "into gn at 0 (aA)", "into vgn at 0 (aA)", "element (mV)",
                  "no dummies (mV)", "gate half on gn (mV)"], rows)


def transient_table(result):
    rows = []
    for name, wave in result["transients"].items():
        study = transient_row(result, name)
        values = [wave["early"], wave["middle"], wave["late"], wave["settled"], study["study_v"],
                  wave["settled"] - study["study_v"]]
        rows.append([name, study["corner"].name, *(f"{value * 1e3:+.3f}" for value in values),
                     f"{transient_tolerance(study['study_v']) * 1e3:.2f}"])
    ends = [f"{end - WINDOW:g}-{end:g} s (mV)" for end in WINDOW_ENDS]
    return table(["element", "corner", *ends, "settled (mV)", "study (mV)", "diff (mV)",
                  "tolerance (mV)"], rows)


def report(result):
    outer, inner = result["halves"]
    heading = (f"Element: output half {outer.count} x {outer.stage.label}, gate half {inner.count} x "
               f"{inner.stage.label}, {outer.dummies} and {inner.dummies} dummies at each end, "
               f"from the {result['source']}")
    sections = [
        ("One stage at zero bias", hand_table(result)),
        ("Drain-source chord over +-20 mV, one instance and a bank", instance_table(result)),
        ("Gate shift at 125 mV a side", shift_table(result)),
        ("Old element at 125 mV a side, offset 0", old_table(result)),
        ("Old element against the design review", review_table(result)),
        ("Gate half lifted against the output half", mismatch_table(result)),
        ("Where the matched element rectifies", source_table(result)),
    ]
    if result["transients"]:
        sections.append((f"Transient of {TRANSIENT_STOP:g} s at {TRANSIENT_SECTION}", transient_table(result)))
    return heading + "\n\n" + "\n\n".join(f"{title}\n\n{body}" for title, body in sections)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study.py")
    parser.add_argument("--out", default=str(RUNS), help="run folders, one a table or transient")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=(1, 2))
    parser.add_argument("--no-transient", action="store_true", help="leave the 300 s transients out")
    args = parser.parse_args(argv)
    try:
        result = run_study(args.out, workers=args.workers, transients=not args.no_transient)
    except StudyError as error:
        print(f"study.py: {error}", file=sys.stderr)
        return 2
    print(report(result))
    found = misses(result)
    for line in found:
        print(f"miss: {line}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
