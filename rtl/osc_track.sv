module osc_track (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        s,
    input  logic [15:0] trim,
    input  logic [3:0]  dump_log,
    input  logic [3:0]  avg_log,
    input  logic [4:0]  kp,
    input  logic [4:0]  ki,
    input  logic [31:0] w_start,
    input  logic [31:0] w_lo,
    input  logic [31:0] w_hi,
    input  logic [15:0] sweep_step,
    input  logic        sweep_down,
    input  logic [15:0] thr_lock,
    input  logic [15:0] thr_lost,
    input  logic [7:0]  lost_dumps,
    input  logic [9:0]  d_acq,
    input  logic [9:0]  d_max,
    input  logic [9:0]  target,
    input  logic [4:0]  agc_fast,
    input  logic [4:0]  agc_slow,
    input  logic [7:0]  agc_settle,
    input  logic [1:0]  range_sel,
    input  logic [1:0]  dither_log,
    output logic        i,
    output logic        t,
    output logic [9:0]  d,
    output logic [1:0]  rng,
    output logic [39:0] f_word,
    output logic [17:0] amp,
    output logic        lock,
    output logic        valid
);

    // reset: asynchronous assert, synchronous release
    logic [1:0] rst_sync;
    logic       rst;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    assign rst = ~rst_sync[1];

    // nco with the fraction dithered by its own carry
    logic [47:0] w;
    logic [31:0] phase;
    logic [15:0] frac;
    logic [16:0] frac_sum;

    assign frac_sum = {1'b0, frac} + {1'b0, w[15:0]};

    always_ff @(posedge clk_ref or posedge rst)
        if (rst) begin
            phase <= '0;
            frac  <= '0;
        end else begin
            phase <= phase + w[47:16] + {31'd0, frac_sum[16]};
            frac  <= frac_sum[15:0];
        end

    assign i = ~phase[31];

    // references: the drive's phase less the trim, quadrature a quarter turn ahead
    logic [15:0] ref_phase, quad_phase;
    logic        ref_i, ref_q;

    assign ref_phase  = phase[31:16] - trim;
    assign quad_phase = ref_phase + 16'h4000;
    assign ref_i      = ~ref_phase[15];
    assign ref_q      = ~quad_phase[15];

    // dither bit from a prbs23, held 2^dither_log cycles
    logic [22:0] prbs;
    logic [2:0]  hold;
    logic        hold_end;

    assign hold_end = (hold | ~((3'd1 << dither_log) - 3'd1)) == 3'b111;

    always_ff @(posedge clk_ref or posedge rst)
        if (rst) begin
            prbs <= 23'h2a5a5a;
            hold <= '0;
        end else begin
            hold <= hold_end ? 3'd0 : hold + 3'd1;
            if (hold_end) prbs <= {prbs[21:0], prbs[22] ^ prbs[17]};
        end

    assign t = prbs[0];

    // comparator synchroniser, references delayed by the same two cycles
    logic [1:0] s_sync, i_delay, q_delay, t_delay;

    always_ff @(posedge clk_ref or posedge rst)
        if (rst) begin
            s_sync  <= '0;
            i_delay <= '0;
            q_delay <= '0;
            t_delay <= '0;
        end else begin
            s_sync  <= {s_sync[0], s};
            i_delay <= {i_delay[0], ref_i};
            q_delay <= {q_delay[0], ref_q};
            t_delay <= {t_delay[0], t};
        end

    // correlators over a dump of 2^dump_log cycles
    logic [14:0] tick;
    logic        dump_end;
    logic signed [17:0] acc_i, acc_q, acc_t;
    logic signed [17:0] sum_i, sum_q, sum_t;
    logic signed [17:0] c_i, c_q, c_t;
    logic        dumped;

    assign dump_end = {1'b0, tick} == (16'd1 << dump_log) - 16'd1;
    assign sum_i = acc_i + ((s_sync[1] == i_delay[1]) ? 18'sd1 : -18'sd1);
    assign sum_q = acc_q + ((s_sync[1] == q_delay[1]) ? 18'sd1 : -18'sd1);
    assign sum_t = acc_t + ((s_sync[1] == t_delay[1]) ? 18'sd1 : -18'sd1);

    always_ff @(posedge clk_ref or posedge rst)
        if (rst) begin
            tick   <= '0;
            acc_i  <= '0;
            acc_q  <= '0;
            acc_t  <= '0;
            c_i    <= '0;
            c_q    <= '0;
            c_t    <= '0;
            dumped <= 1'b0;
        end else begin
            dumped <= dump_end;
            if (dump_end) begin
                tick  <= '0;
                acc_i <= '0;
                acc_q <= '0;
                acc_t <= '0;
                c_i   <= sum_i;
                c_q   <= sum_q;
                c_t   <= sum_t;
            end else begin
                tick  <= tick + 15'd1;
                acc_i <= sum_i;
                acc_q <= sum_q;
                acc_t <= sum_t;
            end
        end

    // loop registers
    logic        running, track, settled;
    logic [7:0]  settle, lost;
    logic [31:0] kept;

    // frequency word limits
    logic signed [49:0] w_min, w_max;

    assign w_min = $signed({2'b00, w_lo, 16'h0000});
    assign w_max = $signed({2'b00, w_hi, 16'h0000});

    // pi on c_q: gain 2^(4-k) word lsb per count
    logic signed [49:0] cq_wide, step_i, step_p, integ_sum, integ_next, word_sum, word_next;
    logic [47:0] integ;

    assign cq_wide    = $signed({{12{c_q[17]}}, c_q, 20'h00000});
    assign step_i     = cq_wide >>> ki;
    assign step_p     = cq_wide >>> kp;
    assign integ_sum  = $signed({2'b00, integ}) + step_i;
    assign integ_next = integ_sum < w_min ? w_min : integ_sum > w_max ? w_max : integ_sum;
    assign word_sum   = integ_next + step_p;
    assign word_next  = word_sum < w_min ? w_min : word_sum > w_max ? w_max : word_sum;

    // sweep word
    logic signed [33:0] sweep_sum, sweep_next;
    logic        down, bounce;

    assign sweep_sum  = down ? $signed({2'b00, w[47:16]}) - $signed({18'd0, sweep_step})
                             : $signed({2'b00, w[47:16]}) + $signed({18'd0, sweep_step});
    assign bounce     = down ? sweep_sum < $signed({2'b00, w_lo})
                             : sweep_sum > $signed({2'b00, w_hi});
    assign sweep_next = bounce ? (down ? $signed({2'b00, w_lo}) : $signed({2'b00, w_hi}))
                               : sweep_sum;

    // agc on c_i against target * c_t, code with 20 fraction bits
    logic signed [28:0] scaled_t;
    logic signed [20:0] agc_error;
    logic signed [41:0] error_wide, agc_step, code_sum, code_next;
    logic [29:0] code;
    logic [4:0]  agc_shift;

    assign scaled_t   = (c_t * $signed({1'b0, target})) >>> 8;
    assign agc_error  = {{3{c_i[17]}}, c_i} - scaled_t[20:0];
    assign error_wide = $signed({agc_error[20], agc_error, 20'd0});
    assign settled    = settle == agc_settle;
    assign agc_shift  = settled ? agc_slow : agc_fast;
    assign agc_step   = error_wide >>> agc_shift;
    assign code_sum   = $signed({12'd0, code}) - agc_step;
    assign code_next  = code_sum < 0 ? 42'sd0
                      : code_sum > $signed({12'd0, d_max, 20'd0}) ? $signed({12'd0, d_max, 20'd0})
                      : code_sum;

    // loop state
    logic        over_lock, under_lost, give_up;

    assign over_lock  = c_i > $signed({2'b00, thr_lock});
    assign under_lost = c_i < $signed({2'b00, thr_lost});
    assign give_up    = under_lost && lost == lost_dumps;

    always_ff @(posedge clk_ref or posedge rst)
        if (rst) begin
            running <= 1'b0;
            track   <= 1'b0;
            w       <= '0;
            integ   <= '0;
            code    <= '0;
            down    <= 1'b0;
            settle  <= '0;
            lost    <= '0;
            kept    <= '0;
        end else if (!running) begin
            running <= 1'b1;
            w       <= {w_start, 16'h0000};
            code    <= {d_acq, 20'd0};
            down    <= sweep_down;
            kept    <= w_start;
        end else if (dumped) begin
            if (!track) begin
                if (over_lock) begin
                    track  <= 1'b1;
                    integ  <= w;
                    settle <= '0;
                    lost   <= '0;
                    if (d_acq > d_max) code <= {d_max, 20'd0};
                end else begin
                    w <= {sweep_next[31:0], 16'h0000};
                    if (bounce) down <= ~down;
                end
            end else if (give_up) begin
                track <= 1'b0;
                w     <= {kept, 16'h0000};
                code  <= {d_acq, 20'd0};
                down  <= sweep_down;
            end else begin
                integ <= integ_next[47:0];
                w     <= word_next[47:0];
                code  <= code_next[29:0];
                if (!settled) settle <= settle + 8'd1;
                if (under_lost) lost <= lost + 8'd1;
                else begin
                    lost <= '0;
                    kept <= w[47:16];
                end
            end
        end

    assign d = code[29:20];

    // f_word: w averaged over 2^avg_log dumps in lock
    assign lock = track && settled;

    logic [62:0] total, total_next, mean;
    logic [14:0] count;

    assign total_next = total + {15'd0, w};
    assign mean       = total_next >> avg_log;

    always_ff @(posedge clk_ref or posedge rst)
        if (rst) begin
            total  <= '0;
            count  <= '0;
            f_word <= '0;
            valid  <= 1'b0;
        end else if (dumped) begin
            if (!lock || give_up) begin
                total <= '0;
                count <= '0;
                valid <= 1'b0;
            end else if ({1'b0, count} == (16'd1 << avg_log) - 16'd1) begin
                f_word <= mean[47:8];
                total  <= '0;
                count  <= '0;
                valid  <= 1'b1;
            end else begin
                total <= total_next;
                count <= count + 15'd1;
            end
        end

    // status
    always_ff @(posedge clk_ref or posedge rst)
        if (rst) begin
            amp <= '0;
            rng <= '0;
        end else begin
            rng <= range_sel;
            if (dumped) amp <= c_i;
        end

endmodule
