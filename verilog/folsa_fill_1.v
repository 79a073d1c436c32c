// folsa_fill_1
// Written by folsa verilog from build/lib/tt_025C_1v80/folsa_fill_1.lib (library folsa_tt_025C_1v80); do not edit.
`timescale 1ns / 1ps
`default_nettype none

module folsa_fill_1 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
endmodule

`default_nettype wire
