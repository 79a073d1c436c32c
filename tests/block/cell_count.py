#!/usr/bin/env python3
# Library cells in a routed block

import argparse
import re
import sys
import tomllib
from collections import Counter

# A name may hold escaped characters (bits\[0\].u_reg), and a semicolon
# closes a statement even when it touches the word before it.
TOKEN = re.compile(r'"[^"]*"|(?:\\.|[^\s;"])+|;|\S')


class CheckError(Exception):
    pass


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


def read_components(path):
    """Master of every instance in the COMPONENTS section."""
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
    masters = {}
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
                or (len(entry) > 2 and not entry[2].startswith("+"))):
            raise CheckError(f"{path}:{line}: cannot read the entry '- {' '.join(entry)} ;'")
        if entry[0] in masters:
            raise CheckError(f"{path}:{line}: instance {entry[0]} is placed twice")
        masters[entry[0]] = entry[1]
        index = end + 1

    if len(masters) != declared:
        raise CheckError(f"{path}:{header_line}: COMPONENTS says {declared} but {len(masters)} entries were read")

    # require END DESIGN, absent from a cut file
    closed = any(words[later:later + 2] == ["END", "DESIGN"] and tokens[later][2]
                 for later in range(index, len(words)))
    if not closed:
        raise CheckError(f"{path} has no END DESIGN, so the file is cut short")
    return masters


def main():
    parser = argparse.ArgumentParser(description="Count the library cells placed in a routed block.")
    parser.add_argument("--config", required=True, help="sign-off configuration with [library] cells")
    parser.add_argument("--def", dest="def_path", required=True, help="the block's final DEF")
    args = parser.parse_args()

    try:
        print(f"cell_count: cells of {args.config}")
        cells = read_cells(args.config)
        print(f"cell_count: instances of {args.def_path}")
        masters = read_components(args.def_path)
    except CheckError as error:
        print(f"FAIL: {error}")
        return 1

    # count per master
    counts = Counter(masters.values())
    width = max(len(name) for name in [*cells, *counts, "total"])
    print(f"{'cell':<{width}}  instances")
    for cell in cells:
        print(f"{cell:<{width}}  {counts[cell]:>9}")
    print(f"{'total':<{width}}  {sum(counts[cell] for cell in cells):>9}")
    foreign = sorted(master for master in counts if master not in cells)
    for master in foreign:
        print(f"{master:<{width}}  {counts[master]:>9}  not a library cell")

    # judge the counts
    failures = [f"{cell} has no instance in the block" for cell in cells if not counts[cell]]
    failures += [f"master {master} is not a library cell" for master in foreign]
    for failure in failures:
        print(f"FAIL: {failure}")
    if failures:
        return 1
    print(f"PASS: all {len(cells)} library cells are placed, {len(masters)} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
