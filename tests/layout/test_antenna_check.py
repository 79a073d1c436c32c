#!/usr/bin/env python3
# antenna_check self-test

import os
import subprocess
import sys
import tempfile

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


def run(folder, facts, gate="0.100000", lef=True):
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
        ("equal areas", good, {}, True),
        ("the LEF 1e-5 over", good, {"gate": "0.100010"}, False),
        ("the LEF 1e-5 under", good, {"gate": "0.099990"}, False),
        ("a pin with no such keyword", "c A diff 0.1\n", {}, False),
        ("a missing pin", "c B gate 0.1\n", {}, False),
        ("a garbled row", "c A gate\n", {}, False),
        ("a non-number in the LEF", good, {"gate": "x"}, False),
        ("an empty table", "# nothing\n", {}, False),
        ("a missing LEF", good, {"lef": False}, False),
    ]
    passed = failed = 0
    for name, facts, options, want in cases:
        with tempfile.TemporaryDirectory() as folder:
            got = run(folder, facts, **options)
        if got == want:
            passed += 1
            print(f"ok: {name}")
        else:
            failed += 1
            print(f"WRONG: {name}: {'passed' if got else 'failed'}")
    print(f"test_antenna_check: {passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
