`timescale 1ns / 100ps

module reset_test;

    localparam realtime PERIOD = 500ns;
    localparam realtime STEP = 5ns;

    // every input driven from time zero; pd rises just after it, as at power-up, since a
    // signal set at time zero can reach the simulator before the block that waits for its edge
    localparam realtime PD_RISE = 1ns;
    logic       clk = 1'b0;
    logic       pd = 1'b0;
    logic       up = 1'b0;
    logic       dn = 1'b0;
    logic       over = 1'b1;
    logic       rst, dump_up, dump_dn, ready, ovf, olf;
    logic [9:0] count;

    controller dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    logic [15:0] outputs;
    logic [15:0] unknown_bits = '0;
    int          instants = 0;
    string       stage = "pd high";
    bit          sampling = 1'b0;
    realtime     first_instant, ready_time, last_instant;

    assign outputs = {olf, ovf, count, ready, dump_dn, dump_up, rst};

    function automatic string bit_name(input int index);
        case (index)
            0: return "rst";
            1: return "dump_up";
            2: return "dump_dn";
            3: return "ready";
            14: return "ovf";
            15: return "olf";
            default: return $sformatf("count[%0d]", index - 4);
        endcase
    endfunction

    function automatic int ones(input logic [15:0] bits);
        int total = 0;
        for (int i = 0; i < 16; i++) total += (bits[i] === 1'b1);
        return total;
    endfunction

    // sample between edges so that no instant races a register update
    always begin
        wait (sampling);
        #(STEP / 2);
        while (sampling) begin
            instants++;
            if (instants == 1) first_instant = $realtime;
            last_instant = $realtime;
            for (int i = 0; i < 16; i++) begin
                if ($isunknown(outputs[i]) && !unknown_bits[i]) begin
                    unknown_bits[i] = 1'b1;
                    $display("unknown %s at %t (%s)", bit_name(i), $realtime, stage);
                end
            end
            #STEP;
        end
    end

    always @(posedge ready) if (ready_time == 0) ready_time = $realtime;

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up with pd asserted; every output is checked from its rise on
        #PD_RISE pd = 1'b1;
        sampling = 1'b1;
        repeat (3) @(negedge clk);

        @(posedge clk);
        #100ns pd = 1'b0;
        stage = "reset clocks";
        repeat (5) @(negedge clk);
        stage = "after ready";

        // the comparators change after the strobe, following the rising edge, and the overload
        // detector 5 to 10 ns after the falling edge; it was high through power-down and reset
        for (int clock = 0; clock < 8; clock++) begin
            #7ns over = clock >= 4;
            @(posedge clk);
            #30ns {up, dn} = 2'(clock % 4);
            @(negedge clk);
        end
        @(negedge clk);
        #(PERIOD / 4);
        sampling = 1'b0;

        $display("checked 16 output bits at %0d instants, every %t from %t to %t: pd rising at %t and high for 3 falling edges, then the 5 reset edges and 8 clocks with up, dn and over driven",
                 instants, STEP, first_instant, last_instant, PD_RISE);
        if (ready_time > 0) $display("ready rose at %t", ready_time);
        else $display("ready never rose");
        $display("unknown = %0d", ones(unknown_bits));
        $finish;
    end

endmodule
