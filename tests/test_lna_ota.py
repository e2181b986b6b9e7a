# ----------------------------------------------------------------------------
# test_lna_ota.py            OTA schematic, its netlist and its symbol
# ----------------------------------------------------------------------------

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, build_all
from licmatch import views

sys.path.insert(0, str(ROOT / "blocks" / "lna"))
import sizing  # noqa: E402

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
    tcl = (f"set top_is_subckt 1; set undo_type memory; "
           f"append XSCHEM_LIBRARY_PATH :{ROOT}/symbols:{LNA}")
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", rcfile, "--tcl", tcl,
                             "-o", str(out), str(LNA / "lna_ota.sch")],
                            capture_output=True, text=True, timeout=120)
    path = out / "lna_ota.spice"
    assert path.is_file(), result.stderr
    return path.read_text()


@pytest.fixture(scope="module")
def ota(netlist, tech, tmp_path_factory):
    """The OTA netlist as make writes it: xschem's instances, then the records."""
    out = tmp_path_factory.mktemp("records")
    cells = build_all(sorted((LNA / "records").glob("*.toml")), tech, out)
    used = sorted({line.split()[-1] for line in netlist.splitlines() if line.startswith("x_")})
    parts = [line for line in netlist.splitlines() if line != ".end"]
    return "\n".join(parts) + "\n" + "".join(cells[name][1]["spice"].read_text()
                                             for name in used)


def run_offset(ota, folder, seed, mismatch=True):
    """One sample of the committed offset bench at tt, as signoff lays it out."""
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice")
    section = "mos_tt_mismatch" if mismatch else "mos_tt"
    bench = (LNA / "benches" / "offset.sp").read_text().replace("{vdd}", "1.2")
    title, rest = bench.split("\n", 1)
    deck = "\n".join([title, f".lib cornerMOSlv.lib {section}", f".lib cornerMOShv.lib {section}",
                      ".lib cornerCAP.lib cap_typ", f".option seed={seed}", ".temp 27",
                      ota, rest])
    folder.mkdir()
    shutil.copy(os.path.join(kit, ".spiceinit"), folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120, env=dict(os.environ, PDK="ihp-sg13g2"))
    found = re.findall(r"^vos_mv\s*=\s*(\S+)$", result.stdout, re.M)
    assert result.returncode == 0 and len(found) == 1, result.stdout[-2000:]
    return float(found[0])


@pytest.mark.usefixtures("ngspice")
def test_offset_of_40_samples_against_the_sizing(ota, tmp_path):
    values = [run_offset(ota, tmp_path / f"s{seed}", seed) for seed in range(1, 41)]
    mean = sum(values) / len(values)
    spread = 3 * math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    pseudo = sizing.pseudo_element("replica_hv", sizing.PSEUDO_LENGTH)
    bias, _ = sizing.pseudo_element(sizing.BIAS_ELEMENT, sizing.PSEUDO_LENGTH)
    (_, figures, _, _), _ = sizing.choose((*pseudo, bias), sizing.replica_levels())
    estimate = figures["tt"]
    # Pelgrom of both pairs, the PMOS one referred through gm_p / gm_n; 40 samples
    # hold the spread to about 11 %, so a factor of 2 either way falls outside
    ratio = spread / (estimate.offset_3sigma * 1e3)
    assert 0.7 < ratio < 1.4, (spread, estimate.offset_3sigma, values)


@pytest.mark.usefixtures("ngspice")
def test_offset_without_the_mismatch_section_has_no_spread(ota, tmp_path):
    values = [run_offset(ota, tmp_path / f"s{seed}", seed, mismatch=False) for seed in (1, 2, 3)]
    assert max(values) - min(values) < 1e-6


def test_netlist_pins_follow_the_symbol(netlist):
    symbol = (LNA / "lna_ota.sym").read_text()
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
        schematic.outputs()
