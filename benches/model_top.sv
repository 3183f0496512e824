`timescale 1ns/1ps

// Calibration on the model for the transistor benches (+params=FILE, +access for the access sequence)
module model_top;

  localparam real PERIOD = 5.0;
  localparam int TIMEOUT_CYCLES = 400;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        cen = 1'b1;
  logic        we = 1'b0;
  logic [3:0]  a = 4'd0;
  logic [15:0] d = 16'h0000;

  wire [15:0] q;
  wire        macro_cen, macro_we;
  wire [3:0]  macro_a;
  wire [15:0] macro_d, macro_q;
  wire [3:0]  trim;
  wire [4:0]  code_fail;
  wire        busy, done, error;

  always #(PERIOD / 2) clk = ~clk;

  daecol_cal cal (.*);

  daecol_model macro (.CLK(clk), .CEN(macro_cen), .WE(macro_we), .A(macro_a), .D(macro_d), .TRIM(trim),
                      .Q(macro_q));

  // read timing

  logic        timing = 1'b0;
  logic        read_open = 1'b0;
  logic        first_read = 1'b1;
  realtime     read_edge, last_change;
  logic [15:0] q_before, q_changed;
  real         worst_access = -1.0;
  int          timed_reads = 0;

  // A read's Q settles well inside its cycle, so we close it at the next edge.
  always @(posedge clk) begin
    if (read_open) begin
      if (^q === 1'bx)
        $fatal(1, "model_top: unknown Q after the read at %0.3f ns", read_edge);
      if (!first_read && q_changed == 16'hFFFF && (q ^ q_before) == 16'hFFFF) begin
        timed_reads++;
        if (last_change - read_edge > worst_access) worst_access = last_change - read_edge;
      end
      first_read = 1'b0;
      read_open = 1'b0;
    end
    if (timing && macro_cen === 1'b0 && macro_we === 1'b0) begin
      read_open = 1'b1;
      read_edge = $realtime;
      q_before = q;
      q_changed = 16'h0000;
    end
  end

  always @(q) begin
    if (timing && ^q === 1'bx)
      $fatal(1, "model_top: unknown Q at %0.3f ns", $realtime);
    if (read_open) begin
      q_changed = q_changed | (q ^ q_before);
      last_change = $realtime;
    end
  end

  // user cycles, driven between edges as the macro's input latches want

  task automatic write_word(logic [3:0] address, logic [15:0] data);
    cen = 1'b0;
    we = 1'b1;
    a = address;
    d = data;
    @(negedge clk);
  endtask

  task automatic read_word(logic [3:0] address);
    cen = 1'b0;
    we = 1'b0;
    a = address;
    @(negedge clk);
  endtask

  task automatic access_sequence;
    timing = 1'b1;
    for (int w = 0; w < 16; w++) write_word(w[3:0], w % 2 == 0 ? 16'h5555 : 16'hAAAA);
    read_word(4'd1);
    read_word(4'd0);
    read_word(4'd1);
    read_word(4'd2);
    read_word(4'd3);
    write_word(4'd6, 16'h5555);
    read_word(4'd4);
    read_word(4'd6);
    cen = 1'b1;
    @(negedge clk);
    @(negedge clk);
    timing = 1'b0;
    if (timed_reads == 0)
      $fatal(1, "model_top: no read changed every Q bit");
    $display("model_access_ns = %.4f", worst_access);
  endtask

  initial begin
    int cycles;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    cycles = 0;
    while (done !== 1'b1) begin
      if (cycles == TIMEOUT_CYCLES)
        $fatal(1, "model_top: no done in %0d cycles", TIMEOUT_CYCLES);
      @(negedge clk);
      cycles++;
    end
    if (error === 1'b0) $display("code_fail = %0d", code_fail);
    $display("trim = %0d", trim);
    $display("cal_error = %0d", error);
    if (^{trim, error} === 1'bx)
      $fatal(1, "model_top: unknown calibration result");
    if ($test$plusargs("access")) access_sequence();
    $finish;
  end

endmodule
