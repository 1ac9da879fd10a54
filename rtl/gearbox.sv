// Word register on clk500
module gearbox (
    input  logic        clk500,
    input  logic        rst_n,
    input  logic [31:0] data_bits,
    input  logic [15:0] error_bits,
    output logic [31:0] word,
    output logic [15:0] err_word
);

    always_ff @(posedge clk500 or negedge rst_n) begin
        if (!rst_n) begin
            word     <= '0;
            err_word <= '0;
        end else begin
            word     <= data_bits;
            err_word <= error_bits;
        end
    end

endmodule
