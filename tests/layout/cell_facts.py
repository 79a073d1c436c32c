#!/usr/bin/env python3
# Cell size, site, class and transistor count

import argparse
import decimal
import os
import re
import sys

GRID_NM = 5
BLOCKS = {"MACRO": 2, "PIN": 2, "PORT": 1, "OBS": 1, "SITE": 2, "UNITS": 1, "PROPERTYDEFINITIONS": 1}
NAMED_BY_KEYWORD = {"UNITS", "PROPERTYDEFINITIONS"}
CLASSES = {"logic": ["CORE"], "tap": ["CORE", "WELLTAP"], "fill": ["CORE", "SPACER"]}
TRANSISTOR_MODEL = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+")


class CheckError(Exception):
    pass


def read_table(path, width):
    """Read whitespace-separated rows of the given width, with # comments."""
    rows = {}
    with open(path) as table_file:
        for number, line in enumerate(table_file, 1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if len(fields) != width or fields[0] in rows:
                raise CheckError(f"{path}:{number}: bad or repeated line: {line.strip()}")
            rows[fields[0]] = fields[1:]
    return rows


def read_template(path):
    values = {key: value for key, (value,) in read_table(path, 2).items()}
    try:
        return int(values["height"]), int(values["site.width"]), values["site.name"]
    except KeyError as error:
        raise CheckError(f"{path}: no {error.args[0]} entry")
    except ValueError as error:
        raise CheckError(f"{path}: {error}")


def read_facts(path):
    facts = {}
    for cell, (sites, transistors, kind) in read_table(path, 4).items():
        try:
            facts[cell] = (int(sites), int(transistors), kind)
        except ValueError:
            raise CheckError(f"{path}: {cell}: sites and transistors must be integers")
        if kind not in CLASSES:
            raise CheckError(f"{path}: {cell}: kind '{kind}' is not one of {', '.join(CLASSES)}")
    return facts


def end_of(block):
    if block[0] in NAMED_BY_KEYWORD:
        return ["END", block[0]]
    return ["END"] + list(block[1:])


def read_macro(path, cell):
    """Return the macro's own statements, keyed by their first word."""
    stack = []
    statements = {}
    found = False
    with open(path) as lef_file:
        for number, line in enumerate(lef_file, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            keyword = words[0]
            where = f"{path}:{number}"

            # Take a statement, keeping those at the macro's own level
            if words[-1] == ";":
                if stack == [("MACRO", cell)]:
                    if keyword in statements:
                        raise CheckError(f"{where}: second {keyword} in macro {cell}")
                    statements[keyword] = words[1:-1]
            elif keyword == "END":
                if len(words) == 2 and words[1] == "LIBRARY" and not stack:
                    continue
                if not stack or words != end_of(stack[-1]):
                    raise CheckError(f"{where}: END does not close an open block: {line.strip()}")
                stack.pop()
            elif keyword in BLOCKS and len(words) == BLOCKS[keyword]:
                stack.append(tuple(words))
                if stack == [("MACRO", cell)]:
                    if found:
                        raise CheckError(f"{where}: second macro {cell}")
                    found = True
            else:
                raise CheckError(f"{where}: unexpected line: {line.strip()}")
    if stack:
        raise CheckError(f"{path}: block {' '.join(stack[-1])} is not closed")
    if not found:
        raise CheckError(f"{path}: no macro {cell}")
    return statements


def microns_to_nm(text, what):
    try:
        value = decimal.Decimal(text) * 1000
    except decimal.InvalidOperation:
        raise CheckError(f"{what} '{text}' is not a number")
    if not value.is_finite() or value != value.to_integral_value() or int(value) % GRID_NM:
        raise CheckError(f"{what} {text} um is off the {GRID_NM} nm grid")
    return int(value)


def count_transistors(path, cell):
    """Transistors of the cell's own subcircuit in an extracted netlist."""

    # join continuation lines
    lines = []
    with open(path) as netlist:
        for line in netlist:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

    # count M-lines and instances of the kit's transistors
    current = None
    count = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise CheckError(f"{path}: bad .subckt line: {line.strip()}")
            current = words[1]
            if current == cell:
                if count is not None:
                    raise CheckError(f"{path}: second .subckt {cell}")
                count = 0
        elif head == ".ends":
            current = None
        elif current != cell or head[0] in "cr":
            continue
        elif head.startswith("m"):
            count += 1
        elif head.startswith("x"):
            model = [word for word in words[1:] if "=" not in word][-1:]
            if not model or not TRANSISTOR_MODEL.fullmatch(model[0]):
                raise CheckError(f"{path}: {words[0]} is a subcircuit instance, which this count does not open")
            count += 1
        else:
            raise CheckError(f"{path}: {words[0]} is no transistor, capacitor or resistor")
    if current is not None:
        raise CheckError(f"{path}: .subckt {current} has no .ends")
    if count is None:
        raise CheckError(f"{path}: no .subckt {cell}")
    return count


def check_cell(cell, facts, template, arguments):
    height, site_width, site_name = template
    if cell not in facts:
        raise CheckError(f"{cell} is not in {arguments.facts}")
    sites, transistors, kind = facts[cell]
    lef_path = os.path.join(arguments.lef_dir, f"{cell}.lef")
    netlist_path = os.path.join(arguments.netlist_dir, f"{cell}.spice")
    for path in (lef_path, netlist_path):
        if not os.path.isfile(path):
            raise CheckError(f"missing {path}")
    statements = read_macro(lef_path, cell)
    counted = count_transistors(netlist_path, cell)

    # Compare the macro with the template
    problems = []
    for keyword in ("CLASS", "SIZE", "SITE"):
        if keyword not in statements:
            raise CheckError(f"{lef_path}: macro {cell} has no {keyword}")
    size = statements["SIZE"]
    if len(size) != 3 or size[1] != "BY":
        raise CheckError(f"{lef_path}: bad SIZE: {' '.join(size)}")
    width_nm = microns_to_nm(size[0], f"{lef_path}: SIZE width")
    height_nm = microns_to_nm(size[2], f"{lef_path}: SIZE height")
    if height_nm != height:
        problems.append(f"height {size[2]} um, template {height / 1000:g} um")
    if width_nm != sites * site_width:
        problems.append(f"width {size[0]} um, {sites} sites make {sites * site_width / 1000:g} um")
    if statements["SITE"] != [site_name]:
        problems.append(f"SITE {' '.join(statements['SITE'])}, template {site_name}")
    if statements["CLASS"] != CLASSES[kind]:
        problems.append(f"CLASS {' '.join(statements['CLASS'])}, a {kind} cell is {' '.join(CLASSES[kind])}")
    if counted != transistors:
        problems.append(f"{counted} transistors in {netlist_path}, table says {transistors}")

    area = decimal.Decimal(sites * site_width * height).scaleb(-6).normalize()
    summary = (f"{kind}, {' '.join(CLASSES[kind])}, {sites} sites, {size[0]} x {size[2]} um, area {area:f} um^2, "
               f"{counted} transistors in the layout")
    return problems, summary


def main():
    parser = argparse.ArgumentParser(description="Check each cell's LEF size, site and class and its layout's "
                                     "transistor count")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--facts", default="tests/layout/cell_facts.txt")
    parser.add_argument("--template", default="tech/row7t.template")
    parser.add_argument("--lef-dir", default="build/lef")
    parser.add_argument("--netlist-dir", default="build/extracted", help="netlists extracted from the layout")
    arguments = parser.parse_args()

    try:
        facts = read_facts(arguments.facts)
        template = read_template(arguments.template)
    except (CheckError, OSError, UnicodeDecodeError) as error:
        print(f"cell_facts: FAIL: {error}")
        return 1

    failed = 0
    for cell in arguments.cells:
        try:
            problems, summary = check_cell(cell, facts, template, arguments)
        except (CheckError, OSError, UnicodeDecodeError) as error:
            print(f"facts {cell}: FAIL: {error}")
            failed += 1
            continue
        if problems:
            print(f"facts {cell}: FAIL: {summary}")
            print("\n".join(f"  {problem}" for problem in problems))
            failed += 1
        else:
            print(f"facts {cell}: ok, {summary}")
    print(f"cell_facts: {len(arguments.cells) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
