# ----------------------------------------------------------------------------
# test_views.py              SPICE subcircuit and symbol pins
# ----------------------------------------------------------------------------

import os
import re
import subprocess

import pytest

from conftest import RECORDS, ROOT
from licmatch import mos, views
from licmatch.build import build, netlist
from licmatch.record import load


@pytest.fixture(scope="module")
def built(tmp_path_factory, tech):
    out = tmp_path_factory.mktemp("views")
    return {path.stem: build(load(path, tech), tech, out) for path in RECORDS}


@pytest.mark.parametrize("path", RECORDS, ids=lambda p: p.stem)
def test_symbol_and_subcircuit_pins_agree(built, path):
    paths = built[path.stem]
    spice_pins = views.spice_pins(paths["spice"].read_text(), path.stem)
    symbol_pins = views.symbol_pins(paths["sym"].read_text())
    assert spice_pins == symbol_pins
    assert len(set(spice_pins)) == len(spice_pins)


@pytest.mark.parametrize("path", RECORDS, ids=lambda p: p.stem)
def test_committed_symbol_is_current(built, path):
    committed = ROOT / "symbols" / f"{path.stem}.sym"
    assert committed.read_text() == built[path.stem]["sym"].read_text()


def test_device_lines_of_the_tail_case(tech):
    from conftest import CASES
    record = load(CASES / "pair_n_abba_tail.toml", tech)
    lines = mos.device_lines(record, mos.build_map(record))
    assert lines == [
        "XA outn inp tail vss sg13_lv_nmos w=2u l=0.5u ng=2 m=2",
        "XB outp inn tail vss sg13_lv_nmos w=2u l=0.5u ng=2 m=2",
        "XDUMMY0 tail vss vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=2",
        "XDUMMY1 vss vss vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=2",
    ]


def test_subcircuit_is_written_from_the_record_not_the_cell(tech, tmp_path):
    from conftest import CASES
    record = load(CASES / "pair_n_abba_tail.toml", tech)
    paths = build(record, tech, tmp_path)
    paths["gds"].unlink()
    assert netlist(record, mos.build_map(record)) == paths["spice"].read_text()


@pytest.mark.usefixtures("xschem")
def test_xschem_netlists_the_symbol_in_pin_order(built, tmp_path):
    # a one-instance schematic, netlisted by xschem in batch mode
    name = "pair_n_abba_tail"
    symbol = built[name]["sym"]
    pins = views.symbol_pins(symbol.read_text())
    places = {}
    for line in symbol.read_text().splitlines():
        if line.startswith("B 5 "):
            x1, y1, x2, y2 = (float(v) for v in line.split()[2:6])
            pin = re.search(r"name=(\S+)", line).group(1)
            places[pin] = ((x1 + x2) / 2, (y1 + y2) / 2)
    nets = [f"n_{pin}" for pin in pins]
    schematic = tmp_path / "top.sch"
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{symbol}}} 0 0 0 0 {{name=x1}}"]
    for k, (pin, net) in enumerate(zip(pins, nets)):
        x, y = places[pin]
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=p{k} lab={net}}}")
    schematic.write_text("\n".join(lines) + "\n")
    os.makedirs(os.path.expanduser("~/.xschem"), exist_ok=True)
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory",
         "-o", str(tmp_path), str(schematic)],
        capture_output=True, text=True, timeout=120)
    netlist = tmp_path / "top.spice"
    assert netlist.is_file(), result.stderr
    instance = [l for l in netlist.read_text().splitlines() if l.lower().startswith("x1 ")]
    assert len(instance) == 1
    words = instance[0].split()
    assert words[-1] == name
    assert words[1:-1] == nets


def test_mirror_bench_instances_follow_the_subcircuit_pins(built):
    # node names in the deck start with the pin they are wired to; 0 is vss
    deck = (ROOT / "benches" / "primitives" / "mirror.sp").read_text()
    instances = [line.split() for line in deck.splitlines() if re.match(r"X\d+\s", line)]
    assert instances
    mirrors = sorted(p.stem for p in RECORDS if p.stem.startswith("mirror_"))
    assert sorted(words[-1] for words in instances) == mirrors
    for words in instances:
        name, nodes = words[-1], words[1:-1]
        pins = views.spice_pins(built[name]["spice"].read_text(), name)
        assert len(nodes) == len(pins)
        for node, pin in zip(nodes, pins):
            expected = {"vss": "0", "vdd": "vdd"}.get(pin, pin[0])
            assert node == expected or node.startswith(expected) and node != "vdd", (name, node, pin)
