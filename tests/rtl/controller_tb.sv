`timescale 1ns / 1ps

module controller_tb;

    logic       clk = 1'b0;
    logic       pd;
    logic       up = 1'b0;
    logic       dn = 1'b0;
    logic       rst, dump_up, dump_dn, ready, ovf;
    logic [9:0] count;
    int         failures = 0;

    controller dut (.*);

    always #250 clk = ~clk;

    task automatic expect_state(input string what, input logic rst_expected, input logic ready_expected,
                                input int count_expected, input logic ovf_expected);
        if ($isunknown({rst, dump_up, dump_dn, ready, count, ovf})) begin
            $display("FAIL %s: unknown output", what);
            failures++;
        end else if (rst !== rst_expected || ready !== ready_expected || ovf !== ovf_expected
                     || $signed(count) != count_expected) begin
            $display("FAIL %s: rst %b ready %b count %0d ovf %b", what, rst, ready, $signed(count), ovf);
            failures++;
        end
    endtask

    task automatic expect_dump(input string what, input logic up_expected, input logic dn_expected);
        if (dump_up !== up_expected || dump_dn !== dn_expected) begin
            $display("FAIL dump %s: dump_up %b dump_dn %b", what, dump_up, dump_dn);
            failures++;
        end
    endtask

    // one decision, registered at the next falling edge
    task automatic decide(input logic up_value, input logic dn_value);
        @(posedge clk);
        #20 up = up_value;
        dn = dn_value;
        @(negedge clk);
        #5;
    endtask

    initial begin
        // pd rises after time zero so that the asynchronous reset sees an edge
        pd = 1'b0;
        #1 pd = 1'b1;
        #10;
        expect_state("power-down", 1'b1, 1'b0, 0, 1'b0);

        // reset for four falling edges after pd falls
        @(posedge clk);
        #100 pd = 1'b0;
        repeat (3) begin
            @(negedge clk);
            #5 expect_state("reset", 1'b1, 1'b0, 0, 1'b0);
        end
        @(negedge clk);
        #5 expect_state("ready", 1'b0, 1'b1, 0, 1'b0);

        // both signs
        decide(1'b1, 1'b0);
        expect_state("count up", 1'b0, 1'b1, 1, 1'b0);
        expect_dump("after up", 1'b1, 1'b0);
        decide(1'b0, 1'b1);
        decide(1'b0, 1'b1);
        expect_state("count down", 1'b0, 1'b1, -1, 1'b0);
        expect_dump("after dn", 1'b0, 1'b1);
        decide(1'b1, 1'b1);
        expect_state("both high", 1'b0, 1'b1, -1, 1'b0);
        expect_dump("with both high", 1'b0, 1'b0);

        // saturation at the bottom, then at the top
        repeat (511) decide(1'b0, 1'b1);
        expect_state("at -512", 1'b0, 1'b1, -512, 1'b0);
        decide(1'b0, 1'b1);
        expect_state("below -512", 1'b0, 1'b1, -512, 1'b1);
        expect_dump("when saturated low: the packet must still move", 1'b0, 1'b1);
        repeat (1023) decide(1'b1, 1'b0);
        expect_state("at +511", 1'b0, 1'b1, 511, 1'b1);
        decide(1'b1, 1'b0);
        expect_state("above +511", 1'b0, 1'b1, 511, 1'b1);

        // pd resets at once, without a clock edge
        @(posedge clk);
        #10 pd = 1'b1;
        #1 expect_state("pd again", 1'b1, 1'b0, 0, 1'b0);

        if (failures == 0) $display("controller_tb: PASS");
        else $display("controller_tb: FAIL %0d", failures);
        $finish;
    end

endmodule
