`timescale 1ns / 1ps

module tb_osc_track;

    localparam real FCLK = 32.0e6;
    localparam real PI = 3.14159265358979;
    localparam real Q = 7800.0;
    localparam real GAIN = 7.0e6;
    localparam real OFFSET = 4.0e-3;
    localparam real V_T = 5.0e-3;
    localparam real SNR = 0.3;
    localparam int  DUMP_LOG = 14;
    localparam int  AVG_LOG = 10;

    // case
    string  name;
    real    volts, start_hz, lag_deg, trim_deg, noise_step;
    int     seed, resonant, step_case;
    real    f0, rm, full_scale, sigma, theta, radius, lag;
    int     range_code, acq_code, max_code, op_code;

    // resonator
    function automatic real f_law(input real v);
        real eps0, h, l, gap, c_res, l_res, eta2, k_e2, k_e, k0, meff;
        eps0  = 8.8541878128e-12;
        h     = 580e-9;
        l     = 14.5e-6;
        gap   = 650e-9;
        c_res = 0.34e-18;
        l_res = 33e3;
        eta2  = eps0 * h * l * 2.0 / (gap * gap);
        k_e2  = eps0 * h * l * 4.0 / (gap * gap * gap);
        k_e   = eps0 * h * l * v * v / (gap * gap * gap);
        k0    = eta2 * eta2 / c_res + k_e2;
        meff  = l_res * eta2 * eta2;
        return $sqrt(k0 / meff) / (2.0 * PI) * $sqrt(1.0 - k_e / k0);
    endfunction

    // dut
    logic        clk = 0, rst_n = 0, s = 0;
    logic [15:0] trim;
    logic [31:0] w_start, w_lo, w_hi;
    logic [15:0] sweep_step, thr_lock, thr_lost;
    logic [9:0]  d_acq, d_max;
    logic [9:0]  target;
    logic [1:0]  range_sel;
    logic        i, t, lock, valid;
    logic [9:0]  d;
    logic [1:0]  rng;
    logic [39:0] f_word;
    logic [17:0] amp;

    osc_track dut (
        .clk_ref(clk), .rst_n(rst_n), .s(s), .trim(trim),
        .dump_log(4'(DUMP_LOG)), .avg_log(4'(AVG_LOG)), .kp(5'd3), .ki(5'd5),
        .w_start(w_start), .w_lo(w_lo), .w_hi(w_hi), .sweep_step(sweep_step),
        .sweep_down(1'b0), .thr_lock(thr_lock), .thr_lost(thr_lost), .lost_dumps(8'd7),
        .d_acq(d_acq), .d_max(d_max), .target(target), .agc_fast(5'd6), .agc_slow(5'd9),
        .agc_settle(8'd128), .range_sel(range_sel), .dither_log(2'd1),
        .i(i), .t(t), .d(d), .rng(rng), .f_word(f_word), .amp(amp), .lock(lock),
        .valid(valid));

    always #15.625 clk = ~clk;

    function automatic logic [31:0] word(input real f);
        return 32'(longint'(f / FCLK * 4294967296.0));
    endfunction

    // analog path at the falling edge: drive, resonator, read-out, comparator
    real zr = 0.0, zi = 0.0, ar, ai, gain_in, out_r, out_i, drive, noise_gain, next_r, v_in;
    real noise_scale = 1.0;
    int  rand_state;

    always @(d) drive = gain_in * full_scale * real'(d) / 1024.0;
    always @(noise_scale) noise_gain = noise_scale * sigma * 1.0e-6;

    always @(negedge clk) begin
        next_r = ar * zr - ai * zi + (i ? drive : -drive);
        zi = ai * zr + ar * zi;
        zr = next_r;
        v_in = out_r * zr + out_i * zi + noise_gain * real'($dist_normal(rand_state, 0, 1000000))
             + (t ? OFFSET + V_T : OFFSET - V_T);
        s <= v_in > 0.0;
    end

    // limits on the code
    int  failures = 0, sweep_over = 0, lock_over = 0, d_top = 0, losses = 0;

    always @(negedge lock) if (rst_n) losses++;

    always @(posedge clk) if (rst_n) begin
        if (!dut.track && d > d_acq) sweep_over++;
        if (dut.track && d > d_max) lock_over++;
        if (d > d_top) d_top = d;
    end

    // dump statistics, and the windows of f_word
    real ci_sum = 0.0, amp_sum = 0.0, ci_window = 0.0;
    int  dumps = 0, windows = 0, amp_dumps = 0;
    real amp_total = 0.0;

    always @(posedge clk) if (dut.dumped && lock && !dut.give_up) begin
        ci_sum += real'($signed(dut.c_i));
        dumps++;
        amp_total += $sqrt(zr * zr + zi * zi);
        amp_dumps++;
        if (dut.count == (1 << AVG_LOG) - 1) begin
            ci_window = ci_sum / dumps;
            ci_sum = 0.0;
            dumps = 0;
            windows++;
        end
    end

    task automatic run_cycles(input longint n);
        repeat (n) @(posedge clk);
    endtask

    function automatic real word_hz(input logic [39:0] fw);
        return real'(fw) / 1099511627776.0 * FCLK;
    endfunction

    longint cycle, acquire, sweep, limit;
    real    f_meas, ppm, bound_ppm, expect_ppm, amp_before, amp_after, ratio;

    initial begin
        if (!$value$plusargs("case=%s", name)) name = "lock";
        if (!$value$plusargs("volts=%f", volts)) volts = 2.0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("start=%f", start_hz)) start_hz = -2000.0;
        if (!$value$plusargs("lag=%f", lag_deg)) lag_deg = 60.0;
        if (!$value$plusargs("trim=%f", trim_deg)) trim_deg = lag_deg;
        if (!$value$plusargs("noise_step=%f", noise_step)) noise_step = 1.0;
        resonant  = !$test$plusargs("removed");
        step_case = noise_step != 1.0;
        rand_state = seed;

        // bias point: range, codes and the noise for S/sigma at the operating code
        f0 = f_law(volts);
        rm = 40.0e6 * (2.0 / volts) ** 2;
        if (volts < 3.5) begin
            range_code = 0; full_scale = 10.0e-3; acq_code = 960;
        end else if (volts < 8.0) begin
            range_code = 1; full_scale = 2.5e-3; acq_code = 616;
        end else begin
            range_code = 2; full_scale = 0.6e-3; acq_code = 288;
        end
        op_code  = 800;
        max_code = 1000;
        sigma = GAIN * 4.0 / PI * full_scale * op_code / 1024.0 / rm / SNR;

        theta   = 2.0 * PI * f0 / FCLK;
        radius  = $exp(-theta / (2.0 * Q));
        ar      = radius * $cos(theta);
        ai      = radius * $sin(theta);
        gain_in = 2.0 * (1.0 - radius) / rm;
        lag     = lag_deg * PI / 180.0;
        out_r   = resonant ? GAIN * $cos(lag) : 0.0;
        out_i   = resonant ? GAIN * $sin(lag) : 0.0;
        noise_gain = sigma * 1.0e-6;
        drive   = 0.0;

        trim       = 16'(longint'(trim_deg / 360.0 * 65536.0 + 0.5));
        w_start    = word(f0 + start_hz);
        w_lo       = word(f0 - 3000.0);
        w_hi       = word(f0 + 3000.0);
        sweep_step = word(25.0e3 * real'(1 << DUMP_LOG) / FCLK);
        thr_lock   = 16'(5 * (1 << (DUMP_LOG / 2)));
        thr_lost   = 16'(2 * (1 << (DUMP_LOG / 2)));
        d_acq      = 10'(acq_code);
        d_max      = 10'(max_code);
        target     = 10'(longint'(256.0 * 2.0 / PI * SNR * sigma / V_T));
        range_sel  = 2'(range_code);

        $display("case %s volts = %0.1f seed = %0d start_hz = %0.0f lag_deg = %0.1f trim_deg = %0.1f",
                 name, volts, seed, start_hz, lag_deg, trim_deg);
        $display("  f0_hz = %0.3f sigma_mv = %0.3f target = %0d d_acq = %0d", f0, sigma * 1e3, target, d_acq);

        // reset
        run_cycles(5);
        @(negedge clk) rst_n = 1;

        // acquisition
        limit = longint'((resonant ? 0.5 : 0.3) * FCLK);
        cycle = 0;
        sweep = 0;
        while (!lock && cycle < limit) begin
            @(posedge clk);
            cycle++;
            if (dut.track && sweep == 0) sweep = cycle;
        end
        acquire = cycle;

        if (!resonant) begin
            run_cycles(1);
            if (lock || acquire < limit) failures++;
            $display("  locked = %0d", acquire < limit);
        end else if (!lock) begin
            failures++;
            $display("  locked = 0");
        end else begin
            $display("  sweep_ms = %0.2f acquire_ms = %0.2f", real'(sweep) / FCLK * 1e3,
                     real'(acquire) / FCLK * 1e3);
            if (step_case) begin
                run_cycles(longint'(0.1 * FCLK));
                amp_total = 0.0; amp_dumps = 0;
                run_cycles(longint'(0.1 * FCLK));
                amp_before = amp_total / amp_dumps;
                noise_scale = noise_step;
                run_cycles(longint'(0.2 * FCLK));
                amp_total = 0.0; amp_dumps = 0;
                run_cycles(longint'(0.1 * FCLK));
                amp_after = amp_total / amp_dumps;
                ratio = amp_after / amp_before - 1.0;
                $display("  amp_before_na = %0.4f amp_after_na = %0.4f amp_change_pct = %0.2f d = %0d",
                         amp_before * 1e9, amp_after * 1e9, ratio * 100.0, d);
                if (!lock || ratio > 0.05 || ratio < -0.05) failures++;
            end else begin
                windows = 0;
                limit = longint'(1.0 * FCLK);
                cycle = 0;
                while (windows < 1 && cycle < limit) begin
                    @(posedge clk);
                    cycle++;
                end
                @(posedge clk);
                if (windows < 1 || !lock || !valid) begin
                    failures++;
                    $display("  held = 0");
                end else begin
                    f_meas = word_hz(f_word);
                    ppm = (f_meas / f0 - 1.0) * 1e6;
                    bound_ppm = 5.0 / (2.0 * Q) * $sqrt(real'(1 << DUMP_LOG)) / ci_window
                              / $sqrt(real'(1 << AVG_LOG)) * 1e6;
                    $display("  f_word_hz = %0.3f error_ppm = %0.3f bound_ppm = %0.3f c_i = %0.0f d = %0d",
                             f_meas, ppm, bound_ppm, ci_window, d);
                    if (trim_deg == lag_deg) begin
                        if (ppm > bound_ppm || ppm < -bound_ppm) failures++;
                    end else begin
                        // at 60 degrees off the loop is four times slower, so its pull-in reaches into the window
                        expect_ppm = -$tan((lag_deg - trim_deg) * PI / 180.0) / (2.0 * Q) * 1e6;
                        $display("  expected_ppm = %0.3f", expect_ppm);
                        if ((ppm > expect_ppm ? ppm - expect_ppm : expect_ppm - ppm) > bound_ppm - 0.1 * expect_ppm) failures++;
                    end
                end
            end
        end
        $display("  d_top = %0d sweep_over = %0d lock_over = %0d losses = %0d",
                 d_top, sweep_over, lock_over, losses);
        if (sweep_over > 0 || lock_over > 0 || losses > 0) failures++;
        $display("  case_failures = %0d", failures);
        $finish;
    end

endmodule
