# ----------------------------------------------------------------------------
# study.py                   MOS row against the kit PCell, extracted
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from licmatch import mos
from licmatch.record import RecordError, validate
from licmatch.tech import TechError, default_tech, pdk_root

KIT_LIBRARY = "SG13_dev"
KIT_CELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
KLAYOUT_PATH = "libs.tech/klayout"
LVS_DIR = "libs.tech/klayout/tech/lvs"
LVS_SCRIPT = "run_lvs.py"
LVS_DECK = "sg13g2.lvs"

TOLERANCE = 0.01
PARAMETERS = ("class", "w", "l", "ng", "as", "ad", "ps", "pd")
WORKERS = 2
TIMEOUT_S = 120

# terminal order of the deck's MOS devices, which its SPICE writer keeps
TERMINALS = tuple(t.name for t in kdb.DeviceClassMOS4Transistor().terminal_definitions())

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
TO_UM = {"W": 1e6, "L": 1e6, "PS": 1e6, "PD": 1e6, "AS": 1e12, "AD": 1e12}


class StudyError(Exception):
    pass


# ---- sweep -------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    name: str
    device: str
    w: float
    l: float
    fingers: int
    ring: str

    @property
    def finger_w(self):
        return self.w / self.fingers


SWEEP = (
    Point("n_min",    "sg13_lv_nmos",  0.15, 0.13, 1, "substrate"),
    Point("n_narrow", "sg13_lv_nmos",  0.6,  0.13, 4, "substrate"),
    Point("n_odd",    "sg13_lv_nmos",  0.62, 0.13, 4, "substrate"),
    Point("n_tail",   "sg13_lv_nmos",  2.0,  0.5,  2, "none"),
    Point("n_long",   "sg13_lv_nmos",  1.0,  4.0,  1, "none"),
    Point("n_wide",   "sg13_lv_nmos", 10.0,  0.13, 4, "substrate"),
    Point("p_bare",   "sg13_lv_pmos",  0.5,  0.13, 2, "none"),
    Point("p_abba",   "sg13_lv_pmos",  2.0,  0.5,  2, "nwell"),
    Point("p_long",   "sg13_lv_pmos",  5.0,  4.0,  1, "nwell"),
    Point("p_wide",   "sg13_lv_pmos", 10.0,  2.0,  4, "nwell"),
)


def record_of(point, tech):
    data = {
        "name": f"study_{point.name}",
        "kind": "pair",
        "device": point.device,
        "w": point.w,
        "l": point.l,
        "fingers": point.fingers,
        "multiplier": {"A": 1},
        "pattern": "A",
        "dummies": 0,
        "ring": point.ring,
    }
    try:
        return validate(data, f"pcell_study:{point.name}", tech)
    except RecordError as error:
        raise StudyError(str(error)) from None


# ---- processes ---------------------------------------------------------------

def _run(command, folder, log_name, env=None):
    """Run one KLayout job in its own session, so a time-out ends its children too."""
    log = folder / log_name
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=folder, env=env, stdout=stream,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise StudyError(f"{log}: no result after {TIMEOUT_S} s, stopped") from None
    if code != 0:
        raise StudyError(f"{log}: {command[0]} exited with {code}")
    return log


def kit_root(root=None):
    return Path(root) if root else pdk_root()


# ---- kit PCell ---------------------------------------------------------------

# Runs inside klayout -zz, where the kit's autorun has registered SG13_dev.
# The PCell leaves its diffusion columns unwired, so every column gets a Metal1
# label of its own (s0, d1, s2 ...) that names it as the kit's S or D.
KIT_SCRIPT = """\
import os
import sys

import pya

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
if pya.Library.library_by_name(os.environ["STUDY_LIBRARY"], "sg13g2") is None:
    sys.stderr.write("library " + os.environ["STUDY_LIBRARY"] + " not found\\n")
    sys.exit(3)
top = ly.create_cell(os.environ["STUDY_TOP"])
device = ly.create_cell(os.environ["STUDY_CELL"], os.environ["STUDY_LIBRARY"], {
    "w": os.environ["STUDY_W"], "l": os.environ["STUDY_L"], "ng": os.environ["STUDY_NG"]})
if device is None:
    sys.stderr.write("PCell " + os.environ["STUDY_CELL"] + " not found\\n")
    sys.exit(3)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))

metal = pya.Region(device.begin_shapes_rec(ly.layer(8, 0))).merged()
columns = sorted((p.bbox() for p in metal.each()), key=lambda box: box.center().x)
text = ly.layer(8, 25)
for k, box in enumerate(columns):
    name = ("s" if k % 2 == 0 else "d") + str(k)
    top.shapes(text).insert(pya.Text(name, box.center().x, box.center().y))
ly.write(os.environ["STUDY_OUT"])
"""

KIT_LABEL = re.compile(r"([sd])\d+")


def _um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def kit_cell(point, folder, root=None):
    library = kit_root(root) / KLAYOUT_PATH
    if not (library / "python" / "sg13g2_pycell_lib").is_dir():
        raise StudyError(f"{library}: kit PCell library not found")
    klayout = shutil.which("klayout")
    if klayout is None:
        raise StudyError("klayout is not on PATH")
    script = folder / "kit_cell.py"
    script.write_text(KIT_SCRIPT)
    out = folder / "kit.gds"

    # The kit's PCell library writes its preprocessed modules to fixed names in
    # the temp folder and deletes them again, so runs side by side break each
    # other. Every run gets a temp folder of its own.
    scratch = folder / "tmp"
    scratch.mkdir(exist_ok=True)
    env = dict(os.environ)
    env.update({
        "TMPDIR": str(scratch),
        "KLAYOUT_PATH": str(library),
        "STUDY_LIBRARY": KIT_LIBRARY,
        "STUDY_CELL": KIT_CELLS[point.device],
        "STUDY_TOP": "kit",
        "STUDY_W": _um(point.w),
        "STUDY_L": _um(point.l),
        "STUDY_NG": str(point.fingers),
        "STUDY_OUT": str(out),
    })
    _run([klayout, "-zz", "-r", str(script)], folder, "kit_cell.log", env)
    if not out.is_file():
        raise StudyError(f"{out}: the kit PCell run wrote no GDS")
    return out


# ---- project row -------------------------------------------------------------

def project_cell(point, folder, tech):
    record = record_of(point, tech)
    canvas, _ = mos.draw(record, tech)
    out = folder / "project.gds"
    canvas.write(out)
    return record, out


# ---- extraction --------------------------------------------------------------

def extract(gds, folder, top, root=None):
    """Extracted netlist of one cell, written by the kit's LVS deck.

    The deck runs with --net_only --no_simplify, so every gate finger stays a
    device of its own and the finger count survives.
    """
    deck = kit_root(root) / LVS_DIR
    for name in (LVS_SCRIPT, LVS_DECK):
        if not (deck / name).is_file():
            raise StudyError(f"{deck / name}: LVS deck not found")
    if shutil.which("klayout") is None:
        raise StudyError("klayout is not on PATH")
    run_dir = folder / f"lvs_{gds.stem}"
    command = [sys.executable, str(deck / LVS_SCRIPT), f"--layout={gds}",
               f"--run_dir={run_dir}", f"--topcell={top}", "--net_only", "--no_simplify"]
    _run(command, folder, f"lvs_{gds.stem}.log")
    netlist = run_dir / f"{gds.stem}_extracted.cir"
    if not netlist.is_file():
        raise StudyError(f"{netlist}: the deck wrote no extracted netlist")
    return netlist


# ---- extracted netlist -------------------------------------------------------

@dataclass
class Device:
    name: str
    model: str
    nets: dict
    values: dict = field(default_factory=dict)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(text)
    number, suffix = match.groups()
    suffix = suffix.lower()
    for unit in sorted(SCALE, key=len, reverse=True):
        if suffix.startswith(unit):
            return float(number) * SCALE[unit]
    if suffix:
        raise ValueError(text)
    return float(number)


def read_netlist(path):
    """MOS devices of an extracted netlist, sizes in um and um2."""
    path = Path(path)
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    devices = []
    subcircuits = 0
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            subcircuits += 1
        if not head.startswith("m"):
            continue
        if len(words) < 6:
            raise StudyError(f"{path}: cannot read device line '{line}'")
        nets = dict(zip(TERMINALS, words[1:5]))
        device = Device(words[0], words[5], nets)
        for word in words[6:]:
            key, _, value = word.partition("=")
            if key.upper() not in TO_UM:
                continue
            try:
                device.values[key.upper()] = spice_number(value) * TO_UM[key.upper()]
            except ValueError:
                raise StudyError(f"{path}: cannot read {word} of {words[0]}") from None
        devices.append(device)
    if not subcircuits:
        raise StudyError(f"{path}: no .SUBCKT in the extracted netlist")
    return devices


def combine(devices, select, role, where):
    """Join the fingers of one device, taking as/ps from the source net.

    The extractor names S and D per finger by geometry, so each finger is
    turned round by net before its areas and perimeters are added.
    """
    figures = {"w": 0.0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
    lengths, models = [], set()
    turned = 0
    fingers = [d for d in devices if select(d)]
    if not fingers:
        raise StudyError(f"{where}: no MOS finger of the compared device")
    for device in fingers:
        missing = [key for key in TO_UM if key not in device.values]
        if missing:
            raise StudyError(f"{where}: {device.name} has no {', '.join(missing)}")
        roles = (role(device.nets["S"]), role(device.nets["D"]))
        if roles == ("s", "d"):
            source, drain = "S", "D"
        elif roles == ("d", "s"):
            source, drain = "D", "S"
            turned += 1
        else:
            raise StudyError(f"{where}: {device.name} sits between nets "
                             f"{device.nets['S']} and {device.nets['D']}")
        values = device.values
        figures["w"] += values["W"]
        figures["as"] += values[f"A{source}"]
        figures["ad"] += values[f"A{drain}"]
        figures["ps"] += values[f"P{source}"]
        figures["pd"] += values[f"P{drain}"]
        lengths.append(values["L"])
        models.add(device.model)
    if len(models) > 1:
        raise StudyError(f"{where}: fingers of more than one class ({', '.join(sorted(models))})")
    figures["class"] = models.pop()
    figures["l"] = sum(lengths) / len(lengths)
    figures["ng"] = len(fingers)
    figures["turned"] = turned
    return figures


# ---- comparison --------------------------------------------------------------

@dataclass
class Row:
    parameter: str
    project: object
    kit: object
    difference: float
    agrees: bool


def relative(project, kit):
    if kit == 0:
        return 0.0 if project == 0 else math.inf
    return abs(project - kit) / abs(kit)


def compare(project, kit, tolerance=TOLERANCE):
    rows = []
    for name in PARAMETERS:
        ours, theirs = project.get(name), kit.get(name)
        if ours is None or theirs is None:
            rows.append(Row(name, ours, theirs, math.inf, False))
            continue
        if name == "class":
            difference = 0.0 if ours == theirs else math.inf
        else:
            difference = relative(float(ours), float(theirs))
        rows.append(Row(name, ours, theirs, difference, difference <= tolerance + 1e-12))
    return rows


# ---- one point ---------------------------------------------------------------

@dataclass
class Result:
    point: Point
    folder: Path
    project: dict = None
    kit: dict = None
    rows: list = None
    error: str = None

    @property
    def misses(self):
        return [row.parameter for row in self.rows if not row.agrees] if self.rows else []

    @property
    def largest(self):
        finite = [row.difference for row in self.rows if row.parameter != "class"]
        return max(finite) if finite else math.inf


def chain_roles(devices, where):
    """Source or drain for each diffusion net of one finger row, by its place in the chain.

    The kit PCell draws no contacts on some narrow fingers, so its columns can
    stay unlabelled. The nets still form one chain of diffusions, which is
    numbered from the end labelled s0 (or from either end without labels).
    """
    neighbours = {}
    for device in devices:
        a, b = device.nets["S"], device.nets["D"]
        if a == b:
            raise StudyError(f"{where}: {device.name} has source and drain on one net {a}")
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    ends = sorted(net for net, near in neighbours.items() if len(near) == 1)
    if len(ends) != 2 or any(len(near) > 2 for near in neighbours.values()):
        raise StudyError(f"{where}: the fingers do not form one row of diffusions")
    start = "s0" if "s0" in ends else ends[0]
    chain, previous = [start], None
    while len(chain) < len(neighbours):
        following = [n for n in neighbours[chain[-1]] if n != previous]
        previous = chain[-1]
        chain.append(following[0])

    roles = {}
    for k, net in enumerate(chain):
        roles[net] = "s" if k % 2 == 0 else "d"
        label = KIT_LABEL.fullmatch(net)
        if label and label.group(1) != roles[net]:
            raise StudyError(f"{where}: net {net} is a {roles[net]} column by its place in the row")
    return roles


def _extract_point(point, record, project_gds, folder, root):
    kit_gds = kit_cell(point, folder, root)
    kit_netlist = extract(kit_gds, folder, "kit", root)
    project_netlist = extract(project_gds, folder, record.name, root)

    source, drain, gate = (record.net("A", t) for t in ("s", "d", "g"))
    project = combine(
        read_netlist(project_netlist),
        select=lambda d: d.nets["G"] == gate,
        role=lambda net: "s" if net == source else "d" if net == drain else None,
        where=project_netlist)
    kit_devices = [d for d in read_netlist(kit_netlist) if d.model.lower().startswith("sg13_")]
    kit_roles = chain_roles(kit_devices, kit_netlist)
    kit = combine(kit_devices, select=lambda d: True, role=kit_roles.get, where=kit_netlist)
    return project, kit


def run_study(out, points=SWEEP, tech=None, root=None, workers=WORKERS):
    """One run folder per point under out; at most `workers` KLayout jobs at a time."""
    out = Path(out).resolve()
    tech = tech or default_tech()
    results = []
    jobs = []

    # project cells are drawn here, one at a time, before any KLayout job starts
    for point in points:
        folder = out / point.name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        result = Result(point, folder)
        results.append(result)
        try:
            record, gds = project_cell(point, folder, tech)
        except (StudyError, TechError) as error:
            result.error = str(error)
            continue
        jobs.append((result, record, gds))

    def work(job):
        result, record, gds = job
        try:
            result.project, result.kit = _extract_point(result.point, record, gds,
                                                        result.folder, root)
            result.rows = compare(result.project, result.kit)
        except (StudyError, TechError, OSError) as error:
            result.error = str(error)

    with ThreadPoolExecutor(max_workers=max(1, min(workers, 2))) as pool:
        list(pool.map(work, jobs))
    return results


# ---- table -------------------------------------------------------------------

def _figure(value, digits=4):
    if value is None:
        return "missing"
    if isinstance(value, str):
        return value
    if isinstance(value, int):
        return str(value)
    return f"{value:.{digits}g}"


def _pair(row):
    ours, theirs = _figure(row.project), _figure(row.kit)
    return ours if ours == theirs else f"{ours} / {theirs}"


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(c).ljust(w) for c, w in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *(line(r) for r in rows), rule])


def sweep_table(points=SWEEP):
    header = ("point", "device", "w (um)", "l (um)", "ng", "w a finger (um)", "ring")
    rows = [(p.name, p.device, _figure(p.w), _figure(p.l), p.fingers,
             _figure(round(p.finger_w, 4)), p.ring) for p in points]
    return rst_table(header, rows)


def result_table(results):
    header = ("point", "class", "w (um)", "l (um)", "ng", "as (um2)", "ad (um2)",
              "ps (um)", "pd (um)", "largest", "S/D turned", "result")
    rows = []
    for result in results:
        if result.error:
            rows.append((result.point.name, *["-"] * 10, "error"))
            continue
        by_name = {row.parameter: row for row in result.rows}
        rows.append((
            result.point.name,
            *(_pair(by_name[name]) for name in PARAMETERS),
            f"{100 * result.largest:.2f} %",
            f"{result.project['turned']}, {result.kit['turned']}",
            "agrees" if not result.misses else "miss: " + " ".join(result.misses),
        ))
    return rst_table(header, rows)


def report(results):
    text = [sweep_table([r.point for r in results]), "", result_table(results), ""]
    for result in results:
        if result.error:
            text.append(f"{result.point.name}: error: {result.error}")
    agree = sum(1 for r in results if r.rows and not r.misses)
    text.append(f"{agree} of {len(results)} points agree within {100 * TOLERANCE:g} %")
    return "\n".join(text)


# ---- command line ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/pcell/study.py")
    parser.add_argument("--out", default="build/pcell_study", help="run folders, one a point")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=(1, 2))
    parser.add_argument("--point", action="append", choices=[p.name for p in SWEEP],
                        help="run only this point (repeatable)")
    args = parser.parse_args(argv)
    points = [p for p in SWEEP if not args.point or p.name in args.point]
    try:
        tech = default_tech()
    except TechError as error:
        print(f"pcell_study: {error}", file=sys.stderr)
        return 2
    results = run_study(args.out, points, tech=tech, workers=args.workers)
    print(report(results))
    if any(r.error for r in results):
        return 2
    return 1 if any(r.misses for r in results) else 0


if __name__ == "__main__":
    sys.exit(main())
