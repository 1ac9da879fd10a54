// PRBS recurrence shared by the generator and the checker
package prbs_pkg;

    // the next 32 bits of x^order + x^shorter + 1 after the last 32, oldest in bit 0
    function automatic logic [31:0] extend(input logic [31:0] bits, input int order, input int shorter);
        logic [63:0] line;
        line = {32'd0, bits};
        for (int p = 0; p < 32; p++)
            line[32 + p] = line[32 + p - shorter] ^ line[32 + p - order];
        return line[63:32];
    endfunction

endpackage
