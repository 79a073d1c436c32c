#!/usr/bin/env python3
# Self-test of widened_rule.py

import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "rules"))

from selftest import run_cases  # noqa: E402
from widened_rule import compare, read_dump  # noqa: E402
from rule_drc import RuleTestError  # noqa: E402

# a contact and a diffusion, then the same moved in several ways
BASE = ["rect 66 44 390 410 560 580", "rect 65 20 350 235 1030 755"]


def dump(folder, name, lines):
    path = os.path.join(folder, name)
    with open(path, "w") as out:
        out.write("# probe\nunits 1e-06 1e-09\n" + "\n".join(lines) + "\nlabel 67 5 230 1190 A\n")
    return path


def moved(folder, wide_lines, names_rule=True, widening=10):
    base = read_dump(dump(folder, "base.txt", BASE))
    wide = read_dump(dump(folder, "wide.txt", wide_lines))
    return not compare("probe", base, wide, widening, names_rule)


def reads(folder, lines):
    try:
        read_dump(dump(folder, "probe.txt", lines))
        return True
    except RuleTestError:
        return False


def script_with_missing_rule(folder):
    root = os.path.join(HERE, "..", "..")
    result = subprocess.run(
        [sys.executable, os.path.join(HERE, "widened_rule.py"), "--folsa", "/bin/false",
         "--rules", os.path.join(root, "tech", "sky130A.rules"), "--template", os.path.join(root, "tech", "row7t.template"),
         "--rule", "licon.gate_gap", "--by", "10", "--work", folder, "cells/folsa_inv_1.sym"],
        capture_output=True, text=True)
    print(result.stdout.strip())
    return result.returncode == 0


CASES = [
    ("contact and diffusion edge moved by the widening", True,
     (moved, ["rect 66 44 380 410 550 580", "rect 65 20 340 235 1030 755"])),
    ("diffusion grown by the widening on both sides", True,
     (moved, ["rect 66 44 390 410 560 580", "rect 65 20 340 235 1040 755"])),
    ("moved by one grid step less", False,
     (moved, ["rect 66 44 385 410 555 580", "rect 65 20 350 235 1030 755"])),
    ("moved by twice the widening", False,
     (moved, ["rect 66 44 370 410 540 580", "rect 65 20 350 235 1030 755"])),
    ("moved along y by the widening", True,
     (moved, ["rect 66 44 390 420 560 590", "rect 65 20 350 235 1030 755"])),
    ("moved along y by one grid step less", False,
     (moved, ["rect 66 44 390 415 560 585", "rect 65 20 350 235 1030 755"])),
    ("moved along x and y by the widening at once", False,
     (moved, ["rect 66 44 400 420 570 590", "rect 65 20 350 235 1030 755"])),
    ("nothing moved in a cell that names the rule", False, (moved, BASE)),
    ("moved in a cell that does not name the rule", False,
     (moved, ["rect 66 44 380 410 550 580", "rect 65 20 350 235 1030 755"], False)),
    ("nothing moved in a cell that does not name the rule", True, (moved, BASE, False)),
    ("a garbled dump line is refused", False, (reads, ["rect 66 44 390 410 560"])),
    ("a dump with no shapes is refused", False, (reads, [])),
    ("a rule missing from the table fails", False, (script_with_missing_rule,)),
]


def run(folder, check, *arguments):
    return check(folder, *arguments)


if __name__ == "__main__":
    run_cases("widened_rule", CASES, run)
