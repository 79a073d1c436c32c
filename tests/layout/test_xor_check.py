#!/usr/bin/env python3
# Self-test of xor_check.py

import os
import subprocess
import sys
import tempfile

import klayout.db as kdb

HERE = os.path.dirname(os.path.abspath(__file__))
CELL = "probe_cell"

# Magic units are 5 nm (magscale 1 2)
MAG_TEXT = """magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 222 582
<< locali >>
rect 100 100 160 200
<< metal1 >>
rect 0 -48 184 48
<< labels >>
flabel locali s 110 120 150 160 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 0 -48 184 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 184 544
<< end >>
"""

# What Magic writes for MAG_TEXT, in nm
RECTS = [
    (235, 4, 0, 0, 920, 2720),
    (64, 20, -190, 1305, 1110, 2910),
    (67, 20, 500, 500, 800, 1000),
    (67, 16, 550, 600, 750, 800),
    (68, 20, 0, -240, 920, 240),
    (68, 16, 0, -240, 920, 240),
]
LABELS = [
    (67, 5, 650, 700, "A"),
    (68, 5, 460, 0, "VGND"),
]

EMPTY_MAG = "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< end >>\n"
FAILING_RC = "puts stderr {stand-in rc file that fails}\nexit 5\n"


def write_gds(path, rects, labels, cell=CELL):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, datatype, x0, y0, x1, y1 in rects:
        top.shapes(layout.layer(layer, datatype)).insert(kdb.Box(x0, y0, x1, y1))
    for layer, datatype, x, y, text in labels:
        top.shapes(layout.layer(layer, datatype)).insert(kdb.Text(text, x, y))
    layout.write(path)


def run_case(base, name, expect, mag_text=MAG_TEXT, rects=RECTS, labels=LABELS,
             write_mag=True, write_layout=True, gds_cell=CELL, gds_bytes=None, environment=None):
    """Run xor_check on one made-up cell; expect is None for a pass, else a phrase of the failure."""
    folder = os.path.join(base, name)
    for sub in ("gds", "mag", "work"):
        os.makedirs(os.path.join(folder, sub))
    if write_mag:
        with open(os.path.join(folder, "mag", f"{CELL}.mag"), "w") as mag_file:
            mag_file.write(mag_text)
    if write_layout:
        write_gds(os.path.join(folder, "gds", f"{CELL}.gds"), rects, labels, gds_cell)
    if gds_bytes is not None:
        with open(os.path.join(folder, "gds", f"{CELL}.gds"), "wb") as gds_file:
            gds_file.write(gds_bytes)

    command = [sys.executable, os.path.join(HERE, "xor_check.py"), CELL,
               "--gds-dir", os.path.join(folder, "gds"), "--mag-dir", os.path.join(folder, "mag"),
               "--work", os.path.join(folder, "work")]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    if expect is None:
        good = result.returncode == 0
        detail = result.stdout.splitlines()[0] if result.stdout else "(no output)"
    else:
        found = [line for line in result.stdout.splitlines() if expect in line]
        good = result.returncode != 0 and bool(found)
        detail = found[0].strip() if found else f"no line with '{expect}'"
    print(f"case {name}: rc {result.returncode}, {'ok' if good else 'WRONG'}: {detail}")
    return good


def moved(rects, index, dx):
    layer, datatype, x0, y0, x1, y1 = rects[index]
    return rects[:index] + [(layer, datatype, x0 + dx, y0, x1 + dx, y1)] + rects[index + 1:]


def main():
    with tempfile.TemporaryDirectory(prefix="test_xor_check_") as base:
        # Build a kit path whose Magic rc file exits with an error
        rc_folder = os.path.join(base, "nokit", "sky130A", "libs.tech", "magic")
        os.makedirs(rc_folder)
        with open(os.path.join(rc_folder, "sky130A.magicrc"), "w") as rc_file:
            rc_file.write(FAILING_RC)
        failing_magic = dict(os.environ, PDK_ROOT=os.path.join(base, "nokit"))

        extra_mag_label = "flabel locali s 130 180 130 180 0 FreeSans 200 0 0 0 B\n<< properties >>"
        cases = [
            run_case(base, "match", None),
            run_case(base, "gds_li_moved_5nm_right", "layer 67/20", rects=moved(RECTS, 2, 5)),
            run_case(base, "gds_li_moved_5nm_left", "layer 67/20", rects=moved(RECTS, 2, -5)),
            run_case(base, "mag_li_moved_5nm", "layer 67/20",
                     mag_text=MAG_TEXT.replace("rect 100 100 160 200", "rect 101 100 161 200")),
            run_case(base, "gds_extra_layer", "layer 69/20", rects=RECTS + [(69, 20, 0, 0, 100, 100)]),
            run_case(base, "gds_extra_label", "label only in probe_cell.gds",
                     labels=LABELS + [(67, 5, 650, 900, "B")]),
            run_case(base, "mag_extra_label", "label only in probe_cell.magic.gds",
                     mag_text=MAG_TEXT.replace("<< properties >>", extra_mag_label)),
            run_case(base, "label_moved_5nm", "(67, 5, 655, 700, 'A')",
                     labels=[(67, 5, 655, 700, "A"), LABELS[1]]),
            run_case(base, "missing_gds", "missing", write_layout=False),
            run_case(base, "missing_mag", "missing", write_mag=False),
            run_case(base, "garbled_gds", "unreadable GDS", gds_bytes=b"\x00\x06\x00\x02garbage"),
            run_case(base, "gds_top_cell_renamed", "top cells ['other_cell']", gds_cell="other_cell"),
            run_case(base, "garbled_mag_line", "unexpected line",
                     mag_text=MAG_TEXT.replace("rect 100 100 160 200", "rect 100 100 160")),
            run_case(base, "wrong_kit_in_mag", "unexpected line",
                     mag_text=MAG_TEXT.replace("tech sky130A", "tech nokit")),
            run_case(base, "empty_magic_output", "Magic wrote no shapes", mag_text=EMPTY_MAG, rects=[], labels=[]),
            run_case(base, "magic_fails", "Magic exited with 5", environment=failing_magic),
        ]
    failed = cases.count(False)
    print(f"test_xor_check: {len(cases) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
