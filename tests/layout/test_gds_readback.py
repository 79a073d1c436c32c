#!/usr/bin/env python3
# Self-test of gds_readback.py

import os
import subprocess
import sys
import tempfile

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
CELL = "probe_cell"

RECTS = [
    (235, 4, 0, 0, 920, 2720),
    (67, 20, 500, 500, 800, 1000),
    (68, 20, 0, -240, 920, 240),
]
LABELS = [
    (67, 5, 650, 700, "A"),
    (68, 5, 460, 0, "VGND"),
]
L_SHAPE = [(0, 0), (0.3, 0), (0.3, 0.1), (0.1, 0.1), (0.1, 0.3), (0, 0.3)]


def write_gds(path, rects, labels, extra=(), cell=CELL, precision=1e-9):
    library = gdstk.Library(unit=1e-6, precision=precision)
    top = library.new_cell(cell)
    for layer, datatype, x0, y0, x1, y1 in rects:
        top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer, datatype=datatype))
    for layer, texttype, x, y, text in labels:
        top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer, texttype=texttype))
    top.add(*extra)
    library.write_gds(path)


def dump_text(rects, labels, units="units 1e-06 1e-09"):
    lines = ["# geometry dump", units]
    lines += ["rect " + " ".join(str(value) for value in rect) for rect in rects]
    lines += ["label " + " ".join(str(value) for value in label) for label in labels]
    return "\n".join(lines) + "\n"


def moved(items, index, dx):
    item = list(items[index])
    item[2] += dx
    if len(item) == 6:
        item[4] += dx
    return items[:index] + [tuple(item)] + items[index + 1:]


def run_case(base, name, expect, gds=None, dump=None, write_layout=True, write_dump=True):
    """Run gds_readback on one made-up cell; expect is None for a pass, else a phrase of the failure."""
    folder = os.path.join(base, name)
    os.makedirs(os.path.join(folder, "gds"))
    os.makedirs(os.path.join(folder, "dump"))
    gds_path = os.path.join(folder, "gds", f"{CELL}.gds")
    if write_layout:
        gds = gds or {}
        write_gds(gds_path, gds.get("rects", RECTS), gds.get("labels", LABELS), gds.get("extra", ()),
                  gds.get("cell", CELL), gds.get("precision", 1e-9))
        if "bytes" in gds:
            with open(gds_path, "wb") as gds_file:
                gds_file.write(gds["bytes"])
    if write_dump:
        with open(os.path.join(folder, "dump", f"{CELL}.txt"), "w") as dump_file:
            dump_file.write(dump if dump is not None else dump_text(RECTS, LABELS))

    command = [sys.executable, os.path.join(HERE, "gds_readback.py"), CELL,
               "--gds-dir", os.path.join(folder, "gds"), "--dump-dir", os.path.join(folder, "dump")]
    result = subprocess.run(command, capture_output=True, text=True)
    if expect is None:
        good = result.returncode == 0
        detail = result.stdout.splitlines()[0] if result.stdout else "(no output)"
    else:
        found = [line for line in result.stdout.splitlines() if expect in line]
        good = result.returncode != 0 and bool(found)
        detail = found[0].strip() if found else f"no line with '{expect}'"
    print(f"case {name}: rc {result.returncode}, {'ok' if good else 'WRONG'}: {detail}")
    return good


def main():
    extra_rect = (66, 20, 100, 100, 250, 400)
    extra_label = (67, 5, 650, 900, "B")
    path_on_metal1 = gdstk.FlexPath([(0, 0), (1, 0)], 0.1, layer=68, simple_path=True)
    with tempfile.TemporaryDirectory(prefix="test_gds_readback_") as base:
        cases = [
            run_case(base, "match", None),
            run_case(base, "match_with_duplicate_rect", None, gds={"rects": RECTS + RECTS[1:2]},
                     dump=dump_text(RECTS + RECTS[1:2], LABELS)),
            run_case(base, "gds_rect_moved_5nm", "rect only in GDS", gds={"rects": moved(RECTS, 1, 5)}),
            run_case(base, "dump_rect_moved_5nm", "rect only in dump", dump=dump_text(moved(RECTS, 1, 5), LABELS)),
            run_case(base, "gds_extra_rect", "rect only in GDS", gds={"rects": RECTS + [extra_rect]}),
            run_case(base, "dump_extra_rect", "rect only in dump", dump=dump_text(RECTS + [extra_rect], LABELS)),
            run_case(base, "gds_duplicate_rect", "rect only in GDS (x1)", gds={"rects": RECTS + RECTS[1:2]}),
            run_case(base, "gds_extra_label", "label only in GDS", gds={"labels": LABELS + [extra_label]}),
            run_case(base, "dump_extra_label", "label only in dump", dump=dump_text(RECTS, LABELS + [extra_label])),
            run_case(base, "gds_label_moved_5nm", "label only in GDS", gds={"labels": moved(LABELS, 0, 5)}),
            run_case(base, "gds_label_texttype", "label only in GDS",
                     gds={"labels": [(67, 16, 650, 700, "A"), LABELS[1]]}),
            run_case(base, "gds_non_rectangle", "is not a rectangle",
                     gds={"extra": [gdstk.Polygon(L_SHAPE, layer=67, datatype=20)]}),
            run_case(base, "gds_path", "paths", gds={"extra": [path_on_metal1]}),
            run_case(base, "gds_cell_renamed", "cells ['other_cell']", gds={"cell": "other_cell"}),
            run_case(base, "gds_precision", "units: GDS 1e-06 1e-10", gds={"precision": 1e-10}),
            run_case(base, "dump_units", "units: GDS 1e-06 1e-09, dump 1e-06 1e-10",
                     dump=dump_text(RECTS, LABELS, units="units 1e-06 1e-10")),
            run_case(base, "dump_no_units", "no units line", dump=dump_text(RECTS, LABELS, units="# none")),
            run_case(base, "dump_short_rect", "bad line", dump=dump_text(RECTS, LABELS) + "rect 67 20 0 0 100\n"),
            run_case(base, "dump_fraction", "bad line", dump=dump_text(RECTS, LABELS) + "rect 67 20 0 0 100.5 90\n"),
            run_case(base, "dump_unknown_item", "bad line", dump=dump_text(RECTS, LABELS) + "polygon 67 20\n"),
            run_case(base, "dump_blank_line", "bad line", dump=dump_text(RECTS, LABELS) + "\n"),
            run_case(base, "garbled_gds", "unreadable GDS", gds={"bytes": b"\x00\x06\x00\x02garbage"}),
            run_case(base, "missing_gds", "missing", write_layout=False),
            run_case(base, "missing_dump", "missing", write_dump=False),
        ]
    failed = cases.count(False)
    print(f"test_gds_readback: {len(cases) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
