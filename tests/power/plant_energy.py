#!/usr/bin/env python3
# Planted energy faults as patches of the committed flip-flop Liberty
#
# Writes tests/faults/whole_output_energy.patch and
# tests/faults/no_clock_energy.patch from lib/CORNER/folsa_dfbbp_tg_1.lib of
# every corner. Run it from the project's root after each characterisation
# that changes those files; ctest energy_check fails while a patch does not
# apply.

import difflib
import os
import re
import sys

CELL = "folsa_dfbbp_tg_1"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
OUTPUTS = ("Q", "Q_N")

PIN = re.compile(r'^\s*pin \("([^"]+)"\) \{')
RELATED = re.compile(r'^\s*related_pin : "([^"]+)";')
TABLE = re.compile(r'^\s*(rise_power|fall_power) \("[^"]+"\) \{')
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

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


def main():
    if not os.path.isdir("lib") or not os.path.isdir("tests/faults"):
        fail("run from the project's root")
    for name, edit in (("whole_output_energy", whole_output_energy), ("no_clock_energy", no_clock_energy)):
        text = "".join(line + "\n" for line in HEADERS[name]) + "\n"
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
        print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
