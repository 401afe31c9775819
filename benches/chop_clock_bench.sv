`timescale 1ns/1ps

// lr_chop_clock with its 8 MHz master clock, for the d_cosim benches: the clock reaches only the logic, so it
// is generated here, and ngspice steps only at the logic's own events rather than at every clock edge
module chop_clock_bench (
    input  logic       rst_n,
    input  logic       chop_en,
    input  logic       sync,
    input  logic [1:0] rate,
    output logic       chop
);

    logic clk = 1'b0;

    always #62.5 clk = !clk;

    lr_chop_clock clock_logic (.clk, .rst_n, .chop_en, .sync, .rate, .chop);

endmodule
