`timescale 1ns / 100ps

module controller (
    input  logic       clk,
    input  logic       pd,
    input  logic       up,
    input  logic       dn,
    output logic       rst,
    output logic       dump_up,
    output logic       dump_dn,
    output logic       ready,
    output logic [9:0] count,
    output logic       ovf
);

    localparam logic signed [9:0] COUNT_MAX = 10'sd511;
    localparam logic signed [9:0] COUNT_MIN = -10'sd512;
    localparam int RESET_EDGES = 4;

    logic [2:0] reset_edges;
    logic       step_up;
    logic       step_down;

    // both comparators high is a fault of the analog side: no packet, no count
    assign step_up   = up & ~dn;
    assign step_down = dn & ~up;

    always_ff @(negedge clk or posedge pd) begin
        if (pd) begin
            reset_edges <= '0;
            rst         <= 1'b1;
            ready       <= 1'b0;
            dump_up     <= 1'b0;
            dump_dn     <= 1'b0;
            count       <= '0;
            ovf         <= 1'b0;
        end else if (rst) begin
            dump_up     <= 1'b0;
            dump_dn     <= 1'b0;
            count       <= '0;
            ovf         <= 1'b0;
            reset_edges <= reset_edges + 3'd1;
            if (reset_edges == 3'(RESET_EDGES - 1)) begin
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
        end
    end

endmodule
