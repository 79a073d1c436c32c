#!/usr/bin/env python3
# Planted energy faults as patches of the committed flip-flop Liberty

import difflib
import os
import re
import sys

CELL = "folsa_dfbbp_tg_1"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
OUTPUTS = ("Q", "Q_N")
PLANTS = "tests/faults/energy_plants.txt"

PIN = re.compile(r'^\s*pin \("([^"]+)"\) \{')
RELATED = re.compile(r'^\s*related_pin : "([^"]+)";')
TABLE = re.compile(r'^\s*(rise_power|fall_power) \("[^"]+"\) \{')
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# each group's tables as (pin, related pin, edges) and its text
GROUPS = {
    "clock_pin": ((("CLK", None, ("rise_power", "fall_power")),), "CLK pin energy (rise and fall)"),
    "data_rise": ((("D", None, ("rise_power",)),), "D rise pin energy"),
    "data_fall": ((("D", None, ("fall_power",)),), "D fall pin energy"),
    "set_pin": ((("SET_B", None, ("rise_power", "fall_power")),), "SET_B pin energy (rise and fall)"),
    "reset_pin": ((("RESET_B", None, ("rise_power", "fall_power")),), "RESET_B pin energy (rise and fall)"),
    "capture_outputs": (tuple((out, "CLK", ("rise_power", "fall_power")) for out in ("Q", "Q_N")),
                        "clock capture output energy of Q and Q_N"),
    "set_outputs": (tuple((out, "SET_B", ("rise_power", "fall_power")) for out in ("Q", "Q_N")),
                    "set output energy of Q and Q_N"),
    "reset_outputs": (tuple((out, "RESET_B", ("rise_power", "fall_power")) for out in ("Q", "Q_N")),
                      "reset output energy of Q and Q_N"),
}

# single damages that an earlier energy test let through: name, tables,
# factor and text
DAMAGES = (
    ("energy_q_capture_half", (("Q", "CLK", ("rise_power", "fall_power")),), 0.5,
     "Q's clock capture output energy halved, Q_N's left as it is"),
    ("energy_async_times_ten", (("SET_B", None, ("rise_power", "fall_power")),
                                ("Q", "RESET_B", ("rise_power", "fall_power"))), 10.0,
     "SET_B's pin energy and Q's reset output energy multiplied by 10"),
)

# factor, name and expected outcome of the energy check
CHANGES = ((0.5, "half", "halved", "fail"), (2.0, "double", "doubled", "fail"),
           (1.05, "plus5", "raised by 5 %", "pass"))

HEADERS = {
    "whole_output_energy": [
        "deliberate test bug: each output event's energy written whole on both Q and Q_N",
        "",
        "Every internal_power table of Q and Q_N holds the whole energy of the",
        "edge that switches them, the input pin's own share included, as the",
        "Liberty did before the split. OpenSTA then counts a capture twice and",
        "its input pin's energy three times. Written by tests/power/plant_energy.py.",
    ],
    "no_clock_energy": [
        "deliberate test bug: the CLK pin's internal_power removed",
        "",
        "The clock edges that leave Q and Q_N alone read no energy in OpenSTA.",
        "Written by tests/power/plant_energy.py.",
    ],
}


def fail(message):
    print(f"FAIL: {message}")
    sys.exit(1)


def format_number(value):
    return f"{value:.5g}"


def block_end(lines, start):
    """The index of the line that closes the group opened on line start."""
    depth = 0
    for index in range(start, len(lines)):
        depth += lines[index].count("{") - lines[index].count("}")
        if depth == 0:
            return index
    fail(f"the group opened on line {start + 1} is not closed")


def pin_energies(lines, path):
    """Each input pin's own rise_power and fall_power rows."""
    energies, pin, edge = {}, None, None
    for number, line in enumerate(lines, 1):
        match = PIN.match(line)
        if match:
            pin, edge = match.group(1), None
            continue
        match = TABLE.match(line)
        if match and pin not in OUTPUTS:
            edge = match.group(1)
            continue
        if edge and "values (" in line:
            energies[(pin, edge)] = [float(value) for value in NUMBER.findall(line.split("values (", 1)[1])]
            edge = None
    for pin in ("CLK", "SET_B", "RESET_B"):
        for edge in ("rise_power", "fall_power"):
            if (pin, edge) not in energies:
                fail(f"{path}: pin {pin} has no {edge}")
    return energies


def whole_output_energy(lines, path):
    """Each output table as 2 x its share plus its input edge's own energy."""
    energies = pin_energies(lines, path)
    changed, pin, related, own, row = list(lines), None, None, None, 0
    for index, line in enumerate(lines):
        match = PIN.match(line)
        if match:
            pin, related, own = match.group(1), None, None
            continue
        if pin not in OUTPUTS:
            continue
        match = RELATED.match(line)
        if match:
            related = match.group(1)
            continue
        match = TABLE.match(line)
        if match and related:
            # the clock switches the outputs on its rise, clear and preset on their fall
            own = energies[(related, "rise_power" if related == "CLK" else "fall_power")]
            row = 0
            continue
        if own is not None and re.search(r'"[^"]*"', line):
            text = re.search(r'"([^"]*)"', line).group(1)
            values = [2 * float(value) + own[row] for value in NUMBER.findall(text)]
            changed[index] = line.replace(text, ", ".join(format_number(value) for value in values))
            row += 1
            if line.rstrip().endswith(");"):
                own = None
    if changed == lines:
        fail(f"{path}: no output energy table found")
    return changed


def no_clock_energy(lines, path):
    changed, pin = list(lines), None
    for index, line in enumerate(lines):
        match = PIN.match(line)
        if match:
            pin = match.group(1)
        if pin == "CLK" and line.strip() == "internal_power () {":
            end = block_end(lines, index)
            return changed[:index] + changed[end + 1:]
    fail(f"{path}: pin CLK has no internal_power")


def scaled(tables, factor):
    """An edit that multiplies every value of the tables by factor."""

    def edit(lines, path):
        changed, pin, related, table, inside = list(lines), None, None, None, False
        touched = set()
        for index, line in enumerate(lines):
            match = PIN.match(line)
            if match:
                pin, related, table = match.group(1), None, None
                continue
            match = RELATED.match(line)
            if match:
                related = match.group(1)
                continue
            if line.strip() in ("internal_power () {", "timing () {"):
                related, table = None, None
                continue
            match = TABLE.match(line)
            if match:
                table = match.group(1)
                continue
            chosen = any(pin == p and related == r and table in edges for p, r, edges in tables)
            if chosen and (inside or "values (" in line):
                inside = not line.rstrip().endswith(");")
                text = line.split("values (", 1)[1] if "values (" in line else line
                start = len(line) - len(text)
                changed[index] = line[:start] + NUMBER.sub(
                    lambda number: format_number(float(number.group()) * factor), text)
                touched.add((pin, related, table))
        # an input needs each edge named, and an output group one of them
        for p, r, edges in tables:
            found = [edge for edge in edges if (p, r, edge) in touched]
            if not found or (r is None and len(found) < len(edges)):
                fail(f"{path}: pin {p} has no {' or '.join(edges)}" + (f" from {r}" if r else ""))
        return changed
    return edit


def plants():
    """Every planted copy as (name, edit, header lines, expected outcome)."""
    found = []
    for name in ("whole_output_energy", "no_clock_energy"):
        found.append((name, globals()[name], HEADERS[name], "fail"))
    for group, (_, text) in GROUPS.items():
        for factor, suffix, verb, expect in CHANGES:
            outcome = ("The energy check must fail on this copy." if expect == "fail" else
                       "The energy check must pass on this copy, because 5 % is inside its tolerance.")
            header = [f"deliberate test bug: {text} {verb}", "",
                      f"Every value of these tables is multiplied by {factor:g} at both corners.",
                      outcome, "Written by tests/power/plant_energy.py."]
            found.append((f"energy_{group}_{suffix}", scaled(GROUPS[group][0], factor), header, expect))
    for name, tables, factor, text in DAMAGES:
        header = [f"deliberate test bug: {text}", "",
                  f"Every value of these tables is multiplied by {factor:g} at both corners.",
                  "The energy check must fail on this copy.", "Written by tests/power/plant_energy.py."]
        found.append((name, scaled(tables, factor), header, "fail"))
    return found


def main():
    if not os.path.isdir("lib") or not os.path.isdir("tests/faults"):
        fail("run from the project's root")
    listing = ["# Planted copies of the flip-flop Liberty for energy_check.py, NAME PATCH fail|pass,",
               "# written by tests/power/plant_energy.py"]
    for name, edit, header, expect in plants():
        text = "".join(line + "\n" for line in header) + "\n"
        for corner in CORNERS:
            path = f"lib/{corner}/{CELL}.lib"
            if not os.path.isfile(path):
                fail(f"no Liberty at {path}")
            with open(path) as source:
                lines = source.read().splitlines(keepends=True)
            text += "".join(difflib.unified_diff(lines, edit(lines, path), f"a/{path}", f"b/{path}"))
        out = f"tests/faults/{name}.patch"
        with open(out, "w") as sink:
            sink.write(text)
        listing.append(f"{name} {out} {expect}")
        print(f"wrote {out}")
    with open(PLANTS, "w") as sink:
        sink.write("\n".join(listing) + "\n")
    print(f"wrote {PLANTS}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
