// Register block on the host port, clocked by clk500
module regs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        host_sel,
    input  logic        host_write,
    input  logic [4:0]  host_addr,
    input  logic [15:0] host_wdata,
    output logic [15:0] host_rdata,

    // status and the codes on the pins
    input  logic [3:0]  state,
    input  logic        ready,
    input  logic        fail,
    input  logic [3:0]  cause,
    input  logic [3:0]  fail_state,
    input  logic        signal_lost,
    input  logic [6:0]  path,
    input  logic [5:0]  trim_e,
    input  logic [5:0]  trim_o,
    input  logic [5:0]  trim_x,
    input  logic [5:0]  thr,
    input  logic [1:0]  peak,
    input  logic [6:0]  tap,
    input  logic [2:0]  tau,
    input  logic        mute,
    input  logic [31:0] error_count,
    input  logic        lock,

    // control
    output logic        restart,
    output logic        hold,
    output logic        long_pattern,
    output logic        error_clear,
    output logic        track,
    output logic        lost_clear,
    output logic [7:0]  freeze,
    output logic [8:0]  override,
    output logic [6:0]  path_value,
    output logic [5:0]  trim_e_value,
    output logic [5:0]  trim_o_value,
    output logic [5:0]  trim_x_value,
    output logic [5:0]  thr_value,
    output logic [1:0]  peak_value,
    output logic [6:0]  tap_value,
    output logic [2:0]  tau_value,
    output logic        mute_value,
    output logic [15:0] dc_wait,
    output logic [15:0] cal_dwell,
    output logic [15:0] settle_time,
    output logic [15:0] peak_time,
    output logic [15:0] adapt_time,
    output logic [15:0] timeout,
    output logic [3:0]  thr_shift,
    output logic [3:0]  tap_shift_coarse,
    output logic [3:0]  tap_shift_fine,
    output logic [3:0]  tap_shift_track,
    output logic [5:0]  thr_floor,
    output logic        gen_enable,
    output logic        gen_long,
    output logic        gen_inject
);

    localparam logic [15:0] IDENTIFIER = 16'hEB01;

    localparam logic [4:0] ID          = 5'h00;
    localparam logic [4:0] CONTROL     = 5'h01;
    localparam logic [4:0] STATUS      = 5'h02;
    localparam logic [4:0] FREEZE      = 5'h03;
    localparam logic [4:0] OVERRIDE    = 5'h04;
    localparam logic [4:0] PATH        = 5'h05;
    localparam logic [4:0] TRIM_E      = 5'h06;
    localparam logic [4:0] TRIM_O      = 5'h07;
    localparam logic [4:0] TRIM_X      = 5'h08;
    localparam logic [4:0] THR         = 5'h09;
    localparam logic [4:0] PEAK        = 5'h0A;
    localparam logic [4:0] TAP         = 5'h0B;
    localparam logic [4:0] TAU         = 5'h0C;
    localparam logic [4:0] MUTE        = 5'h0D;
    localparam logic [4:0] DC_WAIT     = 5'h0E;
    localparam logic [4:0] CAL_DWELL   = 5'h0F;
    localparam logic [4:0] SETTLE      = 5'h10;
    localparam logic [4:0] PEAK_TIME   = 5'h11;
    localparam logic [4:0] ADAPT_TIME  = 5'h12;
    localparam logic [4:0] TIMEOUT     = 5'h13;
    localparam logic [4:0] LOOP_GAIN   = 5'h14;
    localparam logic [4:0] ERR_LO      = 5'h15;
    localparam logic [4:0] ERR_HI      = 5'h16;
    localparam logic [4:0] PRBS_STATUS = 5'h17;
    localparam logic [4:0] THR_FLOOR   = 5'h18;
    localparam logic [4:0] GENERATOR   = 5'h19;
    localparam logic [4:0] COMMAND     = 5'h1A;

    logic        writing, reading;
    logic [15:0] error_high;

    assign writing = host_sel && host_write;
    assign reading = host_sel && !host_write;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart          <= 1'b0;
            hold             <= 1'b0;
            long_pattern     <= 1'b0;
            error_clear      <= 1'b0;
            track            <= 1'b1;
            lost_clear       <= 1'b0;
            freeze           <= '0;
            override         <= '0;
            path_value       <= '0;
            trim_e_value     <= '0;
            trim_o_value     <= '0;
            trim_x_value     <= '0;
            thr_value        <= '0;
            peak_value       <= 2'd1;
            tap_value        <= '0;
            tau_value        <= 3'd3;
            mute_value       <= 1'b1;
            dc_wait          <= 16'd2000;
            cal_dwell        <= 16'd80;
            settle_time      <= 16'd250;
            peak_time        <= 16'd500;
            adapt_time       <= 16'd3600;
            timeout          <= 16'd5000;
            thr_shift        <= 4'd5;
            tap_shift_coarse <= 4'd2;
            tap_shift_fine   <= 4'd5;
            tap_shift_track  <= 4'd7;
            thr_floor        <= 6'd5;
            gen_enable       <= 1'b0;
            gen_long         <= 1'b0;
            gen_inject       <= 1'b0;
        end else begin
            // pulses have a register of their own, so that a pulse written
            // alone leaves hold, pattern and track as they are
            restart     <= writing && host_addr == COMMAND && host_wdata[0];
            error_clear <= writing && host_addr == COMMAND && host_wdata[1];
            lost_clear  <= writing && host_addr == COMMAND && host_wdata[2];
            gen_inject  <= writing && host_addr == GENERATOR && host_wdata[2];

            if (writing) begin
                case (host_addr)
                    CONTROL: begin
                        hold         <= host_wdata[1];
                        long_pattern <= host_wdata[2];
                        track        <= host_wdata[4];
                    end
                    FREEZE:     freeze       <= host_wdata[7:0];
                    OVERRIDE:   override     <= host_wdata[8:0];
                    PATH:       path_value   <= host_wdata[6:0];
                    TRIM_E:     trim_e_value <= host_wdata[5:0];
                    TRIM_O:     trim_o_value <= host_wdata[5:0];
                    TRIM_X:     trim_x_value <= host_wdata[5:0];
                    THR:        thr_value    <= host_wdata[5:0];
                    PEAK:       peak_value   <= host_wdata[1:0];
                    TAP:        tap_value    <= host_wdata[6:0];
                    TAU:        tau_value    <= host_wdata[2:0];
                    MUTE:       mute_value   <= host_wdata[0];
                    DC_WAIT:    dc_wait      <= host_wdata;
                    CAL_DWELL:  cal_dwell    <= host_wdata;
                    SETTLE:     settle_time  <= host_wdata;
                    PEAK_TIME:  peak_time    <= host_wdata;
                    ADAPT_TIME: adapt_time   <= host_wdata;
                    TIMEOUT:    timeout      <= host_wdata;
                    LOOP_GAIN: begin
                        thr_shift        <= host_wdata[3:0];
                        tap_shift_coarse <= host_wdata[7:4];
                        tap_shift_fine   <= host_wdata[11:8];
                        tap_shift_track  <= host_wdata[15:12];
                    end
                    THR_FLOOR:  thr_floor    <= host_wdata[5:0];
                    GENERATOR: begin
                        gen_enable <= host_wdata[0];
                        gen_long   <= host_wdata[1];
                    end
                    default: ;
                endcase
            end
        end
    end

    // read data is registered and held until the next read
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            host_rdata <= '0;
            error_high <= '0;
        end else if (reading) begin
            case (host_addr)
                ID:          host_rdata <= IDENTIFIER;
                CONTROL:     host_rdata <= {11'd0, track, 1'b0, long_pattern, hold, 1'b0};
                STATUS:      host_rdata <= {fail_state, cause, 1'b0, signal_lost, fail, ready, state};
                FREEZE:      host_rdata <= {8'd0, freeze};
                OVERRIDE:    host_rdata <= {7'd0, override};
                PATH:        host_rdata <= {9'd0, path};
                TRIM_E:      host_rdata <= {10'd0, trim_e};
                TRIM_O:      host_rdata <= {10'd0, trim_o};
                TRIM_X:      host_rdata <= {10'd0, trim_x};
                THR:         host_rdata <= {10'd0, thr};
                PEAK:        host_rdata <= {14'd0, peak};
                TAP:         host_rdata <= {9'd0, tap};
                TAU:         host_rdata <= {13'd0, tau};
                MUTE:        host_rdata <= {15'd0, mute};
                DC_WAIT:     host_rdata <= dc_wait;
                CAL_DWELL:   host_rdata <= cal_dwell;
                SETTLE:      host_rdata <= settle_time;
                PEAK_TIME:   host_rdata <= peak_time;
                ADAPT_TIME:  host_rdata <= adapt_time;
                TIMEOUT:     host_rdata <= timeout;
                LOOP_GAIN:   host_rdata <= {tap_shift_track, tap_shift_fine, tap_shift_coarse, thr_shift};
                ERR_LO:      host_rdata <= error_count[15:0];
                ERR_HI:      host_rdata <= error_high;
                PRBS_STATUS: host_rdata <= {15'd0, lock};
                THR_FLOOR:   host_rdata <= {10'd0, thr_floor};
                GENERATOR:   host_rdata <= {14'd0, gen_long, gen_enable};
                default:     host_rdata <= '0;
            endcase

            if (host_addr == ERR_LO)
                error_high <= error_count[31:16];
        end
    end

endmodule
