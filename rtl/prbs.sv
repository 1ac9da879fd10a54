// PRBS7 and PRBS31 checker with a saturating error counter.
//
// The checker is self-synchronising: the PRBS generator's next-bit rule,
// a[n] = a[n-tap] ^ a[n-order] (x^7 + x^6 + 1, x^31 + x^28 + 1), is applied to
// the received bits themselves, so it needs no seed and no alignment. A
// single bit error therefore raises three flags (at n, n + tap and n + order),
// and the counter counts flags.
module prbs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] word,
    input  logic        long_pattern,
    input  logic        clear,
    output logic [31:0] error_count,
    output logic        lock
);

    localparam int LOCK_WORDS   = 16;
    localparam int UNLOCK_FLAGS = 8;

    logic [31:0] previous;
    logic [63:0] history;
    logic [31:0] predicted;
    logic [31:0] flags;
    logic [5:0]  flag_count;
    logic [5:0]  flag_count_q;
    logic [4:0]  clean_words;

    // generator rule on the received stream, oldest bit in history[0]
    function automatic logic [31:0] next_bits(input logic [63:0] bits, input int order, input int shorter);
        logic [31:0] result;
        for (int p = 0; p < 32; p++)
            result[p] = bits[32 + p - shorter] ^ bits[32 + p - order];
        return result;
    endfunction

    assign history   = {word, previous};
    assign predicted = long_pattern ? next_bits(history, 31, 28) : next_bits(history, 7, 6);
    assign flags     = word ^ predicted;

    always_comb begin
        flag_count = '0;
        for (int p = 0; p < 32; p++)
            flag_count = flag_count + 6'(flags[p]);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous     <= '0;
            flag_count_q <= '0;
        end else begin
            previous     <= word;
            flag_count_q <= flag_count;
        end
    end

    // lock after LOCK_WORDS clean words, lost on a word with UNLOCK_FLAGS or more
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clean_words <= '0;
            lock        <= 1'b0;
        end else if (flag_count_q >= 6'(UNLOCK_FLAGS)) begin
            clean_words <= '0;
            lock        <= 1'b0;
        end else if (flag_count_q == '0) begin
            if (clean_words == 5'(LOCK_WORDS - 1))
                lock <= 1'b1;
            else
                clean_words <= clean_words + 1'b1;
        end else begin
            clean_words <= '0;
        end
    end

    // count while locked, saturating on the carry
    logic [32:0] error_sum;

    assign error_sum = {1'b0, error_count} + 33'(flag_count_q);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            error_count <= '0;
        else if (clear)
            error_count <= '0;
        else if (lock)
            error_count <= error_sum[32] ? 32'hFFFF_FFFF : error_sum[31:0];
    end

endmodule
