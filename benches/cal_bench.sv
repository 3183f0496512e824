`timescale 1ns/1ps

// Calibration testbench: daecol_cal on the model (+params=FILE +case=NAME +code_fail=N +trim=N +error=N)
// or, with STANDIN = 1, on the scripted stand-in through a list of dies
module cal_bench;

  parameter bit STANDIN = 0;

  localparam real PERIOD = 5.0;
  localparam int TIMEOUT_CYCLES = 400;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        cen = 1'b1;
  logic        we = 1'b0;
  logic [3:0]  a = 4'd0;
  logic [15:0] d = 16'h0000;
  logic [4:0]  fail_normal = 5'd31;
  logic [4:0]  fail_inverse = 5'd31;

  wire [15:0] q;
  wire        macro_cen, macro_we;
  wire [3:0]  macro_a;
  wire [15:0] macro_d, macro_q;
  wire [3:0]  trim;
  wire [4:0]  code_fail;
  wire        busy, done, error;

  int failures = 0;

  always #(PERIOD / 2) clk = ~clk;

  daecol_cal cal (.*);

  if (STANDIN) begin : scripted
    cal_standin macro (.CLK(clk), .CEN(macro_cen), .WE(macro_we), .A(macro_a), .D(macro_d), .TRIM(trim),
                       .fail_normal(fail_normal), .fail_inverse(fail_inverse), .Q(macro_q));
  end else begin : model
    daecol_model macro (.CLK(clk), .CEN(macro_cen), .WE(macro_we), .A(macro_a), .D(macro_d), .TRIM(trim),
                        .Q(macro_q));
  end

  task automatic fail(string message);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // Icarus's $isunknown misreads a concatenation, so we test for X through the reduction XOR
  function automatic bit unknown(logic [63:0] value);
    return ^value === 1'bx;
  endfunction

  // macro side rules
  realtime trim_moved = 0.0;
  logic access_at_edge = 1'b0;

  always @(posedge clk) begin
    access_at_edge = macro_cen === 1'b0;
    if (rst_n === 1'b1 && unknown({macro_cen, macro_we, busy, done}))
      fail("unknown macro enable or status");
    if (macro_cen === 1'b0 && unknown({macro_a, macro_d, trim}))
      fail("unknown address, data or trim in an access");
    if (macro_cen === 1'b0 && macro_we === 1'b0 && $realtime - trim_moved <= PERIOD)
      fail($sformatf("read %0.1f ns after the trim moved", $realtime - trim_moved));
    if (busy === 1'b1 && done === 1'b1)
      fail("busy and done together");
  end

  // the search's own accesses
  int reads = 0;
  int writes = 0;
  logic [3:0] next_read = 4'd0;

  always @(posedge clk) begin
    if (busy === 1'b1 && macro_cen === 1'b0 && macro_we === 1'b1)
      writes++;
    if (busy === 1'b1 && macro_cen === 1'b0 && macro_we === 1'b0) begin
      if (macro_a !== next_read)
        fail($sformatf("read of word %0d where word %0d was due", macro_a, next_read));
      next_read = next_read ^ 4'd1;
      reads++;
    end
  end

  // The trim may only move right after an edge that took no access.
  always @(trim) begin
    if (access_at_edge)
      fail("trim moved in a cycle with an access");
    trim_moved = $realtime;
  end

  // sequences

  task automatic reset;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
  endtask

  // expect_reads < 0 leaves the count of reads unchecked
  task automatic calibrate(string name, int expect_fail, int expect_trim, bit expect_error, int expect_reads);
    int cycles;
    reads = 0;
    writes = 0;
    next_read = 4'd0;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    if (busy !== 1'b1 || done !== 1'b0 || error !== 1'b0)
      fail($sformatf("%s: after start busy %b, done %b, error %b", name, busy, done, error));
    cycles = 0;
    while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    if (done !== 1'b1) begin
      fail($sformatf("%s: no done in %0d cycles", name, TIMEOUT_CYCLES));
      $display("failures = %0d", failures);
      $finish;
    end
    $display("%s: expected code_fail %0d, trim %0d, error %0d; latched code_fail %0d, trim %0d, error %0d, %0d cycles",
             name, expect_fail, expect_trim, expect_error, code_fail, trim, error, cycles);
    if (busy !== 1'b0)
      fail($sformatf("%s: busy %b after done", name, busy));
    if (code_fail !== expect_fail[4:0] || trim !== expect_trim[3:0] || error !== expect_error)
      fail($sformatf("%s: wrong result", name));
    if (writes != 32)
      fail($sformatf("%s: %0d writes, not 32", name, writes));
    if (expect_reads >= 0 && reads != expect_reads)
      fail($sformatf("%s: %0d reads, expected %0d", name, reads, expect_reads));
  endtask

  // a user write and read at the latched trim, driven between edges as the macro's input latches want
  task automatic user_check(string name, logic [3:0] address, logic [15:0] data);
    cen = 1'b0;
    we = 1'b1;
    a = address;
    d = data;
    @(negedge clk);
    we = 1'b0;
    @(negedge clk);
    cen = 1'b1;
    @(negedge clk);
    if (q !== data)
      fail($sformatf("%s: user read of word %0d gave %h, wrote %h", name, address, q, data));
  endtask

  task automatic model_case;
    string name;
    int expect_fail, expect_trim, expect_error, expect_reads;
    if (!$value$plusargs("case=%s", name) || !$value$plusargs("code_fail=%d", expect_fail) ||
        !$value$plusargs("trim=%d", expect_trim) || !$value$plusargs("error=%d", expect_error))
      $fatal(1, "cal_bench: needs +case, +code_fail, +trim and +error");
    reset();
    if (trim !== 4'd15 || code_fail !== 5'd31 || busy !== 1'b0 || done !== 1'b0 || error !== 1'b0)
      fail($sformatf("%s: after reset trim %0d, code_fail %0d, busy %b, done %b, error %b",
                     name, trim, code_fail, busy, done, error));
    expect_reads = expect_error ? -1 : 4 * (16 - expect_fail);
    calibrate(name, expect_fail, expect_trim, expect_error, expect_reads);
    if (!expect_error) user_check(name, 4'd7, 16'h3C5A);
    calibrate({name, ", second start"}, expect_fail, expect_trim, expect_error, expect_reads);
  endtask

  // two reads a code from 15 down to the failing code, or to code 0
  function automatic int reads_until_fail(int code);
    return 2 * (code > 15 ? 16 : 16 - code);
  endfunction

  task automatic standin_die(string name, int normal, int inverse, int expect_fail, int expect_trim, bit expect_error);
    fail_normal = normal[4:0];
    fail_inverse = inverse[4:0];
    calibrate(name, expect_fail, expect_trim, expect_error, reads_until_fail(normal) + reads_until_fail(inverse));
    if (!expect_error) user_check(name, 4'd9, 16'hC3A5);
  endtask

  // Each die starts from the result of the one before, so every start after the first is a restart.
  task automatic standin_cases;
    reset();
    standin_die("normal 3 inverse 6", 3, 6, 6, 8, 0);
    standin_die("normal 6 inverse 3", 6, 3, 6, 8, 0);
    standin_die("inverse never fails", 5, 31, 31, 15, 1);
    standin_die("normal 13 inverse 2", 13, 2, 13, 15, 0);
    standin_die("normal never fails", 31, 5, 31, 15, 1);
    standin_die("both 0", 0, 0, 0, 2, 0);
    standin_die("normal 14 inverse 10", 14, 10, 31, 15, 1);
    standin_die("normal 10 inverse 14", 10, 14, 31, 15, 1);
    standin_die("normal 3 inverse 15", 3, 15, 31, 15, 1);
    standin_die("normal 15 inverse 3", 15, 3, 31, 15, 1);
    standin_die("normal 3 inverse 6 again", 3, 6, 6, 8, 0);
  endtask

  initial begin
    if (STANDIN) standin_cases();
    else model_case();
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
