// Comparator sweep on the calibration model
`timescale 1ps / 1ps

module model_zcal_tb;
  logic cmp_clk = 1'b0;
  logic [5:0] cmp_trim, rep_trim_p, rep_trim_n;
  logic [1:0] cmp_sel;
  logic [2:0] rep_on;
  logic cmp_out;

  zcal_model replicas (.cmp_clk, .cmp_trim, .cmp_sel, .rep_on, .rep_trim_p, .rep_trim_n, .cmp_out);

  // Decide once and print the setting with the decision
  task automatic decide(string step, int code);
    #1000 cmp_clk = 1'b1;
    #1000 cmp_clk = 1'b0;
    $display("sweep %s %0d %0d", step, code, cmp_out);
  endtask

  initial begin
    int trim;
    if (!$value$plusargs("cmp_trim=%d", trim)) trim = 32;

    // Offset step
    cmp_sel = 2'b00;
    rep_on = 3'b000;
    rep_trim_p = 6'd32;
    rep_trim_n = 6'd32;
    for (int code = 0; code < 64; code++) begin
      cmp_trim = 6'(code);
      decide("offset", code);
    end

    // Pull-up against the reference on zq
    cmp_trim = 6'(trim);
    cmp_sel = 2'b01;
    rep_on = 3'b001;
    for (int code = 0; code < 64; code++) begin
      rep_trim_p = 6'(code);
      decide("up", code);
    end

    // Pull-down against the pull-up at code 32 on the internal node
    cmp_sel = 2'b10;
    rep_on = 3'b110;
    rep_trim_p = 6'd32;
    for (int code = 0; code < 64; code++) begin
      rep_trim_n = 6'(code);
      decide("down", code);
    end
    $finish;
  end
endmodule
