// Reset test of tx_ctrl
`timescale 1ps / 1ps

module reset_tb;
    localparam int OUTPUT_BITS = 158;
    localparam int CYCLES = 32;

    logic        pclk = 1'b0;
    logic        presetn = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic        word_clk = 1'b0;
    logic        byte_clk = 1'b0;
    logic [31:0] word = '0;
    logic        cmp_out = 1'b0;
    logic [15:0] margin_count = '0;
    logic        margin_valid = 1'b0;

    wire [31:0] prdata;
    wire        pready;
    wire        pslverr;
    wire [7:0]  byte_out;
    wire [23:0] sel_main;
    wire [23:0] sel_pre;
    wire [23:0] sel_post;
    wire [5:0]  trim_p;
    wire [5:0]  trim_n;
    wire        cmp_clk;
    wire [5:0]  cmp_trim;
    wire [1:0]  cmp_sel;
    wire [2:0]  rep_on;
    wire [5:0]  rep_trim_p;
    wire [5:0]  rep_trim_n;
    wire        margin_req;
    wire [6:0]  margin_threshold;

    tx_ctrl dut (
        .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .word_clk, .word, .byte_clk, .\byte (byte_out),
        .sel_main, .sel_pre, .sel_post, .trim_p, .trim_n,
        .cmp_clk, .cmp_trim, .cmp_sel, .rep_on, .rep_trim_p, .rep_trim_n, .cmp_out,
        .margin_req, .margin_threshold, .margin_count, .margin_valid
    );

    wire [OUTPUT_BITS-1:0] outputs = {prdata, pready, pslverr, byte_out, sel_main, sel_pre, sel_post,
                                      trim_p, trim_n, cmp_clk, cmp_trim, cmp_sel, rep_on, rep_trim_p,
                                      rep_trim_n, margin_req, margin_threshold};

    // Clocks: byte and word from one source, pclk from its own
    initial forever #250 byte_clk = ~byte_clk;
    initial forever #1000 word_clk = ~word_clk;
    initial begin
        #123;
        forever #997 pclk = ~pclk;
    end

    // Count every output bit that is ever X or Z after reset
    bit checking = 0;
    bit unknown[OUTPUT_BITS];
    int samples = 0;

    task automatic sample();
        for (int j = 0; j < OUTPUT_BITS; j++) begin
            if (outputs[j] !== 1'b0 && outputs[j] !== 1'b1) unknown[j] = 1;
        end
        samples++;
    endtask

    always @(posedge pclk or negedge pclk) if (checking) sample();
    always @(posedge word_clk or negedge word_clk) if (checking) sample();
    always @(posedge byte_clk or negedge byte_clk) if (checking) sample();

    // Read a register during the check
    task automatic apb_read(input logic [7:0] address);
        @(posedge pclk);
        psel    <= 1'b1;
        paddr   <= address;
        @(posedge pclk);
        penable <= 1'b1;
        @(posedge pclk);
        psel    <= 1'b0;
        penable <= 1'b0;
    endtask

    initial begin
        int unknown_bits;

        // Start checking once every clock has seen reset, and go on through its release
        $display("reset: holding reset for 8 pclk cycles");
        repeat (4) @(posedge pclk);
        $display("reset: sampling %0d output bits on every clock edge", OUTPUT_BITS);
        checking = 1;
        repeat (4) @(posedge pclk);
        presetn = 1'b1;

        // Go on for several cycles of every clock, with and without APB reads
        repeat (CYCLES / 2) @(posedge pclk);
        for (int address = 0; address < 8'h20; address += 4) apb_read(8'(address));
        repeat (CYCLES / 2) @(posedge pclk);
        checking = 0;

        unknown_bits = 0;
        foreach (unknown[j]) unknown_bits += unknown[j];
        $display("samples = %0d", samples);
        $display("unknown_bits = %0d", unknown_bits);
        $display("checked_bits = %0d", OUTPUT_BITS);
        $finish;
    end
endmodule
