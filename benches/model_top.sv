`timescale 1ns/1ps

// The model for the transistor benches: calibration (+params, +access) or a bench's own cycles (+cycles, +trim).
// With WORDS = 64 (daecol64) only the cycles run, since that mode reads at a fixed code.
module model_top #(parameter int WORDS = 16);

  localparam int ADDRESS_BITS = $clog2(WORDS);

  localparam real PERIOD = 5.0;
  localparam int TIMEOUT_CYCLES = 400;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        cen = 1'b1;
  logic        we = 1'b0;
  logic [ADDRESS_BITS-1:0] a = '0;
  logic [15:0] d = 16'h0000;

  wire [15:0] q;
  wire        macro_cen, macro_we;
  wire [3:0]  macro_a;
  wire [15:0] macro_d, macro_q;
  wire [3:0]  trim;
  wire [4:0]  code_fail;
  wire        busy, done, error;

  always #(PERIOD / 2) clk = ~clk;

  // the calibration sees the low four address bits, all that a 16-word macro has
  daecol_cal cal (.*, .a(a[3:0]));

  // A cycles run drives the model past the calibration, whose outputs stay unknown until its reset has
  // seen a clock edge and whose trim stays at 15.
  logic       cycle_mode = 1'b0;
  logic [3:0] cycle_trim = 4'd0;

  wire        model_cen = cycle_mode ? cen : macro_cen;
  wire        model_we = cycle_mode ? we : macro_we;
  wire [ADDRESS_BITS-1:0] model_a = cycle_mode ? a : macro_a;
  wire [15:0] model_d = cycle_mode ? d : macro_d;
  wire [3:0]  model_trim = cycle_mode ? cycle_trim : trim;

  daecol_model #(.WORDS(WORDS)) macro (.CLK(clk), .CEN(model_cen), .WE(model_we), .A(model_a), .D(model_d), .TRIM(model_trim),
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

  task automatic write_word(logic [ADDRESS_BITS-1:0] address, logic [15:0] data);
    cen = 1'b0;
    we = 1'b1;
    a = address;
    d = data;
    @(negedge clk);
  endtask

  task automatic read_word(logic [ADDRESS_BITS-1:0] address);
    cen = 1'b0;
    we = 1'b0;
    a = address;
    @(negedge clk);
  endtask

  task automatic access_sequence;
    timing = 1'b1;
    for (int w = 0; w < 16; w++) write_word(w[ADDRESS_BITS-1:0], w % 2 == 0 ? 16'h5555 : 16'hAAAA);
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

  // cycles from a file

  localparam byte READ = "r", WRITE = "w", IDLE = "i";

  string       cycles_path;
  int          cycles_line;
  byte         cycle_op [$];
  logic [ADDRESS_BITS-1:0] cycle_address [$];
  logic [15:0] cycle_data [$];
  int          cycle_code [$];
  logic [15:0] preset_memory [0:WORDS-1];
  logic        preset_given [0:WORDS-1];
  logic [15:0] preset_q;
  logic        q_given = 1'b0;
  string       words [$];

  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\n" || c == 8'd13;
  endfunction

  function automatic bit is_digits(string text, bit hex);
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++)
      if (!(text[i] >= "0" && text[i] <= "9" ||
            hex && (text[i] >= "a" && text[i] <= "f" || text[i] >= "A" && text[i] <= "F")))
        return 0;
    return 1;
  endfunction

  function automatic void refuse(string why);
    $fatal(1, "model_top: %s line %0d: %s", cycles_path, cycles_line, why);
  endfunction

  function automatic int small_number(string text, string what, int highest = 15);
    int value;
    if (!is_digits(text, 0) || text.len() > 2 || $sscanf(text, "%d", value) != 1 || value > highest)
      refuse($sformatf("%s '%s' is not 0 to %0d", what, text, highest));
    return value;
  endfunction

  function automatic logic [15:0] hex_word(string text);
    logic [15:0] value;
    if (!is_digits(text, 1) || text.len() > 4 || $sscanf(text, "%h", value) != 1)
      refuse($sformatf("'%s' is not a word of four hex digits or fewer", text));
    return value;
  endfunction

  task automatic split_words(string line);
    int start, stop;
    words.delete();
    start = -1;
    stop = line.len();
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#" && stop == line.len()) stop = i;
    for (int i = 0; i <= stop; i++) begin
      if (i < stop && !is_space(line[i])) begin
        if (start < 0) start = i;
      end else if (start >= 0) begin
        words.push_back(line.substr(start, i - 1));
        start = -1;
      end
    end
  endtask

  task automatic add_cycle;
    int fixed, code;
    byte op;
    logic [ADDRESS_BITS-1:0] address;
    logic [15:0] data;
    address = '0;
    data = 16'h0000;
    code = -1;
    if (words[0] == "read") begin
      op = READ;
      fixed = 2;
    end else if (words[0] == "write") begin
      op = WRITE;
      fixed = 3;
    end else begin
      op = IDLE;
      fixed = 1;
    end
    if (words.size() != fixed && words.size() != fixed + 2)
      refuse($sformatf("'%s' takes %0d values, and then 'trim C' or nothing", words[0], fixed - 1));
    if (fixed > 1) address = small_number(words[1], "address", WORDS - 1);
    if (fixed > 2) data = hex_word(words[2]);
    if (words.size() == fixed + 2) begin
      if (words[fixed] != "trim") refuse($sformatf("'%s' where 'trim' or the end of the line should be", words[fixed]));
      code = small_number(words[fixed + 1], "trim");
    end
    cycle_code.push_back(code);
    cycle_op.push_back(op);
    cycle_address.push_back(address);
    cycle_data.push_back(data);
  endtask

  task automatic read_cycles;
    int fd, address;
    string line;
    fd = $fopen(cycles_path, "r");
    if (fd == 0)
      $fatal(1, "model_top: cannot open %s", cycles_path);
    for (int w = 0; w < WORDS; w++) preset_given[w] = 1'b0;
    cycles_line = 0;
    while ($fgets(line, fd)) begin
      cycles_line++;
      split_words(line);
      if (words.size() == 0) continue;
      if (words[0] == "memory" || words[0] == "q") begin
        if (cycle_op.size() > 0) refuse($sformatf("'%s' after the first cycle", words[0]));
        if (words[0] == "memory") begin
          if (words.size() != 3) refuse("'memory' takes a word and its contents");
          address = small_number(words[1], "word", WORDS - 1);
          if (preset_given[address]) refuse($sformatf("word %0d given twice", address));
          preset_memory[address] = hex_word(words[2]);
          preset_given[address] = 1'b1;
        end else begin
          if (words.size() != 2) refuse("'q' takes one word");
          if (q_given) refuse("'q' given twice");
          preset_q = hex_word(words[1]);
          q_given = 1'b1;
        end
      end else if (words[0] == "read" || words[0] == "write" || words[0] == "idle") begin
        add_cycle();
      end else begin
        refuse($sformatf("unknown line '%s'", words[0]));
      end
    end
    $fclose(fd);
    if (!q_given)
      $fatal(1, "model_top: %s has no 'q'", cycles_path);
    if (cycle_op.size() == 0)
      $fatal(1, "model_top: %s has no cycle", cycles_path);
  endtask

  // read timing, one line a read

  int          cycle_now = -1;
  int          open_read = -1;
  realtime     open_edge, open_change;
  logic        open_changed;

  always @(posedge clk) begin
    if (cycle_mode && open_read >= 0) begin
      if (^q === 1'bx)
        $fatal(1, "model_top: unknown Q after the read of cycle %0d", open_read);
      if (open_changed)
        $display("read %0d access_ns %.4f q %h", open_read, open_change - open_edge, q);
      else
        $display("read %0d access_ns none q %h", open_read, q);
      open_read = -1;
    end
    if (cycle_mode && cycle_now == 0 && open_read < 0 && q !== preset_q)
      $fatal(1, "model_top: Q moved off its preset before the first cycle");
    if (cycle_mode && cycle_now >= 0 && cycle_op[cycle_now] == READ) begin
      open_read = cycle_now;
      open_edge = $realtime;
      open_changed = 1'b0;
    end
  end

  always @(q) begin
    if (open_read >= 0) begin
      open_changed = 1'b1;
      open_change = $realtime;
    end
  end

  task automatic run_cycles;
    string text;
    int trim_given, code;
    if (!$value$plusargs("trim=%s", text) || !is_digits(text, 0) || text.len() > 2 ||
        $sscanf(text, "%d", trim_given) != 1 || trim_given > 15)
      $fatal(1, "model_top: +cycles needs +trim=N, N from 0 to 15");
    read_cycles();
    cycle_mode = 1'b1;

    // The model sets its Q unknown in its own initial block, so we preset after it and check at the first
    // edge that nothing overwrote the preset since.
    #0;
    for (int w = 0; w < WORDS; w++)
      if (preset_given[w]) macro.mem[w] = preset_memory[w];
    macro.Q = preset_q;

    for (int k = 0; k < cycle_op.size(); k++) begin
      code = cycle_code[k] < 0 ? trim_given : cycle_code[k];
      cycle_now = k;
      cycle_trim = code[3:0];
      case (cycle_op[k])
        READ:  read_word(cycle_address[k]);
        WRITE: write_word(cycle_address[k], cycle_data[k]);
        default: begin
          cen = 1'b1;
          @(negedge clk);
        end
      endcase
    end

    // one more edge closes the last read
    cycle_now = -1;
    cen = 1'b1;
    @(negedge clk);
  endtask

  initial begin
    int cycles;
    if ($value$plusargs("cycles=%s", cycles_path)) begin
      run_cycles();
      $finish;
    end
    if (WORDS != 16)
      $fatal(1, "model_top: the %0d-word model runs only a bench's cycles (+cycles)", WORDS);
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
