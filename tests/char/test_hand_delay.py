#!/usr/bin/env python3
# Self-test of hand_delay.py

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.normpath(os.path.join(HERE, "..", "cases", "char"))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

from selftest import run_cases  # noqa: E402

NETLIST = os.path.join(CASES, "folsa_inv_1.spice")
GOOD = os.path.join(CASES, "folsa_inv_1.lib")


def edited(folder, name, source, edit):
    path = os.path.join(folder, name)
    with open(source) as original, open(path, "w") as out:
        out.write(edit(original.read()))
    return path


def run(folder, make_inputs, message):
    """Run the check on the inputs make_inputs(folder) gives; a failure counts
    only with the expected message, so a crash never passes for one."""
    netlist, liberty = make_inputs(folder)
    result = subprocess.run(
        [sys.executable, os.path.join(HERE, "hand_delay.py"), "--netlist", netlist, "--liberty", liberty,
         "--process", "tt", "--vdd", "1.8", "--temp", "25", "--work", os.path.join(folder, "run")],
        capture_output=True, text=True)
    for line in result.stdout.splitlines():
        print(f"    {line}")
    if result.returncode == 0:
        return True
    if message and message in result.stdout and "Traceback" not in result.stderr:
        return False
    print(f"    unexpected failure: {result.stderr.strip()[-400:]}")
    return None


def main():
    def given(name):
        return lambda folder: (NETLIST, os.path.join(CASES, name))

    def without_cell_rise(folder):
        return NETLIST, edited(folder, "no_rise.lib", GOOD,
                               lambda text: re.sub(r"cell_rise \(.*?\}\n", "", text, flags=re.S))

    def unknown_model(folder):
        return edited(folder, "bogus.spice", NETLIST,
                      lambda text: text.replace("nfet_01v8 ", "nfet_01v8_bogus ")), GOOD

    cases = [
        ("transient values", True, (given("folsa_inv_1.lib"), None)),
        ("tables doubled", False, (given("folsa_inv_1_doubled.lib"), "times the hand figure")),
        ("cell_rise and cell_fall swapped", False, (given("folsa_inv_1_swapped.lib"), "times the hand figure")),
        ("a missing Liberty", False, (given("missing.lib"), "no Liberty at")),
        ("no cell_rise table", False, (without_cell_rise, "has no cell_rise table")),
        ("a model ngspice does not know", False, (unknown_model, "ngspice failed")),
    ]
    run_cases("test_hand_delay", cases, run)


if __name__ == "__main__":
    main()
