// Word to byte gearbox
module gearbox (
    input  logic        word_clk,
    input  logic        word_rst_n,
    input  logic [31:0] word_in,
    input  logic        byte_clk,
    input  logic        byte_rst_n,
    output logic [7:0]  byte_out
);
    logic [31:0] word_q;
    logic        word_toggle;
    logic        toggle_seen;
    logic        toggle_last;
    logic        load;
    logic [23:0] rest;

    // Hold each word for four byte cycles
    always_ff @(posedge word_clk or negedge word_rst_n) begin
        if (!word_rst_n) begin
            word_q      <= '0;
            word_toggle <= 1'b0;
        end else begin
            word_q      <= word_in;
            word_toggle <= ~word_toggle;
        end
    end

    // Find the word phase from the toggle
    // The two clocks come from one source, so word_q and word_toggle reach the byte flops as
    // synchronous paths of one byte period and need no synchronizer.
    always_ff @(posedge byte_clk or negedge byte_rst_n) begin
        if (!byte_rst_n) begin
            toggle_seen <= 1'b0;
            toggle_last <= 1'b0;
            load        <= 1'b0;
        end else begin
            toggle_seen <= word_toggle;
            toggle_last <= toggle_seen;
            load        <= toggle_seen ^ toggle_last;
        end
    end

    // Send byte 0 first, bits 7:0 of the word
    always_ff @(posedge byte_clk or negedge byte_rst_n) begin
        if (!byte_rst_n) begin
            byte_out <= '0;
            rest     <= '0;
        end else if (load) begin
            byte_out <= word_q[7:0];
            rest     <= word_q[31:8];
        end else begin
            byte_out <= rest[7:0];
            rest     <= {8'd0, rest[23:8]};
        end
    end
endmodule
