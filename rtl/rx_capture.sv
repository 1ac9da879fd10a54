// Capture rank for the lane word, and the four word banks that clk500 reads.
//
// Each pin drives one flop of the rank, which takes every word on the rising
// edge of clk2. Banks 1 to 3 copy the rank on the three clk2 edges after the
// clk500 edge, and bank 0 copies it on the clk500 edge itself, so bank 0 is
// moved once more, into bank_hold, two edges later. On the next clk500 edge
// bank_hold, bank 1, bank 2 and bank 3 then hold four consecutive words, and
// none of them changes on that edge.
module rx_capture (
    input  logic        clk2,
    input  logic        rst_n,
    input  logic [1:0]  phase,
    input  logic [7:0]  d,
    input  logic [3:0]  e,
    output logic [31:0] data_bits,
    output logic [15:0] error_bits
);

    // divider state {second, first}, where clk500 follows second: 2'b01 is
    // the state before clk500 rises
    localparam logic [1:0] BEFORE_RISE = 2'b01;
    localparam logic [1:0] AFTER_RISE  = 2'b11;
    localparam logic [1:0] BEFORE_FALL = 2'b10;
    localparam logic [1:0] AFTER_FALL  = 2'b00;

    logic [11:0] rank;
    logic [11:0] bank0, bank1, bank2, bank3, bank_hold;

    always_ff @(posedge clk2 or negedge rst_n) begin
        if (!rst_n) begin
            rank      <= '0;
            bank0     <= '0;
            bank1     <= '0;
            bank2     <= '0;
            bank3     <= '0;
            bank_hold <= '0;
        end else begin
            rank <= {e, d};

            case (phase)
                BEFORE_RISE: bank0 <= rank;
                AFTER_RISE:  bank1 <= rank;
                BEFORE_FALL: begin
                    bank2     <= rank;
                    bank_hold <= bank0;
                end
                AFTER_FALL:  bank3 <= rank;
            endcase
        end
    end

    // oldest word in the low bits
    assign data_bits  = {bank3[7:0], bank2[7:0], bank1[7:0], bank_hold[7:0]};
    assign error_bits = {bank3[11:8], bank2[11:8], bank1[11:8], bank_hold[11:8]};

endmodule
