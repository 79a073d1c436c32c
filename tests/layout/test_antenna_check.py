#!/usr/bin/env python3
# antenna_check self-test

import os
import subprocess
import sys

from selftest import run_cases

HERE = os.path.dirname(os.path.abspath(__file__))
LEF = """MACRO c
  PIN A
    DIRECTION INPUT ;
    ANTENNAGATEAREA {gate} ;
  END A
  PIN Y
    ANTENNADIFFAREA 0.200000 ;
  END Y
END c
"""


def run(folder, facts, options):
    gate = options.get("gate", "0.100000")
    lef = options.get("lef", True)
    with open(os.path.join(folder, "facts.txt"), "w") as table:
        table.write(facts)
    if lef:
        with open(os.path.join(folder, "c.lef"), "w") as out:
            out.write(LEF.format(gate=gate))
    result = subprocess.run([sys.executable, os.path.join(HERE, "antenna_check.py"), "--facts",
                             os.path.join(folder, "facts.txt"), "--lef-dir", folder], capture_output=True, text=True)
    return result.returncode == 0


def main():
    good = "c A gate 0.1\nc Y diff 0.2\n"
    cases = [
        ("equal areas", True, (good, {})),
        ("the LEF 1e-5 over", False, (good, {"gate": "0.100010"})),
        ("the LEF 1e-5 under", False, (good, {"gate": "0.099990"})),
        ("a pin with no such keyword", False, ("c A diff 0.1\n", {})),
        ("a missing pin", False, ("c B gate 0.1\n", {})),
        ("a garbled row", False, ("c A gate\n", {})),
        ("a non-number in the LEF", False, (good, {"gate": "x"})),
        ("an empty table", False, ("# nothing\n", {})),
        ("a missing LEF", False, (good, {"lef": False})),
    ]
    run_cases("test_antenna_check", cases, run)


if __name__ == "__main__":
    main()
