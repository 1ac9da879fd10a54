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
    logic [31:0] previous, next;

    assign next = long_pattern ? extend(previous, 31, 28) : extend(previous, 7, 6);

    // An inserted error flips the first bit of one word and leaves the register alone,
    // so a checker counts exactly one.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous <= '1;
            word     <= '0;
        end else if (!enable) begin
            previous <= '1;
            word     <= '0;
        end else begin
            previous <= next;
            word     <= next ^ {31'd0, inject};
        end
    end

endmodule
