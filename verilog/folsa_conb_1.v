// folsa_conb_1
// Written by folsa verilog from build/lib/tt_025C_1v80/folsa_conb_1.lib (library folsa_tt_025C_1v80); do not edit.
`timescale 1ns / 1ps
`default_nettype none

module folsa_conb_1 (
`ifdef USE_POWER_PINS
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB,
`endif
    output wire HI,
    output wire LO
);
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule

`default_nettype wire
