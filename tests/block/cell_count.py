#!/usr/bin/env python3
# Drawn cells in a routed block

import argparse
import os
import re
import sys
import tomllib
from collections import Counter

# A name may hold escaped characters (bits\[0\].u_reg), and a semicolon
# closes a statement even when it touches the word before it.
TOKEN = re.compile(r'"[^"]*"|(?:\\.|[^\s;"])+|;|\S')
PLACEMENTS = ("PLACED", "FIXED", "COVER", "UNPLACED")
COUNTED = ("PLACED", "FIXED")
ORIENTATIONS = ("N", "S", "E", "W", "FN", "FS", "FE", "FW")
NUMBER = re.compile(r"^-?\d+$")


class CheckError(Exception):
    pass


def read_drawn(folder):
    """Every cell drawn in the folder, named by its .sym file."""
    try:
        names = sorted(name for name in os.listdir(folder) if name.endswith(".sym"))
    except OSError as error:
        raise CheckError(f"cannot read {folder}: {error}")
    if not names:
        raise CheckError(f"{folder} holds no .sym file")
    return [name[:-len(".sym")] for name in names]


def read_cells(path):
    try:
        with open(path, "rb") as source:
            config = tomllib.load(source)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}")

    cells = config.get("library", {}).get("cells")
    if cells is None:
        raise CheckError(f"{path} has no [library] cells list")
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise CheckError(f"{path}: [library] cells must be a list of cell names")
    if not cells:
        raise CheckError(f"{path}: [library] cells is empty")
    return list(dict.fromkeys(cells))


def read_tokens(path):
    try:
        with open(path) as source:
            lines = source.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}")

    # tokens with their line, comments dropped
    tokens = []
    for number, line in enumerate(lines, 1):
        for position, token in enumerate(TOKEN.findall(line)):
            if token.startswith("#"):
                break
            tokens.append((token, number, position == 0))
    return tokens


def read_placement(path, line, name, options):
    """The placement status of one entry, or None when it has none."""
    groups = []
    for word in options:
        if word == "+":
            groups.append([])
        else:
            groups[-1].append(word)
    statuses = [group for group in groups if group and group[0] in PLACEMENTS]
    if len(statuses) > 1:
        raise CheckError(f"{path}:{line}: instance {name} has {len(statuses)} placement statuses")
    if not statuses:
        return None
    status = statuses[0]

    # PLACED, FIXED and COVER need a point and an orientation
    if status[0] == "UNPLACED":
        if len(status) != 1:
            raise CheckError(f"{path}:{line}: cannot read the placement '+ {' '.join(status)}' of {name}")
    elif (len(status) != 6 or status[1] != "(" or status[4] != ")" or not NUMBER.match(status[2])
          or not NUMBER.match(status[3]) or status[5] not in ORIENTATIONS):
        raise CheckError(f"{path}:{line}: cannot read the placement '+ {' '.join(status)}' of {name}")
    return status[0]


def read_components(path):
    """Master and placement status of every instance in the COMPONENTS section."""
    tokens = read_tokens(path)
    words = [token for token, _, _ in tokens]

    # find the section header
    starts = [index for index, (token, _, first) in enumerate(tokens) if token == "COMPONENTS" and first]
    if not starts:
        raise CheckError(f"{path} has no COMPONENTS section")
    if len(starts) > 1:
        raise CheckError(f"{path}:{tokens[starts[1]][1]}: a second COMPONENTS section")
    index = starts[0]
    header_line = tokens[index][1]
    header = words[index + 1:index + 3]
    if len(header) != 2 or not header[0].isdigit() or header[1] != ";":
        raise CheckError(f"{path}:{header_line}: expected 'COMPONENTS count ;'")
    declared = int(header[0])
    index += 3

    # read entries up to END COMPONENTS
    instances = {}
    while True:
        if index >= len(words):
            raise CheckError(f"{path}: the COMPONENTS section from line {header_line} is not closed")
        if words[index:index + 2] == ["END", "COMPONENTS"]:
            index += 2
            break
        line = tokens[index][1]
        if words[index] != "-":
            raise CheckError(f"{path}:{line}: expected '-' or END COMPONENTS, found '{words[index]}'")

        # An entry without its semicolon would swallow the next one, so a
        # bare dash inside an entry stops the check.
        end = index + 1
        while end < len(words) and words[end] not in (";", "-") and words[end:end + 2] != ["END", "COMPONENTS"]:
            end += 1
        if end >= len(words) or words[end] != ";":
            raise CheckError(f"{path}:{line}: the entry does not end with ';'")
        entry = words[index + 1:end]
        if (len(entry) < 2 or entry[0].startswith("+") or entry[1].startswith("+")
                or (len(entry) > 2 and entry[2] != "+")):
            raise CheckError(f"{path}:{line}: cannot read the entry '- {' '.join(entry)} ;'")
        if entry[0] in instances:
            raise CheckError(f"{path}:{line}: instance {entry[0]} is placed twice")
        instances[entry[0]] = (entry[1], read_placement(path, line, entry[0], entry[2:]))
        index = end + 1

    if len(instances) != declared:
        raise CheckError(f"{path}:{header_line}: COMPONENTS says {declared} but {len(instances)} entries were read")

    # require END DESIGN, absent from a cut file
    closed = any(words[later:later + 2] == ["END", "DESIGN"] and tokens[later][2]
                 for later in range(index, len(words)))
    if not closed:
        raise CheckError(f"{path} has no END DESIGN, so the file is cut short")
    return instances


def main():
    parser = argparse.ArgumentParser(description="Count the drawn cells placed in a routed block.")
    parser.add_argument("--cells", required=True, help="folder of the drawn cells, one CELL.sym each")
    parser.add_argument("--config", required=True, help="sign-off configuration with [library] cells")
    parser.add_argument("--def", dest="def_path", required=True, help="the block's final DEF")
    args = parser.parse_args()

    try:
        print(f"cell_count: drawn cells in {args.cells}")
        cells = read_drawn(args.cells)
        print(f"cell_count: cells of {args.config}")
        listed = read_cells(args.config)
        print(f"cell_count: instances of {args.def_path}")
        instances = read_components(args.def_path)
    except CheckError as error:
        print(f"FAIL: {error}")
        return 1

    # compare the sign-off list with the drawn cells
    failures = [f"{cell} is drawn in {args.cells} but not in [library] cells of {args.config}"
                for cell in cells if cell not in listed]
    failures += [f"{cell} is in [library] cells of {args.config} but has no {cell}.sym in {args.cells}"
                 for cell in listed if cell not in cells]

    # count per master, placed apart from the rest
    placed = Counter(master for master, status in instances.values() if status in COUNTED)
    unplaced = Counter(master for master, status in instances.values() if status not in COUNTED)
    masters = sorted(set(placed) | set(unplaced))
    width = max(len(name) for name in [*cells, *masters, "total"])
    print(f"{'cell':<{width}}  {'placed':>9}  {'unplaced':>9}")
    for cell in cells:
        print(f"{cell:<{width}}  {placed[cell]:>9}  {unplaced[cell]:>9}")
    print(f"{'total':<{width}}  {sum(placed[cell] for cell in cells):>9}  {sum(unplaced[cell] for cell in cells):>9}")
    foreign = [master for master in masters if master not in cells]
    for master in foreign:
        print(f"{master:<{width}}  {placed[master]:>9}  {unplaced[master]:>9}  not a drawn cell")

    # judge every instance, then every cell
    for name, (master, status) in instances.items():
        if status is None:
            failures.append(f"instance {name} ({master}) has no placement status")
        elif status not in COUNTED:
            failures.append(f"instance {name} ({master}) is {status}, not PLACED or FIXED")
    for cell in cells:
        if not placed[cell] and not unplaced[cell]:
            failures.append(f"{cell} has no instance in the block")
        elif not placed[cell]:
            failures.append(f"{cell} has no PLACED or FIXED instance in the block")
    failures += [f"master {master} is not a drawn cell" for master in foreign]
    for failure in failures:
        print(f"FAIL: {failure}")
    if failures:
        return 1
    print(f"PASS: all {len(cells)} drawn cells are placed, {len(instances)} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
