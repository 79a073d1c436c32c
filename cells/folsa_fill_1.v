// folsa_fill_1
`timescale 1ns / 1ps
`default_nettype none

// Fills a site; it has no logic.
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
