#!/usr/bin/env python3
# LEF antenna areas against the hand-worked table

import argparse
import os
import re
import sys

KEYWORDS = {"gate": "ANTENNAGATEAREA", "diff": "ANTENNADIFFAREA"}


def fail(message):
    print(f"FAIL: {message}")
    sys.exit(1)


def read_facts(path):
    facts = []
    if not os.path.isfile(path):
        fail(f"no table at {path}")
    with open(path) as table:
        for number, line in enumerate(table, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            if len(words) != 4 or words[2] not in KEYWORDS:
                fail(f"{path}:{number}: expected 'cell pin gate|diff area', got '{line.strip()}'")
            try:
                area = float(words[3])
            except ValueError:
                fail(f"{path}:{number}: '{words[3]}' is not a number")
            facts.append((words[0], words[1], words[2], area))
    if not facts:
        fail(f"{path} has no rows")
    return facts


def pin_antenna(lef_path, pin, keyword):
    if not os.path.isfile(lef_path):
        fail(f"no LEF at {lef_path}")
    with open(lef_path) as lef:
        text = lef.read()
    block = re.search(rf"^\s*PIN {re.escape(pin)}\s*$(.*?)^\s*END {re.escape(pin)}\s*$", text, re.M | re.S)
    if not block:
        fail(f"{lef_path}: no pin {pin}")
    values = re.findall(rf"^\s*{keyword}\s+(\S+)\s*;", block.group(1), re.M)
    if len(values) != 1:
        fail(f"{lef_path}: pin {pin} has {len(values)} {keyword} lines")
    try:
        return float(values[0])
    except ValueError:
        fail(f"{lef_path}: pin {pin}: '{values[0]}' is not a number")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--facts", required=True)
    parser.add_argument("--lef-dir", required=True)
    args = parser.parse_args()

    for cell, pin, kind, area in read_facts(args.facts):
        written = pin_antenna(os.path.join(args.lef_dir, f"{cell}.lef"), pin, KEYWORDS[kind])
        print(f"{cell} {pin} {KEYWORDS[kind]}: LEF {written:.6f}, by hand {area:.6f} um^2")
        if abs(written - area) > 1e-6:
            fail(f"{cell} {pin}: the LEF says {written}, the hand calculation {area}")
    print("PASS")


if __name__ == "__main__":
    main()
