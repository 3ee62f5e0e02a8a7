// Inverter with a stacked pull-down, functional model.
`timescale 1ns/1ps
`default_nettype none

`celldefine
module rrsrc__inv_1 (
    output Y,
    input  A
`ifdef USE_POWER_PINS
    ,
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB
`endif
);

    not inv0 (Y, A);

endmodule
`endcelldefine

`default_nettype wire
