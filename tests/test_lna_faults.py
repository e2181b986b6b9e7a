# ----------------------------------------------------------------------------
# test_lna_faults.py         the amplifier's circuit faults, built in a copy
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import tomllib
from collections import Counter

import pytest

from conftest import ROOT, require
from licmatch import caps, mos
from licmatch.checks import Extraction
from licmatch.dimensions import DUMMY, EMPTY
from licmatch.record import load

FAULTS = ROOT / "tests" / "faults"
LNA = ROOT / "blocks" / "lna"
MARK = "deliberate test bug"
FEEDBACK_ARRAYS = ("lna_cap_nn", "lna_cap_np", "lna_cap_pn", "lna_cap_pp")
BUILD = "schematics"
TIMEOUT_S = 120

# files that make schematics reads
COPIED = ("Makefile", "pyproject.toml", "src", "symbols", "blocks/lna")


class FaultError(Exception):
    pass


# ---- patches -------------------------------------------------------------------

def header(text):
    """The lines of a patch before its first file header."""
    lines = []
    for line in text.splitlines():
        if line.startswith(("--- ", "diff ", "Index: ")):
            break
        lines.append(line)
    return "\n".join(lines)


def apply(patch, copy):
    if not patch.is_file():
        raise FaultError(f"{patch}: patch not found")
    if MARK not in header(patch.read_text()).lower():
        raise FaultError(f"{patch}: its first lines do not say '{MARK}'")
    tool = require("patch")
    result = subprocess.run([tool, "-p1", "--forward", "--batch", "-i", str(patch)], cwd=copy,
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0:
        raise FaultError(f"{patch} does not apply: {result.stdout}{result.stderr}")


# ---- project copies ------------------------------------------------------------

def project_copy(folder):
    copy = folder / "project"
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, copy / name)
    (copy / "tests" / "cases").mkdir(parents=True)
    for record in (ROOT / "tests" / "cases").glob("*.toml"):
        shutil.copy2(record, copy / "tests" / "cases")
    (copy / "build").mkdir()
    (copy / "build" / "venv").symlink_to(ROOT / "build" / "venv")
    return copy


def build(copy):
    """The fault's build target, run in the copy."""
    tool = require("make")
    require("xschem")
    # The venv is the worktree's own, linked in, so make is told never to reinstall it
    # from the copy.
    result = subprocess.run([tool, "-o", "build/venv/.installed", BUILD], cwd=copy,
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    assert result.returncode == 0, f"make {BUILD}: {result.stdout[-2000:]}{result.stderr[-2000:]}"
    return result


@pytest.fixture
def faulty(tmp_path):
    """A copy of the project with one patch applied and built."""
    def make(name):
        copy = project_copy(tmp_path)
        apply(FAULTS / f"{name}.patch", copy)
        build(copy)
        return copy
    return make


# ---- built views ---------------------------------------------------------------

def subcircuit(spice, cell):
    """Device lines of one subcircuit, name -> (nodes and model, parameters)."""
    match = re.search(rf"^\.subckt {cell} .*?^\.ends", spice, re.M | re.S)
    assert match, f"no subcircuit {cell}"
    devices = {}
    for line in match[0].splitlines()[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        devices[words[0]] = ([word for word in words[1:] if "=" not in word], parameters)
    return devices


def drawn_map(plates):
    """Letters of the drawn MIM plates as rows, bottom row first."""
    xs = sorted({p.x for p in plates})
    ys = sorted({p.y for p in plates})
    grid = [[None] * len(xs) for _ in ys]
    for plate in plates:
        grid[ys.index(plate.y)][xs.index(plate.x)] = plate.unit
    return grid


def mapped(record):
    """The record's map as plate letters, inside its dummy rings."""
    ring = record.dummies
    width = len(record.pattern[0]) + 2 * ring
    rows = [[DUMMY] * width for _ in range(ring)]
    for row in record.pattern:
        rows.append([DUMMY] * ring + [DUMMY if x == EMPTY else x for x in row] + [DUMMY] * ring)
    return rows + [[DUMMY] * width for _ in range(ring)]


def finger_rows(fingers):
    """Letters of the active fingers of each drawn row, bottom row first."""
    rows = {}
    for finger in fingers:
        if finger.unit != "dummy":
            rows.setdefault(finger.y, []).append(finger)
    return ["".join(f.unit for f in sorted(rows[y], key=lambda f: f.x)) for y in sorted(rows)]


# ---- operating point -----------------------------------------------------------

def corners():
    limits = tomllib.loads((ROOT / "signoff" / "lna.limits.toml").read_text())
    return limits["corner"]


def current_limit():
    limits = tomllib.loads((ROOT / "signoff" / "lna.limits.toml").read_text())
    (row,) = [row for row in limits["spec"] if row["name"] == "current"]
    assert row["figure"] == "op.idd_ua"
    return row["max"]


def figure(log, name):
    """One figure printed exactly once as a finite number."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise FaultError(f"{name} is printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise FaultError(f"cannot read {name} from {found[0]!r}") from None
    if not math.isfinite(value):
        raise FaultError(f"{name} is {found[0]}")
    return value


def supply_current(netlist, corner, folder):
    """idd_ua of the OTA's op bench at one corner of the limits file."""
    tool = require("ngspice")
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice")
    process = corner["process"]
    bench = (LNA / "benches" / "ota_op.sp").read_text().replace("{vdd}", repr(corner["vdd"]))
    title, rest = bench.split("\n", 1)
    deck = "\n".join([title, f".lib cornerMOSlv.lib mos_{process}",
                      f".lib cornerMOShv.lib mos_{process}",
                      f".lib cornerCAP.lib cap_{corner.get('cap', 'typ')}",
                      f".temp {corner['temp']}", netlist, rest])
    folder.mkdir(parents=True)
    shutil.copy(os.path.join(kit, ".spiceinit"), folder / ".spiceinit")
    (folder / "ota_op.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run([tool, "-b", "ota_op.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=TIMEOUT_S, env=env)
    (folder / "op.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FaultError(f"ngspice exited with {result.returncode} in {folder}")
    return figure(result.stdout, "idd_ua")


# ---- feedback capacitor doubled ------------------------------------------------

def test_feedback_doubled_builds_two_feedback_units(faulty, tech):
    copy = faulty("feedback_doubled")
    for cell in FEEDBACK_ARRAYS:
        devices = subcircuit((copy / "build" / "spice" / f"{cell}.spice").read_text(), cell)
        assert devices["XCA"][1]["m"] == "2", cell
        assert devices["XCB"][1]["m"] == "100", cell

        record = load(copy / "blocks" / "lna" / "records" / f"{cell}.toml", tech)
        plates, _ = caps.read_plates(record, copy / "build" / "gds" / f"{cell}.gds", tech)
        plates = caps.classify(record, plates)
        assert Counter(p.unit for p in plates if p.unit != DUMMY) == {"A": 2, "B": 100}, cell
        assert drawn_map(plates) == mapped(record), cell


# ---- bias mirror doubled -------------------------------------------------------

def test_bias_mirror_doubled_builds_160_tail_units(faulty, tech):
    copy = faulty("bias_mirror_doubled")
    spice = copy / "build" / "spice"
    for path in (spice / "lna_bias_p.spice", spice / "lna_ota.spice"):
        devices = subcircuit(path.read_text(), "lna_bias_p")
        assert devices["XB"][0][0] == "tail_p"
        assert devices["XB"][1]["m"] == "160", path
        assert devices["XA"][1]["m"] == "2", path

    record = load(copy / "blocks" / "lna" / "records" / "lna_bias_p.toml", tech)
    extraction = Extraction(copy / "build" / "gds" / "lna_bias_p.gds", tech, record.name)
    fingers = mos.classify(extraction.fingers(), record)
    counts = Counter(f.unit for f in fingers if f.unit != "dummy")
    assert counts == {x: n * record.fingers for x, n in record.multiplier.items()}
    assert finger_rows(fingers) == ["".join(x * record.fingers for x in row)
                                    for row in record.pattern]


def test_bias_mirror_doubled_lifts_the_supply_current_past_its_row(tmp_path, capsys):
    limit = current_limit()
    currents = {}
    for name in ("clean", "bias_mirror_doubled"):
        copy = project_copy(tmp_path / name)
        if name != "clean":
            apply(FAULTS / f"{name}.patch", copy)
        build(copy)
        netlist = (copy / "build" / "spice" / "lna_ota.spice").read_text()
        currents[name] = {corner["name"]: supply_current(netlist, corner,
                                                         tmp_path / name / corner["name"])
                          for corner in corners()}
    with capsys.disabled():
        for name, values in currents.items():
            print(f"\nop.idd_ua {name}: "
                  + ", ".join(f"{corner} {value:.2f}" for corner, value in values.items()))
    assert all(value <= limit for value in currents["clean"].values()), currents
    assert all(value > limit for value in currents["bias_mirror_doubled"].values()), currents


# ---- patch rules ---------------------------------------------------------------

@pytest.mark.parametrize("patch", sorted(FAULTS.glob("*.patch")), ids=lambda p: p.stem)
def test_every_committed_patch_says_it_is_a_test_bug(patch):
    assert MARK in header(patch.read_text()).lower()


def unmarked(tmp_path, text):
    source = (FAULTS / "bias_mirror_doubled.patch").read_text()
    patch = tmp_path / "unmarked.patch"
    patch.write_text(text + source[source.index("--- "):])
    return patch


def test_patch_without_the_mark_is_refused(tmp_path):
    copy = project_copy(tmp_path)
    patch = unmarked(tmp_path, "The bias mirror is given 160 output units.\n\n")
    with pytest.raises(FaultError, match="do not say"):
        apply(patch, copy)
    assert "B = 80," in (copy / "blocks" / "lna" / "records" / "lna_bias_p.toml").read_text()


def test_mark_inside_the_diff_is_refused(tmp_path):
    copy = project_copy(tmp_path)
    patch = unmarked(tmp_path, "")
    patch.write_text(patch.read_text().replace(' ring       = "nwell"\n',
                                               f' ring       = "nwell"\n+# {MARK}\n', 1))
    with pytest.raises(FaultError, match="do not say"):
        apply(patch, copy)


def test_missing_patch_fails(tmp_path):
    with pytest.raises(FaultError, match="not found"):
        apply(tmp_path / "absent.patch", tmp_path)


def test_patch_that_does_not_apply_fails(tmp_path):
    copy = project_copy(tmp_path)
    apply(FAULTS / "bias_mirror_doubled.patch", copy)
    with pytest.raises(FaultError, match="does not apply"):
        apply(FAULTS / "bias_mirror_doubled.patch", copy)


# ---- figure reader -------------------------------------------------------------

def test_figure_is_read_once():
    assert figure("idd_ua = 5.487720e+00\n", "idd_ua") == pytest.approx(5.48772)


@pytest.mark.parametrize("log", ["", "idd_ua = 5.4\nidd_ua = 5.5\n", "idd_ua = five\n",
                                 "idd_ua = nan\n", "vcm_mv = 770\n"])
def test_missing_garbled_or_repeated_figure_fails(log):
    with pytest.raises(FaultError):
        figure(log, "idd_ua")
