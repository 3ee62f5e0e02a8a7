// Eight-bit counter with an equality compare, a structural netlist of rrsrc gates beside kit flip-flops.
module src_block (
    clk,
    rst_n,
    en,
    target,
    count,
    match
);

    input        clk;
    input        rst_n;
    input        en;
    input  [7:0] target;
    output [7:0] count;
    output       match;

    wire       reset_n;
    wire       tie_high;
    wire [7:0] next_count;
    wire [7:1] carry;
    wire [7:1] carry_n;
    wire [3:0] both_low;
    wire [7:4] not_both_high;
    wire [7:4] equal;
    wire [7:0] differ;
    wire [3:0] pair_equal;
    wire [1:0] quad_differ;

    // RESET AND TIE
    rrsrc__buf_2  reset_buffer (.A(rst_n), .X(reset_n));
    rrsrc__conb_1 tie          (.HI(tie_high), .LO());

    // COUNT REGISTER
    // The kit's set-reset flop, so the tie drives real inputs (SET_B).
    sky130_fd_sc_hd__dfbbp_1 count_reg_0 (.D(next_count[0]), .CLK(clk), .SET_B(tie_high), .RESET_B(reset_n), .Q(count[0]), .Q_N());
    sky130_fd_sc_hd__dfbbp_1 count_reg_1 (.D(next_count[1]), .CLK(clk), .SET_B(tie_high), .RESET_B(reset_n), .Q(count[1]), .Q_N());
    sky130_fd_sc_hd__dfbbp_1 count_reg_2 (.D(next_count[2]), .CLK(clk), .SET_B(tie_high), .RESET_B(reset_n), .Q(count[2]), .Q_N());
    sky130_fd_sc_hd__dfbbp_1 count_reg_3 (.D(next_count[3]), .CLK(clk), .SET_B(tie_high), .RESET_B(reset_n), .Q(count[3]), .Q_N());
    sky130_fd_sc_hd__dfbbp_1 count_reg_4 (.D(next_count[4]), .CLK(clk), .SET_B(tie_high), .RESET_B(reset_n), .Q(count[4]), .Q_N());
    sky130_fd_sc_hd__dfbbp_1 count_reg_5 (.D(next_count[5]), .CLK(clk), .SET_B(tie_high), .RESET_B(reset_n), .Q(count[5]), .Q_N());
    sky130_fd_sc_hd__dfbbp_1 count_reg_6 (.D(next_count[6]), .CLK(clk), .SET_B(tie_high), .RESET_B(reset_n), .Q(count[6]), .Q_N());
    sky130_fd_sc_hd__dfbbp_1 count_reg_7 (.D(next_count[7]), .CLK(clk), .SET_B(tie_high), .RESET_B(reset_n), .Q(count[7]), .Q_N());

    // INCREMENT
    // Ripple carry from en, with the kit's XOR for each sum bit since no rrsrc cell gives one.
    sky130_fd_sc_hd__xor2_1 sum_0 (.A(count[0]), .B(en), .X(next_count[0]));
    sky130_fd_sc_hd__xor2_1 sum_1 (.A(count[1]), .B(carry[1]), .X(next_count[1]));
    sky130_fd_sc_hd__xor2_1 sum_2 (.A(count[2]), .B(carry[2]), .X(next_count[2]));
    sky130_fd_sc_hd__xor2_1 sum_3 (.A(count[3]), .B(carry[3]), .X(next_count[3]));
    sky130_fd_sc_hd__xor2_1 sum_4 (.A(count[4]), .B(carry[4]), .X(next_count[4]));
    sky130_fd_sc_hd__xor2_1 sum_5 (.A(count[5]), .B(carry[5]), .X(next_count[5]));
    sky130_fd_sc_hd__xor2_1 sum_6 (.A(count[6]), .B(carry[6]), .X(next_count[6]));
    sky130_fd_sc_hd__xor2_1 sum_7 (.A(count[7]), .B(carry[7]), .X(next_count[7]));

    rrsrc__nand2_1 carry_gate_1 (.A(count[0]), .B(en), .Y(carry_n[1]));
    rrsrc__nand2_1 carry_gate_2 (.A(count[1]), .B(carry[1]), .Y(carry_n[2]));
    rrsrc__nand2_1 carry_gate_3 (.A(count[2]), .B(carry[2]), .Y(carry_n[3]));
    rrsrc__nand2_1 carry_gate_4 (.A(count[3]), .B(carry[3]), .Y(carry_n[4]));
    rrsrc__nand2_1 carry_gate_5 (.A(count[4]), .B(carry[4]), .Y(carry_n[5]));
    rrsrc__nand2_1 carry_gate_6 (.A(count[5]), .B(carry[5]), .Y(carry_n[6]));
    rrsrc__nand2_1 carry_gate_7 (.A(count[6]), .B(carry[6]), .Y(carry_n[7]));

    rrsrc__inv_2 carry_inv_1 (.A(carry_n[1]), .Y(carry[1]));
    rrsrc__inv_2 carry_inv_2 (.A(carry_n[2]), .Y(carry[2]));
    rrsrc__inv_2 carry_inv_3 (.A(carry_n[3]), .Y(carry[3]));
    rrsrc__inv_2 carry_inv_4 (.A(carry_n[4]), .Y(carry[4]));
    rrsrc__inv_2 carry_inv_5 (.A(carry_n[5]), .Y(carry[5]));
    rrsrc__inv_2 carry_inv_6 (.A(carry_n[6]), .Y(carry[6]));
    rrsrc__inv_2 carry_inv_7 (.A(carry_n[7]), .Y(carry[7]));

    // BIT COMPARE
    // Low bits: differ = AOI21(a, b, NOR(a, b)).
    // High bits: differ = INV(OAI21(a, b, NAND(a, b))), the OAI21 giving equal.
    rrsrc__nor2_1  low_gate_0 (.A(count[0]), .B(target[0]), .Y(both_low[0]));
    rrsrc__nor2_1  low_gate_1 (.A(count[1]), .B(target[1]), .Y(both_low[1]));
    rrsrc__nor2_1  low_gate_2 (.A(count[2]), .B(target[2]), .Y(both_low[2]));
    rrsrc__nor2_1  low_gate_3 (.A(count[3]), .B(target[3]), .Y(both_low[3]));
    rrsrc__aoi21_1 diff_gate_0 (.A1(count[0]), .A2(target[0]), .B1(both_low[0]), .Y(differ[0]));
    rrsrc__aoi21_1 diff_gate_1 (.A1(count[1]), .A2(target[1]), .B1(both_low[1]), .Y(differ[1]));
    rrsrc__aoi21_1 diff_gate_2 (.A1(count[2]), .A2(target[2]), .B1(both_low[2]), .Y(differ[2]));
    rrsrc__aoi21_1 diff_gate_3 (.A1(count[3]), .A2(target[3]), .B1(both_low[3]), .Y(differ[3]));

    rrsrc__nand2_1 high_gate_4 (.A(count[4]), .B(target[4]), .Y(not_both_high[4]));
    rrsrc__nand2_1 high_gate_5 (.A(count[5]), .B(target[5]), .Y(not_both_high[5]));
    rrsrc__nand2_1 high_gate_6 (.A(count[6]), .B(target[6]), .Y(not_both_high[6]));
    rrsrc__nand2_1 high_gate_7 (.A(count[7]), .B(target[7]), .Y(not_both_high[7]));
    rrsrc__oai21_1 equal_gate_4 (.A1(count[4]), .A2(target[4]), .B1(not_both_high[4]), .Y(equal[4]));
    rrsrc__oai21_1 equal_gate_5 (.A1(count[5]), .A2(target[5]), .B1(not_both_high[5]), .Y(equal[5]));
    rrsrc__oai21_1 equal_gate_6 (.A1(count[6]), .A2(target[6]), .B1(not_both_high[6]), .Y(equal[6]));
    rrsrc__oai21_1 equal_gate_7 (.A1(count[7]), .A2(target[7]), .B1(not_both_high[7]), .Y(equal[7]));
    rrsrc__inv_1   diff_inv_4 (.A(equal[4]), .Y(differ[4]));
    rrsrc__inv_1   diff_inv_5 (.A(equal[5]), .Y(differ[5]));
    rrsrc__inv_1   diff_inv_6 (.A(equal[6]), .Y(differ[6]));
    rrsrc__inv_1   diff_inv_7 (.A(equal[7]), .Y(differ[7]));

    // MATCH TREE
    rrsrc__nor2_1  pair_gate_0 (.A(differ[0]), .B(differ[1]), .Y(pair_equal[0]));
    rrsrc__nor2_1  pair_gate_1 (.A(differ[2]), .B(differ[3]), .Y(pair_equal[1]));
    rrsrc__nor2_1  pair_gate_2 (.A(differ[4]), .B(differ[5]), .Y(pair_equal[2]));
    rrsrc__nor2_1  pair_gate_3 (.A(differ[6]), .B(differ[7]), .Y(pair_equal[3]));
    rrsrc__nand2_1 quad_low   (.A(pair_equal[0]), .B(pair_equal[1]), .Y(quad_differ[0]));
    rrsrc__nand2_1 quad_high  (.A(pair_equal[2]), .B(pair_equal[3]), .Y(quad_differ[1]));
    rrsrc__nor2_1  match_gate (.A(quad_differ[0]), .B(quad_differ[1]), .Y(match));

endmodule
