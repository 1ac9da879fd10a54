// Offset calibration under mute: path DAC first, then the three slicer trims.
//
// Each search is a successive approximation on the code in offset binary,
// one bit a step, and each step counts ones against zeros over the dwell.
// More ones than zeros means the slicer input sits above the decision
// threshold, so the trial bit is dropped. After the last bit one more step
// measures the other of the two codes around the crossing (c and c + 1), and
// the code whose count lies nearer zero is kept, c on a tie or at the top.
// The path search pools the even, odd and error slicers (48 decisions a
// cycle), and each trim uses its own slicer's 16 decisions a cycle. Codes
// leave the module in sign-magnitude.
module offset_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic [31:0] word,
    input  logic [15:0] err_word,
    input  logic        start_path,
    input  logic        start_trim,
    input  logic [15:0] dwell,

    // hold: frozen or overridden, load: overridden (value in pin format)
    input  logic [3:0]  hold,
    input  logic [3:0]  load,
    input  logic [6:0]  path_value,
    input  logic [5:0]  trim_e_value,
    input  logic [5:0]  trim_o_value,
    input  logic [5:0]  trim_x_value,

    output logic [6:0]  path,
    output logic [5:0]  trim_e,
    output logic [5:0]  trim_o,
    output logic [5:0]  trim_x,
    output logic        done,
    output logic        path_at_limit,
    output logic [2:0]  trim_at_limit
);

    // decisions at the start of each step that are not counted, to let the
    // new code reach the slicers and their decisions come back through the
    // capture rank and gearbox (about five cycles)
    localparam logic [15:0] BLANK = 16'd8;

    localparam int PATH  = 0;
    localparam int EVEN  = 1;
    localparam int ODD   = 2;
    localparam int ERROR = 3;

    logic [6:0]  path_code;
    logic [5:0]  trim_code [1:3];
    logic        busy;
    logic        trims;
    logic        nearest;
    logic [2:0]  bit_index;
    logic [15:0] cycle;

    logic signed [7:0]  delta_path;
    logic signed [6:0]  delta [1:3];
    logic signed [23:0] sum_path;
    logic signed [21:0] sum [1:3];
    logic signed [23:0] last_path;
    logic signed [21:0] last [1:3];

    // offset binary to sign-magnitude, the most negative code clamped
    function automatic logic [6:0] path_pins(input logic [6:0] code);
        if (code[6])
            return {1'b0, code[5:0]};
        else if (code == '0)
            return 7'h7F;
        else
            return {1'b1, 6'(7'd64 - code)};
    endfunction

    function automatic logic [5:0] trim_pins(input logic [5:0] code);
        if (code[5])
            return {1'b0, code[4:0]};
        else if (code == '0)
            return 6'h3F;
        else
            return {1'b1, 5'(6'd32 - code)};
    endfunction

    function automatic logic [6:0] path_offset(input logic [6:0] pins);
        return pins[6] ? 7'(7'd64 - {1'b0, pins[5:0]}) : 7'(7'd64 + {1'b0, pins[5:0]});
    endfunction

    function automatic logic [5:0] trim_offset(input logic [5:0] pins);
        return pins[5] ? 6'(6'd32 - {1'b0, pins[4:0]}) : 6'(6'd32 + {1'b0, pins[4:0]});
    endfunction

    function automatic logic [4:0] ones(input logic [15:0] bits);
        logic [4:0] count = '0;
        for (int i = 0; i < 16; i++)
            count = count + 5'(bits[i]);
        return count;
    endfunction

    // ones minus zeros of each slicer this cycle
    logic [15:0] even_bits, odd_bits;

    always_comb begin
        for (int i = 0; i < 16; i++) begin
            even_bits[i] = word[2 * i];
            odd_bits[i]  = word[2 * i + 1];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            delta[EVEN]  <= '0;
            delta[ODD]   <= '0;
            delta[ERROR] <= '0;
            delta_path   <= '0;
        end else begin
            delta[EVEN]  <= 7'(2 * int'(ones(even_bits)) - 16);
            delta[ODD]   <= 7'(2 * int'(ones(odd_bits)) - 16);
            delta[ERROR] <= 7'(2 * int'(ones(err_word)) - 16);
            delta_path   <= 8'(2 * (int'(ones(even_bits)) + int'(ones(odd_bits)) + int'(ones(err_word))) - 48);
        end
    end

    // step timing, with the last cycle of a step kept in a register
    logic [15:0] last_cycle;
    logic        step_end;
    logic        last_step;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            last_cycle <= '0;
        else
            last_cycle <= dwell == '0 ? '0 : dwell - 1'b1;
    end

    assign step_end  = busy && cycle >= last_cycle;
    assign last_step = (bit_index == '0);

    // bit steps, then the nearest-code step
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            trims     <= 1'b0;
            nearest   <= 1'b0;
            bit_index <= '0;
            cycle     <= '0;
            done      <= 1'b0;
        end else if (clear) begin
            busy      <= 1'b0;
            trims     <= 1'b0;
            nearest   <= 1'b0;
            bit_index <= '0;
            cycle     <= '0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;

            if (start_path || start_trim) begin
                busy      <= 1'b1;
                trims     <= start_trim;
                nearest   <= 1'b0;
                bit_index <= start_trim ? 3'd5 : 3'd6;
                cycle     <= '0;
            end else if (step_end) begin
                cycle <= '0;
                if (nearest) begin
                    busy    <= 1'b0;
                    nearest <= 1'b0;
                    done    <= 1'b1;
                end else if (last_step) begin
                    nearest <= 1'b1;
                end else begin
                    bit_index <= bit_index - 1'b1;
                end
            end else if (busy) begin
                cycle <= cycle + 1'b1;
            end
        end
    end

    // counts over the step after the blanking, cleared during the blanking
    logic counting;

    assign counting = busy && cycle >= BLANK;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum_path   <= '0;
            sum[EVEN]  <= '0;
            sum[ODD]   <= '0;
            sum[ERROR] <= '0;
        end else if (!counting) begin
            sum_path   <= '0;
            sum[EVEN]  <= '0;
            sum[ODD]   <= '0;
            sum[ERROR] <= '0;
        end else begin
            sum_path <= sum_path + 24'(delta_path);
            for (int s = EVEN; s <= ERROR; s++)
                sum[s] <= sum[s] + 22'(delta[s]);
        end
    end

    // successive approximation, trial bit set at the start of each step
    logic [6:0] path_bit;
    logic [5:0] trim_bit;

    assign path_bit = 7'(1) << bit_index;
    assign trim_bit = 6'(1) << bit_index;

    // The last bit step measured c + 1 if it dropped the bit and c if it kept
    // it, so the nearest-code step measures the other one. At the top there is
    // no c + 1 and c is measured again. Trim codes use the same functions,
    // widened by a zero bit, with their own top flag.
    function automatic logic [6:0] other_code(input logic [6:0] code, input logic top,
                                              input logic signed [23:0] count);
        if (count > 0)
            return code & ~7'd1;
        else if (top)
            return code;
        else
            return code + 7'd1;
    endfunction

    // At the end of the nearest-code step the code is c if the last bit step
    // measured c + 1 (earlier count above zero), and c + 1 otherwise, or c at
    // the top. c + 1 is kept only if its count is strictly nearer zero.
    function automatic logic [6:0] nearer_code(input logic [6:0] code, input logic top,
                                               input logic signed [23:0] count,
                                               input logic signed [23:0] earlier);
        logic [23:0] now_size, earlier_size;
        now_size     = count < 0 ? 24'(-count) : 24'(count);
        earlier_size = earlier < 0 ? 24'(-earlier) : 24'(earlier);
        if (earlier > 0)
            return earlier_size < now_size ? code + 7'd1 : code;
        else if (top || now_size < earlier_size)
            return code;
        else
            return code - 7'd1;
    endfunction

    // counts of the last bit step
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_path   <= '0;
            last[EVEN]  <= '0;
            last[ODD]   <= '0;
            last[ERROR] <= '0;
        end else if (step_end && last_step && !nearest) begin
            if (!trims)
                last_path <= sum_path;
            else
                for (int s = EVEN; s <= ERROR; s++)
                    last[s] <= sum[s];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            path_code    <= 7'd64;
            trim_code[1] <= 6'd32;
            trim_code[2] <= 6'd32;
            trim_code[3] <= 6'd32;
        end else begin
            if (load[PATH])
                path_code <= path_offset(path_value);
            else if (clear)
                path_code <= 7'd64;
            else if (!hold[PATH]) begin
                if (start_path)
                    path_code <= 7'd64;
                else if (step_end && !trims) begin
                    if (nearest)
                        path_code <= nearer_code(path_code, &path_code, sum_path, last_path);
                    else if (last_step)
                        path_code <= other_code(path_code, &path_code, sum_path);
                    else
                        path_code <= (sum_path > 0 ? path_code & ~path_bit : path_code) | (path_bit >> 1);
                end
            end

            for (int s = EVEN; s <= ERROR; s++) begin
                if (load[s])
                    trim_code[s] <= trim_offset(s == EVEN ? trim_e_value : s == ODD ? trim_o_value : trim_x_value);
                else if (clear)
                    trim_code[s] <= 6'd32;
                else if (!hold[s]) begin
                    if (start_trim)
                        trim_code[s] <= 6'd32;
                    else if (step_end && trims) begin
                        if (nearest)
                            trim_code[s] <= 6'(nearer_code({1'b0, trim_code[s]}, &trim_code[s],
                                                           24'(sum[s]), 24'(last[s])));
                        else if (last_step)
                            trim_code[s] <= 6'(other_code({1'b0, trim_code[s]}, &trim_code[s], 24'(sum[s])));
                        else
                            trim_code[s] <= (sum[s] > 0 ? trim_code[s] & ~trim_bit : trim_code[s]) | (trim_bit >> 1);
                    end
                end
            end
        end
    end

    assign path   = path_pins(path_code);
    assign trim_e = trim_pins(trim_code[EVEN]);
    assign trim_o = trim_pins(trim_code[ODD]);
    assign trim_x = trim_pins(trim_code[ERROR]);

    // a code that can still move and ends at full scale
    assign path_at_limit    = !hold[PATH]  && path[5:0] == 6'h3F;
    assign trim_at_limit[0] = !hold[EVEN]  && trim_e[4:0] == 5'h1F;
    assign trim_at_limit[1] = !hold[ODD]   && trim_o[4:0] == 5'h1F;
    assign trim_at_limit[2] = !hold[ERROR] && trim_x[4:0] == 5'h1F;

endmodule
