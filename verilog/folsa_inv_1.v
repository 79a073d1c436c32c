// folsa_inv_1
// Written by folsa verilog from build/lib/tt_025C_1v80/folsa_inv_1.lib (library folsa_tt_025C_1v80); do not edit.
`timescale 1ns / 10fs
`default_nettype none

module folsa_inv_1 (
`ifdef USE_POWER_PINS
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB,
`endif
    input  wire A,
    output wire Y
);
    assign Y = ~A;

    specify
        // cell_rise[3][3] of folsa_inv_1 A -> Y (negative_unate) at input_net_transition 0.15 ns, total_output_net_capacitance 0.01 pf in library folsa_tt_025C_1v80
        // cell_fall[3][3] of folsa_inv_1 A -> Y (negative_unate) at input_net_transition 0.15 ns, total_output_net_capacitance 0.01 pf in library folsa_tt_025C_1v80
        (A => Y) = (0.18101, 0.1064);
    endspecify
endmodule

`default_nettype wire
