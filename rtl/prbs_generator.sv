// PRBS7 and PRBS31 generator, 32 bits a clk500 cycle, word[0] first in time
module prbs_generator
    import prbs_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        long_pattern,
    input  logic        inject,
    output logic [31:0] word
);

    // the last 32 bits sent, oldest in bit 0; all ones is the start state
    logic [31:0] previous, start, next;
    logic        pattern_q;

    // A change of pattern starts the new one from all ones, because the last bits of
    // the old one can be a zero state of the new (7 zeros end about one PRBS31 word in
    // 130), from which the generator would send zeros for ever.
    assign start = long_pattern != pattern_q ? '1 : previous;
    assign next  = long_pattern ? extend(start, 31, 28) : extend(start, 7, 6);

    // An inserted error flips the first bit of one word and leaves the register alone,
    // so a checker counts exactly one.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous  <= '1;
            word      <= '0;
            pattern_q <= 1'b0;
        end else if (!enable) begin
            previous  <= '1;
            word      <= '0;
            pattern_q <= long_pattern;
        end else begin
            previous  <= next;
            word      <= next ^ {31'd0, inject};
            pattern_q <= long_pattern;
        end
    end

endmodule
