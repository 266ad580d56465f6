// PRBS7, PRBS15 and PRBS31 generator, 32 bits a cycle
module prbs
    import tx_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic [1:0]  select,
    output logic [31:0] word
);
    // First word from the all-ones seed
    // Bit j of a word leaves before bit j+1, and every bit is a[k] = a[k-length] ^ a[k-tap].
    function automatic logic [31:0] first_word(input int length, input int tap);
        logic [31:0] bits;
        bits = '1;
        for (int j = 0; j < 32; j++) begin
            if (j >= length) bits[j] = bits[j - length] ^ bits[j - tap];
        end
        return bits;
    endfunction

    // Next word from the last one
    function automatic logic [31:0] next_word(input logic [31:0] last, input int length, input int tap);
        logic [63:0] bits;
        bits = {32'd0, last};
        for (int j = 32; j < 64; j++) begin
            bits[j] = bits[j - length] ^ bits[j - tap];
        end
        return bits[63:32];
    endfunction

    // Pick the polynomial
    // Taps of x^7 + x^6 + 1, x^15 + x^14 + 1 and x^31 + x^28 + 1
    logic [31:0] next;

    always_comb begin
        case (select)
            PRBS15:  next = restart ? first_word(15, 14) : next_word(word, 15, 14);
            PRBS31:  next = restart ? first_word(31, 28) : next_word(word, 31, 28);
            default: next = restart ? first_word(7, 6)   : next_word(word, 7, 6);
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) word <= first_word(7, 6);
        else word <= next;
    end
endmodule
