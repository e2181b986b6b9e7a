# ----------------------------------------------------------------------------
# shift.py             stage tables, chain solution and gate shift
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
BOLTZMANN_OVER_Q = 8.617333e-5

# level of the transient and of the table decks, copies of each device bank
COMMON_MODE = 0.72
TABLE_LEVEL = 0.0
COPIES = 100

# drain and source axes of a table, against the well, in V
GRID_SPAN = 0.24
GRID_STEP = 0.005

# axis of a dummy table, every terminal of the dummy on one net, in V
TIE_SPAN = 0.30
TIE_STEP = 0.005
TIE_KNOT = 0.025
TIE_FALL = 2e-17

# one output side under a 5 mVpp input at 10 Hz, samples over the cycle
SWING = 0.125
SAMPLES = 64

NEWTON_ITERATIONS = 100
NEWTON_STEP_LIMIT = 0.02
NEWTON_TOLERANCE = 1e-9
BISECTION_STEPS = 30
SMALL_SIGNAL_STEP = 2e-4

# gate planes of the element tables, bracket of the shift about the offset, in V
ELEMENT_PLANE = 0.005
ELEMENT_BRACKET = 0.040
MISMATCH_LIFTS = (0.001, 0.005)

# Output common mode less vgn (vcm_mv - vgn_mv) at each corner and crossing,
# from `signoff sim signoff/lna_crossings.toml op --corner NAME --schematic`.
OFFSET = {
    "tt":               0.00673,
    "ss_hot_low":       0.00583,
    "ff_cold_high":     0.00759,
    "ss_cold_low":      0.00575,
    "ss_cold_high":     0.00657,
    "ff_hot_low":       0.00710,
    "ss_hot_low_bcs":   0.00583,
    "ff_cold_high_wcs": 0.00759,
}

# saturation current of the hand value, read with this drain-source voltage
SATURATION_DROP = 0.2


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    device: str
    width: float
    length: float
    fingers: int = 1

    @property
    def label(self):
        return f"{self.device[5:7]} {self.width:g}/{self.length:g}"

    def line(self, name, drain, gate, source, well, copies):
        return (f"{name} {drain} {gate} {source} {well} {self.device} w={self.width:g}u "
                f"l={self.length:g}u ng={self.fingers} m={copies}")


# output half from out, gate half towards gn
HALF_RECORDS = ("lna_pr_no", "lna_pr_ng")


class MissingRecord(StudyError):
    pass


@dataclass(frozen=True)
class Half:
    stage: Stage
    count: int
    dummies: int = 0


def read_half(path):
    """Stage, stage count and dummies at each end of one half from its record."""
    path = Path(path)
    if not path.is_file():
        raise MissingRecord(f"no {path.name}")
    try:
        record = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path.name}: {error}") from None
    missing = [key for key in ("device", "w", "l", "stages") if key not in record]
    if missing:
        raise StudyError(f"{path.name}: no {', '.join(missing)}")
    count, fingers, dummies = record["stages"], record.get("fingers", 1), record.get("dummies", 0)
    if not all(isinstance(value, int) and not isinstance(value, bool)
               for value in (count, fingers, dummies)) or count < 1 or fingers < 1 or dummies < 0:
        raise StudyError(f"{path.name}: stages {count!r}, fingers {fingers!r} and dummies "
                         f"{dummies!r} must be counts")
    try:
        stage = Stage(str(record["device"]), float(record["w"]), float(record["l"]), fingers)
    except (TypeError, ValueError):
        raise StudyError(f"{path.name}: w {record['w']!r} and l {record['l']!r} must be numbers") from None
    return Half(stage, count, dummies)


def corner_offset(corner, table=OFFSET):
    if corner not in table:
        raise StudyError(f"no output common-mode offset for corner {corner}")
    return table[corner]


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def kit_models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


# ---- ngspice -----------------------------------------------------------------

FATAL = re.compile(r"^\s*error|aborted|could not be simulated|operating point failed|"
                   r"timestep too small|no such vector", re.I | re.M)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


def run(deck, folder, include, temp=None):
    """Run one deck of this folder in its own run folder and return its log."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise StudyError("ngspice is not on PATH")
    spiceinit = kit_models() / ".spiceinit"
    if not spiceinit.is_file():
        raise StudyError(f"no {spiceinit}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    shutil.copy(HERE / deck, folder / deck)
    (folder / "bench.inc").write_text(include)
    result = subprocess.run([executable, "-b", deck], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)

    where = f"{folder.name}/{deck}"
    if result.returncode != 0:
        raise StudyError(f"{where}: ngspice exited with {result.returncode}")
    if fatal := FATAL.search(output):
        line = output[output.rfind("\n", 0, fatal.start()) + 1:].split("\n", 1)[0]
        raise StudyError(f"{where}: {line.strip()}")
    temperatures = {float(value) for value in TEMPERATURE.findall(output)}
    if temp is not None and (len(temperatures) != 1 or abs(temperatures.pop() - temp) > 0.01):
        raise StudyError(f"{where}: ran at {sorted(temperatures) or 'no'} C, not {temp:g} C")
    return output


def figures(output, names, where):
    """The figures `name = number` of a log, each printed exactly once and finite."""
    found = {}
    for name in names:
        lines = re.findall(rf"^{name} = (.*)$", output, re.M)
        if len(lines) != 1:
            raise StudyError(f"{where}: {name} printed {len(lines)} times")
        try:
            value = float(lines[0])
        except ValueError:
            raise StudyError(f"{where}: unparsed figure {name} = {lines[0]!r}") from None
        if not math.isfinite(value):
            raise StudyError(f"{where}: {name} is {lines[0]}")
        found[name] = value
    return found


def read_raw(path, names):
    """Vectors of an ngspice binary raw file, checked for size and finite values."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StudyError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace")
    try:
        count = int(re.search(r"^No\. Variables:\s*(\d+)", header, re.M)[1])
        points = int(re.search(r"^No\. Points:\s*(\d+)", header, re.M)[1])
        listing = header.split("Variables:\n", 1)[1].strip().splitlines()
    except (TypeError, IndexError):
        raise StudyError(f"{path}: unreadable header") from None
    if "complex" in header.split("Flags:", 1)[-1].split("\n", 1)[0]:
        raise StudyError(f"{path}: complex data")
    variables = [line.split()[1].lower() for line in listing]
    if len(variables) != count:
        raise StudyError(f"{path}: {len(variables)} variables listed, {count} declared")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != count * points * 8:
        raise StudyError(f"{path}: {len(body)} data bytes, {count * points * 8} expected")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    vectors = {}
    for name in names:
        aliases = [name.lower()]
        if match := re.fullmatch(r"i\((\w+)\)", name.lower()):
            aliases.append(f"{match[1]}#branch")
        column = next((variables.index(alias) for alias in aliases if alias in variables), None)
        if column is None:
            raise StudyError(f"{path}: no vector {name}")
        vector = values[:, column].copy()
        if not np.all(np.isfinite(vector)):
            raise StudyError(f"{path}: {name} is not finite")
        vectors[name] = vector
    return vectors


# ---- cubic B-spline tables ---------------------------------------------------

def spline_operator(count):
    """B-spline coefficients from uniform samples, end curvature from the last three."""
    if count < 4:
        raise StudyError(f"an axis of {count} points is too short for a cubic spline")
    system = np.zeros((count + 2, count + 2))
    samples = np.zeros((count + 2, count))
    for index in range(count):
        system[index + 1, index:index + 3] = (1 / 6, 4 / 6, 1 / 6)
        samples[index + 1, index] = 1
    system[0, :3] = system[-1, -3:] = (1, -2, 1)
    samples[0, :3] = samples[-1, -3:] = (1, -2, 1)
    return np.linalg.solve(system, samples)


def basis(t):
    return np.stack([(1 - t) ** 3, 3 * t ** 3 - 6 * t ** 2 + 4, -3 * t ** 3 + 3 * t ** 2 + 3 * t + 1,
                     t ** 3], axis=-1) / 6


def basis_slope(t):
    return np.stack([-(1 - t) ** 2, 3 * t ** 2 - 4 * t, -3 * t ** 2 + 2 * t + 1, t ** 2], axis=-1) / 2


@dataclass(frozen=True)
class Axis:
    name: str
    start: float
    step: float
    count: int

    @classmethod
    def of(cls, name, values):
        values = np.asarray(values, float)
        steps = np.diff(values)
        if len(values) < 4 or np.ptp(steps) > 1e-9 * abs(steps[0]) + 1e-12:
            raise StudyError(f"the {name} axis is not uniform")
        return cls(name, float(values[0]), float(steps.mean()), len(values))

    @property
    def stop(self):
        return self.start + self.step * (self.count - 1)

    def locate(self, value, strict):
        position = (np.asarray(value, float) - self.start) / self.step
        if strict and (np.any(position < -1e-6) or np.any(position > self.count - 1 + 1e-6)):
            worst = np.asarray(value, float).flat[np.argmax(np.abs(position - (self.count - 1) / 2))]
            raise StudyError(f"{self.name} {worst:+.4f} V lies outside the table "
                             f"({self.start:+.4f} to {self.stop:+.4f} V)")
        position = np.clip(position, 0, self.count - 1)
        index = np.minimum(np.floor(position).astype(int), self.count - 2)
        return index, position - index


class DeviceTable:
    """Currents into drain, source and gate over gate, drain and source against the well."""

    def __init__(self, gates, grid, currents):
        self.gate = Axis.of("gate", gates)
        self.drain = Axis.of("drain", grid)
        self.source = Axis.of("source", grid)
        currents = np.asarray(currents, float)
        expected = (self.gate.count, self.drain.count, self.source.count, 3)
        if currents.shape != expected:
            raise StudyError(f"table of shape {currents.shape}, {expected} expected")
        self.currents = currents
        coefficients = currents
        for axis, spec in enumerate((self.gate, self.drain, self.source)):
            operator = spline_operator(spec.count)
            coefficients = np.moveaxis(np.tensordot(operator, coefficients, axes=(1, axis)), 0, axis)
        self.coefficients = coefficients

    def __call__(self, gate, drain, source, strict=True):
        """Currents and their slopes against drain and source, each of shape (..., 3)."""
        gate, drain, source = np.broadcast_arrays(*(np.asarray(x, float) for x in (gate, drain, source)))
        gate_index, gate_t = self.gate.locate(gate, strict)
        drain_index, drain_t = self.drain.locate(drain, strict)
        source_index, source_t = self.source.locate(source, strict)
        offsets = np.arange(4)
        block = self.coefficients[(gate_index[..., None] + offsets)[..., :, None, None],
                                  (drain_index[..., None] + offsets)[..., None, :, None],
                                  (source_index[..., None] + offsets)[..., None, None, :]]
        plane = np.einsum("...a,...abcq->...bcq", basis(gate_t), block)
        drain_weights, source_weights = basis(drain_t), basis(source_t)
        value = np.einsum("...b,...c,...bcq->...q", drain_weights, source_weights, plane)
        slope_drain = np.einsum("...b,...c,...bcq->...q", basis_slope(drain_t), source_weights,
                                plane) / self.drain.step
        slope_source = np.einsum("...b,...c,...bcq->...q", drain_weights, basis_slope(source_t),
                                 plane) / self.source.step
        return value, slope_drain, slope_source


def grid():
    count = int(round(2 * GRID_SPAN / GRID_STEP)) + 1
    return np.linspace(-GRID_SPAN, GRID_SPAN, count)


def gate_planes(low, high, step):
    """Uniform gate planes one step beyond low and high, at least four."""
    first = math.floor(low / step + 1e-9) - 1
    last = math.ceil(high / step - 1e-9) + 1
    last = max(last, first + 3)
    return np.arange(first, last + 1) * step


def element_planes(lifts=MISMATCH_LIFTS):
    """Every stage gate sits on its own well, a lifted gate half up to the largest lift off."""
    reach = max((abs(lift) for lift in lifts), default=0.0)
    return gate_planes(-reach, reach, ELEMENT_PLANE)


def table_include(models, stage, gates, copies=COPIES):
    axis = grid()
    low, high = TABLE_LEVEL + axis[0], TABLE_LEVEL + axis[-1] + GRID_STEP / 2
    lines = [*models,
             f".csparam low={low:.9g}", f".csparam high={high:.9g}", f".csparam step={GRID_STEP:.9g}",
             f"vw w 0 dc {TABLE_LEVEL}", f"vd d 0 dc {TABLE_LEVEL}", f"vs s 0 dc {TABLE_LEVEL}"]
    saved = ["v(d)", "v(s)"]
    for index, gate in enumerate(gates):
        lines += [f"vg{index} g{index} 0 dc {TABLE_LEVEL + gate:.9g}",
                  f"vd{index} d d{index} dc 0", f"vs{index} s s{index} dc 0",
                  stage.line(f"x{index}", f"d{index}", f"g{index}", f"s{index}", "w", copies)]
        saved += [f"i(vd{index})", f"i(vs{index})", f"i(vg{index})"]
    lines.append(".save " + " ".join(saved))
    return "\n".join(lines) + "\n"


def read_table(folder, gates, copies=COPIES):
    axis = grid()
    count = len(axis)
    names = ["v(d)", "v(s)"] + [f"i({kind}{index})" for index in range(len(gates))
                                for kind in ("vd", "vs", "vg")]
    vectors = read_raw(Path(folder) / "table.raw", names)

    # ngspice steps the drain inside the source sweep
    for name, expected in (("v(d)", np.tile(axis, count)), ("v(s)", np.repeat(axis, count))):
        if len(vectors[name]) != count * count:
            raise StudyError(f"{folder}: {len(vectors[name])} sweep points, {count * count} expected")
        if np.max(np.abs(vectors[name] - TABLE_LEVEL - expected)) > 1e-6:
            raise StudyError(f"{folder}: {name} does not follow the table grid")

    def plane(name):
        return vectors[name].reshape(count, count).T / copies

    currents = np.stack([np.stack([plane(f"i(vd{index})"), plane(f"i(vs{index})"),
                                   -plane(f"i(vg{index})")], axis=-1)
                         for index in range(len(gates))])
    return DeviceTable(gates, axis, currents)


def build_table(folder, models, stage, gates, temp=None):
    run("table.sp", folder, table_include(models, stage, gates), temp)
    return read_table(folder, gates)


class TieTable:
    """Current into a dummy whose drain, gate and source share one net, against its well.

    The kit's model resolves these junction currents to about 1e-18 A a device,
    so the samples are fitted by least squares to a spline with knots TIE_KNOT
    apart, to keep the noise out of the Newton slopes at 0 C.
    """

    def __init__(self, levels, currents):
        samples = Axis.of("dummy", levels)
        currents = np.asarray(currents, float)
        if currents.shape != (samples.count,):
            raise StudyError(f"dummy table of {currents.shape[0]} points, {samples.count} expected")
        self.currents = currents
        intervals = max(3, int(round((samples.stop - samples.start) / TIE_KNOT)))
        self.axis = Axis("dummy", samples.start, (samples.stop - samples.start) / intervals,
                         intervals + 1)
        index, t = self.axis.locate(np.asarray(levels, float), True)
        design = np.zeros((samples.count, self.axis.count + 2))
        np.put_along_axis(design, index[:, None] + np.arange(4), basis(t), axis=1)
        self.coefficients = np.linalg.lstsq(design, currents, rcond=None)[0]

    def __call__(self, level, strict=True):
        index, t = self.axis.locate(level, strict)
        block = self.coefficients[index[..., None] + np.arange(4)]
        return (np.einsum("...a,...a->...", basis(t), block),
                np.einsum("...a,...a->...", basis_slope(t), block) / self.axis.step)


def tie_axis():
    count = int(round(2 * TIE_SPAN / TIE_STEP)) + 1
    return np.linspace(-TIE_SPAN, TIE_SPAN, count)


def tie_include(models, stage, copies=COPIES):
    axis = tie_axis()
    return "\n".join([*models,
                      f".csparam low={TABLE_LEVEL + axis[0]:.9g}",
                      f".csparam high={TABLE_LEVEL + axis[-1] + TIE_STEP / 2:.9g}",
                      f".csparam step={TIE_STEP:.9g}",
                      f"vw w 0 dc {TABLE_LEVEL}", f"vt t 0 dc {TABLE_LEVEL}", "vm t x dc 0",
                      stage.line("x0", "x", "x", "x", "w", copies),
                      ".save v(t) i(vm)"]) + "\n"


def build_tie(folder, models, stage, temp=None, copies=COPIES):
    run("tie.sp", folder, tie_include(models, stage, copies), temp)
    axis = tie_axis()
    vectors = read_raw(Path(folder) / "tie.raw", ["v(t)", "i(vm)"])
    if len(vectors["v(t)"]) != len(axis) or np.max(np.abs(vectors["v(t)"] - TABLE_LEVEL - axis)) > 1e-6:
        raise StudyError(f"{folder}: v(t) does not follow the dummy axis")
    currents = vectors["i(vm)"] / copies

    # a junction current only rises with its voltage, so a fall is a sweep point that failed
    fall = np.diff(currents)
    if fall.min() < -TIE_FALL:
        at = axis[np.argmin(fall) + 1]
        raise StudyError(f"{folder}: dummy current falls by {-fall.min():.3g} A at {at:+.3f} V")
    return TieTable(axis, currents)


# ---- chains of stages ----------------------------------------------------------

@dataclass(frozen=True)
class Link:
    table: DeviceTable
    gate: str
    well: str
    lift: float = 0.0


@dataclass(frozen=True)
class Tie:
    table: TieTable
    node: int
    well: str


class Chain:
    """Stages in series from out (node 0) to gn, with dummies tied to any node."""

    def __init__(self, links, ties=()):
        self.links = tuple(links)
        self.ties = tuple(ties)
        if any(not 0 <= tie.node <= len(self.links) for tie in self.ties):
            raise StudyError("a dummy is tied to a node beyond the chain")
        groups = {}
        for index, link in enumerate(self.links):
            groups.setdefault(id(link.table), (link.table, []))[1].append(index)
        self.groups = [(table, np.array(columns)) for table, columns in groups.values()]
        self.guess = None

    def _currents(self, nodes, gates, wells, strict):
        shape = gates.shape + (3,)
        value, slope_drain, slope_source = np.empty(shape), np.empty(shape), np.empty(shape)
        for table, columns in self.groups:
            found = table(gates[:, columns] - wells[:, columns], nodes[:, columns] - wells[:, columns],
                          nodes[:, columns + 1] - wells[:, columns], strict)
            value[:, columns], slope_drain[:, columns], slope_source[:, columns] = found
        return value, slope_drain, slope_source

    def _ties(self, nodes, levels, strict):
        return [tie.table(nodes[:, tie.node] - levels[tie.well], strict) for tie in self.ties]

    def solve(self, levels):
        """Node voltages, the currents into every stage terminal and into every dummy."""
        out, gate_node = levels["out"], levels["gn"]
        points, count = len(out), len(self.links)
        gates = np.stack([levels[link.gate] + link.lift for link in self.links], axis=-1)
        wells = np.stack([levels[link.well] for link in self.links], axis=-1)
        if self.guess is not None and self.guess.shape == (points, count - 1):
            inner = self.guess.copy()
        else:
            inner = out[:, None] + np.outer(gate_node - out, np.arange(1, count) / count)

        rows = np.arange(count - 1)
        for _ in range(NEWTON_ITERATIONS if count > 1 else 0):
            nodes = np.column_stack([out, inner, gate_node])
            value, slope_drain, slope_source = self._currents(nodes, gates, wells, strict=False)
            residual = value[:, :-1, 1] + value[:, 1:, 0]
            jacobian = np.zeros((points, count - 1, count - 1))
            jacobian[:, rows, rows] = slope_source[:, :-1, 1] + slope_drain[:, 1:, 0]
            jacobian[:, rows[1:], rows[:-1]] = slope_drain[:, 1:-1, 1]
            jacobian[:, rows[:-1], rows[1:]] = slope_source[:, 1:-1, 0]
            for tie, (current, slope) in zip(self.ties, self._ties(nodes, levels, strict=False)):
                if 0 < tie.node < count:
                    residual[:, tie.node - 1] += current
                    jacobian[:, tie.node - 1, tie.node - 1] += slope
            step = np.linalg.solve(jacobian, -residual[..., None])[..., 0]
            step = np.clip(step, -NEWTON_STEP_LIMIT, NEWTON_STEP_LIMIT)
            inner = inner + step
            if np.max(np.abs(step)) < NEWTON_TOLERANCE:
                break
        else:
            if count > 1:
                raise StudyError(f"a chain of {count} stages did not converge in "
                                 f"{NEWTON_ITERATIONS} Newton steps")
        self.guess = inner
        nodes = np.column_stack([out, inner, gate_node])
        ties = [current for current, _ in self._ties(nodes, levels, strict=True)]
        return nodes, self._currents(nodes, gates, wells, strict=True)[0], ties

    def into(self, terminal, levels):
        """Current from the chain and its dummies into one terminal net."""
        _, value, ties = self.solve(levels)
        count = len(self.links)
        total = np.zeros(len(levels["out"]))
        if terminal == "out":
            total -= value[:, 0, 0]
        if terminal == "gn":
            total -= value[:, -1, 1]
        for index, link in enumerate(self.links):
            if link.gate == terminal:
                total -= value[:, index, 2]
            if link.well == terminal:
                total += value[:, index].sum(axis=-1)
        for tie, current in zip(self.ties, ties):
            if (tie.node == 0 and terminal == "out") or (tie.node == count and terminal == "gn"):
                total -= current
            if tie.well == terminal:
                total += current
        return total


@dataclass(frozen=True)
class HalfTables:
    stage: DeviceTable
    dummy: TieTable | None = None


def element(output, gate, halves, lift=0.0, dummies=True, reference="vgn"):
    """Output half with gate and well on out, gate half with gate and well on the reference.

    Each half carries its record's dummies at both of its end nets, in its own well.
    """
    outer, inner = halves
    links = ([Link(output.stage, "out", "out")] * outer.count
             + [Link(gate.stage, reference, reference, lift)] * inner.count)
    ties = []
    if dummies:
        middle, end = outer.count, outer.count + inner.count
        for tables, half, ends, well in ((output, outer, (0, middle), "out"),
                                         (gate, inner, (middle, end), reference)):
            if half.dummies and tables.dummy is None:
                raise StudyError("the element has dummies but no dummy table")
            ties += [Tie(tables.dummy, node, well) for node in ends] * half.dummies
    return Network([Chain(links, ties)])


def replica_element(table, count=2):
    """Both gates on the replica level vpr, every well on out."""
    return Chain([Link(table, "vpr", "out")] * count)


class Network:
    """Chains between out, gn and vgn, with levels against vgn."""

    def __init__(self, chains, **fixed):
        self.chains = tuple(chains)
        self.fixed = fixed

    def into(self, terminal, out, gate_node):
        out = np.asarray(out, float)
        levels = {"out": out, "gn": np.broadcast_to(np.asarray(gate_node, float), out.shape),
                  "vgn": np.zeros_like(out)}
        levels |= {name: np.full_like(out, value) for name, value in self.fixed.items()}
        return sum(chain.into(terminal, levels) for chain in self.chains)

    def into_gate_node(self, out, gate_node):
        return self.into("gn", out, gate_node)

    def average(self, shift, offset=0.0, swing=SWING, samples=SAMPLES, terminal="gn"):
        """Current into a terminal over one cycle of out = offset + swing, gn held at the shift."""
        phase = 2 * np.pi * np.arange(samples) / samples
        return float(np.mean(self.into(terminal, offset + swing * np.sin(phase), shift)))

    def small_signal(self, offset=0.0, step=SMALL_SIGNAL_STEP):
        """Resistance from gn to out and shunt from gn to vgn, out and gn at the offset."""
        current = self.into_gate_node(offset + np.array([step, -step, step, -step]),
                                      offset + np.array([0, 0, step, -step]))
        transfer = (current[0] - current[1]) / (2 * step)
        shunt = -(current[2] - current[3]) / (2 * step)
        return (1 / transfer if transfer else math.inf), (1 / shunt if shunt > 0 else math.inf)


def bisect(function, low, high, steps=BISECTION_STEPS):
    """Zero of a function that changes sign between low and high."""
    value_low, value_high = function(low), function(high)
    if not (math.isfinite(value_low) and math.isfinite(value_high)):
        raise StudyError(f"the function is not finite at the bracket ({value_low}, {value_high})")
    if value_low == 0:
        return low
    if value_high == 0:
        return high
    if (value_low > 0) == (value_high > 0):
        raise StudyError(f"no zero between {low * 1e3:+.1f} and {high * 1e3:+.1f} mV "
                         f"({value_low:.3g} and {value_high:.3g})")
    for _ in range(steps):
        middle = (low + high) / 2
        value = function(middle)
        if value == 0:
            return middle
        if (value > 0) == (value_low > 0):
            low, value_low = middle, value
        else:
            high = middle
    return (low + high) / 2


def gate_shift(network, bracket, offset=0.0, swing=SWING):
    """gn against vgn at which the mean current into gn vanishes, searched about the offset."""
    return bisect(lambda shift: network.average(shift, offset, swing),
                  offset - bracket, offset + bracket)


# ---- hand values -------------------------------------------------------------

def stage_hand(table, temp):
    """Zero-bias resistance of one stage and its hand value U_T / I_sat."""
    _, slope_drain, _ = table(0.0, 0.0, 0.0)
    saturated, _, _ = table(0.0, -SATURATION_DROP, 0.0)
    resistance = -1 / slope_drain[1]
    return resistance, thermal_voltage(temp) / saturated[1]


def slope_factor(table, temp, step=0.005):
    """n from the saturation current at two gate planes."""
    upper, _, _ = table(step, -SATURATION_DROP, 0.0)
    lower, _, _ = table(-step, -SATURATION_DROP, 0.0)
    return 2 * step / (thermal_voltage(temp) * math.log(lower[1] / upper[1]))


def swing_factor(temp, swing=SWING, samples=4096):
    """Mean of tanh^2(V sin / 2 U_T) over the cycle."""
    phase = 2 * np.pi * np.arange(samples) / samples
    return float(np.mean(np.tanh(swing * np.sin(phase) / (2 * thermal_voltage(temp))) ** 2))


def loading(resistance, shunt):
    return 1 + (resistance / shunt if math.isfinite(shunt) else 0.0)


def mismatch_hand(lift, temp, slope, resistance, shunt, swing=SWING):
    """Change of the shift when the gate half is lifted by `lift`."""
    return lift * swing_factor(temp, swing) / (slope * loading(resistance, shunt))


def offset_hand(offset, temp, resistance, shunt, swing=SWING):
    """Change of gn - vgn when the output common mode sits `offset` above vgn."""
    return offset * (1 - swing_factor(temp, swing)) / loading(resistance, shunt)
