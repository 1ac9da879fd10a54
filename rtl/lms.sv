// Sign-sign LMS on data-filtered error samples: error threshold, CTLE
// peaking, IIR tap amplitude and tau trim.
//
// Only even positions with d(n) = 1 are used, and e(n) = 1 means the slicer
// input was above the error threshold. Each loop sums e(n) times its own
// regressor (both as +-1). The threshold and the tap step by one code when
// their sum reaches a step size, the peaking steps on the sign of a block's
// sum, and tau steps when a block's sum leaves a dead band. The tap's
// regressor is the sign of the decisions from d(n-3) on through a
// first-order filter with the tap's pole (1 - 1/8 a UI).
module lms (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic [31:0] word,
    input  logic [15:0] err_word,

    input  logic        thr_run,
    input  logic        thr_limit_fails,
    input  logic        peak_run,
    input  logic        tap_run,
    input  logic        tap_limit_fails,
    input  logic        tau_run,
    input  logic [1:0]  gear,
    input  logic [3:0]  thr_shift,
    input  logic [3:0]  tap_shift_coarse,
    input  logic [3:0]  tap_shift_fine,
    input  logic [3:0]  tap_shift_track,

    // hold: frozen or overridden, load: overridden; bit 0 thr, 1 peak, 2 tap, 3 tau
    input  logic [3:0]  hold,
    input  logic [3:0]  load,
    input  logic [5:0]  thr_value,
    input  logic [1:0]  peak_value,
    input  logic [6:0]  tap_value,
    input  logic [2:0]  tau_value,

    output logic [5:0]  thr,
    output logic [1:0]  peak,
    output logic [6:0]  tap,
    output logic [2:0]  tau,
    output logic        thr_over_range,
    output logic        thr_under_range,
    output logic        tap_over_range,
    output logic        settled
);

    localparam int THR  = 0;
    localparam int PEAK = 1;
    localparam int TAP  = 2;
    localparam int TAU  = 3;

    localparam logic [1:0] PEAK_RESET = 2'd1;
    localparam logic [2:0] TAU_RESET  = 3'd3;

    // peaking steps once per this many samples
    localparam int PEAK_BLOCK = 256;

    // tau decides once per this many samples. The first decisions step on
    // the sign alone to close a large error quickly, and later ones hold
    // while the block's sum stays inside the band (1.5 standard deviations
    // of a zero-mean block).
    localparam int         TAU_BLOCK = 2048;
    localparam int         TAU_BAND  = 3400;
    localparam logic [1:0] TAU_SIGN_DECISIONS = 2'd3;

    // tau has nothing to fit while the tap is this close to code 0
    localparam logic [6:0] TAU_TAP_LEAST = 7'd4;

    // Convergence bands, checked at the end of every 512-cycle window: over the
    // last two windows the threshold and the tap each span at most 3 codes, the
    // tap ends within 2 codes of where it stood two windows back, and tau does
    // not move.
    localparam int         WINDOW_BITS = 9;
    localparam logic [5:0] THR_SPAN    = 6'd3;
    localparam logic [6:0] TAP_SPAN    = 7'd3;
    localparam logic [6:0] TAP_NET     = 7'd2;

    // input word and the one before it
    logic [31:0] current, previous;
    logic [15:0] current_err;
    logic [63:0] history;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            current     <= '0;
            previous    <= '0;
            current_err <= '0;
        end else begin
            current     <= word;
            previous    <= current;
            current_err <= err_word;
        end
    end

    // d(n - k) for position p of the current word is history[32 + p - k]
    assign history = {current, previous};

    // threshold, peaking and tau samples. The late lags are those up to 19
    // whose PRBS7 partner under d(n) = 1 lies beyond lag 45 (lag 10 pairs
    // with 29, 12 with 14, 16 with 31).
    localparam int LATE_LAGS = 8;

    function automatic int late_lag(input int l);
        case (l)
            0: return 8;
            1: return 9;
            2: return 11;
            3: return 13;
            4: return 15;
            5: return 17;
            6: return 18;
            default: return 19;
        endcase
    endfunction

    logic [15:0] qualified, above, lag1_agrees;
    logic [15:0] late_agrees [LATE_LAGS];
    logic [15:0] early_agrees [3];

    always_comb begin
        for (int j = 0; j < 16; j++) begin
            qualified[j]   = current[2 * j];
            above[j]       = qualified[j] & current_err[j];
            lag1_agrees[j] = qualified[j] & ~(current_err[j] ^ history[32 + 2 * j - 1]);
            for (int l = 0; l < LATE_LAGS; l++)
                late_agrees[l][j] = qualified[j] & ~(current_err[j] ^ history[32 + 2 * j - late_lag(l)]);
            for (int l = 0; l < 3; l++)
                early_agrees[l][j] = qualified[j] & ~(current_err[j] ^ history[32 + 2 * j - 3 - l]);
        end
    end

    function automatic logic [4:0] ones(input logic [15:0] bits);
        logic [4:0] count = '0;
        for (int i = 0; i < 16; i++)
            count = count + 5'(bits[i]);
        return count;
    endfunction

    logic [4:0]         sample_count;
    logic signed [5:0]  thr_net, peak_net;
    logic [4:0]         late_count [LATE_LAGS];
    logic [4:0]         early_count [3];
    logic signed [12:0] tau_net;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_count <= '0;
            thr_net      <= '0;
            peak_net     <= '0;
            for (int l = 0; l < LATE_LAGS; l++)
                late_count[l] <= '0;
            for (int l = 0; l < 3; l++)
                early_count[l] <= '0;
        end else begin
            sample_count <= ones(qualified);
            thr_net      <= 6'(2 * int'(ones(above)) - int'(ones(qualified)));
            peak_net     <= 6'(2 * int'(ones(lag1_agrees)) - int'(ones(qualified)));
            for (int l = 0; l < LATE_LAGS; l++)
                late_count[l] <= ones(late_agrees[l]);
            for (int l = 0; l < 3; l++)
                early_count[l] <= ones(early_agrees[l]);
        end
    end

    // Tap regressor. g(n) = d(n) + a g(n-1) with a = 7/8 and d as +-1, in
    // units of 1/32, is kept only at the end of each 8-bit group. A group adds
    // its own weighted sum, and the carried value is scaled by a^8 per group
    // (shift-and-add constants below). The word-to-word recursion is
    // reduced to one add and a^32 (~1/64) so that it closes in one cycle.
    function automatic logic [5:0] weight(input int k);
        case (k)
            0: return 6'd32;
            1: return 6'd28;
            2: return 6'd25;
            3: return 6'd21;
            4: return 6'd19;
            5: return 6'd16;
            6: return 6'd14;
            default: return 6'd13;
        endcase
    endfunction

    function automatic logic signed [11:0] group_sum(input logic [7:0] bits);
        int total = 0;
        for (int i = 0; i < 8; i++)
            if (bits[i])
                total += int'(weight(7 - i));
        return 12'(2 * total - 168);
    endfunction

    function automatic logic signed [11:0] times_a8(input logic signed [11:0] x);
        return (x >>> 2) + (x >>> 4) + (x >>> 5);
    endfunction

    function automatic logic signed [11:0] times_a16(input logic signed [11:0] x);
        return (x >>> 3) - (x >>> 7);
    endfunction

    function automatic logic signed [11:0] times_a24(input logic signed [11:0] x);
        return (x >>> 5) + (x >>> 7);
    endfunction

    // tap positions 2 + 8k: d(n) and e(n) carried along with the filter
    logic [3:0] tap_qualified, tap_above;

    always_comb begin
        for (int k = 0; k < 4; k++) begin
            tap_qualified[k] = current[2 + 8 * k];
            tap_above[k]     = current_err[1 + 4 * k];
        end
    end

    logic signed [11:0] group [4];
    logic signed [11:0] partial1, partial2, partial3, first_group;
    logic [3:0]         qualified_2, above_2, qualified_3, above_3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int m = 0; m < 4; m++)
                group[m] <= '0;
            qualified_2 <= '0;
            above_2     <= '0;
        end else begin
            for (int m = 0; m < 4; m++)
                group[m] <= group_sum(current[8 * m +: 8]);
            qualified_2 <= tap_qualified;
            above_2     <= tap_above;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            partial1    <= '0;
            partial2    <= '0;
            partial3    <= '0;
            first_group <= '0;
            qualified_3 <= '0;
            above_3     <= '0;
        end else begin
            partial1    <= times_a8(group[0]) + group[1];
            partial2    <= times_a16(group[0]) + times_a8(group[1]) + group[2];
            partial3    <= times_a24(group[0]) + times_a16(group[1]) + times_a8(group[2]) + group[3];
            first_group <= group[0];
            qualified_3 <= qualified_2;
            above_3     <= above_2;
        end
    end

    // carried value: g at the last bit of the previous word
    logic signed [11:0] carried;
    logic [3:0]         filter_negative;
    logic signed [11:0] filtered [4];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            carried <= '0;
        else
            carried <= (carried >>> 6) + partial3;
    end

    // f(n) = g(n - 3), so positions 2, 10, 18, 26 read the group ends before them
    assign filtered[0] = carried;
    assign filtered[1] = times_a8(carried) + first_group;
    assign filtered[2] = times_a16(carried) + partial1;
    assign filtered[3] = times_a24(carried) + partial2;

    assign filter_negative = {filtered[3][11], filtered[2][11], filtered[1][11], filtered[0][11]};

    logic signed [3:0] tap_net;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            tap_net <= '0;
        else
            tap_net <= 4'(2 * int'(ones({12'd0, qualified_3 & (above_3 ^ filter_negative)}))
                          - int'(ones({12'd0, qualified_3})));
    end

    // error threshold
    logic signed [17:0] thr_sum, thr_next, thr_size;
    logic               thr_up, thr_down, thr_moves;

    assign thr_size  = 18'sd1 <<< thr_shift;
    assign thr_next  = thr_sum + 18'(thr_net);
    assign thr_up    = thr_next >= thr_size;
    assign thr_down  = thr_next <= -thr_size;
    assign thr_moves = thr_run && !hold[THR];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            thr             <= '0;
            thr_sum         <= '0;
            thr_over_range  <= 1'b0;
            thr_under_range <= 1'b0;
        end else begin
            thr_over_range  <= thr_moves && thr_limit_fails && thr_up && thr == 6'd63;
            thr_under_range <= thr_moves && thr_limit_fails && thr_down && thr == 6'd0;

            if (load[THR]) begin
                thr     <= thr_value;
                thr_sum <= '0;
            end else if (clear) begin
                thr     <= '0;
                thr_sum <= '0;
            end else if (thr_moves) begin
                if (thr_up) begin
                    thr_sum <= '0;
                    if (thr != 6'd63)
                        thr <= thr + 1'b1;
                end else if (thr_down) begin
                    thr_sum <= '0;
                    if (thr != 6'd0)
                        thr <= thr - 1'b1;
                end else begin
                    thr_sum <= thr_next;
                end
            end else begin
                thr_sum <= '0;
            end
        end
    end

    // CTLE peaking: a positive e(n) d(n-1) means h1 is left over, so peak
    // more. The walk ends dithering between the two codes around h1 = 0, so
    // each code keeps the size of its last block's sum, and when PEAK ends the
    // code with the smallest one (the least h1) is taken.
    logic [8:0]         peak_count, peak_count_next;
    logic signed [10:0] peak_sum, peak_sum_next;
    logic [9:0]         peak_size, peak_score [4];
    logic               peak_was_run;
    logic [1:0]         peak_best;

    assign peak_count_next = peak_count + 9'(sample_count);
    assign peak_sum_next   = peak_sum + 11'(peak_net);
    assign peak_size       = peak_sum_next < 0 ? 10'(-peak_sum_next) : 10'(peak_sum_next);

    // best code so far, in a register to keep the compares off the code path
    logic [1:0] peak_first_pair, peak_second_pair;

    assign peak_first_pair  = peak_score[1] < peak_score[0] ? 2'd1 : 2'd0;
    assign peak_second_pair = peak_score[3] < peak_score[2] ? 2'd3 : 2'd2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            peak_best <= PEAK_RESET;
        else
            peak_best <= peak_score[peak_second_pair] < peak_score[peak_first_pair]
                       ? peak_second_pair : peak_first_pair;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            peak         <= PEAK_RESET;
            peak_count   <= '0;
            peak_sum     <= '0;
            peak_was_run <= 1'b0;
            for (int c = 0; c < 4; c++)
                peak_score[c] <= '1;
        end else begin
            peak_was_run <= peak_run && !hold[PEAK];

            if (load[PEAK] || clear || !peak_run || hold[PEAK]) begin
                peak_count <= '0;
                peak_sum   <= '0;
            end else if (peak_count_next >= 9'(PEAK_BLOCK)) begin
                peak_count <= '0;
                peak_sum   <= '0;
            end else begin
                peak_count <= peak_count_next;
                peak_sum   <= peak_sum_next;
            end

            if (load[PEAK] || clear) begin
                for (int c = 0; c < 4; c++)
                    peak_score[c] <= '1;
            end else if (peak_run && !hold[PEAK] && peak_count_next >= 9'(PEAK_BLOCK)) begin
                peak_score[peak] <= peak_size;
            end

            if (load[PEAK])
                peak <= peak_value;
            else if (clear)
                peak <= PEAK_RESET;
            else if (peak_run && !hold[PEAK] && peak_count_next >= 9'(PEAK_BLOCK)) begin
                if (peak_sum_next > 0 && peak != 2'd3)
                    peak <= peak + 1'b1;
                else if (peak_sum_next < 0 && peak != 2'd0)
                    peak <= peak - 1'b1;
            end else if (peak_was_run && !peak_run && !hold[PEAK] && peak_score[peak_best] != '1)
                peak <= peak_best;
        end
    end

    // tap amplitude: a positive e(n) sgn(f(n)) means tail is left over. A
    // request is registered and moves the code one cycle later, which keeps
    // the accumulator's compare out of the code and tau logic.
    logic signed [17:0] tap_sum, tap_next, tap_size;
    logic [3:0]         tap_shift;

    // coarse while the tap climbs, one step finer while tau settles, then fine,
    // and finer still when it only tracks in READY
    always_comb
        case (gear)
            2'd0:    tap_shift = tap_shift_coarse;
            2'd1:    tap_shift = &tap_shift_coarse ? tap_shift_coarse : tap_shift_coarse + 1'b1;
            2'd2:    tap_shift = tap_shift_fine;
            default: tap_shift = tap_shift_track;
        endcase
    logic               tap_up, tap_down, tap_moves;
    logic               tap_raise, tap_lower;

    assign tap_size  = 18'sd1 <<< tap_shift;
    assign tap_next  = tap_sum + 18'(tap_net);
    assign tap_up    = tap_next >= tap_size;
    assign tap_down  = tap_next <= -tap_size;
    assign tap_moves = tap_run && !hold[TAP];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tap_sum   <= '0;
            tap_raise <= 1'b0;
            tap_lower <= 1'b0;
        end else begin
            tap_raise <= tap_moves && !load[TAP] && !clear && tap_up;
            tap_lower <= tap_moves && !load[TAP] && !clear && tap_down;
            if (load[TAP] || clear || !tap_moves || tap_up || tap_down)
                tap_sum <= '0;
            else
                tap_sum <= tap_next;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tap            <= '0;
            tap_over_range <= 1'b0;
        end else begin
            tap_over_range <= tap_raise && tap_limit_fails && tap == 7'd127;

            if (load[TAP])
                tap <= tap_value;
            else if (clear)
                tap <= '0;
            else if (tap_raise && tap != 7'd127)
                tap <= tap + 1'b1;
            else if (tap_lower && tap != 7'd0)
                tap <= tap - 1'b1;
        end
    end

    // The agreement totals take a register stage of their own to keep the
    // eight-way add off the weighting.
    logic [7:0] late_total;
    logic [6:0] early_total;
    logic [4:0] tau_samples;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            late_total  <= '0;
            early_total <= '0;
            tau_samples <= '0;
        end else begin
            late_total  <= 8'((int'(late_count[0]) + int'(late_count[1]))
                              + (int'(late_count[2]) + int'(late_count[3]))
                              + (int'(late_count[4]) + int'(late_count[5]))
                              + (int'(late_count[6]) + int'(late_count[7])));
            early_total <= 7'(int'(early_count[0]) + int'(early_count[1]) + int'(early_count[2]));
            tau_samples <= sample_count;
        end
    end

    // 16 (2 late - 8 n) - 12 (2 early - 3 n) with n samples
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            tau_net <= '0;
        else
            tau_net <= 13'(32 * int'(late_total) - 24 * int'(early_total) - 92 * int'(tau_samples));
    end

    // tau: the residual at the late lags against 3/4 of that at lags 3 to 5.
    // The weights cancel an amplitude error for a tail near 440 ps, so what
    // is left is the shape: positive means the tail outlasts the tap's, so
    // lengthen it. Lag 5 alone sits before the centre of the tap's fit
    // (about 6 UI) and drives tau to an end code. Lags 6 and 7 are left out
    // because on PRBS7 with d(n) = 1 each is the inverse of the other.
    //
    // A one-code error moves the mean of a sample by only about 1% of its
    // spread, so tau runs in its own phase on fixed blocks of 2048 samples.
    // A block counts samples two cycles ahead of tau_net, which only shifts
    // its edges.
    logic [11:0]        tau_count, tau_count_next;
    logic signed [19:0] tau_sum, tau_sum_next;
    logic               tau_moves, tau_raise, tau_lower, tau_decided;
    logic [1:0]         tau_decisions;
    logic signed [19:0] tau_band;

    assign tau_count_next = tau_count + 12'(sample_count);
    assign tau_sum_next   = tau_sum + 20'(tau_net);
    assign tau_moves      = tau_run && !hold[TAU];
    assign tau_band       = tau_decisions == TAU_SIGN_DECISIONS ? 20'(TAU_BAND) : '0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tau_count     <= '0;
            tau_sum       <= '0;
            tau_raise     <= 1'b0;
            tau_lower     <= 1'b0;
            tau_decided   <= 1'b0;
            tau_decisions <= '0;
        end else if (load[TAU] || clear || !tau_moves) begin
            tau_count     <= '0;
            tau_sum       <= '0;
            tau_raise     <= 1'b0;
            tau_lower     <= 1'b0;
            tau_decided   <= 1'b0;
            tau_decisions <= '0;
        end else if (tau_count_next >= 12'(TAU_BLOCK)) begin
            tau_count     <= '0;
            tau_sum       <= '0;
            tau_raise     <= tau_sum_next > tau_band;
            tau_lower     <= tau_sum_next < -tau_band;
            tau_decided   <= 1'b1;
            if (tau_decisions != TAU_SIGN_DECISIONS)
                tau_decisions <= tau_decisions + 1'b1;
        end else begin
            tau_count     <= tau_count_next;
            tau_sum       <= tau_sum_next;
            tau_raise     <= 1'b0;
            tau_lower     <= 1'b0;
            tau_decided   <= 1'b0;
        end
    end

    // A request against an end code leaves tau where it is, so a tail beyond the
    // range rests on the end code. With the tap near 0 the correlation carries
    // no information about the tail, so tau holds there too.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            tau <= TAU_RESET;
        else if (load[TAU])
            tau <= tau_value;
        else if (clear)
            tau <= TAU_RESET;
        else if (tau_moves && tau_decided && tap >= TAU_TAP_LEAST) begin
            if (tau_raise && tau != 3'd7)
                tau <= tau + 1'b1;
            else if (tau_lower && tau != 3'd0)
                tau <= tau - 1'b1;
        end
    end

    // convergence bands over the last windows
    logic [WINDOW_BITS-1:0] window;
    logic [5:0] thr_low, thr_high, thr_low_last, thr_high_last;
    logic [6:0] tap_low, tap_high, tap_low_last, tap_high_last;
    logic [6:0] tap_mark [2];
    logic [2:0] tau_mark [2];
    logic [1:0] windows_seen;
    logic       window_settled;

    function automatic logic [6:0] distance(input logic [6:0] a, input logic [6:0] b);
        return a > b ? a - b : b - a;
    endfunction

    logic [5:0] thr_span_low, thr_span_high;
    logic [6:0] tap_span_low, tap_span_high;
    logic       thr_banded, tap_banded, tau_banded;

    assign thr_span_low  = thr_low < thr_low_last ? thr_low : thr_low_last;
    assign thr_span_high = thr_high > thr_high_last ? thr_high : thr_high_last;
    assign tap_span_low  = tap_low < tap_low_last ? tap_low : tap_low_last;
    assign tap_span_high = tap_high > tap_high_last ? tap_high : tap_high_last;

    assign thr_banded = hold[THR] || thr_span_high - thr_span_low <= THR_SPAN;
    assign tap_banded = hold[TAP] || (tap_span_high - tap_span_low <= TAP_SPAN
                                      && distance(tap, tap_mark[1]) <= TAP_NET);
    assign tau_banded = hold[TAU] || tau == tau_mark[1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window         <= '0;
            thr_low        <= '1;
            thr_high       <= '0;
            thr_low_last   <= '1;
            thr_high_last  <= '0;
            tap_low        <= '1;
            tap_high       <= '0;
            tap_low_last   <= '1;
            tap_high_last  <= '0;
            for (int k = 0; k < 2; k++)
                tap_mark[k] <= '0;
            for (int k = 0; k < 2; k++)
                tau_mark[k] <= '0;
            windows_seen   <= '0;
            window_settled <= 1'b0;
        end else if (clear || !tap_run) begin
            window         <= '0;
            thr_low        <= '1;
            thr_high       <= '0;
            thr_low_last   <= '1;
            thr_high_last  <= '0;
            tap_low        <= '1;
            tap_high       <= '0;
            tap_low_last   <= '1;
            tap_high_last  <= '0;
            for (int k = 0; k < 2; k++)
                tap_mark[k] <= '0;
            for (int k = 0; k < 2; k++)
                tau_mark[k] <= '0;
            windows_seen   <= '0;
            window_settled <= 1'b0;
        end else begin
            window <= window + 1'b1;
            if (&window) begin
                thr_low_last  <= thr < thr_low ? thr : thr_low;
                thr_high_last <= thr > thr_high ? thr : thr_high;
                tap_low_last  <= tap < tap_low ? tap : tap_low;
                tap_high_last <= tap > tap_high ? tap : tap_high;
                thr_low       <= thr;
                thr_high      <= thr;
                tap_low       <= tap;
                tap_high      <= tap;
                tap_mark[0]   <= tap;
                tap_mark[1]   <= tap_mark[0];
                tau_mark[0]   <= tau;
                tau_mark[1]   <= tau_mark[0];
                // the marks two windows back are real codes from the third window on
                if (windows_seen != 2'd2)
                    windows_seen <= windows_seen + 1'b1;
                window_settled <= windows_seen == 2'd2 && thr_banded && tap_banded && tau_banded;
            end else begin
                if (thr < thr_low)
                    thr_low <= thr;
                if (thr > thr_high)
                    thr_high <= thr;
                if (tap < tap_low)
                    tap_low <= tap;
                if (tap > tap_high)
                    tap_high <= tap;
            end
        end
    end

    assign settled = window_settled;

endmodule
