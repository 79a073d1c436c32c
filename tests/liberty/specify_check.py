#!/usr/bin/env python3
# Specify delays against their Liberty entries

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from liberty_read import CheckError, read_liberty  # noqa: E402

WRITTEN_BY = re.compile(r'^// Written by folsa verilog from (.+) \(library (\S+)\); do not edit\.$')
MODULE = re.compile(r'^module (\w+) \($')
PATH = re.compile(r'^\((\w+) ([+-]?=>) (\w+)\) = \(([^,\s]+), ([^,\s]+)\);$')
ENTRY = re.compile(r'^// (cell_rise|cell_fall)\[(\d+)\]\[(\d+)\] of (\S+) (\S+) -> (\S+) \(([^)]*)\) '
                   r'at (\S+) (\S+) (.+?), (\S+) (\S+) (.+?) in library (\S+)$')


def row_entries(text):
    return [entry.strip() for entry in text.split(",")]


def unit(library, variable):
    if variable in ("input_net_transition", "related_pin_transition", "constrained_pin_transition"):
        match = re.fullmatch(r"(\d+)(\D+)", library.simple("time_unit"))
        if not match:
            raise CheckError(f"library {library.name()} has no time_unit")
        scale, name = match.groups()
    elif variable == "total_output_net_capacitance":
        found = library.attributes.get("capacitive_load_unit")
        if not found or len(found[1]) != 2:
            raise CheckError(f"library {library.name()} has no capacitive_load_unit")
        scale, name = found[1]
    else:
        raise CheckError(f"no unit known for {variable}")
    return name if scale == "1" else f"x {scale}{name}"


def table_entry(library, table, row, column):
    templates = [g for g in library.groups if g.kind.endswith("_template") and g.name() == table.name()]
    if len(templates) != 1:
        raise CheckError(f"table template {table.name()} is not given exactly once")
    template = templates[0]
    indices = []
    for index in ("index_1", "index_2"):
        found = table.attributes.get(index) or template.attributes.get(index)
        if not found:
            raise CheckError(f"{table.kind} has no {index}")
        indices.append(row_entries(found[1][0]))
    rows = table.attributes.get("values", (True, []))[1]
    if len(rows) != len(indices[0]) or any(len(row_entries(r)) != len(indices[1]) for r in rows):
        raise CheckError(f"{table.kind} on line {table.line} does not match its indices")
    if row >= len(indices[0]) or column >= len(indices[1]):
        raise CheckError(f"{table.kind}[{row}][{column}] is outside the table")
    if len(indices[0]) % 2 == 0 or len(indices[1]) % 2 == 0:
        raise CheckError(f"{table.kind} on line {table.line} has no middle entry")
    if (row, column) != (len(indices[0]) // 2, len(indices[1]) // 2):
        raise CheckError(f"{table.kind}[{row}][{column}] is not the middle entry of the table")
    variables = (template.simple("variable_1"), template.simple("variable_2"))
    return (row_entries(rows[row])[column], variables, (indices[0][row], indices[1][column]),
            tuple(unit(library, v) for v in variables))


def read_model(path):
    if not os.path.isfile(path):
        raise CheckError("the model is missing")
    with open(path) as source:
        lines = [line.strip() for line in source]
    header = WRITTEN_BY.match(lines[1]) if len(lines) > 1 else None
    if not header:
        raise CheckError(f"{path}: line 2 does not say that folsa verilog wrote it and from which Liberty")
    module = next((MODULE.match(line) for line in lines if MODULE.match(line)), None)
    if not module:
        raise CheckError(f"{path}: no module")

    # each path with the comments above it
    paths, comments, inside = [], [], False
    for number, line in enumerate(lines, 1):
        if line == "specify":
            inside = True
        elif line == "endspecify":
            inside = False
        elif inside and ENTRY.match(line):
            comments.append(ENTRY.match(line).groups())
        elif inside and PATH.match(line):
            paths.append((number, PATH.match(line).groups(), comments))
            comments = []
        elif inside:
            raise CheckError(f"{path}:{number}: cannot read '{line}'")
    if comments:
        raise CheckError(f"{path}: a comment in the specify block names no path")
    return header.group(1), header.group(2), module.group(1), paths


def check_model(path):
    liberty_path, library_name, cell_name, paths = read_model(path)
    library = read_liberty(liberty_path)
    if library.name() != library_name:
        raise CheckError(f"{path}: names library {library_name}, but {liberty_path} holds {library.name()}")
    cells = [c for c in library.children("cell") if c.name() == cell_name]
    if len(cells) != 1:
        raise CheckError(f"{liberty_path} does not hold cell {cell_name} once")
    cell = cells[0]
    arcs = {}
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            arcs.setdefault((timing.simple("related_pin"), pin.name()), []).append(timing)

    failures, seen = 0, set()
    for number, (related, operator, output, rise, fall), comments in paths:
        arc = f"{cell_name} {related} -> {output}"
        if (related, output) in seen:
            print(f"FAIL: {path}:{number}: {arc} is given twice")
            failures += 1
            continue
        seen.add((related, output))
        if len(comments) != 2:
            print(f"FAIL: {path}:{number}: {arc} has {len(comments)} entry comments, expected a rise and a fall")
            failures += 1
            continue
        for side, value, table_name, comment in (("rise", rise, "cell_rise", comments[0]),
                                                 ("fall", fall, "cell_fall", comments[1])):
            (named_table, row, column, named_cell, named_related, named_pin, sense,
             variable_1, index_1, unit_1, variable_2, index_2, unit_2, named_library) = comment
            label = f"{arc} {side} {value}"
            try:
                if named_table != table_name:
                    raise CheckError(f"the {side} delay's comment names {named_table}")
                if (named_cell, named_related, named_pin) != (cell_name, related, output):
                    raise CheckError(f"the comment names {named_cell} {named_related} -> {named_pin}")
                if named_library != library.name():
                    raise CheckError(f"the comment names library {named_library}, not {library.name()}")
                timings = arcs.get((related, output), [])
                if len(timings) != 1:
                    raise CheckError(f"{liberty_path} has {len(timings)} timing groups for this arc")
                timing = timings[0]
                liberty_sense = timing.simple("timing_sense") or "no timing_sense"
                if sense != liberty_sense:
                    raise CheckError(f"the comment says {sense}, the Liberty {liberty_sense}")
                if operator != "=>" and operator != {"positive_unate": "+=>", "negative_unate": "-=>"}.get(sense):
                    raise CheckError(f"the path polarity {operator} does not suit {sense}")
                tables = timing.children(table_name)
                if len(tables) != 1:
                    raise CheckError(f"{liberty_path} has {len(tables)} {table_name} tables for this arc")
                entry, variables, indices, units = table_entry(library, tables[0], int(row), int(column))
                if (variable_1, variable_2) != variables or (index_1, index_2) != indices or (unit_1, unit_2) != units:
                    raise CheckError(f"the comment's point {variable_1} {index_1} {unit_1}, {variable_2} {index_2} "
                                     f"{unit_2} is not {variables[0]} {indices[0]} {units[0]}, {variables[1]} "
                                     f"{indices[1]} {units[1]}")
                if value != entry:
                    raise CheckError(f"{table_name}[{row}][{column}] of {library.name()} is {entry}")
                print(f"ok: {label} = {table_name}[{row}][{column}] of {library.name()}")
            except CheckError as error:
                print(f"FAIL: {path}:{number}: {label}: {error}")
                failures += 1

    # every arc of the Liberty has its path
    for related, output in arcs:
        if (related, output) not in seen:
            print(f"FAIL: {path}: {cell_name} {related} -> {output} of {liberty_path} has no specify line")
            failures += 1
    if not arcs and not paths:
        print(f"ok: {cell_name} has no timing arc and no specify line")
    return failures


def main():
    parser = argparse.ArgumentParser(description="check each specify delay against the Liberty entry it names")
    parser.add_argument("models", nargs="*", default=[os.path.join(ROOT, "build", "verilog")],
                        help="Verilog models or folders of them (default: build/verilog)")
    args = parser.parse_args()

    models = []
    for name in args.models:
        if os.path.isdir(name):
            models += sorted(os.path.join(name, f) for f in os.listdir(name) if f.endswith(".v"))
        else:
            models.append(name)
    if not models:
        sys.exit(f"FAIL: no models in {', '.join(args.models)}")

    failures = 0
    for model in models:
        try:
            failures += check_model(model)
        except CheckError as error:
            print(f"FAIL: {model}: {error}")
            failures += 1
    if failures:
        sys.exit(f"FAIL: {failures} {'check' if failures == 1 else 'checks'} failed in {len(models)} models")
    print(f"PASS: every delay of {len(models)} models equals its Liberty entry")


if __name__ == "__main__":
    main()
