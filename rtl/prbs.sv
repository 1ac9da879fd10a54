// PRBS7 and PRBS31 checker with a saturating error counter.
//
// A reference generator is seeded from the last 7 or 31 received bits and then runs on
// its own, and every later word is compared with the reference's next 32 bits, so a bit
// error is counted once. Lock comes after LOCK_WORDS clean words and is lost after
// UNLOCK_WORDS words in a row with UNLOCK_ERRORS or more errors, after which the checker
// seeds again. An all-zero seed is never taken, and an all-ones seed predicts a 0 next,
// so a constant stream never locks.
module prbs
    import prbs_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] word,
    input  logic        long_pattern,
    input  logic        clear,
    output logic [31:0] error_count,
    output logic        lock
);

    localparam int LOCK_WORDS    = 16;
    localparam int UNLOCK_ERRORS = 8;
    localparam int UNLOCK_WORDS  = 4;

    logic [31:0] reference, predicted, mismatch;
    logic        seeded, seed_legal, pattern_q;
    logic [3:0]  clean_words;
    logic [1:0]  bad_words;
    logic [5:0]  errors, errors_q;
    logic        counted_q, unlock;

    assign predicted  = long_pattern ? extend(reference, 31, 28) : extend(reference, 7, 6);
    assign mismatch   = word ^ predicted;
    assign seed_legal = long_pattern ? |word[31:1] : |word[31:25];

    always_comb begin
        errors = '0;
        for (int p = 0; p < 32; p++)
            errors = errors + 6'(mismatch[p]);
    end

    // a bad word while locked, the last of UNLOCK_WORDS in a row
    assign unlock = counted_q && errors_q >= 6'(UNLOCK_ERRORS) && bad_words == 2'(UNLOCK_WORDS - 1);

    // seed, confirm, lock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reference   <= '0;
            seeded      <= 1'b0;
            lock        <= 1'b0;
            pattern_q   <= 1'b0;
            clean_words <= '0;
            bad_words   <= '0;
            errors_q    <= '0;
            counted_q   <= 1'b0;
        end else begin
            pattern_q <= long_pattern;
            errors_q  <= errors;
            counted_q <= 1'b0;

            if (long_pattern != pattern_q || unlock) begin
                seeded      <= 1'b0;
                lock        <= 1'b0;
                clean_words <= '0;
                bad_words   <= '0;
            end else if (!seeded || (!lock && |mismatch)) begin
                // A word with any error before lock is taken as the new seed at once.
                reference   <= word;
                seeded      <= seed_legal;
                clean_words <= '0;
            end else if (!lock) begin
                reference <= predicted;
                if (clean_words == 4'(LOCK_WORDS - 1))
                    lock <= 1'b1;
                else
                    clean_words <= clean_words + 1'b1;
            end else begin
                reference <= predicted;
                counted_q <= 1'b1;
                if (counted_q)
                    bad_words <= errors_q >= 6'(UNLOCK_ERRORS) ? bad_words + 1'b1 : '0;
            end
        end
    end

    // count every word compared while locked, saturating on the carry
    logic [32:0] error_sum;

    assign error_sum = {1'b0, error_count} + 33'(errors_q);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            error_count <= '0;
        else if (clear)
            error_count <= '0;
        else if (counted_q)
            error_count <= error_sum[32] ? 32'hFFFF_FFFF : error_sum[31:0];
    end

endmodule
