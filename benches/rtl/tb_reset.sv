`timescale 1ns / 1ps

module tb_reset;

    logic        clk = 0, rst_n = 1, s = 0;
    logic [15:0] trim, sweep_step, thr_lock, thr_lost;
    logic [31:0] w_start, w_lo, w_hi;
    logic [7:0]  lost_dumps, agc_settle;
    logic [9:0]  d_acq, d_max;
    logic [9:0]  target;
    logic [4:0]  kp, ki, agc_fast, agc_slow;
    logic [3:0]  dump_log, avg_log;
    logic [1:0]  range_sel, dither_log;
    logic        sweep_down, loopback = 0;
    logic        i, t, lock, valid;
    logic [9:0]  d;
    logic [1:0]  rng;
    logic [39:0] f_word;
    logic [17:0] amp;

    osc_track dut (
        .clk_ref(clk), .rst_n(rst_n), .s(s), .trim(trim), .dump_log(dump_log),
        .avg_log(avg_log), .kp(kp), .ki(ki), .w_start(w_start), .w_lo(w_lo), .w_hi(w_hi),
        .sweep_step(sweep_step), .sweep_down(sweep_down), .thr_lock(thr_lock),
        .thr_lost(thr_lost), .lost_dumps(lost_dumps), .d_acq(d_acq), .d_max(d_max),
        .target(target), .agc_fast(agc_fast), .agc_slow(agc_slow), .agc_settle(agc_settle),
        .range_sel(range_sel), .dither_log(dither_log), .i(i), .t(t), .d(d), .rng(rng),
        .f_word(f_word), .amp(amp), .lock(lock), .valid(valid));

    logic [81:0] outputs;

    assign outputs = {i, t, d, rng, f_word, amp, lock, valid};

    int failures = 0, unknown_cycles = 0, wrong_resets = 0, locks = 0, state = 7;
    logic running = 0;

    always #15.625 clk = ~clk;

    // comparator: a copy of the drive while looped back, else random
    always @(negedge clk) s <= loopback ? i : $random(state);

    always @(posedge clk) if (running && $isunknown(outputs)) unknown_cycles++;
    always @(posedge lock) locks++;

    task automatic check_reset(input string when);
        if ($isunknown(outputs)) begin
            unknown_cycles++;
            $display("  unknown output %s: %b", when, outputs);
        end else if (outputs != {1'b1, 1'b0, 10'd0, 2'd0, 40'd0, 18'd0, 1'b0, 1'b0}) begin
            wrong_resets++;
            $display("  output not at its reset value %s: %b", when, outputs);
        end
    endtask

    initial begin
        trim       = 16'd1000;
        dump_log   = 4'd5;
        avg_log    = 4'd2;
        kp         = 5'd6;
        ki         = 5'd9;
        w_start    = 32'd190000000;
        w_lo       = 32'd180000000;
        w_hi       = 32'd220000000;
        sweep_step = 16'd50000;
        sweep_down = 1'b0;
        thr_lock   = 16'd20;
        thr_lost   = 16'd8;
        lost_dumps = 8'd3;
        d_acq      = 10'd400;
        d_max      = 10'd800;
        target     = 10'd64;
        agc_fast   = 5'd4;
        agc_slow   = 5'd8;
        agc_settle = 8'd4;
        range_sel  = 2'd2;
        dither_log = 2'd0;

        // assert with no clock edge
        #7 rst_n = 0;
        #1 check_reset("at the asynchronous assertion");
        repeat (4) begin
            @(negedge clk);
            check_reset("in reset");
        end

        // release between edges, then two edges still in reset
        #3 rst_n = 1;
        running = 1;
        @(posedge clk) #1 check_reset("one edge after the release");

        // lock, lose it, lock again
        loopback = 1;
        repeat (20000) @(posedge clk);
        loopback = 0;
        repeat (20000) @(posedge clk);
        loopback = 1;
        repeat (20000) @(posedge clk);

        // assert in lock, with no clock edge
        @(negedge clk) #3 rst_n = 0;
        #1 check_reset("at the assertion in lock");
        repeat (3) @(posedge clk) #1 check_reset("in the second reset");
        #5 rst_n = 1;
        repeat (2000) @(posedge clk);

        failures = unknown_cycles + wrong_resets + (locks < 2);
        $display("unknown_cycles = %0d wrong_resets = %0d locks = %0d", unknown_cycles, wrong_resets, locks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
