// ----------------------------------------------------------------------
// ctrl_cosim.sv    chirlev_ctrl behind one input and one output vector
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim takes the ports of a module in an order of its own, so the block
// is reached through one vector each way. The deck lists each vector's
// nodes from its highest bit, as the concatenations below do.
// d_cosim holds its outputs at 0 until Icarus first runs, which is after
// ngspice's operating point. g0, rng, dcoc1 and dcoc2, high in reset,
// therefore leave inverted, and the deck's drivers invert them back, so
// the operating point already sees the reset state.
module ctrl_cosim (
    input  logic [15:0] inputs,
    output logic [11:0] outputs
);

    logic       clk;
    logic       rst_n;
    logic [2:0] gain;
    logic       range_sel;
    logic [1:0] dcoc_sel;
    logic       power_down;
    logic       restart;
    logic [5:0] fast_length;
    logic [6:0] g;
    logic       rng;
    logic       dcoc1;
    logic       dcoc2;
    logic       fast;
    logic       pd;

    assign {clk, rst_n, gain, range_sel, dcoc_sel, power_down, restart, fast_length} = inputs;
    assign outputs = {g[6:1], ~g[0], ~rng, ~dcoc1, ~dcoc2, fast, pd};

    chirlev_ctrl control (
        .clk         (clk),
        .rst_n       (rst_n),
        .gain        (gain),
        .range_sel   (range_sel),
        .dcoc_sel    (dcoc_sel),
        .power_down  (power_down),
        .restart     (restart),
        .fast_length (fast_length),
        .g           (g),
        .rng         (rng),
        .dcoc1       (dcoc1),
        .dcoc2       (dcoc2),
        .fast        (fast),
        .pd          (pd)
    );

endmodule
