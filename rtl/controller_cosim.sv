`timescale 1ns / 100ps

// The 100 ps precision is the co-simulation's time tick. When ngspice rejects a time step
// after Icarus has advanced, d_cosim reports an error if the step back exceeds one tick,
// which a 1 ps tick made happen in a mismatch sample of the step bench.

// d_cosim takes one input vector and one output vector. A deck lists the bits of each
// from the most significant, five inputs a column (over dn up pd clk) and sixteen outputs
// (olf ovf count[9:0] ready dump_dn dump_up rst). Icarus runs once in an ngspice process, so
// a bench with two columns builds this wrapper with COLUMNS = 2.
module controller_cosim #(
    parameter int COLUMNS = 1
) (
    input  logic [5*COLUMNS-1:0]  din,
    output logic [16*COLUMNS-1:0] dout
);

    for (genvar column = 0; column < COLUMNS; column++) begin : columns
        controller controller (
            .clk     (din[5*column]),
            .pd      (din[5*column+1]),
            .up      (din[5*column+2]),
            .dn      (din[5*column+3]),
            .over    (din[5*column+4]),
            .rst     (dout[16*column]),
            .dump_up (dout[16*column+1]),
            .dump_dn (dout[16*column+2]),
            .ready   (dout[16*column+3]),
            .count   (dout[16*column+13:16*column+4]),
            .ovf     (dout[16*column+14]),
            .olf     (dout[16*column+15])
        );
    end

endmodule
