// folsa_inv_1
`timescale 1ns / 1ps
`default_nettype none

module folsa_inv_1 (
    input  wire A,
    output wire Y,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    assign Y = ~A;
endmodule

`default_nettype wire
