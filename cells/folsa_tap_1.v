// folsa_tap_1
`timescale 1ns / 1ps
`default_nettype none

// Ties the wells to the rails; it has no logic.
module folsa_tap_1 (
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
);
endmodule

`default_nettype wire
