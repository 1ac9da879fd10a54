// Receive logic of the lane.
//
// The lane's 2 GHz words are captured on clk2 and handed to the 500 MHz
// domain as 32 data and 16 error bits. On clk500 the sequencer calibrates
// the path and slicer offsets under mute and then adapts the threshold,
// peaking, tap and tau, while the PRBS checker counts errors. The codes and
// mute reach the lane from flops, and the host reads and overrides them
// through the register block.
module rx_logic (
    input  logic        clk2,
    input  logic        rst_n,
    input  logic [7:0]  d,
    input  logic [3:0]  e,

    output logic        clk500,
    output logic [31:0] word,
    output logic [15:0] err_word,
    output logic [31:0] gen_word,

    output logic        mute,
    output logic [6:0]  path,
    output logic [5:0]  trim_e,
    output logic [5:0]  trim_o,
    output logic [5:0]  trim_x,
    output logic [5:0]  thr,
    output logic [6:0]  tap,
    output logic [2:0]  tau,
    output logic [1:0]  peak,

    input  logic        host_sel,
    input  logic        host_write,
    input  logic [4:0]  host_addr,
    input  logic [15:0] host_wdata,
    output logic [15:0] host_rdata,

    output logic        ready,
    output logic        fail
);

    // 2 GHz side
    logic        rst2_n;
    logic [1:0]  phase;
    logic [31:0] data_bits;
    logic [15:0] error_bits;

    reset_sync reset2 (.clk(clk2), .rst_n(rst_n), .rst_sync_n(rst2_n));

    clock_divider divider (.clk2(clk2), .rst_n(rst2_n), .clk500(clk500), .phase(phase));

    rx_capture capture (
        .clk2(clk2), .rst_n(rst2_n), .phase(phase), .d(d), .e(e),
        .data_bits(data_bits), .error_bits(error_bits)
    );

    // 500 MHz side
    logic rst500_n;

    reset_sync reset500 (.clk(clk500), .rst_n(rst_n), .rst_sync_n(rst500_n));

    gearbox words (
        .clk500(clk500), .rst_n(rst500_n), .data_bits(data_bits), .error_bits(error_bits),
        .word(word), .err_word(err_word)
    );

    // registers
    logic        restart, hold, long_pattern, error_clear, track, lost_clear;
    logic [5:0]  thr_floor;
    logic        gen_enable, gen_long, gen_inject, signal_lost;
    logic [7:0]  freeze;
    logic [8:0]  override;
    logic [6:0]  path_value, tap_value;
    logic [5:0]  trim_e_value, trim_o_value, trim_x_value, thr_value;
    logic [1:0]  peak_value;
    logic [2:0]  tau_value;
    logic        mute_value;
    logic [15:0] dc_wait, cal_dwell, settle_time, peak_time, adapt_time, timeout;
    logic [3:0]  thr_shift, tap_shift_coarse, tap_shift_fine, tap_shift_track;
    logic [3:0]  state, cause, fail_state;
    logic [31:0] error_count;
    logic        lock;
    logic        ready_state, fail_state_flag;

    regs registers (
        .clk(clk500), .rst_n(rst500_n),
        .host_sel(host_sel), .host_write(host_write), .host_addr(host_addr),
        .host_wdata(host_wdata), .host_rdata(host_rdata),
        .state(state), .ready(ready_state), .fail(fail_state_flag), .cause(cause),
        .fail_state(fail_state), .signal_lost(signal_lost),
        .path(path), .trim_e(trim_e), .trim_o(trim_o), .trim_x(trim_x), .thr(thr),
        .peak(peak), .tap(tap), .tau(tau), .mute(mute),
        .error_count(error_count), .lock(lock),
        .restart(restart), .hold(hold), .long_pattern(long_pattern),
        .error_clear(error_clear), .track(track), .lost_clear(lost_clear),
        .freeze(freeze), .override(override),
        .path_value(path_value), .trim_e_value(trim_e_value), .trim_o_value(trim_o_value),
        .trim_x_value(trim_x_value), .thr_value(thr_value), .peak_value(peak_value),
        .tap_value(tap_value), .tau_value(tau_value), .mute_value(mute_value),
        .dc_wait(dc_wait), .cal_dwell(cal_dwell), .settle_time(settle_time),
        .peak_time(peak_time), .adapt_time(adapt_time), .timeout(timeout),
        .thr_shift(thr_shift), .tap_shift_coarse(tap_shift_coarse),
        .tap_shift_fine(tap_shift_fine), .tap_shift_track(tap_shift_track), .thr_floor(thr_floor),
        .gen_enable(gen_enable), .gen_long(gen_long), .gen_inject(gen_inject)
    );

    // PRBS generator and checker
    prbs_generator pattern_generator (
        .clk(clk500), .rst_n(rst500_n), .enable(gen_enable), .long_pattern(gen_long),
        .inject(gen_inject), .word(gen_word)
    );

    prbs pattern_checker (
        .clk(clk500), .rst_n(rst500_n), .word(word), .long_pattern(long_pattern),
        .clear(error_clear), .error_count(error_count), .lock(lock)
    );

    // sequencer, calibration and adaptation
    logic        clear, start_path, start_trim, cal_done, path_at_limit;
    logic [2:0]  trim_at_limit;
    logic        thr_run, thr_limit_fails, peak_run, tap_run, tap_limit_fails, tau_run;
    logic [1:0]  gear;
    logic        thr_over_range, thr_under_range, tap_over_range, settled;
    logic        mute_sequence;
    logic [6:0]  path_code, tap_code;
    logic [5:0]  trim_e_code, trim_o_code, trim_x_code, thr_code;
    logic [1:0]  peak_code;
    logic [2:0]  tau_code;

    // A frozen or overridden threshold says nothing about the light, so the
    // loss-of-signal floor is not judged on it, nor for 256 cycles after its
    // release, while the loop climbs back from the value it was held at.
    logic       signal_low;
    logic [8:0] thr_free;

    always_ff @(posedge clk500 or negedge rst500_n) begin
        if (!rst500_n)
            thr_free <= '0;
        else if (freeze[4] || override[4])
            thr_free <= '0;
        else if (!thr_free[8])
            thr_free <= thr_free + 1'b1;
    end

    assign signal_low = thr_free[8] && thr_code < thr_floor;

    sequencer control (
        .clk(clk500), .rst_n(rst500_n), .restart(restart), .hold(hold), .track(track),
        .dc_wait(dc_wait), .settle_time(settle_time), .peak_time(peak_time),
        .adapt_time(adapt_time), .timeout(timeout),
        .cal_done(cal_done), .path_at_limit(path_at_limit), .trim_at_limit(trim_at_limit),
        .thr_over_range(thr_over_range), .thr_under_range(thr_under_range),
        .tap_over_range(tap_over_range), .settled(settled),
        .signal_low(signal_low), .lost_clear(lost_clear),
        .clear(clear), .start_path(start_path), .start_trim(start_trim),
        .thr_run(thr_run), .thr_limit_fails(thr_limit_fails), .peak_run(peak_run),
        .tap_run(tap_run), .tap_limit_fails(tap_limit_fails), .tau_run(tau_run), .gear(gear),
        .mute(mute_sequence), .state(state), .ready(ready_state), .fail(fail_state_flag),
        .cause(cause), .fail_state(fail_state), .signal_lost(signal_lost)
    );

    offset_cal calibration (
        .clk(clk500), .rst_n(rst500_n), .clear(clear), .word(word), .err_word(err_word),
        .start_path(start_path), .start_trim(start_trim), .dwell(cal_dwell),
        .hold(freeze[3:0] | override[3:0]), .load(override[3:0]),
        .path_value(path_value), .trim_e_value(trim_e_value),
        .trim_o_value(trim_o_value), .trim_x_value(trim_x_value),
        .path(path_code), .trim_e(trim_e_code), .trim_o(trim_o_code), .trim_x(trim_x_code),
        .done(cal_done), .path_at_limit(path_at_limit), .trim_at_limit(trim_at_limit)
    );

    lms adaptation (
        .clk(clk500), .rst_n(rst500_n), .clear(clear), .word(word), .err_word(err_word),
        .thr_run(thr_run), .thr_limit_fails(thr_limit_fails), .peak_run(peak_run),
        .tap_run(tap_run), .tap_limit_fails(tap_limit_fails), .tau_run(tau_run), .gear(gear),
        .thr_shift(thr_shift), .tap_shift_coarse(tap_shift_coarse),
        .tap_shift_fine(tap_shift_fine), .tap_shift_track(tap_shift_track),
        .hold(freeze[7:4] | override[7:4]), .load(override[7:4]),
        .thr_value(thr_value), .peak_value(peak_value), .tap_value(tap_value),
        .tau_value(tau_value),
        .thr(thr_code), .peak(peak_code), .tap(tap_code), .tau(tau_code),
        .thr_over_range(thr_over_range), .thr_under_range(thr_under_range),
        .tap_over_range(tap_over_range), .settled(settled)
    );

    // lane pins; an overridden code reaches them through its loop register
    always_ff @(posedge clk500 or negedge rst500_n) begin
        if (!rst500_n) begin
            mute   <= 1'b1;
            path   <= '0;
            trim_e <= '0;
            trim_o <= '0;
            trim_x <= '0;
            thr    <= '0;
            peak   <= 2'd1;
            tap    <= '0;
            tau    <= 3'd3;
            ready  <= 1'b0;
            fail   <= 1'b0;
        end else begin
            mute   <= override[8] ? mute_value : mute_sequence;
            path   <= path_code;
            trim_e <= trim_e_code;
            trim_o <= trim_o_code;
            trim_x <= trim_x_code;
            thr    <= thr_code;
            peak   <= peak_code;
            tap    <= tap_code;
            tau    <= tau_code;
            ready  <= ready_state;
            fail   <= fail_state_flag;
        end
    end

endmodule
