// Well and substrate tap, no logic.
`timescale 1ns/1ps
`default_nettype none

`celldefine
module rrsrc__tap_1 (
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND
`endif
);

endmodule
`endcelldefine

`default_nettype wire
