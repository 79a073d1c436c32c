#!/usr/bin/env python3
# GDS against Magic stream-out

import argparse
import os
import re
import subprocess
import sys

try:
    import klayout.db as kdb
except ImportError:
    print("xor_check: the klayout Python module is missing (run under $PYTHON_EXE)")
    sys.exit(2)

HERE = os.path.dirname(os.path.abspath(__file__))
MAGIC_TIMEOUT = 300

INTEGER = r"-?\d+"
MAG_LINES = [
    r"magic",
    r"tech sky130A",
    r"magscale 1 2",
    r"timestamp \d+",
    r"<< [\w.-]+ >>",
    rf"rect {INTEGER} {INTEGER} {INTEGER} {INTEGER}",
    rf"flabel [\w.-]+ s? ?{INTEGER} {INTEGER} {INTEGER} {INTEGER} \d+ \S+ \d+ \d+ {INTEGER} {INTEGER} \S.*",
    rf"rlabel [\w.-]+ s? ?{INTEGER} {INTEGER} {INTEGER} {INTEGER} \d+ \S.*",
    r"port \d+ \S.*",
    r"string \w+ \S.*",
]


class CheckError(Exception):
    pass


def lint_mag(path):
    """Magic skips lines it cannot parse without a word, so check them first."""
    with open(path) as mag_file:
        lines = mag_file.read().splitlines()
    if not lines or lines[-1] != "<< end >>":
        raise CheckError(f"{path}: does not end with '<< end >>'")
    for number, line in enumerate(lines, 1):
        if not any(re.fullmatch(pattern, line) for pattern in MAG_LINES):
            raise CheckError(f"{path}:{number}: unexpected line: {line}")
    for header in ("tech sky130A", "magscale 1 2"):
        if header not in lines:
            raise CheckError(f"{path}: no '{header}' line")


def run_magic(cell, mag_path, work):
    rcfile = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/magic/sky130A.magicrc")
    if not os.path.isfile(rcfile):
        raise CheckError(f"no Magic rc file at {rcfile} (is PDK_ROOT set?)")
    os.makedirs(work, exist_ok=True)
    gds_path = os.path.join(work, f"{cell}.magic.gds")
    for stale in (gds_path, os.path.join(work, f"{cell}.xor.gds")):
        if os.path.exists(stale):
            os.remove(stale)

    # Run Magic in the cell's own folder, so cells can run side by side
    command = ["magic", "-dnull", "-noconsole", "-rcfile", rcfile, os.path.join(HERE, "mag2gds.tcl")]
    environment = dict(os.environ, MAG_IN=os.path.abspath(mag_path), GDS_OUT=os.path.abspath(gds_path))
    log_path = os.path.join(work, "magic.log")
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(command, cwd=work, env=environment, stdin=subprocess.DEVNULL,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=MAGIC_TIMEOUT)
    except FileNotFoundError:
        raise CheckError("magic is not on PATH")
    except subprocess.TimeoutExpired:
        raise CheckError(f"Magic timed out after {MAGIC_TIMEOUT} s, see {log_path}")
    if result.returncode != 0:
        raise CheckError(f"Magic exited with {result.returncode}, see {log_path}")
    if not os.path.isfile(gds_path) or os.path.getsize(gds_path) == 0:
        raise CheckError(f"Magic wrote no GDS, see {log_path}")
    return gds_path


def read_gds(path, cell):
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS: {error}")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise CheckError(f"{path}: database unit {layout.dbu} um, expected 0.001")
    names = [top.name for top in layout.top_cells()]
    if names != [cell]:
        raise CheckError(f"{path}: top cells {names}, expected [{cell}]")
    return layout, layout.top_cells()[0]


def shapes_by_layer(layout, top):
    regions = {}
    labels = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        regions[key] = kdb.Region(top.begin_shapes_rec(index))
        for text in kdb.Texts(top.begin_shapes_rec(index)).each():
            labels.add((info.layer, info.datatype, text.x, text.y, text.string))
    return regions, labels


def compare(cell, gds_path, magic_path, work):
    layout, top = read_gds(gds_path, cell)
    magic_layout, magic_top = read_gds(magic_path, cell)
    regions, labels = shapes_by_layer(layout, top)
    magic_regions, magic_labels = shapes_by_layer(magic_layout, magic_top)
    if all(region.is_empty() for region in magic_regions.values()):
        raise CheckError(f"{magic_path}: Magic wrote no shapes")

    # XOR every layer that either file has
    problems = []
    differences = {}
    for key in sorted(set(regions) | set(magic_regions)):
        xor = regions.get(key, kdb.Region()) ^ magic_regions.get(key, kdb.Region())
        if not xor.is_empty():
            box = xor.bbox()
            differences[key] = xor
            problems.append(f"  layer {key[0]}/{key[1]}: XOR area {xor.area() / 1e6:.6f} um^2,"
                            f" box ({box.left} {box.bottom}) ({box.right} {box.top}) nm")

    # Compare labels as (layer, datatype, x, y, text)
    for label in sorted(labels - magic_labels):
        problems.append(f"  label only in {os.path.basename(gds_path)}: {label}")
    for label in sorted(magic_labels - labels):
        problems.append(f"  label only in {os.path.basename(magic_path)}: {label}")

    # Keep the XOR shapes for viewing
    if differences:
        out = kdb.Layout()
        out.dbu = 0.001
        out_top = out.create_cell(cell)
        for (layer, datatype), region in differences.items():
            out_top.shapes(out.layer(layer, datatype)).insert(region)
        out.write(os.path.join(work, f"{cell}.xor.gds"))
    return problems, len(set(regions) | set(magic_regions)), len(labels)


def check_cell(cell, arguments):
    gds_path = os.path.join(arguments.gds_dir, f"{cell}.gds")
    mag_path = os.path.join(arguments.mag_dir, f"{cell}.mag")
    work = os.path.join(arguments.work, cell)
    for path in (gds_path, mag_path):
        if not os.path.isfile(path):
            raise CheckError(f"missing {path}")
    lint_mag(mag_path)
    magic_path = run_magic(cell, mag_path, work)
    return compare(cell, gds_path, magic_path, work)


def main():
    parser = argparse.ArgumentParser(description="XOR each cell's GDS against Magic's stream-out of its .mag")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--mag-dir", default="build/mag")
    parser.add_argument("--work", default="build/xor")
    arguments = parser.parse_args()

    failed = 0
    for cell in arguments.cells:
        try:
            problems, layer_count, label_count = check_cell(cell, arguments)
        except (CheckError, OSError, UnicodeDecodeError) as error:
            print(f"xor {cell}: FAIL: {error}")
            failed += 1
            continue
        if problems:
            print(f"xor {cell}: FAIL: {len(problems)} differences over {layer_count} layers")
            print("\n".join(problems))
            failed += 1
        else:
            print(f"xor {cell}: ok, {layer_count} layers and {label_count} labels equal")
    print(f"xor_check: {len(arguments.cells) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
