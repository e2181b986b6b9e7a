# ----------------------------------------------------------------------------
# test_wiring.py             wiring capacitance from extracted netlists
# ----------------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "blocks" / "lna"))

import wiring  # noqa: E402

PAIRS = CASES / "wiring" / "pairs.spice"
CUT = CASES / "wiring" / "lna_ota_cut.spice"
SCRIPT = ROOT / "blocks" / "lna" / "wiring.py"
FEMTO = 1e-15

# Hand calculation for pairs.spice, in fF. C5 (ap to ap) and C11 (bn to bn)
# join two nodes of one net and count for nothing.
#   ap   = C0 2 + C1 10 + C3 1 + C12 3              = 16.0   to vss 10.0
#   an   = C0 2 + C2 8.5 + C4 1.5                   = 12.0   to vss  8.5
#   bp   = C6 0.5 + C7 4 + C10 1 + C12 3            =  8.5   to vss  4.0
#   bn   = C6 0.5 + C8 6 + C9 2.5                   =  9.0   to vss  6.0
#   vdd  = C3 1 + C4 1.5 + C9 2.5 + C10 1           =  6.0   to vss  0
#   vss  = C1 10 + C2 8.5 + C7 4 + C8 6             = 28.5
#   ap:an  difference 16 - 12 = +4.0,  mean 14.0,  +28.571 %,  coupling C0 2.0
#   bp:bn  difference 8.5 - 9 = -0.5,  mean 8.75,   -5.714 %,  coupling C6 0.5
EXPECTED = {
    "ap":  (16.0, 10.0),
    "an":  (12.0, 8.5),
    "bp":  (8.5, 4.0),
    "bn":  (9.0, 6.0),
    "vdd": (6.0, 0.0),
    "vss": (28.5, 0.0),
}


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def garbled(tmp_path, old, new):
    """pairs.spice with one line replaced (or removed, for new=None); its path and line."""
    lines = PAIRS.read_text().splitlines()
    number = lines.index(old)
    if new is None:
        del lines[number]
    else:
        lines[number] = new
    path = tmp_path / "garbled.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, number + 1


# ---- values and nodes --------------------------------------------------------

@pytest.mark.parametrize("text, farads", [
    ("5.35905e-15", 5.35905e-15),
    ("2.5f",        2.5e-15),
    ("0.001p",      1e-15),
    ("1F",          1e-15),
    ("3n",          3e-9),
    ("2u",          2e-6),
    ("1m",          1e-3),
    ("1k",          1e3),
    ("1MEG",        1e6),
    ("20a",         20e-18),
    (".5e-12",      0.5e-12),
])
def test_spice_values_and_suffixes(text, farads):
    assert wiring.spice_value(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "1.2.3", "f", "2.5ff", "1e", "--1", "1f5", ""])
def test_value_that_is_not_a_number_raises(text):
    with pytest.raises(ValueError):
        wiring.spice_value(text)


def test_net_of_node():
    assert wiring.net_of("gn_n__label10xn9") == "gn_n"
    assert wiring.net_of("tail_p__w_n3684_71263t0") == "tail_p"
    assert wiring.net_of("vss") == "vss"
    assert wiring.net_of("a__b__c") == "a"


# ---- totals ------------------------------------------------------------------

def test_hand_calculated_totals():
    capacitors = wiring.read_capacitors(PAIRS)
    assert len(capacitors) == 13
    net_totals = wiring.totals(capacitors)
    for net, (total, to_vss) in EXPECTED.items():
        assert net_totals[net].total / FEMTO == pytest.approx(total), net
        assert net_totals[net].ground / FEMTO == pytest.approx(to_vss), net
    assert "xin" not in net_totals


def test_same_net_capacitor_is_ignored():
    capacitors = wiring.read_capacitors(PAIRS)
    same = [capacitor for capacitor in capacitors if capacitor.name in ("C5", "C11")]
    assert len(same) == 2
    without = [capacitor for capacitor in capacitors if capacitor not in same]
    assert wiring.totals(capacitors) == wiring.totals(without)


def test_pair_with_first_larger():
    capacitors = wiring.read_capacitors(PAIRS)
    pair = wiring.pair_report(capacitors, "ap", "an")
    assert pair.first_total / FEMTO == pytest.approx(16.0)
    assert pair.second_total / FEMTO == pytest.approx(12.0)
    assert pair.difference / FEMTO == pytest.approx(4.0)
    assert pair.percent == pytest.approx(100 * 4.0 / 14.0)
    assert pair.coupling / FEMTO == pytest.approx(2.0)


def test_pair_with_second_larger():
    capacitors = wiring.read_capacitors(PAIRS)
    pair = wiring.pair_report(capacitors, "bp", "bn")
    assert pair.difference / FEMTO == pytest.approx(-0.5)
    assert pair.percent == pytest.approx(-100 * 0.5 / 8.75)
    assert pair.coupling / FEMTO == pytest.approx(0.5)


def test_pair_order_flips_only_the_sign():
    capacitors = wiring.read_capacitors(PAIRS)
    forward = wiring.pair_report(capacitors, "ap", "an")
    backward = wiring.pair_report(capacitors, "an", "ap")
    assert backward.difference == pytest.approx(-forward.difference)
    assert backward.percent == pytest.approx(-forward.percent)
    assert backward.coupling == forward.coupling


def test_lines_cut_from_the_ota_extraction():
    # Hand calculation in fF:
    #   gn_n = Cw0 5.35905 + Cw1 0.032725 + Cw2 2.70023 + Cw3 1.45721
    #        + Cw4 0.333365 + Cw5 14.7523 + Cw6 5.35905   = 29.99393, to vss 14.7523
    #   gn_p = Cw0 5.35905 + Cw6 5.35905                  = 10.7181,  coupling 10.7181
    #   gn_p:gn_n difference 10.7181 - 29.99393 = -19.27583, mean 20.356015, -94.694 %
    capacitors = wiring.read_capacitors(CUT)
    net_totals = wiring.totals(capacitors)
    assert net_totals["gn_n"].total / FEMTO == pytest.approx(29.99393)
    assert net_totals["gn_n"].ground / FEMTO == pytest.approx(14.7523)
    pair = wiring.pair_report(capacitors, "gn_p", "gn_n")
    assert pair.difference / FEMTO == pytest.approx(-19.27583)
    assert pair.percent == pytest.approx(-94.694, abs=1e-3)
    assert pair.coupling / FEMTO == pytest.approx(10.7181)


# ---- command line ------------------------------------------------------------

def test_command_line_report():
    result = run(PAIRS, "--pairs", "ap:an", "bp:bn", "--nets", "vdd", "vss")
    assert result.returncode == 0, result.stderr
    rows = {fields[0]: fields[1:] for fields in map(str.split, result.stdout.splitlines())
            if fields}
    for net, (total, to_vss) in EXPECTED.items():
        assert float(rows[net][0]) == pytest.approx(total), net
        if net == "vss":
            assert rows[net][1] == "-"
        else:
            assert float(rows[net][1]) == pytest.approx(to_vss), net
    assert [float(value) for value in rows["ap:an"]] == pytest.approx(
        [16.0, 12.0, 4.0, 28.57, 2.0], abs=5e-3)
    assert [float(value) for value in rows["bp:bn"]] == pytest.approx(
        [8.5, 9.0, -0.5, -5.71, 0.5], abs=5e-3)


# ---- failing inputs ----------------------------------------------------------

def failure(path, *arguments):
    """Exit status 1 and exactly one line on stderr, which names the file."""
    result = run(path, *(arguments or ("--nets", "ap")))
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert str(path) in lines[0]
    return lines[0]


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.spice"
    with pytest.raises(wiring.WiringError, match="cannot read"):
        wiring.read_capacitors(path)
    failure(path)


@pytest.mark.parametrize("old, new, reason", [
    ("C3 ap__w2 vdd 0.001p",   "C3 ap__w2 vdd",            "3 fields"),
    ("C3 ap__w2 vdd 0.001p",   "C3 ap__w2 vdd 0.001p m=2", "5 fields"),
    ("C4 an vdd 1.5e-15",      "C4 an vdd 1.5e-15.2",      "not a number"),
    ("C4 an vdd 1.5e-15",      "C4 an vdd ten",            "not a number"),
    ("C4 an vdd 1.5e-15",      "C4 an vdd -1.5e-15",       "negative"),
], ids=["three_fields", "five_fields", "two_points", "word", "negative"])
def test_garbled_capacitor_line_fails(tmp_path, old, new, reason):
    path, number = garbled(tmp_path, old, new)
    with pytest.raises(wiring.WiringError, match=reason) as error:
        wiring.read_capacitors(path)
    assert str(error.value).startswith(f"{path}:{number}:")
    assert f"{path}:{number}:" in failure(path)


def test_capacitor_without_subckt_fails(tmp_path):
    path, _ = garbled(tmp_path, ".subckt pairs ap an bp bn xin vdd vss", None)
    with pytest.raises(wiring.WiringError, match="outside the .subckt") as error:
        wiring.read_capacitors(path)
    assert str(error.value).startswith(f"{path}:5:")
    failure(path)


def test_file_without_subckt_or_capacitor_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing extracted\n.end\n")
    with pytest.raises(wiring.WiringError, match="without a .subckt") as error:
        wiring.read_capacitors(path)
    assert str(error.value).startswith(f"{path}:2:")
    failure(path)


def test_subckt_without_capacitor_fails(tmp_path):
    path = tmp_path / "no_capacitors.spice"
    lines = [line for line in PAIRS.read_text().splitlines() if not line.startswith("C")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(wiring.WiringError, match="no capacitor") as error:
        wiring.read_capacitors(path)
    assert str(error.value).startswith(f"{path}:2:")
    failure(path)


def test_truncated_netlist_fails(tmp_path):
    path, _ = garbled(tmp_path, ".ends pairs", None)
    with pytest.raises(wiring.WiringError, match="no .ends"):
        wiring.read_capacitors(path)
    failure(path)


@pytest.mark.parametrize("arguments", [
    ("--nets", "vdd", "nonet"),
    ("--nets", "xin"),
    ("--pairs", "ap:nonet"),
], ids=["absent", "device_only", "in_pair"])
def test_requested_net_not_in_netlist_fails(arguments):
    line = failure(PAIRS, *arguments)
    assert f"{PAIRS}:2:" in line
    assert "is on no capacitor" in line


def test_netlist_without_ground_capacitor_fails(tmp_path):
    path = tmp_path / "no_ground.spice"
    path.write_text(PAIRS.read_text().replace("vss", "vsub"))
    assert "no capacitor to the ground net vss" in failure(path)
