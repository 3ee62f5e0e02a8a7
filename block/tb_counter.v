// Gate-level testbench of the counter blocks: reset, a full wrap and the compare, checked every cycle.
`timescale 1ns/1ps
`default_nettype none

// DUT names the block (src_block or counter_cmp), HALF_PERIOD its half clock period in ns.
`ifndef DUT
`define DUT src_block
`endif
`ifndef HALF_PERIOD
`define HALF_PERIOD 10
`endif

module tb_counter;

    reg        clk = 1'b0;
    reg        rst_n = 1'b0;
    reg        en = 1'b0;
    reg  [7:0] target = 8'h05;
    wire [7:0] count;
    wire       match;

    reg  [7:0] expected = 8'd0;
    integer    cycle;
    integer    passed = 0;
    integer    failed = 0;
    integer    match_cycles = 0;

    `DUT dut (
        .clk(clk), .rst_n(rst_n), .en(en), .target(target), .count(count), .match(match)
    );

    always #(`HALF_PERIOD) clk = ~clk;

    // CHECK HALF A PERIOD AFTER EACH EDGE
    task check;
        begin
            if (count === expected && match === (expected == target)) begin
                passed = passed + 1;
                if (match)
                    match_cycles = match_cycles + 1;
            end else begin
                failed = failed + 1;
                if (failed <= 10)
                    $display("cycle %0d: count %h match %b, expected count %h match %b (target %h)",
                             cycle, count, match, expected, expected == target, target);
            end
        end
    endtask

    // Latches of gates power up unknown, so the reset cycles are not checked.
    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        en = 1'b1;
        for (cycle = 0; cycle < 300; cycle = cycle + 1) begin
            check;
            // Targets that meet the count before and after the wrap
            if (cycle == 100)
                target = 8'h80;
            if (cycle == 200)
                target = 8'h00;
            if (cycle == 270)
                target = 8'h03;
            // Hold the count for a few cycles
            if (cycle == 150)
                en = 1'b0;
            if (cycle == 154)
                en = 1'b1;
            // A synchronous reset in mid-count
            if (cycle == 280)
                rst_n = 1'b0;
            if (cycle == 282)
                rst_n = 1'b1;
            @(posedge clk);
            if (!rst_n)
                expected = 8'd0;
            else if (en)
                expected = expected + 8'd1;
            @(negedge clk);
        end
        if (match_cycles < 4) begin
            failed = failed + 1;
            $display("only %0d cycles had a match, expected at least 4", match_cycles);
        end
        $display("%0d passed, %0d failed", passed, failed);
        if (failed)
            $fatal(1, "gate-level simulation failed");
        $finish;
    end

endmodule

`default_nettype wire
