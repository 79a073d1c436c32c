#!/usr/bin/env python3
# Specify figures against their Liberty entries

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from liberty_read import CheckError, Table, flip_flop, read_liberty  # noqa: E402

WRITTEN_BY = re.compile(r'^// Written by folsa verilog from (.+) \(library (\S+)\); do not edit\.$')
MODULE = re.compile(r'^module (\w+) \($')
ENTRY = re.compile(r'^// (\w+)((?:\[\d+\])+) of (\S+) (\S+) -> (\S+) \(([^)]*)\) at (.+) in library (\S+)$')
POINT = re.compile(r'^(\S+) (\S+) (.+)$')
FIGURE = r'(-?[^,\s();]+)'
PATH = re.compile(r'^\((\w+) ([+-]?=>) (\w+)\) = \(([^,\s]+), ([^,\s]+)\);$')
EDGE_PATH = re.compile(r'^\((posedge|negedge) (\w+) => \((\w+) : [^()]+\)\) = (?:\(' + FIGURE + ', ' + FIGURE +
                       r'\)|' + FIGURE + r');$')
CHECK = re.compile(r'^\$(setuphold|recrem)\((posedge|negedge) (\w+), (posedge|negedge) (\w+), ' + FIGURE + ', ' +
                   FIGURE + r'\);$')
WIDTH = re.compile(r'^\$width\((posedge|negedge) (\w+), ' + FIGURE + r'\);$')
DIRECTIVES = ("`ifndef YOSYS", "`endif")
COMBINATIONAL = ("", "combinational")
CONSTRAINT_TABLE = {"posedge": "rise_constraint", "negedge": "fall_constraint"}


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


def preset_or_clear_edge(timing_type, sense):
    """The edge of the related pin that makes a preset arc rise or a clear arc fall."""
    rises = timing_type == "preset"
    if sense not in ("positive_unate", "negative_unate"):
        raise CheckError(f"a {timing_type} arc needs a positive or negative timing_sense, not '{sense}'")
    return "posedge" if rises == (sense == "positive_unate") else "negedge"


def figures(line):
    """What one specify line states: (label, value, related, pin, timing_type, table) for each figure."""
    match = PATH.match(line)
    if match:
        related, operator, output, rise, fall = match.groups()
        return "path", (related, output, operator), [("rise", rise, related, output, None, "cell_rise"),
                                                      ("fall", fall, related, output, None, "cell_fall")]
    match = EDGE_PATH.match(line)
    if match:
        edge, related, output, rise, fall, single = match.groups()
        if single is None:
            return "edge", (related, output, edge), [("rise", rise, related, output, "rising_edge", "cell_rise"),
                                                      ("fall", fall, related, output, "rising_edge", "cell_fall")]
        return "edge", (related, output, edge), [("delay", single, related, output, "preset or clear", None)]
    match = CHECK.match(line)
    if match:
        task, first_edge, first, second_edge, second, one, other = match.groups()
        if task == "setuphold":
            clock, clock_edge, pin, pin_edge, kinds = first, first_edge, second, second_edge, ("setup", "hold")
        else:
            clock, clock_edge, pin, pin_edge, kinds = second, second_edge, first, first_edge, ("recovery", "removal")
        table = CONSTRAINT_TABLE[pin_edge]
        return "check", (clock, pin, clock_edge), [(kinds[0], one, clock, pin, kinds[0] + "_rising", table),
                                                   (kinds[1], other, clock, pin, kinds[1] + "_rising", table)]
    match = WIDTH.match(line)
    if match:
        edge, pin, value = match.groups()
        return "width", (pin, pin, edge), [("width", value, pin, pin, "min_pulse_width", CONSTRAINT_TABLE[edge])]
    return None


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

    # each statement with the comments above it
    statements, comments, inside = [], [], False
    for number, line in enumerate(lines, 1):
        if line == "specify":
            inside = True
        elif line == "endspecify":
            inside = False
        elif inside and ENTRY.match(line):
            comments.append(ENTRY.match(line).groups())
        elif inside and figures(line):
            statements.append((number, figures(line), comments))
            comments = []
        elif inside and line not in DIRECTIVES:
            raise CheckError(f"{path}:{number}: cannot read '{line}'")
    if comments:
        raise CheckError(f"{path}: a comment in the specify block names no statement")
    return header.group(1), header.group(2), module.group(1), statements


def check_figure(library, liberty_path, cell, timings, statement, figure, comment):
    """Compare one figure with the entry its comment names; return the table it covers."""
    kind, (related, pin, edge) = statement[0], statement[1]
    label, value, _, _, timing_type, table_name = figure
    cell_name = cell.name()
    (named_table, position, named_cell, named_related, named_pin, description, point,
     named_library) = comment

    # the arc, its timing group and the table this figure takes
    if (named_cell, named_related, named_pin) != (cell_name, related, pin):
        raise CheckError(f"the comment names {named_cell} {named_related} -> {named_pin}")
    if named_library != library.name():
        raise CheckError(f"the comment names library {named_library}, not {library.name()}")
    if kind == "path":
        groups = [t for t in timings.get((related, pin), []) if t.simple("timing_type") in COMBINATIONAL]
    elif timing_type == "preset or clear":
        groups = [t for t in timings.get((related, pin), []) if t.simple("timing_type") in ("preset", "clear")]
    else:
        groups = [t for t in timings.get((related, pin), []) if t.simple("timing_type") == timing_type]
    if len(groups) != 1:
        raise CheckError(f"{liberty_path} has {len(groups)} {timing_type or 'combinational'} timing groups "
                         f"for {related} -> {pin}")
    timing = groups[0]
    timing_type = timing.simple("timing_type")
    sense = timing.simple("timing_sense") or "no timing_sense"
    if timing_type in ("preset", "clear"):
        table_name = "cell_rise" if timing_type == "preset" else "cell_fall"
    if named_table != table_name:
        raise CheckError(f"the {label} {'delay' if kind in ('path', 'edge') else 'limit'}'s comment names "
                         f"{named_table}, not {table_name}")

    # a clock edge or check takes the pin the flip-flop is clocked on
    if timing_type in ("rising_edge", "setup_rising", "hold_rising", "recovery_rising", "removal_rising"):
        ff = flip_flop(cell)
        if not ff or ff.get("clocked_on") != related:
            raise CheckError(f"{timing_type} relates to {related}, but the cell is clocked on "
                             f"{ff.get('clocked_on') if ff else 'nothing'}")

    # the edge and the description suit the Liberty
    if kind == "path":
        expected = sense
        operator = edge
        if operator != "=>" and operator != {"positive_unate": "+=>", "negative_unate": "-=>"}.get(sense):
            raise CheckError(f"the path polarity {operator} does not suit {sense}")
    elif kind == "edge":
        expected = f"{timing_type}, {sense}"
        want = "posedge" if timing_type == "rising_edge" else preset_or_clear_edge(timing_type, sense)
        if edge != want:
            raise CheckError(f"the path starts at {edge} {related}, but {timing_type} ({sense}) needs {want}")
    else:
        expected = timing_type
        if kind == "check" and edge != "posedge":
            raise CheckError(f"the check takes {edge} {related}, but {timing_type} needs posedge")
    if description != expected:
        raise CheckError(f"the comment says ({description}), the Liberty ({expected})")

    # the named entry is the middle one, at the point the comment gives
    tables = timing.children(table_name)
    if len(tables) != 1:
        raise CheckError(f"{liberty_path} has {len(tables)} {table_name} tables for this arc")
    table = Table(library, tables[0])
    position = tuple(int(p) for p in re.findall(r"\[(\d+)\]", position))
    entry = table.entry(position)
    if position != table.middle():
        raise CheckError(f"{table_name}{''.join(f'[{p}]' for p in position)} is not the middle entry of the table")
    points = [POINT.match(p) for p in point.split(", ")]
    if any(p is None for p in points):
        raise CheckError(f"cannot read the comment's point {point}")
    want = [f"{v} {i} {unit(library, v)}" for v, i in zip(table.variables, table.point(position))]
    if [" ".join(p.groups()) for p in points] != want:
        raise CheckError(f"the comment's point {point} is not {', '.join(want)}")
    if value != entry:
        raise CheckError(f"{table_name}{''.join(f'[{p}]' for p in position)} of {library.name()} is {entry}")
    return timing, table_name, f"{table_name}{''.join(f'[{p}]' for p in position)}"


def check_model(path):
    liberty_path, library_name, cell_name, statements = read_model(path)
    library = read_liberty(liberty_path)
    if library.name() != library_name:
        raise CheckError(f"{path}: names library {library_name}, but {liberty_path} holds {library.name()}")
    cells = [c for c in library.children("cell") if c.name() == cell_name]
    if len(cells) != 1:
        raise CheckError(f"{liberty_path} does not hold cell {cell_name} once")
    cell = cells[0]

    # every table that a model must state, by its timing group
    timings, wanted = {}, []
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            timings.setdefault((timing.simple("related_pin"), pin.name()), []).append(timing)
            timing_type = timing.simple("timing_type")
            if timing_type in COMBINATIONAL + ("rising_edge",):
                names = ["cell_rise", "cell_fall"]
            elif timing_type == "preset":
                names = ["cell_rise"]
            elif timing_type == "clear":
                names = ["cell_fall"]
            else:
                names = [t for t in ("rise_constraint", "fall_constraint") if timing.children(t)]
            wanted += [(timing, name, pin.name()) for name in names]

    failures, covered = 0, []
    for number, statement, comments in statements:
        related, pin = statement[1][0], statement[1][1]
        arc = f"{cell_name} {related} -> {pin}"
        if len(comments) != len(statement[2]):
            print(f"FAIL: {path}:{number}: {arc} has {len(comments)} entry comments, expected {len(statement[2])}")
            failures += 1
            continue
        for figure, comment in zip(statement[2], comments):
            label = f"{arc} {figure[0]} {figure[1]}"
            try:
                timing, table_name, named = check_figure(library, liberty_path, cell, timings, statement,
                                                         figure, comment)
                if any(t is timing and n == table_name for t, n in covered):
                    raise CheckError(f"{table_name} of this arc is stated twice")
                covered.append((timing, table_name))
                print(f"ok: {label} = {named} of {library.name()}")
            except CheckError as error:
                print(f"FAIL: {path}:{number}: {label}: {error}")
                failures += 1

    # every table of the Liberty has its figure
    for timing, table_name, pin in wanted:
        if not any(t is timing and n == table_name for t, n in covered):
            timing_type = timing.simple("timing_type")
            detail = "" if timing_type in COMBINATIONAL else f" for its {timing_type} {table_name}"
            print(f"FAIL: {path}: {cell_name} {timing.simple('related_pin')} -> {pin} of {liberty_path} "
                  f"has no specify line{detail}")
            failures += 1
    if not wanted and not statements:
        print(f"ok: {cell_name} has no timing arc and no specify line")
    return failures


def main():
    parser = argparse.ArgumentParser(description="check each specify figure against the Liberty entry it names")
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
    print(f"PASS: every figure of {len(models)} models equals its Liberty entry")


if __name__ == "__main__":
    main()
