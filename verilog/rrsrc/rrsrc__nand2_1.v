// Two-input NAND, functional model.
`timescale 1ns/1ps
`default_nettype none

`celldefine
module rrsrc__nand2_1 (
    output Y,
    input  A,
    input  B
`ifdef USE_POWER_PINS
    ,
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB
`endif
);

    nand nand0 (Y, A, B);

endmodule
`endcelldefine

`default_nettype wire
