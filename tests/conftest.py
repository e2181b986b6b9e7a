# ----------------------------------------------------------------------------
# conftest.py                shared fixtures of the licmatch tests
# ----------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from licmatch.build import build
from licmatch.record import load
from licmatch.tech import LAYER_PROPERTIES, TECH_JSON, Tech, default_tech, pdk_root

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BLOCK_RECORDS = sorted((ROOT / "blocks" / "lna" / "records").glob("*.toml"))
RECORDS = sorted(CASES.glob("*.toml")) + BLOCK_RECORDS


@pytest.fixture(scope="session")
def tech():
    return default_tech()


# ---- tools -------------------------------------------------------------------

def require(tool):
    """Path of the tool, or a failed test that names it."""
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not installed", pytrace=False)
    return path


@pytest.fixture(scope="session")
def ngspice():
    return require("ngspice")


@pytest.fixture(scope="session")
def klayout():
    return require("klayout")


@pytest.fixture(scope="session")
def xschem():
    return require("xschem")


# ---- kit copies --------------------------------------------------------------

def kit_copy(tmp_path):
    root = tmp_path / "kit"
    for relative in (TECH_JSON, LAYER_PROPERTIES):
        target = root / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(pdk_root() / relative, target)
    return root


def kit_with(tmp_path, key, value):
    """Kit data from a copy with one techParams entry set, or removed when value is None."""
    root = kit_copy(tmp_path)
    path = root / TECH_JSON
    data = json.loads(path.read_text())
    if value is None:
        del data["techParams"][key]
    else:
        data["techParams"][key] = value
    path.write_text(json.dumps(data))
    return Tech(root)


def build_all(paths, tech, out):
    """Record and built views of each path, by file stem."""
    cells = {}
    for path in paths:
        record = load(path, tech)
        cells[path.stem] = (record, build(record, tech, out))
    return cells


def read(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout, layout.top_cells()[0]


def region(layout, cell, tech, name):
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def cut_out(layout, cell, tech, cut, names=("Activ", "Metal1", "Cont")):
    """Remove the region cut from each named layer of the cell."""
    for name in names:
        index = layout.find_layer(*tech.layer(name))
        shapes = kdb.Region(cell.shapes(index))
        cell.shapes(index).clear()
        cell.shapes(index).insert(shapes - cut)


# ---- the OTA's record cells ----------------------------------------------------

@pytest.fixture(scope="session")
def ota_cells(tech, tmp_path_factory):
    """GDS folder of the OTA's record cells, built once."""
    import sys
    sys.path.insert(0, str(ROOT / "blocks" / "lna"))
    from schematic import RECORDS
    out = tmp_path_factory.mktemp("ota_cells")
    build_all([p for p in BLOCK_RECORDS if p.stem in RECORDS], tech, out)
    return out / "gds"


def mirrored(shapes):
    """(layer, box) shapes mirrored about the OTA's axis."""
    return [(layer, b.transformed(kdb.Trans(kdb.Trans.M90))) for layer, b in shapes]
