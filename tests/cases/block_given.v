// Small structural netlist for the routed block's netlist comparison tests.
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
    rrsrc__buf_2  reset_buffer (.A(rst_n), .X(reset_n));
    rrsrc__conb_1 tie (.HI(tie_high), .LO());

    rrsrc__nand2_1 both_gate (.A(data[0]), .B(data[1]), .Y(both_n));
    rrsrc__inv_1   both_inv  (.A(both_n), .Y(both));

    sky130_fd_sc_hd__dfbbp_1 out_reg_0 (.D(both), .CLK(clk), .SET_B(tie_high), .RESET_B(reset_n), .Q(out[0]), .Q_N());
    sky130_fd_sc_hd__dfbbp_1 out_reg_1 (.D(both_n), .CLK(clk), .SET_B(tie_high), .RESET_B(reset_n), .Q(out[1]), .Q_N());

endmodule
