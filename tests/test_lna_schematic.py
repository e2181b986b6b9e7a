# ----------------------------------------------------------------------------
# test_lna_schematic.py      amplifier schematic, its netlist and its gate nodes
# ----------------------------------------------------------------------------

import importlib.util
import os
import re
import subprocess

import pytest

from conftest import ROOT, build_all
from licmatch import views

LNA = ROOT / "blocks" / "lna"
IDEAL = re.compile(r"\{(vsource|isource|vcvs|vccs|ccvs|cccs|bsource|res|capa|ind|switch)"
                   r"[a-z_]*\.sym\}")

spec = importlib.util.spec_from_file_location("lna_schematic", LNA / "schematic.py")
schematic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(schematic)

# A diffusion on a gate node must sit in a well on the net that holds the node:
# an n-well for a PMOS, an isolated p-well for an NMOS.
GATE_WELLS = {"gn_p": "vgn", "gn_n": "vgn", "gp_p": "vbp", "gp_n": "vbp"}


@pytest.fixture(scope="module")
def netlist(xschem, tmp_path_factory):
    """The amplifier schematic netlisted by xschem in batch mode with the kit's rc file."""
    out = tmp_path_factory.mktemp("xschem")
    os.makedirs(os.path.expanduser("~/.xschem"), exist_ok=True)
    rcfile = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/xschem/xschemrc")
    tcl = (f"set top_is_subckt 1; set undo_type memory; "
           f"append XSCHEM_LIBRARY_PATH :{ROOT}/symbols:{LNA}")
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", rcfile, "--tcl", tcl,
                             "-o", str(out), str(LNA / "lna.sch")],
                            capture_output=True, text=True, timeout=120)
    path = out / "lna.spice"
    assert path.is_file(), result.stderr
    text = path.read_text()
    return text[text.index(".subckt lna "):text.index(".ends", text.index(".subckt lna "))]


@pytest.fixture(scope="module")
def cells(tech, tmp_path_factory):
    out = tmp_path_factory.mktemp("records")
    return build_all(sorted((LNA / "records").glob("*.toml")), tech, out)


def test_netlist_pins_follow_the_symbol(netlist):
    symbol = (LNA / "lna.sym").read_text()
    assert views.spice_pins(netlist, "lna") == views.symbol_pins(symbol) == schematic.AMP_PINS


def test_every_cell_and_device_is_placed_once(netlist):
    lines = [line.split() for line in netlist.splitlines() if line[:1] in ("x", "X")]
    assert sorted(w[-1] for w in lines if w[0].startswith("x_")) == sorted(schematic.AMP_RECORDS)
    devices = [w[0] for w in lines if not w[0].startswith("x_")]
    assert sorted(devices) == sorted(f"X{d[0]}" for d in schematic.AMP_DEVICES)


def test_no_ideal_element_in_the_schematic():
    text = (LNA / "lna.sch").read_text()
    assert not IDEAL.search(text)


def diffusions(netlist, cells):
    """(device, net, bulk, model) for every drain and source, cells flattened one level."""
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("XM"):
            found += [(words[0], net, words[4], words[5]) for net in (words[1], words[3])]
        elif words[0].startswith("x_") and words[-1] != "lna_ota":
            cell = words[-1]
            text = cells[cell][1]["spice"].read_text()
            ports = views.spice_pins(text, cell)
            local = dict(zip(ports, words[1:-1]))
            for inner in text.splitlines():
                parts = inner.split()
                if parts and parts[0].startswith("X") and parts[5].startswith("sg13_"):
                    net = lambda n: local.get(n, f"{words[0]}.{n}")
                    found += [(f"{words[0]}.{parts[0]}", net(n), net(parts[4]), parts[5])
                              for n in (parts[1], parts[3])]
    return found


def test_every_diffusion_on_a_gate_node_sits_in_its_holding_well(netlist, cells):
    seen = set()
    for device, net, bulk, model in diffusions(netlist, cells):
        if net in GATE_WELLS:
            seen.add(net)
            assert bulk == GATE_WELLS[net], (device, net, bulk)
    assert seen == set(GATE_WELLS)


def test_the_gate_node_rule_catches_a_well_on_the_output(netlist, cells):
    moved = netlist.replace("XMSPP gp_p rstb vbp vbp", "XMSPP gp_p rstb vbp outn")
    assert moved != netlist
    with pytest.raises(AssertionError):
        test_every_diffusion_on_a_gate_node_sits_in_its_holding_well(moved, cells)


def test_the_gate_node_rule_catches_an_nmos_switch_on_the_substrate(netlist, cells):
    moved = netlist.replace("XMSNP gp_p rst vbp vbp", "XMSNP gp_p rst vbp vss")
    assert moved != netlist
    with pytest.raises(AssertionError):
        test_every_diffusion_on_a_gate_node_sits_in_its_holding_well(moved, cells)


def test_reset_shorts_the_outputs_through_both_switch_kinds(netlist):
    shorts = [line.split() for line in netlist.splitlines()
              if line.startswith("XM") and {line.split()[1], line.split()[3]} == {"outp", "outn"}]
    kinds = {(words[2], words[5]) for words in shorts}
    assert kinds == {("rst", "sg13_hv_nmos"), ("rstb", "sg13_hv_pmos")}
