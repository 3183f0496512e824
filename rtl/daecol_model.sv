`timescale 1ns/1ps

// Real-number model of the daecol macro for logic and chip simulations. A read at trim code c splits each
// column by the foot of its bitline ramp at the drivers' decision instant t_dec[c], less v_leak, and the
// driver gets the bit right only when that split is past its own flip point o_i in the stored bit's direction.
// Q then moves after SAE, a resolve time that grows as the margin shrinks, and the output delay. The terms
// come from the file named by +params=FILE at time 0, and all times count from CLK 50%. WORDS is 16 for the
// calibrated macro and 64 for daecol64, where t_sae is the replica's trip plus the fine line at the code.
module daecol_model #(
  parameter int WORDS = 16,
  // the second word whose half-cells have their own ramp, word 0 being the first
  parameter int CELL_WORD = WORDS == 16 ? 1 : WORDS - 1
) (
  input  wire                     CLK,
  input  wire                     CEN,
  input  wire                     WE,
  input  wire [$clog2(WORDS)-1:0] A,
  input  wire [15:0]              D,
  input  wire [3:0]               TRIM,
  output reg  [15:0]              Q
);

  localparam int ADDRESS_BITS = $clog2(WORDS);

  localparam real MIN_MARGIN = 1.0e-4;

  // model terms (ns, V, V/ns)
  real v_leak, tau, t_out, v_half;
  real t_sae [0:15];
  real t_dec [0:15];
  real o [0:15];

  // ramp of the other words, the weakest half-cell of each column
  real r [0:15];
  real t_wl [0:15];
  real t_r [0:15];

  // ramp of each half-cell of words 0 and CELL_WORD, [0 or 1][stored bit][column]
  real cell_r [0:1][0:1][0:15];
  real cell_t_wl [0:1][0:1][0:15];
  real cell_t_r [0:1][0:1][0:15];

  reg [15:0] mem [0:WORDS-1];

  initial begin
    Q = 16'bx;
    read_params;
  end

  // read

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real larger(real x, real y);
    return x > y ? x : y;
  endfunction

  // The cell current grows from 0 to full while the wordline rises over t_r, so the split is a parabola
  // until then and a straight ramp after. A t_r of 0 leaves the plain ramp.
  function automatic real foot(real t, real rate, real start, real rise);
    if (t <= start) return 0.0;
    if (t < start + rise) return rate * (t - start) * (t - start) / (2.0 * rise);
    return rate * (t - start - rise / 2.0);
  endfunction

  task automatic read_word(input [ADDRESS_BITS-1:0] address, input [3:0] code);
    reg [15:0] word;
    real split, margin, access;
    int dir, place;
    word = mem[address];
    place = address == 0 ? 0 : address == CELL_WORD ? 1 : -1;
    for (int i = 0; i < 16; i++) begin
      if (word[i] === 1'bx || word[i] === 1'bz) begin
        Q[i] <= #(t_sae[code] + t_out) 1'bx;
      end else begin
        dir = word[i] ? 1 : -1;
        if (place >= 0)
          split = foot(t_dec[code], cell_r[place][word[i]][i], cell_t_wl[place][word[i]][i],
                       cell_t_r[place][word[i]][i]) - v_leak;
        else
          split = foot(t_dec[code], r[i], t_wl[i], t_r[i]) - v_leak;
        margin = split - dir * o[i];
        access = t_sae[code] + tau * $ln(v_half / larger(magnitude(margin), MIN_MARGIN)) + t_out;
        Q[i] <= #(access) margin > 0.0 ? word[i] : ~word[i];
      end
    end
  endtask

  // access

  task automatic spoil(input [ADDRESS_BITS-1:0] address);
    if (^address === 1'bx)
      for (int w = 0; w < WORDS; w++) mem[w] = 16'bx;
    else
      mem[address] = 16'bx;
  endtask

  always @(posedge CLK) begin
    if (CEN === 1'b0 && WE === 1'b1 && ^A !== 1'bx) begin
      mem[A] = D;
    end else if (CEN === 1'b0 && WE === 1'b0 && ^A !== 1'bx && ^TRIM !== 1'bx) begin
      read_word(A, TRIM);
    end else if (CEN !== 1'b1) begin
      // an access that might have happened: a read leaves Q unknown, a write the word
      if (WE !== 1'b1) Q <= 16'bx;
      if (WE !== 1'b0) spoil(A);
    end
  end

  // parameter file
  // The include is named from the repository root: compile from there, or give the root with -I.
  `include "rtl/daecol_model_params.svh"

endmodule
