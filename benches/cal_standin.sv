`timescale 1ns/1ps

// Scripted stand-in for the daecol macro in the calibration testbench. A die fails at every code up to
// its failing code for the pattern in the array (word 0 = 5555 or AAAA), and a code above 15 means that
// it never fails.
// The real-number model treats both patterns alike, so it cannot give the two polarities different
// codes. Q moves 3.5 ns after the edge, the access limit at the calibrated code; the search's code-15 reads
// at the slow corner come later, and the constraints' budget for the macro's Q holds those.
module cal_standin (
  input  wire        CLK,
  input  wire        CEN,
  input  wire        WE,
  input  wire [3:0]  A,
  input  wire [15:0] D,
  input  wire [3:0]  TRIM,
  input  wire [4:0]  fail_normal,
  input  wire [4:0]  fail_inverse,
  output reg  [15:0] Q
);

  localparam real ACCESS = 3.5;

  reg [15:0] mem [0:15];
  reg [4:0] fail_code;

  initial Q = 16'bx;

  always @(posedge CLK) begin
    if (CEN === 1'b0 && WE === 1'b1) begin
      mem[A] = D;
    end else if (CEN === 1'b0 && WE === 1'b0) begin
      fail_code = mem[0] === 16'hAAAA ? fail_inverse : fail_normal;
      Q <= #(ACCESS) fail_code <= 5'd15 && {1'b0, TRIM} <= fail_code ? ~mem[A] : mem[A];
    end else if (CEN !== 1'b1) begin
      Q <= 16'bx;
    end
  end

endmodule
