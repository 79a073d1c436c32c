#!/usr/bin/env python3
# Flip-flop clock-to-output delays against their Liberty

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "liberty"))

from liberty_read import CheckError, Table, read_liberty, units  # noqa: E402

CELL = "folsa_dfbbp_tg_1"
CLOCK_PIN = "CLK"
OUTPUT_PINS = ("Q", "Q_N")
TIMING_TYPE = "rising_edge"

# Q_N drives no load in the block, so its paths end at the pin and fall in
# OpenSTA's unconstrained group.
GROUPS = ("clk", "unconstrained")
LIMIT = 0.02
COLUMNS = ("Cap", "Slew", "Delay")
EDGES = {"^": "rise", "v": "fall"}
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"

HEADER = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type|Corner): (.*)$")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
PIN = re.compile(r"^(.+)/([^/\s]+) \(([^()\s]+)\)$")


# timing log

def read_lines(path):
    try:
        with open(path) as source:
            return source.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}")


def split_paths(lines):
    """Each report_checks path as its header fields and its numbered lines."""
    paths = []
    for number, line in enumerate(lines, 1):
        if line.startswith("Startpoint: "):
            paths.append({"line": number, "fields": {}, "lines": []})
        if not paths:
            continue
        path = paths[-1]
        match = HEADER.match(line)
        if match and not path["lines"]:
            path["fields"].setdefault(match.group(1), match.group(2).strip())
        elif "done" not in path:
            # end a path at its slack or at the note that it has none,
            # because what follows is another report
            if line.strip() == "(Path is unconstrained)":
                path["done"] = True
                continue
            path["lines"].append((number, line))
            if line.rstrip().endswith(("(MET)", "(VIOLATED)")):
                path["done"] = True
    return paths


def read_rows(log, path):
    """The table rows of one path as dictionaries of the printed columns."""
    headers = [(number, line) for number, line in path["lines"] if "Description" in line.split()]
    if not headers:
        raise CheckError(f"{log}:{path['line']}: the path has no table header")
    header_line, header = headers[0]
    description_at = header.index("Description")
    columns = {match.end(): match.group() for match in re.finditer(r"\S+", header[:description_at])}
    for name in COLUMNS:
        if name not in columns.values():
            raise CheckError(f"{log}:{header_line}: the path table has no {name} column, "
                             f"which report_checks prints with -fields {{slew cap}}")

    rows = []
    for number, line in path["lines"]:
        if number <= header_line or not line.strip() or set(line.strip()) == {"-"}:
            continue
        row = {"line": number, "edge": None, "description": line[description_at:].strip()}
        words = list(re.finditer(r"\S+", line[:description_at]))
        for position, word in enumerate(words):
            text = word.group()
            if text in EDGES and position == len(words) - 1:
                row["edge"] = EDGES[text]
            elif NUMBER.match(text) and word.end() in columns:
                row[columns[word.end()]] = float(text)
            else:
                raise CheckError(f"{log}:{number}: cannot read the path line '{line.strip()}'")
        if not row["description"]:
            raise CheckError(f"{log}:{number}: cannot read the path line '{line.strip()}'")
        rows.append(row)
    return rows


def find_arcs(log, paths, corner):
    """Every clock-to-output line of a flip-flop in the max paths at the corner."""
    arcs = []
    for path in paths:
        fields = path["fields"]
        if (fields.get("Path Type"), fields.get("Corner")) != ("max", corner) \
                or fields.get("Path Group") not in GROUPS:
            continue
        start = fields.get("Startpoint", "").split(" ")[0]
        rows = read_rows(log, path)

        # find the startpoint's first pin, skipping ports and other cells
        pins = [(index, PIN.match(row["description"])) for index, row in enumerate(rows)]
        pins = [(index, match) for index, match in pins if match and match.group(1) == start]
        if not pins or pins[0][1].group(3) != CELL:
            continue
        index, match = pins[0]
        clock_row = rows[index]
        if match.group(2) != CLOCK_PIN:
            raise CheckError(f"{log}:{clock_row['line']}: the path leaves {start} at {match.group(2)}, "
                             f"not {CLOCK_PIN}")
        if clock_row["edge"] != "rise":
            raise CheckError(f"{log}:{clock_row['line']}: {start}/{CLOCK_PIN} is reached on a "
                             f"{clock_row['edge'] or 'missing'} edge, not a rising one")

        # take the output line after the clock pin
        following = PIN.match(rows[index + 1]["description"]) if index + 1 < len(rows) else None
        if not following or following.group(1) != start or following.group(2) not in OUTPUT_PINS \
                or following.group(3) != CELL:
            raise CheckError(f"{log}:{clock_row['line']}: the line after {start}/{CLOCK_PIN} is not "
                             f"{' or '.join(f'{start}/{pin}' for pin in OUTPUT_PINS)} ({CELL})")
        output_row = rows[index + 1]
        if "Slew" not in clock_row:
            raise CheckError(f"{log}:{clock_row['line']}: {start}/{CLOCK_PIN} gives no slew")
        for name in ("Cap", "Delay"):
            if name not in output_row:
                raise CheckError(f"{log}:{output_row['line']}: {output_row['description']} gives no {name}")
        if not output_row["edge"]:
            raise CheckError(f"{log}:{output_row['line']}: {output_row['description']} gives no edge")
        arcs.append({"instance": start, "pin": following.group(2), "edge": output_row["edge"],
                     "slew": clock_row["Slew"], "load": output_row["Cap"], "delay": output_row["Delay"],
                     "line": output_row["line"]})
    return arcs


# Liberty

def numbers(entries, path, what):
    try:
        return [float(entry) for entry in entries]
    except ValueError:
        raise CheckError(f"{path}: {what} holds something other than numbers")


def load_liberty(path):
    try:
        library = read_liberty(path)
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}")
    try:
        units(library)
    except CheckError as error:
        raise CheckError(f"{path}: {error}")
    return library


def delay_table(library, path, pin, edge):
    """The CLK to pin table for the edge, converted to ns and pF, as slew axis, load axis and rows."""
    time_scale, load_scale = units(library)

    # find the arc and its table
    cells = [cell for cell in library.children("cell") if cell.name() == CELL]
    if len(cells) != 1:
        raise CheckError(f"{path} has {len(cells)} cells {CELL}")
    pins = [group for group in cells[0].children("pin") if pin in group.args]
    if len(pins) != 1:
        raise CheckError(f"{path}: {CELL} has {len(pins) or 'no'} pin{'s' if pins else ''} {pin}")
    arcs = [timing for timing in pins[0].children("timing")
            if CLOCK_PIN in timing.simple("related_pin").split()]
    if not arcs:
        raise CheckError(f"{path}: {CELL} pin {pin} has no timing group from {CLOCK_PIN}")
    if len(arcs) > 1:
        raise CheckError(f"{path}: {CELL} pin {pin} has {len(arcs)} timing groups from {CLOCK_PIN}")
    timing_type = arcs[0].simple("timing_type")
    if timing_type != TIMING_TYPE:
        raise CheckError(f"{path}: {CELL} {CLOCK_PIN} to {pin} has timing_type {timing_type or 'missing'}, "
                         f"not {TIMING_TYPE}")
    kind = f"cell_{edge}"
    tables = arcs[0].children(kind)
    if not tables:
        raise CheckError(f"{path}: {CELL} {CLOCK_PIN} to {pin} has no {kind} table")
    if len(tables) > 1:
        raise CheckError(f"{path}: {CELL} {CLOCK_PIN} to {pin} has {len(tables)} {kind} tables")
    try:
        table = Table(library, tables[0])
    except CheckError as error:
        raise CheckError(f"{path}: {error}")

    # order the axes by the template's variables
    if sorted(table.variables) != sorted([SLEW_VARIABLE, LOAD_VARIABLE]):
        raise CheckError(f"{path}: {kind} of {pin} varies with {' and '.join(table.variables)}, "
                         f"not {SLEW_VARIABLE} and {LOAD_VARIABLE}")
    scales = [time_scale if variable == SLEW_VARIABLE else load_scale for variable in table.variables]
    axes = [[value * scale for value in numbers(index, path, f"{kind} index_{position + 1}")]
            for position, (index, scale) in enumerate(zip(table.indices, scales))]
    rows = [[value * time_scale for value in numbers(row, path, f"{kind} values")] for row in table.values]
    for position, axis in enumerate(axes):
        if any(upper <= lower for lower, upper in zip(axis, axis[1:])):
            raise CheckError(f"{path}: {kind} index_{position + 1} does not increase")
    if table.variables[0] == LOAD_VARIABLE:
        axes.reverse()
        rows = [list(column) for column in zip(*rows)]
    return {"kind": kind, "slews": axes[0], "loads": axes[1], "rows": rows}


# interpolation

def segment(axis, value):
    """Lower index and fraction of value on the axis. Beyond either end the
    end segment is extended, which is what OpenSTA does."""
    if len(axis) == 1:
        return 0, 0.0
    index = 0
    while index < len(axis) - 2 and value >= axis[index + 1]:
        index += 1
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def interpolate(table, slew, load):
    row, across = segment(table["slews"], slew)
    column, along = segment(table["loads"], load)
    rows = table["rows"]
    next_row = min(row + 1, len(rows) - 1)
    next_column = min(column + 1, len(rows[0]) - 1)
    return ((1 - across) * (1 - along) * rows[row][column] + across * (1 - along) * rows[next_row][column]
            + (1 - across) * along * rows[row][next_column] + across * along * rows[next_row][next_column])


def outside(axis, value):
    return value < axis[0] or value > axis[-1]


# checks

def parse_libraries(arguments):
    libraries = {}
    for argument in arguments:
        corner, equals, path = argument.partition("=")
        if not equals or not corner or not re.fullmatch(r"[\w.-]+", corner):
            raise CheckError(f"--lib '{argument}' is not CORNER=LIBERTY")
        if corner in libraries:
            raise CheckError(f"corner {corner} is named twice")
        if not path:
            raise CheckError(f"corner {corner} has no Liberty")
        libraries[corner] = path
    return libraries


def check_arc(library, liberty, arc):
    table = delay_table(library, liberty, arc["pin"], arc["edge"])
    value = interpolate(table, arc["slew"], arc["load"])
    if value <= 0:
        raise CheckError(f"{liberty}: {table['kind']} of {arc['pin']} gives {value:.4f} ns at this point")
    for name, axis in (("slew", table["slews"]), ("load", table["loads"])):
        if outside(axis, arc[name]):
            print(f"timing_check: {arc['instance']}/{arc['pin']} {arc['edge']} at line {arc['line']}: "
                  f"the {name} {arc[name]} is beyond the table, so it is extrapolated")
    return {**arc, "table": value, "ratio": arc["delay"] / value}


def check_corner(log, paths, corner, liberty, register):
    """Results and failures of every clock-to-output line at the corner."""
    print(f"timing_check: {corner}: Liberty {liberty}")
    library = load_liberty(liberty)
    arcs = find_arcs(log, paths, corner)
    print(f"timing_check: {corner}: {len(arcs)} clock-to-output lines in max paths")

    # require every arc of the named register
    failures = []
    found = {(arc["pin"], arc["edge"]) for arc in arcs if arc["instance"] == register}
    for pin in OUTPUT_PINS:
        for edge in EDGES.values():
            if (pin, edge) not in found:
                failures.append(f"no max path from {register}/{CLOCK_PIN} to {register}/{pin} {edge} in {log}")

    # compare each line with its table
    results = []
    for arc in arcs:
        try:
            results.append({**check_arc(library, liberty, arc), "corner": corner})
        except CheckError as error:
            failures.append(f"{arc['instance']}/{arc['pin']} {arc['edge']} at line {arc['line']}: {error}")
    return results, failures


def main():
    parser = argparse.ArgumentParser(description="Compare the flip-flop's clock-to-output delays in an "
                                                 "OpenROAD timing log with its Liberty tables.")
    parser.add_argument("--timing", required=True, help="report_checks output with -fields {slew cap}")
    parser.add_argument("--register", required=True,
                        help=f"{CELL} instance whose four clock-to-output arcs the log must hold")
    parser.add_argument("--lib", action="append", required=True, metavar="CORNER=LIBERTY",
                        help="the flip-flop's Liberty for one corner of the log")
    args = parser.parse_args()

    try:
        libraries = parse_libraries(args.lib)
        print(f"timing_check: paths of {args.timing}")
        paths = split_paths(read_lines(args.timing))
    except CheckError as error:
        print(f"FAIL: {error}")
        return 1

    # check each corner on its own, so a broken corner still lets the others report
    results, failures = [], []
    for corner, liberty in libraries.items():
        try:
            found, wrong = check_corner(args.timing, paths, corner, liberty, args.register)
        except CheckError as error:
            failures.append(f"corner {corner}: {error}")
            continue
        results += found
        failures += [f"corner {corner}: {failure}" for failure in wrong]

    # print the comparison
    width = max([len("instance")] + [len(result["instance"]) for result in results])
    if results:
        print(f"{'corner':<8}{'instance':<{width}}  {'pin':<4}{'edge':<5}{'slew ns':>9}{'load pF':>9}"
              f"{'log ns':>9}{'table ns':>10}{'ratio':>8}{'line':>7}")
    for result in results:
        print(f"{result['corner']:<8}{result['instance']:<{width}}  {result['pin']:<4}{result['edge']:<5}"
              f"{result['slew']:>9.4f}{result['load']:>9.4f}{result['delay']:>9.4f}{result['table']:>10.4f}"
              f"{result['ratio']:>8.4f}{result['line']:>7}")
        if abs(result["ratio"] - 1) > LIMIT:
            failures.append(f"corner {result['corner']}: {result['instance']}/{result['pin']} {result['edge']} "
                            f"is {result['delay']:.4f} ns in the log but {result['table']:.4f} ns in the table, "
                            f"a ratio of {result['ratio']:.4f}, outside 1 +/- {LIMIT:g}, at line {result['line']}")

    for failure in failures:
        print(f"FAIL: {failure}")
    if failures:
        return 1
    print(f"PASS: {len(results)} clock-to-output delays within {LIMIT:.0%} of the Liberty at {', '.join(libraries)}, "
          f"with all four arcs of {args.register}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
