// clk2 divided by four for the word clock
module clock_divider (
    input  logic       clk2,
    input  logic       rst_n,
    output logic       clk500,
    output logic [1:0] phase
);

    // Johnson count {second, first}: 00 -> 01 -> 11 -> 10. clk500 is a copy
    // of second in its own flop, so the count never reads the clock tree
    // that clk500 drives. second is held inverted so that synthesis cannot
    // merge the two flops.
    logic first, second_n;

    always_ff @(posedge clk2 or negedge rst_n) begin
        if (!rst_n) begin
            first    <= 1'b0;
            second_n <= 1'b1;
            clk500   <= 1'b0;
        end else begin
            first    <= second_n;
            second_n <= ~first;
            clk500   <= first;
        end
    end

    assign phase = {~second_n, first};

endmodule
