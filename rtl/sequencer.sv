// Bring-up sequencer.
//
// After reset (or restart) it mutes the lane, waits for the DC restore, runs
// the path search and then the three trims, releases mute and lets the
// coupling settle while the error threshold finds the level of a 1. It then
// selects the CTLE peaking and adapts the tap amplitude with the threshold,
// running tau from a quarter to three quarters of the adaptation time, after
// the tap's coarse climb and before the final check, and reports ready once
// the adaptation time is over and every loop holds its code within its band.
// A code at a range limit, a threshold below the loss-of-signal floor at the
// end of PEAK or ADAPT, or more cycles in one state than the time-out, stops
// it in FAIL with the cause kept. In READY the same floor sets a sticky bit.
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        hold,
    input  logic        track,

    input  logic [15:0] dc_wait,
    input  logic [15:0] settle_time,
    input  logic [15:0] peak_time,
    input  logic [15:0] adapt_time,
    input  logic [15:0] timeout,

    input  logic        cal_done,
    input  logic        path_at_limit,
    input  logic [2:0]  trim_at_limit,
    input  logic        thr_over_range,
    input  logic        thr_under_range,
    input  logic        tap_over_range,
    input  logic        settled,
    input  logic        signal_low,
    input  logic        lost_clear,

    output logic        clear,
    output logic        start_path,
    output logic        start_trim,
    output logic        thr_run,
    output logic        thr_limit_fails,
    output logic        peak_run,
    output logic        tap_run,
    output logic        tap_limit_fails,
    output logic        tau_run,
    output logic [1:0]  gear,
    output logic        mute,
    output logic [3:0]  state,
    output logic        ready,
    output logic        fail,
    output logic [3:0]  cause,
    output logic [3:0]  fail_state,
    output logic        signal_lost
);

    typedef enum logic [3:0] {
        IDLE     = 4'd0,
        DC_WAIT  = 4'd1,
        PATH_CAL = 4'd2,
        TRIM_CAL = 4'd3,
        SETTLE   = 4'd4,
        PEAK     = 4'd5,
        ADAPT    = 4'd6,
        READY    = 4'd7,
        FAIL     = 4'd8
    } state_t;

    typedef enum logic [3:0] {
        NO_CAUSE    = 4'd0,
        PATH_LIMIT  = 4'd1,
        TRIM_E      = 4'd2,
        TRIM_O      = 4'd3,
        TRIM_X      = 4'd4,
        THR_RANGE   = 4'd5,
        THR_SIGNAL  = 4'd6,
        TAP_LIMIT   = 4'd7,
        TIME_OUT    = 4'd8
    } cause_t;

    state_t      current, next;
    logic        trim_e_limit, trim_o_limit, trim_x_limit;
    cause_t      next_cause;
    logic [15:0] cycles;
    logic        timed, elapsed;
    logic [15:0] quarter, half;

    assign quarter = adapt_time >> 2;
    assign half    = adapt_time >> 1;

    // cycles spent in the current state, saturating
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cycles <= '0;
        else if (restart || next != current)
            cycles <= '0;
        else if (cycles != 16'hFFFF)
            cycles <= cycles + 1'b1;
    end

    assign {trim_x_limit, trim_o_limit, trim_e_limit} = trim_at_limit;

    assign timed = current != IDLE && current != READY && current != FAIL;

    always_comb begin
        case (current)
            DC_WAIT: elapsed = 17'(cycles) + 17'd1 >= 17'(dc_wait);
            SETTLE:  elapsed = 17'(cycles) + 17'd1 >= 17'(settle_time);
            PEAK:    elapsed = 17'(cycles) + 17'd1 >= 17'(peak_time);
            ADAPT:   elapsed = 17'(cycles) + 17'd1 >= 17'(adapt_time);
            default: elapsed = 1'b0;
        endcase
    end

    always_comb begin
        next       = current;
        next_cause = NO_CAUSE;

        case (current)
            IDLE:
                if (!hold)
                    next = DC_WAIT;
            DC_WAIT:
                if (elapsed)
                    next = PATH_CAL;
            PATH_CAL:
                if (cal_done) begin
                    if (path_at_limit) begin
                        next       = FAIL;
                        next_cause = PATH_LIMIT;
                    end else begin
                        next = TRIM_CAL;
                    end
                end
            TRIM_CAL:
                if (cal_done) begin
                    if (trim_e_limit) begin
                        next       = FAIL;
                        next_cause = TRIM_E;
                    end else if (trim_o_limit) begin
                        next       = FAIL;
                        next_cause = TRIM_O;
                    end else if (trim_x_limit) begin
                        next       = FAIL;
                        next_cause = TRIM_X;
                    end else begin
                        next = SETTLE;
                    end
                end
            SETTLE:
                if (elapsed)
                    next = PEAK;
            PEAK:
                if (elapsed && signal_low) begin
                    next       = FAIL;
                    next_cause = THR_SIGNAL;
                end else if (elapsed) begin
                    next = ADAPT;
                end
            ADAPT:
                if (elapsed && settled && signal_low) begin
                    next       = FAIL;
                    next_cause = THR_SIGNAL;
                end else if (elapsed && settled) begin
                    next = READY;
                end
            default: ;
        endcase

        // range limits of the adapting loops
        if ((current == PEAK || current == ADAPT) && next_cause == NO_CAUSE) begin
            if (thr_over_range) begin
                next       = FAIL;
                next_cause = THR_RANGE;
            end else if (thr_under_range) begin
                next       = FAIL;
                next_cause = THR_SIGNAL;
            end else if (tap_over_range) begin
                next       = FAIL;
                next_cause = TAP_LIMIT;
            end
        end

        if (timed && next_cause == NO_CAUSE && cycles >= timeout) begin
            next       = FAIL;
            next_cause = TIME_OUT;
        end

        if (restart)
            next = DC_WAIT;
        if (hold)
            next = IDLE;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            current    <= IDLE;
            cause      <= NO_CAUSE;
            fail_state <= IDLE;
        end else begin
            current <= next;
            if (restart || hold) begin
                cause      <= NO_CAUSE;
                fail_state <= IDLE;
            end else if (next == FAIL && current != FAIL) begin
                cause      <= next_cause;
                fail_state <= current;
            end
        end
    end

    // controls for the calibration and the loops, one cycle behind the state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mute            <= 1'b1;
            clear           <= 1'b1;
            start_path      <= 1'b0;
            start_trim      <= 1'b0;
            thr_run         <= 1'b0;
            thr_limit_fails <= 1'b0;
            peak_run        <= 1'b0;
            tap_run         <= 1'b0;
            tap_limit_fails <= 1'b0;
            tau_run         <= 1'b0;
            gear            <= 2'd0;
            ready           <= 1'b0;
            fail            <= 1'b0;
        end else begin
            clear           <= restart || hold || current == IDLE;
            start_path      <= current == DC_WAIT && next == PATH_CAL;
            start_trim      <= current == PATH_CAL && next == TRIM_CAL;
            thr_run         <= next == SETTLE || next == PEAK || next == ADAPT || (next == READY && track);
            thr_limit_fails <= next == PEAK || next == ADAPT;
            peak_run        <= next == PEAK;
            tap_run         <= next == ADAPT || (next == READY && track);
            tap_limit_fails <= next == ADAPT;
            tau_run         <= next == ADAPT && current == ADAPT && cycles >= quarter
                               && cycles < quarter + half;
            if (next == READY)
                gear <= 2'd3;
            else if (next == ADAPT && current == ADAPT && cycles >= half)
                gear <= 2'd2;
            else if (next == ADAPT && current == ADAPT && cycles >= quarter)
                gear <= 2'd1;
            else
                gear <= 2'd0;
            ready           <= next == READY;
            fail            <= next == FAIL;

            if (next == IDLE || next == DC_WAIT || next == PATH_CAL || next == TRIM_CAL)
                mute <= 1'b1;
            else if (next != FAIL)
                mute <= 1'b0;
        end
    end

    // loss of signal in READY, kept until the host clears it or the sequence restarts
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            signal_lost <= 1'b0;
        else if (restart || hold || lost_clear)
            signal_lost <= 1'b0;
        else if (current == READY && signal_low)
            signal_lost <= 1'b1;
    end

    assign state = current;

endmodule
