// The comparison tests' netlist, cut short inside an instance.
module small (
    clk,
    rst_n,
    data,
    out
);

    input        clk;
    input        rst_n;
    input  [1:0] data;
    output [1:0] out;

    wire reset_n;
    wire tie_high;
    wire both_n;
    wire both;

    /* reset and tie */
    rrsrc__buf_2  reset_buffer (.A(rst_n), .X(
