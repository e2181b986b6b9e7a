# ----------------------------------------------------------------------------
# test_structure.py          kind modules, imports and the XOR study
# ----------------------------------------------------------------------------

import ast
import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import RECORDS, ROOT
from licmatch import kinds
from licmatch.build import build
from licmatch.record import load

PACKAGE = ROOT / "src" / "licmatch"

spec = importlib.util.spec_from_file_location("xor_cells", ROOT / "studies" / "xor_cells.py")
xor_cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(xor_cells)


def module_imports(path):
    """Package modules imported at the top level of one source file."""
    name = ".".join(path.relative_to(PACKAGE.parent).with_suffix("").parts)
    if name.endswith(".__init__"):
        name = name[: -len(".__init__")]
        package = name
    else:
        package = name.rsplit(".", 1)[0]
    found = set()
    for node in ast.parse(path.read_text()).body:
        if isinstance(node, ast.ImportFrom):
            if node.level:
                base = package.split(".")
                base = base[: len(base) - node.level + 1]
                target = ".".join(base + ([node.module] if node.module else []))
            else:
                target = node.module or ""
            if not target.startswith("licmatch"):
                continue
            found.add(target)
            for alias in node.names:
                candidate = f"{target}.{alias.name}"
                if (PACKAGE.parent / Path(*candidate.split("."))).with_suffix(".py").exists():
                    found.add(candidate)
        elif isinstance(node, ast.Import):
            found |= {a.name for a in node.names if a.name.startswith("licmatch")}
    return name, found


def import_graph():
    graph = {}
    for path in sorted(PACKAGE.rglob("*.py")):
        name, found = module_imports(path)
        graph[name] = found - {name}
    return graph


# ---- kinds -------------------------------------------------------------------

@pytest.mark.parametrize("path", RECORDS, ids=lambda p: p.stem)
def test_every_record_has_one_kind_module(tech, path):
    module = kinds.module(load(path, tech))
    for name in ("draw", "device_lines", "check"):
        assert callable(getattr(module, name)), (module.__name__, name)


def test_an_unknown_pairing_of_kind_and_device_is_refused(tech):
    record = load(ROOT / "tests" / "cases" / "pair_n_min.toml", tech)
    record.kind = "cap_array"
    with pytest.raises(KeyError, match="no drawing module for a cap_array of sg13_lv_nmos"):
        kinds.module(record)


def test_the_kind_table_imports_nothing_of_the_package():
    _, found = module_imports(PACKAGE / "kinds.py")
    assert found == set()


def test_the_package_imports_in_no_circle():
    graph = import_graph()
    assert "licmatch.mos" in graph and "licmatch.pseudo" in graph
    state = {}

    def visit(node, trail):
        state[node] = "open"
        for target in sorted(graph.get(node, ())):
            if state.get(target) == "open":
                raise AssertionError(" -> ".join(trail + [node, target]))
            if target not in state:
                visit(target, trail + [node])
        state[node] = "done"

    for node in sorted(graph):
        if node not in state:
            visit(node, [])


def test_a_planted_circle_is_found(monkeypatch):
    graph = import_graph()
    graph["licmatch.views"] = graph["licmatch.views"] | {"licmatch.build"}
    monkeypatch.setattr(sys.modules[__name__], "import_graph", lambda: graph)
    with pytest.raises(AssertionError, match="licmatch.build -> licmatch.views -> licmatch.build"):
        test_the_package_imports_in_no_circle()


def test_the_pcell_study_is_outside_the_package():
    assert not (PACKAGE / "pcell_study.py").exists()
    assert (ROOT / "studies" / "pcell" / "study.py").is_file()


# ---- XOR of built cells --------------------------------------------------------

@pytest.fixture
def two_builds(tech, tmp_path):
    path = ROOT / "tests" / "cases" / "pair_n_abba_tail.toml"
    record = load(path, tech)
    before = build(record, tech, tmp_path / "before")["gds"]
    after = build(record, tech, tmp_path / "after")["gds"]
    return before, after


def run_xor(before, after):
    return subprocess.run([sys.executable, str(ROOT / "studies" / "xor_cells.py"),
                           str(before), str(after)], capture_output=True, text=True)


def test_xor_of_equal_builds_is_empty(two_builds):
    before, after = two_builds
    assert xor_cells.compare(before, after) == []
    result = run_xor(before.parent, after.parent)
    assert result.returncode == 0
    assert "1 cells compared, XOR empty" in result.stdout


@pytest.mark.parametrize("layer, step", [((8, 0), 5), ((1, 0), -5)])
def test_xor_names_a_shape_moved_by_one_grid_step(tech, two_builds, layer, step):
    before, after = two_builds
    layout = kdb.Layout()
    layout.read(str(after))
    cell = layout.top_cells()[0]
    shapes = cell.shapes(layout.find_layer(*layer))
    first = next(iter(shapes.each()))
    shapes.transform(first, kdb.Trans(kdb.Vector(step, 0)))
    layout.write(str(after))
    problems = xor_cells.compare(before, after)
    assert len(problems) == 1 and problems[0].startswith(f"layer {layer[0]}/{layer[1]}: XOR")
    assert run_xor(before.parent, after.parent).returncode == 1


def test_xor_names_a_moved_label(two_builds):
    before, after = two_builds
    layout = kdb.Layout()
    layout.read(str(after))
    cell = layout.top_cells()[0]
    texts = cell.shapes(layout.find_layer(8, 25))
    label = next(s for s in texts.each() if s.is_text())
    label.text = kdb.Text(label.text.string, label.text.x + 5, label.text.y)
    layout.write(str(after))
    assert xor_cells.compare(before, after) == ["layer 8/25: labels differ"]


def test_xor_fails_on_a_missing_cell_or_an_empty_folder(two_builds, tmp_path):
    before, after = two_builds
    after.unlink()
    result = run_xor(before.parent, after.parent)
    assert result.returncode == 1 and "only in before" in result.stdout
    empty = tmp_path / "empty"
    empty.mkdir()
    result = run_xor(empty, before.parent)
    assert result.returncode == 1 and "no GDS files" in result.stdout


def test_xor_fails_on_a_garbled_gds(two_builds):
    before, after = two_builds
    after.write_bytes(b"\x00\x06\x00\x02garbled")
    result = run_xor(before.parent, after.parent)
    assert result.returncode == 1
    assert "pair_n_abba_tail.gds: cannot be read" in result.stdout
