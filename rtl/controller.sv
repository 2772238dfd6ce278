`timescale 1ns / 100ps

module controller (
    input  logic       clk,
    input  logic       pd,
    input  logic       up,
    input  logic       dn,
    input  logic       over,
    output logic       rst,
    output logic       dump_up,
    output logic       dump_dn,
    output logic       ready,
    output logic [9:0] count,
    output logic       ovf,
    output logic       olf
);

    localparam logic signed [9:0] COUNT_MAX = 10'sd511;
    localparam logic signed [9:0] COUNT_MIN = -10'sd512;
    localparam int RESET_EDGES = 5;
    localparam int RELEASE_FLOPS = 2;
    localparam int COUNTED_EDGES = RESET_EDGES - RELEASE_FLOPS;

    logic [RELEASE_FLOPS-1:0] released;
    logic                     reset;
    logic [$clog2(COUNTED_EDGES)-1:0] reset_edges;
    logic                     step_up;
    logic                     step_down;

    // pd sets the reset at once, but its release reaches the other registers only through
    // these two flops, so pd may fall anywhere in the clock. Their edges count among the five,
    // so that reset holds for four whole clocks after the first edge: released just before an
    // edge, four edges left the integrator still settling from the bias's wake-up.
    // The first loads rst, which is high throughout the reset, and then holds itself, so that
    // its data pin has a timed path where a tied-off input would have none.
    always_ff @(negedge clk or posedge pd) begin
        if (pd) released <= '0;
        else released <= {released[RELEASE_FLOPS-2:0], released[0] | rst};
    end

    assign reset = ~released[RELEASE_FLOPS-1];

    // both comparators high is a fault of the analog side: no packet, no count
    assign step_up   = up & ~dn;
    assign step_down = dn & ~up;

    always_ff @(negedge clk or posedge reset) begin
        if (reset) begin
            reset_edges <= '0;
            rst         <= 1'b1;
            ready       <= 1'b0;
            dump_up     <= 1'b0;
            dump_dn     <= 1'b0;
            count       <= '0;
            ovf         <= 1'b0;
            olf         <= 1'b0;
        end else if (rst) begin
            dump_up     <= 1'b0;
            dump_dn     <= 1'b0;
            count       <= '0;
            ovf         <= 1'b0;
            olf         <= 1'b0;
            reset_edges <= reset_edges + 1'b1;
            if (reset_edges == COUNTED_EDGES - 1) begin
                rst   <= 1'b0;
                ready <= 1'b1;
            end
        end else begin
            // the packet moves even when the count saturates, so va stays in range
            dump_up <= step_up;
            dump_dn <= step_down;
            if (step_up) begin
                if ($signed(count) == COUNT_MAX) ovf <= 1'b1;
                else count <= count + 10'd1;
            end else if (step_down) begin
                if ($signed(count) == COUNT_MIN) ovf <= 1'b1;
                else count <= count - 10'd1;
            end
            if (over) olf <= 1'b1;
        end
    end

endmodule
