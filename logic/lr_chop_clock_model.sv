`timescale 1ns/1ps

module lr_chop_clock_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       chop_en,
    input  logic       sync,
    input  logic [1:0] rate,
    output logic       chop
);

    // rst_n is released through two flip-flops, so the divider starts on the third rising edge after it
    localparam int START_EDGE = 3;

    bit defined = 1'b0;
    bit running = 1'b0;
    int released_edges;
    int edge_number;
    int phase_start;
    int half;

    function automatic int half_period(input logic [1:0] setting);
        return 16 * (1 << setting) / 2;
    endfunction

    // clocks since the current phase began, the clock that began it included
    function automatic int elapsed();
        return edge_number - phase_start + 1;
    endfunction

    task automatic begin_phase(input logic level);
        chop        = level;
        phase_start = edge_number;
        half        = half_period(rate);
    endtask

    always @(negedge rst_n) begin
        defined        = 1'b1;
        running        = 1'b0;
        released_edges = 0;
        chop           = 1'b0;
    end

    always @(posedge clk)
        if (rst_n === 1'b1 && defined) begin
            edge_number++;
            if (released_edges < START_EDGE)
                released_edges++;

            if (released_edges == START_EDGE && (!running || sync)) begin
                running = 1'b1;
                begin_phase(1'b0);
            end else if (running && edge_number - phase_start == half) begin
                begin_phase(chop_en ? !chop : 1'b0);
            end
        end

endmodule
