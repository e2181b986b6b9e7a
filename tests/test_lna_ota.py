# ----------------------------------------------------------------------------
# test_lna_ota.py            OTA schematic, its netlist and its symbol
# ----------------------------------------------------------------------------

import importlib.util
import os
import re
import subprocess

import pytest

from conftest import ROOT
from licmatch import views

LNA = ROOT / "blocks" / "lna"
IDEAL = re.compile(r"\{(vsource|isource|vcvs|vccs|ccvs|cccs|bsource|res|capa|ind|switch)"
                   r"[a-z_]*\.sym\}")

spec = importlib.util.spec_from_file_location("lna_schematic", LNA / "schematic.py")
schematic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(schematic)


@pytest.fixture(scope="module")
def netlist(xschem, tmp_path_factory):
    """The OTA schematic netlisted by xschem in batch mode with the kit's rc file."""
    out = tmp_path_factory.mktemp("xschem")
    os.makedirs(os.path.expanduser("~/.xschem"), exist_ok=True)
    rcfile = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/xschem/xschemrc")
    tcl = f"set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :{ROOT}/symbols"
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", rcfile, "--tcl", tcl,
                             "-o", str(out), str(LNA / "lna_ota.sch")],
                            capture_output=True, text=True, timeout=120)
    path = out / "lna_ota.spice"
    assert path.is_file(), result.stderr
    return path.read_text()


def test_netlist_pins_follow_the_symbol(netlist):
    symbol = (ROOT / "symbols" / "lna_ota.sym").read_text()
    assert views.spice_pins(netlist, "lna_ota") == views.symbol_pins(symbol) == schematic.PINS


def test_every_record_and_device_is_placed_once(netlist):
    lines = [line.split() for line in netlist.splitlines() if line[:1] in ("x", "X")]
    cells = [words[-1] for words in lines if words[0].startswith("x_")]
    assert sorted(cells) == sorted(schematic.RECORDS)
    devices = [words[0] for words in lines if not words[0].startswith("x_")]
    assert sorted(devices) == sorted(f"X{d[0]}" for d in schematic.DEVICES)


def test_lone_devices_carry_their_nets_and_sizes(netlist):
    lines = {line.split()[0]: line.split() for line in netlist.splitlines()
             if line.startswith("XM")}
    for name, model, w, l, fingers, drain, gate, source, bulk in schematic.DEVICES:
        words = lines[f"X{name}"]
        assert words[1:6] == [drain, gate, source, bulk, model]
        assert f"w={w:g}u" in words and f"l={l:g}u" in words and f"ng={fingers}" in words


def test_record_instances_carry_their_pins(netlist):
    for line in netlist.splitlines():
        if line.startswith("x_"):
            words = line.split()
            cell = words[-1]
            pins = views.symbol_pins((ROOT / "symbols" / f"{cell}.sym").read_text())
            assert words[1:-1] == pins, cell


def test_no_ideal_element_in_the_schematic():
    text = (LNA / "lna_ota.sch").read_text()
    assert not IDEAL.search(text)
    symbols = re.findall(r"^C \{([^}]+)\}", text, re.M)
    assert symbols and all(s.startswith("sg13g2_pr/sg13_") or s.startswith("lna_") or
                           s in ("lab_pin.sym", "iopin.sym") for s in symbols)


def test_committed_schematic_and_symbol_are_what_the_writer_gives():
    assert schematic.main(["--check"]) == 0


def test_writer_names_a_stale_file(tmp_path, monkeypatch, capsys):
    stale = tmp_path / "lna_ota.sch"
    stale.write_text("v {xschem version=3.4.7 file_version=1.2}\n")
    monkeypatch.setattr(schematic, "HERE", tmp_path)
    monkeypatch.setattr(schematic, "SYMBOLS", ROOT / "symbols")
    assert schematic.main(["--check"]) == 1
    assert "lna_ota.sch differs" in capsys.readouterr().out


def test_writer_fails_on_a_missing_symbol(tmp_path, monkeypatch):
    monkeypatch.setattr(schematic, "SYMBOLS", tmp_path)
    with pytest.raises(SystemExit, match="symbol .*lna_bias_p.sym not found"):
        schematic.schematic()
