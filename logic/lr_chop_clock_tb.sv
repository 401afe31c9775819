`timescale 1ns/1ps

module lr_chop_clock_tb;

    localparam real PERIOD = 125.0;
    localparam int RANDOM_CLOCKS = 40000;
    localparam int WAIT_LIMIT = 1000;
    localparam int REPORTED_MISMATCHES = 10;

    typedef enum int {
        RATE_16, RATE_32, RATE_64, RATE_128,
        ENABLE_FALL_A, ENABLE_RISE_A, ENABLE_FALL_B, ENABLE_RISE_B,
        RATE_FASTER_PASSED, RATE_SLOWER_MID,
        SYNC_A, SYNC_B, SYNC_SINGLE, SYNC_HELD,
        RESET_RUNNING, RESET_PHASE_B, RESET_CLOCK_STOPPED,
        CLOCK_RESTART,
        BIN_COUNT
    } bin_t;

    logic       clk = 1'b0;
    logic       clock_running = 1'b1;
    logic       rst_n = 1'b1;
    logic       chop_en = 1'b0;
    logic       sync = 1'b0;
    logic [1:0] rate = 2'd0;
    wire        chop;
    wire        expected;

    integer seed = 7;
    int     failures = 0;
    int     unknowns = 0;
    int     cycles = 0;
    int     uncovered = 0;
    bit     checking = 1'b0;
    int     covered[BIN_COUNT];

    lr_chop_clock dut (
        .clk(clk), .rst_n(rst_n), .chop_en(chop_en), .sync(sync), .rate(rate), .chop(chop)
    );

    lr_chop_clock_model model (
        .clk(clk), .rst_n(rst_n), .chop_en(chop_en), .sync(sync), .rate(rate), .chop(expected)
    );

    always #(PERIOD / 2) if (clock_running) clk = !clk;

    // helpers

    function automatic int pick(input int count);
        return $unsigned($random(seed)) % count;
    endfunction

    function automatic int half_period(input logic [1:0] setting);
        return 16 * (1 << setting) / 2;
    endfunction

    function automatic bit mid_phase();
        return model.running && model.elapsed() < model.half;
    endfunction

    function automatic string bin_name(input bin_t bin);
        case (bin)
            RATE_16:             return "phase at clk/16";
            RATE_32:             return "phase at clk/32";
            RATE_64:             return "phase at clk/64";
            RATE_128:            return "phase at clk/128";
            ENABLE_FALL_A:       return "chop_en falling in phase a";
            ENABLE_RISE_A:       return "chop_en rising in phase a";
            ENABLE_FALL_B:       return "chop_en falling in phase b";
            ENABLE_RISE_B:       return "chop_en rising in phase b";
            RATE_FASTER_PASSED:  return "faster rate whose half period has already passed";
            RATE_SLOWER_MID:     return "slower rate mid-phase";
            SYNC_A:              return "sync in phase a";
            SYNC_B:              return "sync in phase b";
            SYNC_SINGLE:         return "one-clock sync";
            SYNC_HELD:           return "sync held several clocks";
            RESET_RUNNING:       return "reset while running";
            RESET_PHASE_B:       return "reset in phase b";
            RESET_CLOCK_STOPPED: return "reset with clk stopped";
            CLOCK_RESTART:       return "clk stopped and restarted";
            default:             return "unnamed";
        endcase
    endfunction

    // comparison with the model

    task automatic check();
        cycles++;
        if ($isunknown(chop)) begin
            unknowns++;
        end else if (chop !== expected) begin
            failures++;
            if (failures <= REPORTED_MISMATCHES)
                $display("mismatch at %t: chop %b, model %b", $realtime, chop, expected);
        end
    endtask

    always @(negedge clk) begin
        if (checking)
            check();
        if (model.running && model.elapsed() == model.half)
            covered[RATE_16 + $clog2(model.half / 8)]++;
    end

    // stimulus, applied on the falling edge of clk unless asynchronous

    function automatic void set_rate(input logic [1:0] setting);
        if (mid_phase() && setting != rate) begin
            if (half_period(setting) < model.elapsed())
                covered[RATE_FASTER_PASSED]++;
            else if (half_period(setting) > model.half)
                covered[RATE_SLOWER_MID]++;
        end
        rate = setting;
    endfunction

    function automatic void set_enable(input logic level);
        if (mid_phase() && level != chop_en)
            covered[model.chop ? (level ? ENABLE_RISE_B : ENABLE_FALL_B)
                               : (level ? ENABLE_RISE_A : ENABLE_FALL_A)]++;
        chop_en = level;
    endfunction

    function automatic void start_sync(input int clocks);
        if (mid_phase() && model.elapsed() > 1) begin
            covered[model.chop ? SYNC_B : SYNC_A]++;
            covered[clocks == 1 ? SYNC_SINGLE : SYNC_HELD]++;
        end
        sync = 1'b1;
    endfunction

    task automatic pulse_sync(input int clocks);
        start_sync(clocks);
        repeat (clocks) @(negedge clk);
        sync = 1'b0;
    endtask

    task automatic assert_reset();
        if (model.running)
            covered[RESET_RUNNING]++;
        if (model.running && expected)
            covered[RESET_PHASE_B]++;
        if (!clock_running)
            covered[RESET_CLOCK_STOPPED]++;
        rst_n = 1'b0;
        checking = 1'b1;

        // assertion is asynchronous, so chop must be low before any clock edge
        #1;
        check();
    endtask

    // an offset from the rising edge that keeps clear of both edges
    function automatic real between_edges();
        return (pick(2) ? 0.0 : PERIOD / 2) + 10.0 + pick(40);
    endfunction

    task automatic pulse_reset(input int clocks);
        @(posedge clk);
        #(between_edges());
        assert_reset();
        repeat (clocks) @(posedge clk);
        #(between_edges());
        rst_n = 1'b1;
    endtask

    task automatic stop_clock(input real pause, input bit high);
        if (high)
            @(posedge clk);
        else
            @(negedge clk);
        #1;
        clock_running = 1'b0;
        #(pause);
        if (model.running)
            covered[CLOCK_RESTART]++;
        clock_running = 1'b1;
    endtask

    task automatic reset_while_stopped();
        @(negedge clk);
        #1;
        clock_running = 1'b0;
        #(2 * PERIOD);
        assert_reset();
        #(3 * PERIOD);
        rst_n = 1'b1;
        #(3 * PERIOD);
        clock_running = 1'b1;
    endtask

    task automatic wait_for(input logic level, input int clocks);
        int waited = 0;
        do begin
            @(negedge clk);
            waited++;
        end while (!(model.running && model.chop == level && model.elapsed() == clocks) && waited < WAIT_LIMIT);
    endtask

    task automatic random_run(input int clocks);
        int sync_left = 0;
        repeat (clocks) begin
            @(negedge clk);
            if (sync_left > 0) begin
                sync_left--;
                if (sync_left == 0)
                    sync = 1'b0;
            end else if (pick(400) == 0) begin
                sync_left = pick(2) ? 1 : 2 + pick(12);
                start_sync(sync_left);
            end

            if (pick(50) == 0)
                set_rate(pick(4));
            if (pick(80) == 0)
                set_enable(!chop_en);

            if (pick(4000) == 0)
                pulse_reset(pick(4));
            else if (pick(4000) == 0)
                stop_clock(PERIOD * (1 + pick(100)) + pick(50), pick(2));
        end
    endtask

    // sequence

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // every register starts unknown, and a few clocks pass before the first reset
        repeat (3) @(negedge clk);
        pulse_reset(2);

        // every rate
        @(negedge clk);
        set_enable(1'b1);
        for (int setting = 0; setting < 4; setting++) begin
            set_rate(setting);
            repeat (5 * half_period(setting) + pick(half_period(setting))) @(negedge clk);
        end

        // rate changes mid-phase
        wait_for(1'b1, 40);
        set_rate(2'd0);
        wait_for(1'b0, 3);
        set_rate(2'd2);
        wait_for(1'b0, 20);
        set_rate(2'd1);
        repeat (100) @(negedge clk);

        // chop_en in both phases
        wait_for(1'b1, 5);
        set_enable(1'b0);
        wait_for(1'b1, 10);
        set_enable(1'b1);
        wait_for(1'b1, 4);
        set_enable(1'b0);
        repeat (60) @(negedge clk);
        wait_for(1'b0, 9);
        set_enable(1'b1);
        wait_for(1'b0, 3);
        set_enable(1'b0);
        repeat (40) @(negedge clk);
        set_enable(1'b1);
        repeat (80) @(negedge clk);

        // sync
        wait_for(1'b0, 6);
        pulse_sync(1);
        wait_for(1'b1, 6);
        pulse_sync(1);
        wait_for(1'b1, 3);
        pulse_sync(5);
        set_rate(2'd0);
        wait_for(1'b1, 2);
        pulse_sync(20);
        repeat (60) @(negedge clk);

        // reset mid-run, and with clk stopped
        wait_for(1'b1, 7);
        pulse_reset(3);
        repeat (60) @(negedge clk);
        wait_for(1'b1, 3);
        reset_while_stopped();
        repeat (60) @(negedge clk);

        // clk stopped low and high
        wait_for(1'b1, 5);
        stop_clock(3000.0, 1'b0);
        wait_for(1'b0, 6);
        stop_clock(1234.0, 1'b1);
        repeat (60) @(negedge clk);

        random_run(RANDOM_CLOCKS);

        for (int bin = 0; bin < BIN_COUNT; bin++)
            if (covered[bin] == 0) begin
                uncovered++;
                $display("not covered: %s", bin_name(bin_t'(bin)));
            end

        $display("cycles = %0d", cycles);
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $display("uncovered = %0d", uncovered);
        if (cycles > 0 && failures == 0 && unknowns == 0 && uncovered == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
