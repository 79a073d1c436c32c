// folsa_buf_2
// Written by folsa verilog from build/lib/tt_025C_1v80/folsa_buf_2.lib (library folsa_tt_025C_1v80); do not edit.
`timescale 1ns / 10fs
`default_nettype none

module folsa_buf_2 (
`ifdef USE_POWER_PINS
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB,
`endif
    input  wire A,
    output wire X
);
    assign X = A;

    specify
        // cell_rise[3][3] of folsa_buf_2 A -> X (positive_unate) at input_net_transition 0.15 ns, total_output_net_capacitance 0.02 pf in library folsa_tt_025C_1v80
        // cell_fall[3][3] of folsa_buf_2 A -> X (positive_unate) at input_net_transition 0.15 ns, total_output_net_capacitance 0.02 pf in library folsa_tt_025C_1v80
        (A => X) = (0.198, 0.20109);
    endspecify
endmodule

`default_nettype wire
