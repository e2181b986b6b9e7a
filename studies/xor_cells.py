#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# xor_cells.py               layer-by-layer XOR of two sets of built cells
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as kdb


def shapes(path):
    """Merged region and texts of every layer of the one top cell of a GDS."""
    layout = kdb.Layout()
    layout.read(str(path))
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    cell = tops[0]
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        region = kdb.Region(cell.begin_shapes_rec(index)).merged()
        found[key] = (region, _texts(cell, index))
    return cell.name, found


def _texts(cell, index):
    result = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            result.append((text.string, text.x, text.y))
        iterator.next()
    return sorted(result)


def compare(before, after):
    """Lines naming every layer whose shapes or labels differ; empty when equal."""
    name_a, layers_a = shapes(before)
    name_b, layers_b = shapes(after)
    problems = []
    if name_a != name_b:
        problems.append(f"top cell {name_a} against {name_b}")
    for key in sorted(set(layers_a) | set(layers_b)):
        region_a, texts_a = layers_a.get(key, (kdb.Region(), []))
        region_b, texts_b = layers_b.get(key, (kdb.Region(), []))
        xor = region_a ^ region_b
        if not xor.is_empty():
            problems.append(f"layer {key[0]}/{key[1]}: XOR of area {xor.area()} nm2")
        if texts_a != texts_b:
            problems.append(f"layer {key[0]}/{key[1]}: labels differ")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/xor_cells.py")
    parser.add_argument("before", help="folder of GDS files")
    parser.add_argument("after", help="folder of GDS files")
    args = parser.parse_args(argv)
    before = {p.name: p for p in Path(args.before).glob("*.gds")}
    after = {p.name: p for p in Path(args.after).glob("*.gds")}
    failed = False
    if not before:
        print(f"{args.before}: no GDS files")
        return 1
    for name in sorted(set(before) | set(after)):
        if name not in before or name not in after:
            print(f"{name}: only in {'after' if name in after else 'before'}")
            failed = True
            continue
        try:
            problems = compare(before[name], after[name])
        except (RuntimeError, ValueError) as error:
            problems = [f"cannot be read ({error})"]
        for problem in problems:
            print(f"{name}: {problem}")
        failed |= bool(problems)
    print(f"{len(before)} cells compared, {'differences found' if failed else 'XOR empty'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
