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


def script(folder, rule, sources, by=10):
    root = os.path.join(HERE, "..", "..")
    result = subprocess.run(
        [sys.executable, os.path.join(HERE, "widened_rule.py"), "--folsa", FOLSA,
         "--rules", os.path.join(root, "tech", "sky130A.rules"), "--template", os.path.join(root, "tech", "row7t.template"),
         "--rule", rule, "--by", str(by), "--work", folder, "--no-drc",
         *[os.path.join(root, source) for source in sources]],
        capture_output=True, text=True)
    return result.returncode == 0, result.stdout + result.stderr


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
    ("a rule missing from the table fails", False,
     (script, "licon.gate_gap", ["tests/cases/layout/tap_ptap_only.sym"]), "licon.gate_gap is not in"),
    ("a cell that stops folsa gen leaves the other to be judged", False,
     (script, "licon.poly_pdiff_space", ["tests/cases/layout/tight_pfet.sym", "tests/cases/layout/tap_ptap_only.sym"]),
     "judged 1 of 2 cells: tap_ptap_only; not judged: tight_pfet"),
    ("the cell that stops folsa gen fails", False,
     (script, "licon.poly_pdiff_space", ["tests/cases/layout/tight_pfet.sym", "tests/cases/layout/tap_ptap_only.sym"]),
     "FAIL: tight_pfet: does not regenerate with widened: "),
    ("a widening that is not positive fails", False,
     (script, "licon.poly_pdiff_space", ["tests/cases/layout/tap_ptap_only.sym"], 0), "the widening must be positive"),
]


def run(folder, check, *arguments):
    return check(folder, *arguments)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: test_widened_rule.py FOLSA")
    FOLSA = os.path.abspath(sys.argv[1])
    run_cases("widened_rule", CASES, run)
