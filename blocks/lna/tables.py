#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tables.py            device tables from the kit, and their loader
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
TABLES = HERE / "tables"
RUNS = ROOT / "build" / "tables"
BOLTZMANN = 1.380649e-23

# ---- sweep -----------------------------------------------------------------
# device: corner library, polarity
DEVICES = {
    "sg13_lv_nmos": ("cornerMOSlv.lib", "n"),
    "sg13_lv_pmos": ("cornerMOSlv.lib", "p"),
    "sg13_hv_nmos": ("cornerMOShv.lib", "n"),
    "sg13_hv_pmos": ("cornerMOShv.lib", "p"),
}
# corner: MOS section, temperature in C, supply in V
CORNERS = {
    "tt":           ("mos_tt", 27, 1.2),
    "ss_hot_low":   ("mos_ss", 85, 1.08),
    "ff_cold_high": ("mos_ff", 0,  1.32),
    "ss_cold_low":  ("mos_ss", 0,  1.08),
}
LENGTHS_UM = (0.5, 1.0, 2.0, 5.0, 10.0)
DENSITIES = np.logspace(-9, -5, 15)
WIDTH_UM = 10.0
VDS = 0.3
VGS_MAX = 1.5
VGS_STEP = 0.005
MAX_JOBS = 3

# ---- file format -------------------------------------------------------------
COLUMNS = ("l_um", "id_per_w", "vgs", "vdsat", "gm_id", "gm_gds",
           "cgg_per_w", "sv_white", "sv_flicker_1hz", "sv_flicker_10hz",
           "gamma", "ig_per_w")
UNITS = ("um", "A/um", "V", "V", "1/V", "1", "F/um",
         "V^2/Hz", "V^2/Hz", "V^2/Hz", "1", "A/um")
OP_PARAMETERS = ("ids", "gm", "gds", "vdss", "cgg", "cgsol", "cgdol", "sid",
                 "sfl", "lp_ef", "ige")
COMMAND = "build/venv/bin/python blocks/lna/tables.py"


class TableError(Exception):
    pass


# ---- ngspice -----------------------------------------------------------------

def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file():
        raise TableError(f"no ngspice setup of ihp-sg13g2 under {root}")
    return folder


def run_ngspice(deck_text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_models() / ".spiceinit", folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise TableError(f"ngspice exited with {result.returncode} on {deck}")
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b|\bfatal\b|singular|not found|"
                           r"no such|unknown|not available", line, re.IGNORECASE)]
    if errors:
        raise TableError(f"ngspice reported on {deck}: {errors[0].strip()}")
    return log


def header(device, corner, title):
    library, _ = DEVICES[device]
    section, temperature, _ = CORNERS[corner]
    return (f"{title}\n"
            f".lib {library} {section}\n"
            f".temp {temperature}\n")


def device_lines(device, corner, gates):
    """One device per length, each with its own drain source."""
    _, polarity = DEVICES[device]
    supply = CORNERS[corner][2]
    lines = []
    if polarity == "p":
        lines.append(f"vrail s 0 {supply}")
    for index, length in enumerate(LENGTHS_UM, 1):
        gate = gates[index - 1]
        if polarity == "n":
            lines.append(f"vd{index} d{index} 0 {VDS}")
            lines.append(f"x{index} d{index} {gate} 0 0 {device} "
                         f"w={WIDTH_UM}u l={length}u ng=1 m=1")
        else:
            lines.append(f"vd{index} s d{index} {VDS}")
            lines.append(f"x{index} d{index} {gate} s s {device} "
                         f"w={WIDTH_UM}u l={length}u ng=1 m=1")
    return "\n".join(lines) + "\n"


def gate_source(polarity, name, node, value):
    # a PMOS gate source sits between source rail and gate, so both read VSG
    if polarity == "n":
        return f"{name} {node} 0 dc {value}\n"
    return f"{name} s {node} dc {value}\n"


# ---- gate voltage sweep ------------------------------------------------------

def sweep(device, corner, folder):
    _, polarity = DEVICES[device]
    count = len(LENGTHS_UM)
    deck = header(device, corner, f"{device} {corner} gate sweep")
    deck += gate_source(polarity, "vgate", "g", 0)
    deck += device_lines(device, corner, ["g"] * count)
    currents = " ".join(f"i(vd{index})" for index in range(1, count + 1))
    deck += (".control\n"
             "set num_threads=1\n"
             "set wr_singlescale\n"
             "set wr_vecnames\n"
             f"dc vgate 0 {VGS_MAX} {VGS_STEP}\n"
             f"wrdata sweep.txt {currents}\n"
             "quit\n"
             ".endc\n"
             ".end\n")
    run_ngspice(deck, folder, "sweep")
    data = np.loadtxt(folder / "sweep.txt", skiprows=1)
    expected = int(round(VGS_MAX / VGS_STEP)) + 1
    if data.shape != (expected, count + 1):
        raise TableError(f"sweep of {device} {corner} has shape {data.shape}")
    return data[:, 0], np.abs(data[:, 1:]) / WIDTH_UM


def gate_voltages(vgs, density):
    """VGS for each target density, interpolated on log(ID) of the sweep.

    Only the rising part above the leakage floor is used. NaN marks a
    density that the device does not reach below VGS_MAX.
    """
    start = int(np.argmin(density))
    rising = np.maximum.accumulate(density[start:])
    keep = np.concatenate(([True], np.diff(rising) > 0))
    log_current = np.log(rising[keep])
    voltages = vgs[start:][keep]
    targets = np.log(DENSITIES)
    result = np.interp(targets, log_current, voltages)
    result[(targets < log_current[0]) | (targets > log_current[-1])] = np.nan
    return result


# ---- operating points --------------------------------------------------------

POINT_LINE = re.compile(r"^@n\.x(\d+)\.n\w+\[(\w+)\] = (\S+)$")


def operating_points(device, corner, folder, voltages):
    """voltages[length index, density index] -> OP parameters by point."""
    _, polarity = DEVICES[device]
    count = len(LENGTHS_UM)
    deck = header(device, corner, f"{device} {corner} operating points")
    for index in range(1, count + 1):
        deck += gate_source(polarity, f"vg{index}", f"g{index}", 0)
    deck += device_lines(device, corner,
                         [f"g{index}" for index in range(1, count + 1)])
    deck += ".control\nset num_threads=1\n"
    points = []
    for column in range(len(DENSITIES)):
        reached = [row for row in range(count)
                   if not math.isnan(voltages[row, column])]
        if not reached:
            continue
        points.append((column, reached))
        deck += f"echo point {column}\n"
        for row in range(count):
            value = voltages[row, column]
            value = 0 if math.isnan(value) else value
            deck += f"alter vg{row + 1} dc = {value:.6f}\n"
        deck += "op\n"
        names = " ".join(f"@n.x{row + 1}.n{device}[{parameter}]"
                         for row in reached for parameter in OP_PARAMETERS)
        deck += f"print {names}\n"
    deck += "quit\n.endc\n.end\n"
    log = run_ngspice(deck, folder, "points")

    # one block of print lines after each point marker
    blocks = {}
    current = None
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("point "):
            current = blocks.setdefault(int(line.split()[1]), {})
            continue
        match = POINT_LINE.match(line)
        if match and current is not None:
            row, parameter, value = match.groups()
            current[(int(row) - 1, parameter)] = float(value)

    values = {}
    for column, reached in points:
        block = blocks.get(column)
        if block is None:
            raise TableError(f"{device} {corner}: no output for point {column}")
        for row in reached:
            missing = [p for p in OP_PARAMETERS if (row, p) not in block]
            if missing:
                raise TableError(f"{device} {corner}: point {column} length "
                                 f"{LENGTHS_UM[row]} lacks {missing}")
            values[(row, column)] = {p: block[(row, p)] for p in OP_PARAMETERS}
    return values


def table_rows(device, corner, voltages, values):
    temperature = CORNERS[corner][1] + 273.15
    rows = []
    for row, length in enumerate(LENGTHS_UM):
        for column in range(len(DENSITIES)):
            point = values.get((row, column))
            if point is None:
                continue
            current = abs(point["ids"])
            gm = abs(point["gm"])
            density = current / WIDTH_UM
            if abs(density / DENSITIES[column] - 1) > 0.05:
                raise TableError(f"{device} {corner} l={length}: {density:.3e} "
                                 f"A/um against target {DENSITIES[column]:.3e}")

            # noise of a 1 um wide device, which scales as 1/W at fixed density
            white = point["sid"] / gm**2 * WIDTH_UM
            flicker = point["sfl"] / gm**2 * WIDTH_UM
            capacitance = point["cgg"] + point["cgsol"] + point["cgdol"]
            rows.append((
                length,
                density,
                voltages[row, column],
                abs(point["vdss"]),
                gm / current,
                gm / abs(point["gds"]),
                capacitance / WIDTH_UM,
                white,
                flicker,
                flicker / 10 ** point["lp_ef"],
                point["sid"] / (4 * BOLTZMANN * temperature * gm),
                abs(point["ige"]) / WIDTH_UM,
            ))
    return rows


def table_text(device, corner, rows, command):
    library, _ = DEVICES[device]
    section, temperature, supply = CORNERS[corner]
    lines = [
        f"# generated by blocks/lna/tables.py, command: {command}",
        f"# device {device}, {library} section {section}, {temperature} C, "
        f"corner supply {supply} V",
        f"# W = {WIDTH_UM:g} um, ng = 1, |VDS| = {VDS} V, source and bulk on "
        f"the rail, per-width columns per um",
        "# VGS from a DC sweep interpolated on log(ID), then one operating "
        "point a row",
        "# noise is input-referred PSD of a 1 um wide device, white from sid, "
        "flicker from sfl",
        "# cgg is intrinsic plus overlap, gamma = sid / (4kT gm), "
        "ig is the gate terminal current",
        "# units: " + ",".join(UNITS),
        ",".join(COLUMNS),
    ]
    for row in rows:
        lines.append(",".join(f"{value:.6g}" for value in row))
    return "\n".join(lines) + "\n"


def generate(device, corner, out, runs, command):
    folder = runs / f"{device}_{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    vgs, density = sweep(device, corner, folder)
    voltages = np.array([gate_voltages(vgs, density[:, index])
                         for index in range(len(LENGTHS_UM))])
    values = operating_points(device, corner, folder, voltages)
    rows = table_rows(device, corner, voltages, values)
    path = out / f"{device}_{corner}.csv"
    path.write_text(table_text(device, corner, rows, command))
    return path, len(rows)


# ---- loader ------------------------------------------------------------------

@dataclass
class Table:
    device: str
    corner: str
    columns: dict

    def __getitem__(self, name):
        return self.columns[name]

    @property
    def lengths(self):
        return sorted(set(self.columns["l_um"].tolist()))

    def at_length(self, length):
        rows = np.isclose(self.columns["l_um"], length)
        if not rows.any():
            raise ValueError(f"{self.device} {self.corner}: no rows at "
                             f"l = {length} um, table has {self.lengths}")
        order = np.argsort(self.columns["id_per_w"][rows])
        return {name: values[rows][order]
                for name, values in self.columns.items()}


def load(device, corner, folder=TABLES):
    if device not in DEVICES:
        raise TableError(f"unknown device {device}")
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner}")
    path = Path(folder) / f"{device}_{corner}.csv"
    if not path.is_file():
        raise TableError(f"missing table {path}")

    lines = path.read_text().splitlines()
    body = [line for line in lines if line and not line.startswith("#")]
    if not lines or not lines[0].startswith("# generated by blocks/lna/tables.py"):
        raise TableError(f"{path}: first line does not name its generator")
    if not body:
        raise TableError(f"{path}: no header row")
    names = body[0].split(",")
    if names != list(COLUMNS):
        missing = sorted(set(COLUMNS) - set(names))
        raise TableError(f"{path}: columns {names} do not match {list(COLUMNS)}"
                         + (f", missing {missing}" if missing else ""))
    rows = []
    for number, line in enumerate(body[1:], 2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}: row {number} has {len(fields)} fields")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}: row {number} is not numeric: {line}")
        if not all(math.isfinite(value) for value in row):
            raise TableError(f"{path}: row {number} is not finite: {line}")
        rows.append(row)
    if not rows:
        raise TableError(f"{path}: no data rows")
    data = np.array(rows)
    return Table(device, corner,
                 {name: data[:, index] for index, name in enumerate(COLUMNS)})


# ---- interpolation -----------------------------------------------------------

def _blend(low, high, fraction):
    # positive columns spanning decades go geometrically
    if low > 0 and high > 0:
        return low * (high / low) ** fraction
    return low + (high - low) * fraction


def _between(rows, index, fraction):
    return {name: _blend(values[index], values[index + 1], fraction)
            for name, values in rows.items()}


def _at_one_length_gm(table, length, gm_over_id):
    rows = table.at_length(length)
    ratio = rows["gm_id"]

    # the highest density that reaches the target, so the smallest device
    for index in range(len(ratio) - 2, -1, -1):
        low, high = ratio[index], ratio[index + 1]
        if min(low, high) <= gm_over_id <= max(low, high) and low != high:
            fraction = math.log(gm_over_id / low) / math.log(high / low)
            return _between(rows, index, fraction)
    raise ValueError(f"{table.device} {table.corner} l = {length} um: gm/ID "
                     f"{gm_over_id} outside {ratio.min():.2f} to "
                     f"{ratio.max():.2f}")


def _at_one_length_density(table, length, id_per_w):
    rows = table.at_length(length)
    density = rows["id_per_w"]
    if not density[0] <= id_per_w <= density[-1]:
        raise ValueError(f"{table.device} {table.corner} l = {length} um: "
                         f"{id_per_w:.3e} A/um outside {density[0]:.3e} to "
                         f"{density[-1]:.3e}")
    index = min(int(np.searchsorted(density, id_per_w, side="right")) - 1,
                len(density) - 2)
    fraction = (math.log(id_per_w) - math.log(density[index])) / (
        math.log(density[index + 1]) - math.log(density[index]))
    return _between(rows, index, fraction)


def _across_lengths(table, length, read):
    lengths = table.lengths
    if not lengths[0] <= length <= lengths[-1]:
        raise ValueError(f"{table.device} {table.corner}: l = {length} um "
                         f"outside {lengths[0]} to {lengths[-1]}")
    for known in lengths:
        if math.isclose(known, length):
            return read(known)
    upper = next(known for known in lengths if known > length)
    lower = max(known for known in lengths if known < length)
    fraction = math.log(length / lower) / math.log(upper / lower)
    low, high = read(lower), read(upper)
    point = {name: _blend(low[name], high[name], fraction) for name in low}
    point["l_um"] = length
    return point


def interpolate(table, length, gm_over_id):
    """Every column at a target gm/ID and length (um).

    Rows at one length are interpolated in gm/ID, geometrically for the
    positive columns, and lengths between table lengths geometrically in L.
    Out-of-table targets raise ValueError.
    """
    return _across_lengths(
        table, length, lambda known: _at_one_length_gm(table, known, gm_over_id))


def at_density(table, length, id_per_w):
    """Every column at a drain current density (A/um) and length (um)."""
    return _across_lengths(
        table, length,
        lambda known: _at_one_length_density(table, known, id_per_w))


# ---- summary -----------------------------------------------------------------

def summary(folder=TABLES, target=20.0):
    """Highest gm/ID a length reaches, and the density giving the target."""
    print(f"{'device':13} {'corner':12} {'l_um':>5} {'max_gm_id':>9} "
          f"{'nA/um at ' + format(target, 'g'):>11} {'vgs':>7}")
    for device in DEVICES:
        for corner in CORNERS:
            table = load(device, corner, folder)
            for length in table.lengths:
                highest = table.at_length(length)["gm_id"].max()
                try:
                    point = interpolate(table, length, target)
                    density = f"{point['id_per_w'] * 1e9:11.2f}"
                    vgs = f"{point['vgs']:7.3f}"
                except ValueError:
                    density, vgs = f"{'-':>11}", f"{'-':>7}"
                print(f"{device:13} {corner:12} {length:5g} {highest:9.2f} "
                      f"{density} {vgs}")


# ---- command line ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="write the device tables")
    parser.add_argument("--device", action="append", choices=list(DEVICES))
    parser.add_argument("--corner", action="append", choices=list(CORNERS))
    parser.add_argument("--out", type=Path, default=TABLES)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--summary", action="store_true",
                        help="print gm/ID reach of the tables in --out")
    arguments = parser.parse_args(argv)
    if arguments.summary:
        summary(arguments.out)
        return 0
    if not 1 <= arguments.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")

    devices = arguments.device or list(DEVICES)
    corners = arguments.corner or list(CORNERS)
    arguments.out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(generate, device, corner, arguments.out,
                               arguments.runs, COMMAND)
                   for device in devices for corner in corners]
        for future in futures:
            path, count = future.result()
            print(f"{path.name:32} {count:4d} rows")
    print(f"{len(futures)} tables in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    sys.exit(main())
