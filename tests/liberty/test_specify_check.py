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
LIBRARY = "in library folsa_tt_025C_1v80"
FLIP_FLOP = f"""// folsa_dfbbp_tg_1
// Written by folsa verilog from {LIBERTY}/folsa_dfbbp_tg_1.lib (library folsa_tt_025C_1v80); do not edit.
`timescale 1ns / 10fs
`default_nettype none

module folsa_dfbbp_tg_1 (
`ifdef USE_POWER_PINS
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB,
`endif
    input  wire CLK,
    input  wire D,
    input  wire RESET_B,
    input  wire SET_B,
    output wire Q,
    output wire Q_N
);
    wire clear = ~RESET_B;
    wire preset = ~SET_B;
    wire clear_alone = clear & ~preset;
    wire preset_alone = preset & ~clear;
    wire next_state = D;
    reg IQ, IQ_N;

    always @(posedge CLK or posedge clear or posedge preset_alone)
        if (clear) IQ <= 1'b0;
        else if (preset_alone) IQ <= 1'b1;
        else if (~clear & ~preset) IQ <= next_state;
        else IQ <= 1'bx;

    always @(posedge CLK or posedge preset or posedge clear_alone)
        if (preset) IQ_N <= 1'b0;
        else if (clear_alone) IQ_N <= 1'b1;
        else if (~clear & ~preset) IQ_N <= ~next_state;
        else IQ_N <= 1'bx;

    assign Q = IQ;
    assign Q_N = IQ_N;

    specify
        // cell_rise[3][3] of folsa_dfbbp_tg_1 CLK -> Q (rising_edge, non_unate) at input_net_transition 0.15 ns, total_output_net_capacitance 0.01 pf {LIBRARY}
        // cell_fall[3][3] of folsa_dfbbp_tg_1 CLK -> Q (rising_edge, non_unate) at input_net_transition 0.15 ns, total_output_net_capacitance 0.01 pf {LIBRARY}
        (posedge CLK => (Q : D)) = (0.37793, 0.36118);
        // cell_rise[2][2] of folsa_dfbbp_tg_1 SET_B -> Q (preset, negative_unate) at input_net_transition 0.15 ns, total_output_net_capacitance 0.01 pf {LIBRARY}
        (negedge SET_B => (Q : SET_B)) = 0.30843;
        // cell_fall[2][2] of folsa_dfbbp_tg_1 RESET_B -> Q (clear, positive_unate) at input_net_transition 0.15 ns, total_output_net_capacitance 0.01 pf {LIBRARY}
        (negedge RESET_B => (Q : RESET_B)) = 0.29208;
        // cell_rise[3][3] of folsa_dfbbp_tg_1 CLK -> Q_N (rising_edge, non_unate) at input_net_transition 0.15 ns, total_output_net_capacitance 0.01 pf {LIBRARY}
        // cell_fall[3][3] of folsa_dfbbp_tg_1 CLK -> Q_N (rising_edge, non_unate) at input_net_transition 0.15 ns, total_output_net_capacitance 0.01 pf {LIBRARY}
        (posedge CLK => (Q_N : D)) = (0.42938, 0.36653);
        // cell_fall[2][2] of folsa_dfbbp_tg_1 SET_B -> Q_N (clear, positive_unate) at input_net_transition 0.15 ns, total_output_net_capacitance 0.01 pf {LIBRARY}
        (negedge SET_B => (Q_N : SET_B)) = 0.22833;
        // cell_rise[2][2] of folsa_dfbbp_tg_1 RESET_B -> Q_N (preset, negative_unate) at input_net_transition 0.15 ns, total_output_net_capacitance 0.01 pf {LIBRARY}
        (negedge RESET_B => (Q_N : RESET_B)) = 0.36488;
        // rise_constraint[1][1] of folsa_dfbbp_tg_1 CLK -> D (setup_rising) at constrained_pin_transition 0.15 ns, related_pin_transition 0.15 ns {LIBRARY}
        // rise_constraint[1][1] of folsa_dfbbp_tg_1 CLK -> D (hold_rising) at constrained_pin_transition 0.15 ns, related_pin_transition 0.15 ns {LIBRARY}
        $setuphold(posedge CLK, posedge D, 0.1373, -0.0557);
        // fall_constraint[1][1] of folsa_dfbbp_tg_1 CLK -> D (setup_rising) at constrained_pin_transition 0.15 ns, related_pin_transition 0.15 ns {LIBRARY}
        // fall_constraint[1][1] of folsa_dfbbp_tg_1 CLK -> D (hold_rising) at constrained_pin_transition 0.15 ns, related_pin_transition 0.15 ns {LIBRARY}
        $setuphold(posedge CLK, negedge D, 0.1768, -0.0916);
        // rise_constraint[1][1] of folsa_dfbbp_tg_1 CLK -> RESET_B (recovery_rising) at constrained_pin_transition 0.15 ns, related_pin_transition 0.15 ns {LIBRARY}
        // rise_constraint[1][1] of folsa_dfbbp_tg_1 CLK -> RESET_B (removal_rising) at constrained_pin_transition 0.15 ns, related_pin_transition 0.15 ns {LIBRARY}
        $recrem(posedge RESET_B, posedge CLK, 0.1099, -0.0492);
        // rise_constraint[1][1] of folsa_dfbbp_tg_1 CLK -> SET_B (recovery_rising) at constrained_pin_transition 0.15 ns, related_pin_transition 0.15 ns {LIBRARY}
        // rise_constraint[1][1] of folsa_dfbbp_tg_1 CLK -> SET_B (removal_rising) at constrained_pin_transition 0.15 ns, related_pin_transition 0.15 ns {LIBRARY}
        $recrem(posedge SET_B, posedge CLK, 0.1236, -0.0643);
`ifndef YOSYS
        // rise_constraint[1] of folsa_dfbbp_tg_1 CLK -> CLK (min_pulse_width) at related_pin_transition 0.15 ns {LIBRARY}
        $width(posedge CLK, 0.2026);
        // fall_constraint[1] of folsa_dfbbp_tg_1 CLK -> CLK (min_pulse_width) at related_pin_transition 0.15 ns {LIBRARY}
        $width(negedge CLK, 0.2273);
        // fall_constraint[1] of folsa_dfbbp_tg_1 RESET_B -> RESET_B (min_pulse_width) at related_pin_transition 0.15 ns {LIBRARY}
        $width(negedge RESET_B, 0.1708);
        // fall_constraint[1] of folsa_dfbbp_tg_1 SET_B -> SET_B (min_pulse_width) at related_pin_transition 0.15 ns {LIBRARY}
        $width(negedge SET_B, 0.1874);
`endif
    endspecify
endmodule

`default_nettype wire
"""


def run(folder, text, reason, missing_model=False, liberty_edit=None):
    """A failure counts only with its own reason, never a crash."""
    path = os.path.join(folder, "folsa_dfbbp_tg_1.v" if "module folsa_dfbbp_tg_1" in text else "folsa_inv_1.v")

    # point the model at a changed copy of its Liberty
    if liberty_edit:
        with open(os.path.join(LIBERTY, "folsa_dfbbp_tg_1.lib")) as source:
            liberty = source.read()
        if liberty_edit[0] not in liberty:
            print(f"  the sample has no '{liberty_edit[0]}'")
            return True
        with open(os.path.join(folder, "folsa_dfbbp_tg_1.lib"), "w") as changed:
            changed.write(liberty.replace(liberty_edit[0], liberty_edit[1]))
        text = text.replace(os.path.join(LIBERTY, "folsa_dfbbp_tg_1.lib"), os.path.join(folder, "folsa_dfbbp_tg_1.lib"))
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


def swapped(text, one, other):
    return text.replace(one, "\0").replace(other, one).replace("\0", other)


def drop_statement(text, start):
    """The model without the statement that begins with start and its comment lines."""
    lines = text.split("\n")
    at = next(i for i, line in enumerate(lines) if line.strip().startswith(start))
    first = at
    while lines[first - 1].strip().startswith("// ") and "[" in lines[first - 1]:
        first -= 1
    return "\n".join(lines[:first] + lines[at + 1:])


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
        ("every figure of the flip-flop equals its entry", True, (FLIP_FLOP, "")),
        ("a setup limit one entry off", False, (FLIP_FLOP.replace("D, 0.1373, -0.0557", "D, 0.1058, -0.0557"),
                                               "setup 0.1058: rise_constraint[1][1] of folsa_tt_025C_1v80 is 0.1373")),
        ("setup and hold limits swapped", False, (FLIP_FLOP.replace("D, 0.1373, -0.0557", "D, -0.0557, 0.1373"),
                                                  "setup -0.0557: rise_constraint[1][1] of folsa_tt_025C_1v80 is 0.1373")),
        ("setup and hold comments swapped", False, (swapped(FLIP_FLOP, "(setup_rising)", "(hold_rising)"),
                                                    "the comment says (hold_rising), the Liberty (setup_rising)")),
        ("recovery and removal limits swapped", False,
         (FLIP_FLOP.replace("RESET_B, posedge CLK, 0.1099, -0.0492", "RESET_B, posedge CLK, -0.0492, 0.1099"),
          "recovery -0.0492: rise_constraint[1][1] of folsa_tt_025C_1v80 is 0.1099")),
        ("the data edge of a setup swapped", False,
         (FLIP_FLOP.replace("posedge D, 0.1373", "negedge D, 0.1373"),
          "the setup limit's comment names rise_constraint, not fall_constraint")),
        ("the clock edge of a delay swapped", False,
         (FLIP_FLOP.replace("(posedge CLK => (Q : D))", "(negedge CLK => (Q : D))"),
          "the path starts at negedge CLK, but rising_edge (non_unate) needs posedge")),
        ("the edge of a preset swapped", False,
         (FLIP_FLOP.replace("(negedge SET_B => (Q : SET_B))", "(posedge SET_B => (Q : SET_B))"),
          "the path starts at posedge SET_B, but preset (negative_unate) needs negedge")),
        ("the clock edge of a recovery swapped", False,
         (FLIP_FLOP.replace("$recrem(posedge SET_B, posedge CLK", "$recrem(posedge SET_B, negedge CLK"),
          "the check takes negedge CLK, but recovery_rising needs posedge")),
        ("the edge of a width swapped", False, (FLIP_FLOP.replace("$width(posedge CLK", "$width(negedge CLK"),
                                                "the width limit's comment names rise_constraint, not fall_constraint")),
        ("clock rise and fall delays swapped", False,
         (FLIP_FLOP.replace("(0.37793, 0.36118)", "(0.36118, 0.37793)"),
          "CLK -> Q rise 0.36118: cell_rise[3][3] of folsa_tt_025C_1v80 is 0.37793")),
        ("a width beside the middle", False,
         (FLIP_FLOP.replace("rise_constraint[1] of folsa_dfbbp_tg_1 CLK", "rise_constraint[2] of folsa_dfbbp_tg_1 CLK")
          .replace("$width(posedge CLK, 0.2026)", "$width(posedge CLK, 0.2566)"), "is not the middle entry")),
        ("a wrong slew in a width comment", False,
         (FLIP_FLOP.replace("CLK -> CLK (min_pulse_width) at related_pin_transition 0.15 ns",
                            "CLK -> CLK (min_pulse_width) at related_pin_transition 0.6 ns"),
          "the comment's point related_pin_transition 0.6 ns")),
        ("a missing width", False, (drop_statement(FLIP_FLOP, "$width(negedge RESET_B"),
                                    "has no specify line for its min_pulse_width fall_constraint")),
        ("a clock path from a pin the flip-flop is not clocked on", False,
         (FLIP_FLOP, "rising_edge relates to CLK, but the cell is clocked on D", False,
          ('clocked_on : "CLK";', 'clocked_on : "D";'))),
        ("a preset whose sense asks for the other edge", False,
         (FLIP_FLOP, "the path starts at negedge SET_B, but preset (positive_unate) needs posedge", False,
          ('related_pin : "SET_B";\n                timing_sense : "negative_unate";',
           'related_pin : "SET_B";\n                timing_sense : "positive_unate";'))),
        ("a missing clear path", False, (drop_statement(FLIP_FLOP, "(negedge RESET_B => (Q_N"),
                                         "RESET_B -> Q_N of " + LIBERTY)),
    ]
    run_cases("test_specify_check", cases, run)


if __name__ == "__main__":
    main()
