// Calibration search for the sense-enable trim of the daecol macro. On start we take the macro's inputs
// from the user, write word 0 against words 1 to 15 in opposite data, and read words 0 and 1 in turn at
// codes 15, 14, ... until a read comes back wrong. The same search runs again with the inverse pattern,
// and the trim is latched two codes above the higher failing code. A failure at code 15 or 14, or a
// polarity in which code 0 still reads right, sets error and leaves the trim at 15.
module daecol_cal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,

  input  logic        cen,
  input  logic        we,
  input  logic [3:0]  a,
  input  logic [15:0] d,
  output logic [15:0] q,

  output logic        macro_cen,
  output logic        macro_we,
  output logic [3:0]  macro_a,
  output logic [15:0] macro_d,
  input  logic [15:0] macro_q,

  output logic [3:0]  trim,
  output logic [4:0]  code_fail,
  output logic        busy,
  output logic        done,
  output logic        error
);

  localparam logic [4:0] NONE = 5'd31;

  // The macro takes the inputs launched at one edge on the next, and its Q is registered one edge later
  // still, since it arrives late in the cycle (up to 4.132 ns of 5, in a code-15 read at the slow corner): the
  // compare works on the registered copy.
  // The trim moves only on an edge at which the macro is idle, and the idle SETTLE cycle follows, so a new
  // code stands a full cycle before its first read.
  typedef enum logic [3:0] {IDLE, WRITE, GAP, SETTLE, READ0, READ1, CHECK0, CHECK, FINISH} state_t;

  state_t      state;
  logic        polarity;
  logic [3:0]  address;
  logic [3:0]  code;
  logic        word0_wrong;
  logic [4:0]  first_fail;

  logic        run_cen;
  logic        run_we;
  logic [3:0]  run_a;
  logic [15:0] run_d;

  logic [15:0] word0;
  logic [15:0] q_sample;
  logic        read_wrong;
  logic [4:0]  this_fail;
  logic [4:0]  higher_fail;
  logic        fail_error;

  assign word0 = polarity ? 16'hAAAA : 16'h5555;
  assign read_wrong = word0_wrong || q_sample != ~word0;
  assign this_fail = read_wrong ? {1'b0, code} : NONE;
  assign higher_fail = first_fail > this_fail ? first_fail : this_fail;
  assign fail_error = first_fail == NONE || this_fail == NONE || higher_fail >= 5'd14;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      busy <= 1'b0;
      done <= 1'b0;
      error <= 1'b0;
      trim <= 4'd15;
      code_fail <= NONE;
      polarity <= 1'b0;
      address <= 4'd0;
      code <= 4'd15;
      word0_wrong <= 1'b0;
      first_fail <= NONE;
      run_cen <= 1'b1;
      run_we <= 1'b0;
      run_a <= 4'd0;
      run_d <= 16'h0000;
      q_sample <= 16'h0000;
    end else begin
      q_sample <= macro_q;

      case (state)
        IDLE:
          if (start) begin
            busy <= 1'b1;
            done <= 1'b0;
            error <= 1'b0;
            code_fail <= NONE;
            polarity <= 1'b0;
            address <= 4'd0;
            run_cen <= 1'b0;
            run_we <= 1'b1;
            run_a <= 4'd0;
            run_d <= 16'h5555;
            state <= WRITE;
          end

        // pattern
        WRITE:
          if (address == 4'd15) begin
            run_cen <= 1'b1;
            state <= GAP;
          end else begin
            address <= address + 4'd1;
            run_a <= address + 4'd1;
            run_d <= ~word0;
          end

        GAP: begin
          code <= 4'd15;
          trim <= 4'd15;
          state <= SETTLE;
        end

        // search
        SETTLE: begin
          run_cen <= 1'b0;
          run_we <= 1'b0;
          run_a <= 4'd0;
          state <= READ0;
        end

        READ0: begin
          run_a <= 4'd1;
          state <= READ1;
        end

        READ1: begin
          run_cen <= 1'b1;
          state <= CHECK0;
        end

        CHECK0: begin
          word0_wrong <= q_sample != word0;
          state <= CHECK;
        end

        CHECK:
          if (!read_wrong && code != 4'd0) begin
            code <= code - 4'd1;
            trim <= code - 4'd1;
            state <= SETTLE;
          end else if (!polarity) begin
            first_fail <= this_fail;
            polarity <= 1'b1;
            address <= 4'd0;
            run_cen <= 1'b0;
            run_we <= 1'b1;
            run_a <= 4'd0;
            run_d <= 16'hAAAA;
            state <= WRITE;
          end else begin
            error <= fail_error;
            code_fail <= fail_error ? NONE : higher_fail;
            trim <= fail_error ? 4'd15 : higher_fail[3:0] + 4'd2;
            state <= FINISH;
          end

        // The user gets the macro one cycle after the trim settles, so a read at once still sees it static.
        FINISH: begin
          busy <= 1'b0;
          done <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

  // user path
  assign q = macro_q;
  assign macro_cen = busy ? run_cen : cen;
  assign macro_we = busy ? run_we : we;
  assign macro_a = busy ? run_a : a;
  assign macro_d = busy ? run_d : d;

endmodule
