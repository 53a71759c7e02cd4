module osc_track_words;
    parameter string BITS = "bits.txt";
    parameter int CYCLES = 4096;
    parameter int TRIM = 0;
    parameter int DUMP_LOG = 6;
    parameter int AVG_LOG = 2;
    parameter int KP = 6;
    parameter int KI = 9;
    parameter longint W_START = 0;
    parameter longint W_LO = 0;
    parameter longint W_HI = 0;
    parameter int SWEEP_STEP = 0;
    parameter int SWEEP_DOWN = 0;
    parameter int THR_LOCK = 0;
    parameter int THR_LOST = 0;
    parameter int LOST_DUMPS = 0;
    parameter int D_ACQ = 0;
    parameter int D_MAX = 0;
    parameter int TARGET = 0;
    parameter int AGC_FAST = 0;
    parameter int AGC_SLOW = 0;
    parameter int AGC_SETTLE = 0;
    parameter int RANGE_SEL = 0;
    parameter int DITHER_LOG = 0;

    logic clk = 1'b0, rst_n, s;
    logic i, t, lock, valid;
    logic [9:0] d;
    logic [1:0] rng;
    logic [39:0] f_word;
    logic [17:0] amp;
    logic bits [0:CYCLES-1];

    osc_track dut (
        .clk_ref(clk), .rst_n(rst_n), .s(s), .trim(16'(TRIM)), .dump_log(4'(DUMP_LOG)),
        .avg_log(4'(AVG_LOG)), .kp(5'(KP)), .ki(5'(KI)), .w_start(32'(W_START)),
        .w_lo(32'(W_LO)), .w_hi(32'(W_HI)), .sweep_step(16'(SWEEP_STEP)),
        .sweep_down(1'(SWEEP_DOWN)), .thr_lock(16'(THR_LOCK)), .thr_lost(16'(THR_LOST)),
        .lost_dumps(8'(LOST_DUMPS)), .d_acq(10'(D_ACQ)), .d_max(10'(D_MAX)),
        .target(10'(TARGET)), .agc_fast(5'(AGC_FAST)), .agc_slow(5'(AGC_SLOW)),
        .agc_settle(8'(AGC_SETTLE)), .range_sel(2'(RANGE_SEL)), .dither_log(2'(DITHER_LOG)),
        .i(i), .t(t), .d(d), .rng(rng), .f_word(f_word), .amp(amp), .lock(lock),
        .valid(valid));

    always #5 clk = ~clk;

    initial begin
        $readmemb(BITS, bits);
        rst_n = 1'b0;
        s = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        for (int k = 0; k < CYCLES; k++) begin
            s = bits[k];
            @(negedge clk);
            $display("cycle %0d %0d %0d %0d %0d", k, i, t, d, rng);
            if (dut.dumped)
                $display("dump %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", dut.c_i, dut.c_q,
                         dut.c_t, dut.w, dut.integ, dut.code, lock, f_word, valid, amp, d);
        end
        $finish;
    end
endmodule
