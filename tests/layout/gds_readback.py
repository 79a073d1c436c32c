#!/usr/bin/env python3
# GDS read-back against the geometry dump

import argparse
import collections
import math
import os
import sys

try:
    import gdstk
except ImportError:
    print("gds_readback: the gdstk module is missing (python3 -m pip install gdstk)")
    sys.exit(2)

SHOWN_DIFFERENCES = 20


class CheckError(Exception):
    pass


def parse_dump(path):
    units = None
    rects = collections.Counter()
    labels = collections.Counter()
    with open(path) as dump_file:
        for number, line in enumerate(dump_file, 1):
            line = line.rstrip("\n")
            if line.startswith("#"):
                continue
            fields = line.split(" ")
            try:
                if fields[0] == "units" and len(fields) == 3 and units is None:
                    units = (float(fields[1]), float(fields[2]))
                elif fields[0] == "rect" and len(fields) == 7:
                    layer, datatype, x0, y0, x1, y1 = (int(field) for field in fields[1:])
                    if x0 >= x1 or y0 >= y1:
                        raise ValueError("corners out of order")
                    rects[(layer, datatype, x0, y0, x1, y1)] += 1
                elif fields[0] == "label" and len(fields) == 6 and fields[5]:
                    layer, datatype, x, y = (int(field) for field in fields[1:5])
                    labels[(layer, datatype, x, y, fields[5])] += 1
                else:
                    raise ValueError("unknown or repeated item")
            except ValueError as error:
                raise CheckError(f"{path}:{number}: bad line ({error}): {line}")
    if units is None:
        raise CheckError(f"{path}: no units line")
    return units, rects, labels


def to_nm(value, path):
    rounded = round(value)
    if abs(value - rounded) > 1e-6:
        raise CheckError(f"{path}: coordinate {value} nm is not an integer")
    return rounded


def read_gds(path, cell):
    try:
        units = gdstk.gds_units(path)
        library = gdstk.read_gds(path, unit=1e-9)
    except OSError as error:
        raise CheckError(f"{path}: unreadable GDS: {error}")
    names = [each.name for each in library.cells]
    if names != [cell]:
        raise CheckError(f"{path}: cells {names}, expected [{cell}]")
    top = library.cells[0]
    if top.paths or top.references:
        raise CheckError(f"{path}: {len(top.paths)} paths and {len(top.references)} references, expected none")

    # Take each polygon as a rectangle in nm
    rects = collections.Counter()
    for polygon in top.polygons:
        points = [(to_nm(x, path), to_nm(y, path)) for x, y in polygon.points]
        if len(points) == 5 and points[0] == points[-1]:
            points.pop()
        xs = sorted({x for x, _ in points})
        ys = sorted({y for _, y in points})
        edges = zip(points, points[1:] + points[:1])
        straight = all((a[0] == b[0]) != (a[1] == b[1]) for a, b in edges)
        if len(points) != 4 or len(set(points)) != 4 or len(xs) != 2 or len(ys) != 2 or not straight:
            raise CheckError(f"{path}: polygon on {polygon.layer}/{polygon.datatype} is not a rectangle: {points}")
        rects[(polygon.layer, polygon.datatype, xs[0], ys[0], xs[1], ys[1])] += 1

    labels = collections.Counter()
    for label in top.labels:
        x, y = (to_nm(value, path) for value in label.origin)
        labels[(label.layer, label.texttype, x, y, label.text)] += 1
    return units, rects, labels


def differences(kind, gds_items, dump_items):
    lines = []
    for item, count in sorted((gds_items - dump_items).items()):
        lines.append(f"  {kind} only in GDS (x{count}): {item}")
    for item, count in sorted((dump_items - gds_items).items()):
        lines.append(f"  {kind} only in dump (x{count}): {item}")
    return lines


def check_cell(cell, arguments):
    gds_path = os.path.join(arguments.gds_dir, f"{cell}.gds")
    dump_path = os.path.join(arguments.dump_dir, f"{cell}.txt")
    for path in (gds_path, dump_path):
        if not os.path.isfile(path):
            raise CheckError(f"missing {path}")
    dump_units, dump_rects, dump_labels = parse_dump(dump_path)
    gds_units, gds_rects, gds_labels = read_gds(gds_path, cell)

    problems = []
    if not all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(gds_units, dump_units)):
        problems.append(f"  units: GDS {gds_units[0]:g} {gds_units[1]:g}, dump {dump_units[0]:g} {dump_units[1]:g}")
    problems += differences("rect", gds_rects, dump_rects)
    problems += differences("label", gds_labels, dump_labels)
    counts = (f"{sum(gds_rects.values())}/{sum(dump_rects.values())} rects,"
              f" {sum(gds_labels.values())}/{sum(dump_labels.values())} labels (GDS/dump)")
    return problems, counts


def main():
    parser = argparse.ArgumentParser(description="Read each GDS with gdstk and compare it with the geometry dump")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--dump-dir", default="build/dump")
    arguments = parser.parse_args()

    failed = 0
    for cell in arguments.cells:
        try:
            problems, counts = check_cell(cell, arguments)
        except (CheckError, OSError, UnicodeDecodeError) as error:
            print(f"readback {cell}: FAIL: {error}")
            failed += 1
            continue
        if problems:
            print(f"readback {cell}: FAIL: {counts}, {len(problems)} differences")
            print("\n".join(problems[:SHOWN_DIFFERENCES]))
            if len(problems) > SHOWN_DIFFERENCES:
                print(f"  and {len(problems) - SHOWN_DIFFERENCES} more")
            failed += 1
        else:
            print(f"readback {cell}: ok, {counts}, units equal")
    print(f"gds_readback: {len(arguments.cells) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
