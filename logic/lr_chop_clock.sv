`timescale 1ns/1ps

module lr_chop_clock (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       chop_en,
    input  logic       sync,
    input  logic [1:0] rate,
    output logic       chop
);

    logic [1:0] reset_sync;
    logic       reset_n;
    logic       started;
    logic [1:0] rate_held;
    logic [5:0] count;
    logic [5:0] last_count;
    logic       restart;
    logic       boundary;

    // reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // half period in force, less one
    always_comb
        case (rate_held)
            2'd0:    last_count = 6'd7;
            2'd1:    last_count = 6'd15;
            2'd2:    last_count = 6'd31;
            default: last_count = 6'd63;
        endcase

    // chop_en, sync and rate must come from the clk domain, because they are sampled without synchronisers.
    // A sync held high keeps the divider at the start of phase a, so phase a ends a whole half period after
    // the last clock that samples it. The first clock after reset starts phase a in the same way.
    assign restart  = sync || !started;
    assign boundary = count == last_count;

    // divider and phase
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            started   <= 1'b0;
            rate_held <= 2'd0;
            count     <= 6'd0;
            chop      <= 1'b0;
        end else if (restart) begin
            started   <= 1'b1;
            rate_held <= rate;
            count     <= 6'd0;
            chop      <= 1'b0;
        end else if (boundary) begin
            rate_held <= rate;
            count     <= 6'd0;
            chop      <= chop_en && !chop;
        end else begin
            count <= count + 6'd1;
        end

endmodule
