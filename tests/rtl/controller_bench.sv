`timescale 1ns / 100ps

module controller_bench;

    localparam logic [31:0] SEED = 32'h5eed_2026;
    localparam logic [31:0] OVER_SEED = 32'h0b5e_55ed;
    localparam realtime PERIOD = 500ns;

    // the first release flop's recovery window: where pd fell less than this before the first
    // falling edge, the model lets ready come one edge late, as silicon may, although the RTL
    // always makes that edge
    localparam realtime RECOVERY_WINDOW = 0.6ns;

    // releases of pd, measured from a falling edge, across the clock and just either side of
    // one; none lies on an edge, where Icarus would race the release against the clock
    localparam int PHASES = 20;
    realtime phases[PHASES] = '{
        2.0ns, 24.9ns, 49.7ns, 74.1ns, 99.3ns, 124.6ns, 149.8ns, 174.2ns, 199.5ns, 224.7ns,
        249.2ns, 250.8ns, 274.4ns, 324.3ns, 374.6ns, 424.8ns, 474.1ns, 499.2ns, 499.6ns, 499.8ns
    };

    logic       clk = 1'b0;
    logic       pd = 1'b1;
    logic       up = 1'b0;
    logic       dn = 1'b0;
    logic       over = 1'b0;
    logic       rst, dump_up, dump_dn, ready, ovf, olf;
    logic [9:0] count;

    controller dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // xorshift32, so the run is the same on every simulator; over draws from its own state so
    // that its process and the main stimulus never share a draw
    logic [31:0] random_state = SEED;
    logic [31:0] over_state = OVER_SEED;

    function automatic logic [31:0] xorshift(input logic [31:0] state);
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    function automatic int unsigned random_below(input int unsigned limit);
        random_state = xorshift(random_state);
        return random_state % limit;
    endfunction

    function automatic int unsigned over_below(input int unsigned limit);
        over_state = xorshift(over_state);
        return over_state % limit;
    endfunction

    // reference model
    int model_count = 0;
    int model_reset_edges = 5;
    bit model_rst = 1'b1;
    bit model_ready = 1'b0;
    bit model_dump_up = 1'b0;
    bit model_dump_dn = 1'b0;
    bit model_ovf = 1'b0;
    bit model_olf = 1'b0;

    // the release: when pd fell, and whether the edge that ends reset may be one late
    realtime pd_fall_time;
    int      edges_since_release = 0;
    bit      late_release_allowed = 1'b0;
    bit      release_undecided = 1'b0;

    int up_decisions = 0;
    int dn_decisions = 0;
    int both_decisions = 0;
    int idle_decisions = 0;
    int top_saturations = 0;
    int bottom_saturations = 0;
    int pd_events = 0;
    int pd_mid_count = 0;
    int pd_in_reset = 0;
    int pd_between_edges = 0;
    int ready_events = 0;
    int clocks = 0;
    int over_decisions = 0;
    int over_in_reset = 0;
    int olf_sets = 0;
    int pd_with_olf = 0;
    int phase_releases = 0;
    int window_releases = 0;
    int late_readies = 0;
    int ready_edges[7] = '{0, 0, 0, 0, 0, 0, 0};

    task automatic model_power_down();
        model_count = 0;
        model_reset_edges = 5;
        model_rst = 1'b1;
        model_ready = 1'b0;
        model_dump_up = 1'b0;
        model_dump_dn = 1'b0;
        model_ovf = 1'b0;
        model_olf = 1'b0;
        edges_since_release = 0;
        late_release_allowed = 1'b0;
        release_undecided = 1'b0;
    endtask

    task automatic model_ready_rises();
        model_rst = 1'b0;
        model_ready = 1'b1;
        ready_events++;
        if (edges_since_release < 7) ready_edges[edges_since_release]++;
    endtask

    task automatic model_falling_edge();
        if (model_rst && over === 1'b1) over_in_reset++;
        if (pd) begin
            model_power_down();
            return;
        end

        edges_since_release++;
        if (edges_since_release == 1 && $realtime - pd_fall_time < RECOVERY_WINDOW)
            late_release_allowed = 1'b1;

        if (model_reset_edges > 0) begin
            model_reset_edges--;
            model_dump_up = 1'b0;
            model_dump_dn = 1'b0;
            if (model_reset_edges == 0) begin
                // settled against the outputs after this edge, in check_outputs
                if (late_release_allowed) release_undecided = 1'b1;
                else model_ready_rises();
            end
        end else begin
            model_dump_up = up === 1'b1 && dn === 1'b0;
            model_dump_dn = dn === 1'b1 && up === 1'b0;
            if (model_dump_up) begin
                up_decisions++;
                if (model_count == 511) begin
                    model_ovf = 1'b1;
                    top_saturations++;
                end else begin
                    model_count++;
                end
            end else if (model_dump_dn) begin
                dn_decisions++;
                if (model_count == -512) begin
                    model_ovf = 1'b1;
                    bottom_saturations++;
                end else begin
                    model_count--;
                end
            end else if (up === 1'b1 && dn === 1'b1) begin
                both_decisions++;
            end else begin
                idle_decisions++;
            end
            if (over === 1'b1) begin
                over_decisions++;
                if (!model_olf) olf_sets++;
                model_olf = 1'b1;
            end
        end
    endtask

    // a release in the recovery window may end reset at the fifth edge or the sixth; the
    // model follows whichever the controller shows just after the fifth
    task automatic settle_release();
        if (!release_undecided) return;
        release_undecided = 1'b0;
        if (ready === 1'b0 && rst === 1'b1) begin
            model_reset_edges = 1;
            late_readies++;
        end else begin
            model_ready_rises();
        end
    endtask

    always @(posedge pd) model_power_down();

    always @(negedge pd) begin
        pd_fall_time = $realtime;
        edges_since_release = 0;
        late_release_allowed = 1'b0;
    end

    always @(negedge clk) begin
        clocks++;
        model_falling_edge();
    end

    // checks
    bit checking = 1'b0;
    int checks = 0;
    int failures = 0;

    task automatic compare_bit(input string instant, input string name, input logic actual,
                               input bit expected);
        checks++;
        if (actual !== expected) begin
            failures++;
            $display("FAIL %t %s: %s is %b, model %b", $realtime, instant, name, actual, expected);
        end
    endtask

    task automatic check_outputs(input string instant);
        if (!checking) return;
        settle_release();
        compare_bit(instant, "rst", rst, model_rst);
        compare_bit(instant, "dump_up", dump_up, model_dump_up);
        compare_bit(instant, "dump_dn", dump_dn, model_dump_dn);
        compare_bit(instant, "ready", ready, model_ready);
        compare_bit(instant, "ovf", ovf, model_ovf);
        compare_bit(instant, "olf", olf, model_olf);
        checks++;
        if (count !== 10'(model_count)) begin
            failures++;
            $display("FAIL %t %s: count is %0d (%b), model %0d", $realtime, instant,
                     $signed(count), count, model_count);
        end
    endtask

    always @(negedge clk) begin
        #1ns check_outputs("after falling edge");
    end

    // the residue is sampled 5 ns before the falling edge, with m before its update
    always @(posedge clk) begin
        #1ns check_outputs("after rising edge");
        #(PERIOD / 2 - 6ns) check_outputs("residue sample");
    end

    // stimulus
    // The comparators' latches change up and dn only after the strobe, which follows the
    // rising edge by t_no + 5 ns and settles within 20 ns more, so they move 10 to 40 ns
    // after the rising edge.
    task automatic decide(input logic up_value, input logic dn_value);
        @(posedge clk);
        #(10ns + 1ns * random_below(31));
        up = up_value;
        dn = dn_value;
        #1ns check_outputs("after comparators");
    endtask

    // weights in percent of up alone, dn alone and both high; the rest is neither
    task automatic decide_random(input int up_weight, input int dn_weight, input int both_weight);
        int unsigned draw;
        draw = random_below(100);
        if (draw < up_weight) decide(1'b1, 1'b0);
        else if (draw < up_weight + dn_weight) decide(1'b0, 1'b1);
        else if (draw < up_weight + dn_weight + both_weight) decide(1'b1, 1'b1);
        else decide(1'b0, 1'b0);
    endtask

    // The overload detector decides 5 to 10 ns after each falling edge and holds its decision
    // for a clock. It is high in half the reset clocks, which must never set olf, and rarely
    // after ready, so that pd finds olf both set and clear.
    int over_per_mille = 4;

    always @(negedge clk) begin
        #(5ns + 1ns * over_below(6));
        if (model_rst) over = over_below(2) == 0;
        else over = over_below(1000) < over_per_mille;
        #1ns check_outputs("after detector");
    end

    // pd moves at a random instant at least 10 ns from either clock edge
    task automatic wait_clear_of_edges();
        @(clk);
        #(10ns + 1ns * random_below(230));
    endtask

    task automatic count_pd_event();
        if (model_rst) pd_in_reset++;
        else if (model_count != 0) pd_mid_count++;
        if (model_olf) pd_with_olf++;
        pd_events++;
    endtask

    task automatic raise_pd();
        wait_clear_of_edges();
        count_pd_event();
        pd = 1'b1;
        #1ns check_outputs("pd raised");
    endtask

    task automatic release_pd();
        wait_clear_of_edges();
        pd = 1'b0;
        #1ns check_outputs("pd released");
    endtask

    // a pulse of pd that no falling edge sees
    task automatic pulse_pd_between_edges();
        @(posedge clk);
        #(20ns + 1ns * random_below(100));
        count_pd_event();
        pd = 1'b1;
        pd_between_edges++;
        #1ns check_outputs("pd pulse raised");
        #(1ns + 1ns * random_below(80));
        pd = 1'b0;
        #1ns check_outputs("pd pulse released");
    endtask

    task automatic wait_ready();
        while (!model_ready) decide_random(35, 35, 10);
    endtask

    // pd raised mid-count, then released at one phase after a falling edge
    task automatic release_at_phase(input realtime phase);
        raise_pd();
        repeat (1 + random_below(2)) decide_random(35, 35, 10);
        @(negedge clk);
        #phase;
        pd = 1'b0;
        phase_releases++;
        if (PERIOD - phase < RECOVERY_WINDOW) window_releases++;
        #1ns check_outputs("pd released at a phase");
        wait_ready();
        repeat (2 + random_below(4)) decide_random(35, 35, 10);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up: pd high from time zero, checked from the first falling edge
        @(negedge clk);
        checking = 1'b1;
        repeat (3) decide_random(35, 35, 10);
        release_pd();
        wait_ready();
        repeat (400) decide_random(35, 35, 10);

        // up to +511 and past it
        while (model_count < 511) decide(1'b1, 1'b0);
        repeat (40) decide(1'b1, 1'b0);
        repeat (4) decide(1'b1, 1'b1);
        repeat (2) decide(1'b0, 1'b0);
        repeat (4) decide(1'b1, 1'b0);
        repeat (300) decide_random(35, 35, 10);

        // down to -512 and past it
        while (model_count > -512) decide(1'b0, 1'b1);
        repeat (40) decide(1'b0, 1'b1);
        repeat (4) decide(1'b1, 1'b1);
        repeat (2) decide(1'b0, 1'b0);
        repeat (4) decide(1'b0, 1'b1);
        repeat (300) decide_random(35, 35, 10);

        // pd in the middle of a count, held for a few clocks
        raise_pd();
        repeat (3) decide_random(35, 35, 10);
        release_pd();
        repeat (2) decide_random(35, 35, 10);

        // pd again during the reset clocks, which start over
        pulse_pd_between_edges();
        repeat (2) decide_random(35, 35, 10);
        raise_pd();
        release_pd();
        wait_ready();

        // saturation reached with every kind of decision
        repeat (1200) decide_random(70, 10, 10);
        repeat (2000) decide_random(10, 70, 10);

        // pd released at every phase of the clock, with olf often set beforehand
        over_per_mille = 300;
        foreach (phases[i]) release_at_phase(phases[i]);
        over_per_mille = 4;

        // balanced, with the occasional pd
        repeat (1200) begin
            if (random_below(200) == 0) begin
                if (random_below(2) == 0) begin
                    pulse_pd_between_edges();
                end else begin
                    raise_pd();
                    repeat (random_below(3)) decide_random(35, 35, 10);
                    release_pd();
                end
            end
            decide_random(35, 35, 10);
        end
        @(posedge clk);

        $display("covered %0d clocks of %t from seed 0x%h, %0d checks", clocks, PERIOD, SEED,
                 checks);
        $display("covered %0d up, %0d dn, %0d both high, %0d neither after ready", up_decisions,
                 dn_decisions, both_decisions, idle_decisions);
        $display("covered %0d saturations at +511, %0d at -512", top_saturations,
                 bottom_saturations);
        $display("covered %0d pd events (%0d mid-count, %0d during reset, %0d between edges, %0d with olf set), %0d ready",
                 pd_events, pd_mid_count, pd_in_reset, pd_between_edges, pd_with_olf,
                 ready_events);
        $display("covered %0d over decisions after ready, %0d olf sets, %0d reset edges with over high",
                 over_decisions, olf_sets, over_in_reset);
        $display("covered %0d releases at %0d phases (%0d within %t before an edge), ready at the 5th edge %0d times, the 6th %0d times, late %0d times",
                 phase_releases, PHASES, window_releases, RECOVERY_WINDOW, ready_edges[5],
                 ready_edges[6], late_readies);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
