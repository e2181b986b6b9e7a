#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wiring.py            wiring capacitance of nets from Magic extraction
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

GROUND = "vss"
FEMTO = 1e-15

# SPICE scale suffixes in any case. Note that f is femto, so 1F reads as 1e-15
# as in SPICE and never as one farad.
SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?",
                   re.IGNORECASE)


class WiringError(Exception):
    pass


@dataclass(frozen=True)
class Capacitor:
    name:   str
    first:  str
    second: str
    farads: float
    line:   int


@dataclass(frozen=True)
class Netlist:
    path:        Path
    subckt:      str
    subckt_line: int
    capacitors:  list


@dataclass(frozen=True)
class NetTotal:
    total:  float
    ground: float


@dataclass(frozen=True)
class PairReport:
    first:        str
    second:       str
    first_total:  float
    second_total: float
    difference:   float
    percent:      float
    coupling:     float


# ---- parsing -----------------------------------------------------------------

def net_of(node):
    return node.split("__", 1)[0]


def spice_value(text):
    """Value of a SPICE number such as 5.35905e-15, 2.5f or 0.001p."""
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(f"'{text}' is not a number")
    number, suffix = match.groups()
    return float(number) * (SCALES[suffix.lower()] if suffix else 1.0)


def logical_lines(lines, path):
    """Yield (line number, text), with continuation lines joined to their start."""
    start, text = 0, None
    for number, raw in enumerate(lines, 1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if text is None:
                raise WiringError(f"{path}:{number}: continuation line with nothing to continue")
            text += " " + stripped[1:]
            continue
        if text is not None:
            yield start, text
        start, text = number, stripped
    if text is not None:
        yield start, text


def read_netlist(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WiringError(f"{path}: cannot read ({error.strerror or error})") from None

    subckt, subckt_line, ended = None, 0, False
    capacitors = []
    for number, text in logical_lines(lines, path):
        where = f"{path}:{number}"
        if not text or text.startswith("*"):
            continue
        fields = text.split()
        keyword = fields[0].lower()

        # subcircuit bounds
        if keyword == ".subckt":
            if subckt is not None:
                raise WiringError(f"{where}: second .subckt, the netlist is not flat")
            if len(fields) < 2:
                raise WiringError(f"{where}: .subckt without a name")
            subckt, subckt_line = fields[1], number
            continue
        if keyword == ".ends":
            if subckt is None:
                raise WiringError(f"{where}: .ends without .subckt")
            ended = True
            continue
        if not keyword.startswith("c"):
            continue

        # capacitors
        if subckt is None or ended:
            raise WiringError(f"{where}: capacitor outside the .subckt")
        if len(fields) != 4:
            raise WiringError(f"{where}: capacitor with {len(fields)} fields, expected 4"
                              " (name, two nodes, value)")
        name, first, second, value = fields
        try:
            farads = spice_value(value)
        except ValueError as error:
            raise WiringError(f"{where}: capacitor {name} value {error}") from None
        if farads < 0:
            raise WiringError(f"{where}: capacitor {name} is negative ({value})")
        capacitors.append(Capacitor(name, first, second, farads, number))

    # whole-file checks
    last = len(lines)
    if subckt is None:
        raise WiringError(f"{path}:{last}: end of file without a .subckt line")
    if not ended:
        raise WiringError(f"{path}:{last}: end of file inside .subckt {subckt}, no .ends")
    if not capacitors:
        raise WiringError(f"{path}:{subckt_line}: no capacitor in .subckt {subckt}")
    return Netlist(path, subckt, subckt_line, capacitors)


def read_capacitors(path):
    return read_netlist(path).capacitors


# ---- totals ------------------------------------------------------------------

def totals(capacitors, ground=GROUND):
    """Total and ground capacitance in F of every net on a capacitor."""
    total, to_ground = {}, {}
    for capacitor in capacitors:
        first, second = net_of(capacitor.first), net_of(capacitor.second)
        for net in (first, second):
            total.setdefault(net, 0.0)
            to_ground.setdefault(net, 0.0)

        # A capacitor between two nodes of one net sits inside that net's own
        # RC network. It loads no other net, so it adds to no total.
        if first == second:
            continue

        total[first] += capacitor.farads
        total[second] += capacitor.farads
        if second == ground:
            to_ground[first] += capacitor.farads
        if first == ground:
            to_ground[second] += capacitor.farads
    return {net: NetTotal(total[net], to_ground[net]) for net in total}


def coupling(capacitors, first, second):
    if first == second:
        raise ValueError(f"coupling of net {first} with itself")
    return sum(capacitor.farads for capacitor in capacitors
               if {net_of(capacitor.first), net_of(capacitor.second)} == {first, second})


def pair_report(capacitors, first, second, net_totals=None):
    """Totals of a pair, its difference (first minus second) and its coupling, in F."""
    net_totals = net_totals or totals(capacitors)
    for net in (first, second):
        if net not in net_totals:
            raise ValueError(f"net {net} is on no capacitor")
    first_total, second_total = net_totals[first].total, net_totals[second].total
    difference = first_total - second_total
    mean = (first_total + second_total) / 2
    if not mean > 0:
        raise ValueError(f"pair {first}:{second} has no capacitance")
    return PairReport(first, second, first_total, second_total, difference,
                      100 * difference / mean, coupling(capacitors, first, second))


# ---- report ------------------------------------------------------------------

def requested(netlist, nets, net_totals, ground=GROUND):
    if ground not in net_totals:
        raise WiringError(f"{netlist.path}:{netlist.subckt_line}: no capacitor to the"
                          f" ground net {ground} in .subckt {netlist.subckt}")
    for net in nets:
        if net not in net_totals:
            raise WiringError(f"{netlist.path}:{netlist.subckt_line}: net {net} is on no"
                              f" capacitor of .subckt {netlist.subckt}")


def report(netlist, pairs, nets, ground=GROUND):
    net_totals = totals(netlist.capacitors, ground)
    listed = list(dict.fromkeys([net for pair in pairs for net in pair] + list(nets)))
    requested(netlist, listed, net_totals, ground)

    lines = [f"{netlist.path}  .subckt {netlist.subckt}  {len(netlist.capacitors)} capacitors",
             "",
             f"{'net':<10} {'total/fF':>10} {'to ' + ground + '/fF':>10}"]
    for net in listed:
        entry = net_totals[net]
        # the ground net has no capacitance to itself, so its column is left empty
        to_ground = "-" if net == ground else f"{entry.ground / FEMTO:.3f}"
        lines.append(f"{net:<10} {entry.total / FEMTO:>10.3f} {to_ground:>10}")

    if pairs:
        lines += ["",
                  f"{'pair':<16} {'first/fF':>10} {'second/fF':>10} {'diff/fF':>9}"
                  f" {'diff/%':>8} {'coupling/fF':>12}"]
    for first, second in pairs:
        pair = pair_report(netlist.capacitors, first, second, net_totals)
        lines.append(f"{first + ':' + second:<16} {pair.first_total / FEMTO:>10.3f}"
                     f" {pair.second_total / FEMTO:>10.3f} {pair.difference / FEMTO:>+9.3f}"
                     f" {pair.percent:>+8.2f} {pair.coupling / FEMTO:>12.3f}")
    return "\n".join(lines)


def pair_argument(text):
    first, colon, second = text.partition(":")
    if not colon or not first or not second or ":" in second:
        raise argparse.ArgumentTypeError(f"pair '{text}' is not NET:NET")
    if first == second:
        raise argparse.ArgumentTypeError(f"pair '{text}' names one net twice")
    return first, second


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="blocks/lna/wiring.py",
        description="wiring capacitance of nets in a netlist from Magic R/C extraction")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--pairs", nargs="+", type=pair_argument, default=[],
                        metavar="NET:NET", help="pairs to compare, difference is first minus second")
    parser.add_argument("--nets", nargs="+", default=[], metavar="NET")
    arguments = parser.parse_args(argv)
    if not arguments.pairs and not arguments.nets:
        parser.error("give --pairs, --nets or both")
    try:
        print(report(read_netlist(arguments.netlist), arguments.pairs, arguments.nets))
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
