#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# coupling.py                pair nets' coupling to every other net
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import layout as ota                                          # noqa: E402
from wiring import FEMTO, net_of, read_netlist                # noqa: E402


def by_neighbour(capacitors, net):
    found = {}
    for capacitor in capacitors:
        first, second = net_of(capacitor.first), net_of(capacitor.second)
        if first == second or net not in (first, second):
            continue
        other = second if first == net else first
        found[other] = found.get(other, 0.0) + capacitor.farads
    return found


def rows(capacitors, left, right):
    """(neighbour of left, its mirror at right, left fF, right fF) for every neighbour."""
    mine = {ota.partner(other): value for other, value in by_neighbour(capacitors, left).items()}
    theirs = by_neighbour(capacitors, right)
    table = []
    for other in sorted(set(mine) | set(theirs)):
        shown = right if other == right else other
        table.append((ota.partner(shown) if shown != right else left, shown,
                      mine.get(other, 0.0) / FEMTO, theirs.get(other, 0.0) / FEMTO))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blocks/lna/studies/ota_wiring/coupling.py")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--pairs", nargs="+", default=["gn_p:gn_n", "gp_p:gp_n", "o1n:o1p",
                                                        "outp:outn"])
    parser.add_argument("--min", type=float, default=0.5, help="smallest difference shown, fF")
    arguments = parser.parse_args(argv)
    capacitors = read_netlist(arguments.netlist).capacitors
    for text in arguments.pairs:
        left, right = text.split(":")
        print(f"{left}:{right}")
        print(f"  {'left neighbour':<16} {'right neighbour':<16} {'left/fF':>9} {'right/fF':>9}"
              f" {'diff/fF':>9}")
        for mine, theirs, a, b in rows(capacitors, left, right):
            if abs(a - b) >= arguments.min:
                print(f"  {mine:<16} {theirs:<16} {a:9.3f} {b:9.3f} {a - b:+9.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
