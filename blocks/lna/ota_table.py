#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ota_table.py               OTA figures, schematic against extraction
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys

CONFIG = "signoff/lna.toml"
CORNERS = ["tt", "ss_hot_low", "ff_cold_high"]
BENCHES = ["ota_op", "ota_ac", "cm_range"]
SAMPLES = 40
NETLISTS = {"schematic": ["--schematic"], "extracted": []}

FIGURE_LINE = re.compile(r"^(\w+) (\w+): (.+)$")
ROW_LINE = re.compile(r"^row (\w+), (?:met|missed)[^:]*: (-?[\d.eE+-]+) ")


class TableError(Exception):
    pass


def parse_figures(text, bench, corner):
    """name -> value from the line signoff sim prints for one bench and corner."""
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            figures = {}
            for item in match.group(3).split(", "):
                name, _, value = item.partition("=")
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    raise TableError(f"{bench} {corner}: cannot read {item!r}") from None
            return figures
    raise TableError(f"{bench} {corner}: no line of figures in the output")


def parse_rows(text):
    """row name -> judged value, from the row lines of signoff sim."""
    rows = {}
    for line in text.splitlines():
        match = ROW_LINE.match(line)
        if match:
            rows[match.group(1)] = float(match.group(2))
    return rows


def simulate(bench, corner, netlist, samples=None):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner] + NETLISTS[netlist]
    if samples:
        command += ["--samples", str(samples)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise TableError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def collect():
    """figure -> {(netlist, corner): value} over every OTA bench."""
    table = {}
    for bench in BENCHES:
        for corner in CORNERS:
            for netlist in NETLISTS:
                figures = parse_figures(simulate(bench, corner, netlist), bench, corner)
                for name, value in figures.items():
                    table.setdefault(f"{bench}.{name}", {})[(netlist, corner)] = value
    for netlist in NETLISTS:
        rows = parse_rows(simulate("offset", "tt", netlist, SAMPLES))
        for row, name in (("offset", "offset.vos_3sigma_mv"), ("offset_spread", "offset.vos_sigma_mv")):
            if row not in rows:
                raise TableError(f"offset on the {netlist}: no line for row {row}")
            table.setdefault(name, {})[(netlist, "tt")] = rows[row]
    return table


def number(value):
    if value is None:
        return "-"
    magnitude = abs(value)
    if magnitude >= 1e5:
        return f"{value:.3g}"
    if magnitude >= 100:
        return f"{value:.1f}"
    return f"{value:.3g}" if magnitude < 1 else f"{value:.2f}"


def rst(table):
    columns = [(corner, netlist) for corner in CORNERS for netlist in NETLISTS]
    head = ["figure"] + [f"{corner} {netlist[:3]}" for corner, netlist in columns]
    body = [[name] + [number(values.get((netlist, corner))) for corner, netlist in columns]
            for name, values in table.items()]
    widths = [max(len(line[k]) for line in [head] + body) for k in range(len(head))]
    rule = "  ".join("=" * w for w in widths)
    def line(cells):
        return "  ".join(cell.ljust(w) for cell, w in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(head), rule] + [line(b) for b in body] + [rule]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blocks/lna/ota_table.py")
    parser.parse_args(argv)
    try:
        table = collect()
    except TableError as error:
        print(f"ota_table.py: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(rst(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
