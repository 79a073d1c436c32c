#!/usr/bin/env python3
# specify_check self-test

import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "tests", "layout"))

from selftest import run_cases  # noqa: E402

LIBERTY = os.path.join(ROOT, "tests", "cases", "liberty")
POINT = "at input_net_transition 0.15 ns, total_output_net_capacitance 0.01 pf in library folsa_tt_025C_1v80"
INVERTER = f"""// folsa_inv_1
// Written by folsa verilog from {LIBERTY}/folsa_inv_1.lib (library folsa_tt_025C_1v80); do not edit.
`timescale 1ns / 100fs
`default_nettype none

module folsa_inv_1 (
    input  wire A,
    output wire Y
);
    assign Y = ~A;

    specify
        // cell_rise[3][3] of folsa_inv_1 A -> Y (negative_unate) {POINT}
        // cell_fall[3][3] of folsa_inv_1 A -> Y (negative_unate) {POINT}
        (A => Y) = (0.1086, 0.0784);
    endspecify
endmodule

`default_nettype wire
"""
TAP = f"""// folsa_tap_1
// Written by folsa verilog from {LIBERTY}/folsa_tap_1.lib (library folsa_tt_025C_1v80); do not edit.
`timescale 1ns / 1ps

module folsa_tap_1 (
);
endmodule
"""
ARC = INVERTER[INVERTER.index("\n    specify"):INVERTER.index("endmodule")]


def run(folder, text, reason, missing_model=False):
    """A failure counts only with its own reason, never a crash."""
    path = os.path.join(folder, "folsa_inv_1.v")
    if not missing_model:
        with open(path, "w") as model:
            model.write(text)
        with open(os.path.join(folder, "folsa_tap_1.v"), "w") as model:
            model.write(TAP)
    result = subprocess.run([sys.executable, os.path.join(HERE, "specify_check.py"), path, folder],
                            capture_output=True, text=True)
    if result.returncode == 0:
        return True
    if reason not in result.stdout:
        print(f"  the check failed without saying '{reason}':\n{result.stdout}{result.stderr}")
        return True
    return False


def swapped_comments(text):
    return text.replace("cell_rise[3][3]", "cell_swap").replace("cell_fall[3][3]", "cell_rise[3][3]") \
        .replace("cell_swap", "cell_fall[3][3]")


def main():
    without_comments = INVERTER
    for line in ARC.split("\n")[2:4]:
        without_comments = without_comments.replace(line + "\n", "")
    cases = [
        ("every delay equals its entry", True, (INVERTER, "")),
        ("a delay one digit off", False, (INVERTER.replace("(0.1086, 0.0784)", "(0.1087, 0.0784)"),
                                          "rise 0.1087: cell_rise[3][3] of folsa_tt_025C_1v80 is 0.1086")),
        ("rise and fall swapped", False, (INVERTER.replace("(0.1086, 0.0784)", "(0.0784, 0.1086)"),
                                          "rise 0.0784: cell_rise[3][3] of folsa_tt_025C_1v80 is 0.1086")),
        ("rise and fall comments swapped", False, (swapped_comments(INVERTER),
                                                   "the rise delay's comment names cell_fall")),
        ("a trailing zero more", False, (INVERTER.replace("0.0784)", "0.07840)"), "is 0.0784")),
        ("an entry beside the middle", False, (INVERTER.replace("cell_fall[3][3]", "cell_fall[4][3]")
                                               .replace("0.0784)", "0.0996)"), "is not the middle entry")),
        ("a wrong index value in the comment", False, (INVERTER.replace("0.15 ns", "0.3 ns", 1),
                                                       "the comment's point input_net_transition 0.3 ns")),
        ("another library named", False, (INVERTER.replace("in library folsa_tt_025C_1v80",
                                                           "in library folsa_ss_100C_1v60"),
                                          "the comment names library folsa_ss_100C_1v60")),
        ("a missing arc", False, (INVERTER.replace(ARC, "\n"), "A -> Y of " + LIBERTY)),
        ("a delay without its comments", False, (without_comments, "has 0 entry comments")),
        ("a missing Liberty", False, (INVERTER.replace("folsa_inv_1.lib", "folsa_inv_9.lib"),
                                      "folsa_inv_9.lib is missing")),
        ("a missing model", False, (INVERTER, "the model is missing", True)),
    ]
    run_cases("test_specify_check", cases, run)


if __name__ == "__main__":
    main()
