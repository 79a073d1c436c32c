// folsa_dfbbp_tg_1
// Written by folsa verilog from build/lib/tt_025C_1v80/folsa_dfbbp_tg_1.lib (library folsa_tt_025C_1v80); do not edit.
`timescale 1ns / 1fs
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
        // cell_rise[3][3] of folsa_dfbbp_tg_1 CLK -> Q (rising_edge, non_unate) at input_net_transition 0.15 ns, total_output_net_capacitance 0.01 pf in library folsa_tt_025C_1v80
        // cell_fall[3][3] of folsa_dfbbp_tg_1 CLK -> Q (rising_edge, non_unate) at input_net_transition 0.15 ns, total_output_net_capacitance 0.01 pf in library folsa_tt_025C_1v80
        (posedge CLK => (Q : D)) = (0.48783, 0.54262);
        // cell_rise[2][2] of folsa_dfbbp_tg_1 SET_B -> Q (preset, negative_unate) at input_net_transition 0.15 ns, total_output_net_capacitance 0.01 pf in library folsa_tt_025C_1v80
        (negedge SET_B => (Q : SET_B)) = 0.62986;
        // cell_fall[2][2] of folsa_dfbbp_tg_1 RESET_B -> Q (clear, positive_unate) at input_net_transition 0.15 ns, total_output_net_capacitance 0.01 pf in library folsa_tt_025C_1v80
        (negedge RESET_B => (Q : RESET_B)) = 0.30946;
        // cell_rise[3][3] of folsa_dfbbp_tg_1 CLK -> Q_N (rising_edge, non_unate) at input_net_transition 0.15 ns, total_output_net_capacitance 0.01 pf in library folsa_tt_025C_1v80
        // cell_fall[3][3] of folsa_dfbbp_tg_1 CLK -> Q_N (rising_edge, non_unate) at input_net_transition 0.15 ns, total_output_net_capacitance 0.01 pf in library folsa_tt_025C_1v80
        (posedge CLK => (Q_N : D)) = (0.71665, 0.61748);
        // cell_fall[2][2] of folsa_dfbbp_tg_1 SET_B -> Q_N (clear, positive_unate) at input_net_transition 0.15 ns, total_output_net_capacitance 0.01 pf in library folsa_tt_025C_1v80
        (negedge SET_B => (Q_N : SET_B)) = 0.37218;
        // cell_rise[2][2] of folsa_dfbbp_tg_1 RESET_B -> Q_N (preset, negative_unate) at input_net_transition 0.15 ns, total_output_net_capacitance 0.01 pf in library folsa_tt_025C_1v80
        (negedge RESET_B => (Q_N : RESET_B)) = 0.54296;
        // rise_constraint[1][1] of folsa_dfbbp_tg_1 CLK -> D (setup_rising) at constrained_pin_transition 0.15 ns, related_pin_transition 0.15 ns in library folsa_tt_025C_1v80
        // rise_constraint[1][1] of folsa_dfbbp_tg_1 CLK -> D (hold_rising) at constrained_pin_transition 0.15 ns, related_pin_transition 0.15 ns in library folsa_tt_025C_1v80
        $setuphold(posedge CLK, posedge D, 0.204, -0.081966);
        // fall_constraint[1][1] of folsa_dfbbp_tg_1 CLK -> D (setup_rising) at constrained_pin_transition 0.15 ns, related_pin_transition 0.15 ns in library folsa_tt_025C_1v80
        // fall_constraint[1][1] of folsa_dfbbp_tg_1 CLK -> D (hold_rising) at constrained_pin_transition 0.15 ns, related_pin_transition 0.15 ns in library folsa_tt_025C_1v80
        $setuphold(posedge CLK, negedge D, 0.27264, -0.10947);
        // rise_constraint[1][1] of folsa_dfbbp_tg_1 CLK -> RESET_B (recovery_rising) at constrained_pin_transition 0.15 ns, related_pin_transition 0.15 ns in library folsa_tt_025C_1v80
        // rise_constraint[1][1] of folsa_dfbbp_tg_1 CLK -> RESET_B (removal_rising) at constrained_pin_transition 0.15 ns, related_pin_transition 0.15 ns in library folsa_tt_025C_1v80
        $recrem(posedge RESET_B, posedge CLK, -0.21499, 0.34658);
        // rise_constraint[1][1] of folsa_dfbbp_tg_1 CLK -> SET_B (recovery_rising) at constrained_pin_transition 0.15 ns, related_pin_transition 0.15 ns in library folsa_tt_025C_1v80
        // rise_constraint[1][1] of folsa_dfbbp_tg_1 CLK -> SET_B (removal_rising) at constrained_pin_transition 0.15 ns, related_pin_transition 0.15 ns in library folsa_tt_025C_1v80
        $recrem(posedge SET_B, posedge CLK, -0.047539, 0.1018);
`ifndef YOSYS
        // rise_constraint[1] of folsa_dfbbp_tg_1 CLK -> CLK (min_pulse_width) at related_pin_transition 0.15 ns in library folsa_tt_025C_1v80
        $width(posedge CLK, 0.2079);
        // fall_constraint[1] of folsa_dfbbp_tg_1 CLK -> CLK (min_pulse_width) at related_pin_transition 0.15 ns in library folsa_tt_025C_1v80
        $width(negedge CLK, 0.41035);
        // fall_constraint[1] of folsa_dfbbp_tg_1 RESET_B -> RESET_B (min_pulse_width) at related_pin_transition 0.15 ns in library folsa_tt_025C_1v80
        $width(negedge RESET_B, 0.3824);
        // fall_constraint[1] of folsa_dfbbp_tg_1 SET_B -> SET_B (min_pulse_width) at related_pin_transition 0.15 ns in library folsa_tt_025C_1v80
        $width(negedge SET_B, 0.42673);
`endif
    endspecify
endmodule

`default_nettype wire
