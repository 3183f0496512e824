`timescale 1ns/1ps

// Reset test of daecol_cal: every input known, reset asserted and released, unknown output bits counted
module cal_reset;

  localparam real PERIOD = 5.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        cen = 1'b1;
  logic        we = 1'b0;
  logic [3:0]  a = 4'd0;
  logic [15:0] d = 16'h0000;
  logic [15:0] macro_q = 16'h0000;

  wire [15:0] q;
  wire        macro_cen, macro_we;
  wire [3:0]  macro_a;
  wire [15:0] macro_d;
  wire [3:0]  trim;
  wire [4:0]  code_fail;
  wire        busy, done, error;

  always #(PERIOD / 2) clk = ~clk;

  daecol_cal cal (.*);

  wire [49:0] outputs = {q, macro_cen, macro_we, macro_a, macro_d, trim, code_fail, busy, done, error};
  logic [49:0] unknown = '0;

  task automatic look;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  // A bit counts once, whether it was unknown in reset, after release, or both.
  initial begin
    @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk);
    look();
    @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    look();
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
