`timescale 1ns/1ps

// Real-number model of the daecol macro for logic and chip simulations. A read at trim code c splits
// column i by r_i (t_sae[c] - t_wl) - v_leak in the direction of its stored bit, and the driver gets the
// bit right only when that split is past its own flip point o_i. Q then moves after the sense time, a
// resolve time that grows as the margin shrinks, and the output delay. The terms come from the file
// named by +params=FILE at time 0, one term a line, and all times count from CLK 50%.
module daecol_model (
  input  wire        CLK,
  input  wire        CEN,
  input  wire        WE,
  input  wire [3:0]  A,
  input  wire [15:0] D,
  input  wire [3:0]  TRIM,
  output reg  [15:0] Q
);

  localparam real MIN_MARGIN = 1.0e-4;
  localparam int TERMS = 8;

  // model terms (ns, V, V/ns)
  real t_wl, v_leak, tau, t_out, v_half;
  real t_sae [0:15];
  real r [0:15];
  real o [0:15];

  reg [15:0] mem [0:15];

  // parameter file
  string term_name [0:TERMS-1] = '{"t_wl", "v_leak", "tau", "t_out", "v_half", "t_sae", "r", "o"};
  int term_seen [0:TERMS-1];
  string params_path;
  int line_number;
  real values [0:15];
  int count;

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\n" || c == 8'd13;
  endfunction

  // [+-] digits [. digits] [e [+-] digits], with digits on at least one side of the point
  function automatic bit is_number(string text);
    int i, mantissa, exponent;
    i = 0;
    mantissa = 0;
    exponent = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; mantissa++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; mantissa++; end
    end
    if (mantissa == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; exponent++; end
      if (exponent == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic real to_real(string text);
    real value;
    if (!is_number(text) || $sscanf(text, "%f", value) != 1)
      $fatal(1, "daecol_model: %s line %0d: '%s' is not a number", params_path, line_number, text);
    return value;
  endfunction

  task automatic store_term(string key);
    int index;
    index = -1;
    for (int k = 0; k < TERMS; k++)
      if (key == term_name[k]) index = k;
    if (index < 0)
      $fatal(1, "daecol_model: %s line %0d: unknown term '%s'", params_path, line_number, key);
    if (term_seen[index] != 0)
      $fatal(1, "daecol_model: %s line %0d: '%s' given twice", params_path, line_number, key);
    if (count != (index < 5 ? 1 : 16))
      $fatal(1, "daecol_model: %s line %0d: '%s' has %0d values, needs %0d",
             params_path, line_number, key, count, index < 5 ? 1 : 16);
    term_seen[index] = 1;
    for (int i = 0; i < 16; i++) begin
      if (index == 5) t_sae[i] = values[i];
      if (index == 6) r[i] = values[i];
      if (index == 7) o[i] = values[i];
    end
    if (index == 0) t_wl = values[0];
    if (index == 1) v_leak = values[0];
    if (index == 2) tau = values[0];
    if (index == 3) t_out = values[0];
    if (index == 4) v_half = values[0];
  endtask

  // One line: key and values split on white space, with '#' starting a comment. Values past the 16th are
  // still checked and counted, so a long line fails on its count.
  task automatic parse_line(string line);
    string key, token;
    int start, stop;
    key = "";
    start = -1;
    stop = line.len();
    count = 0;
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#" && stop == line.len()) stop = i;
    for (int i = 0; i <= stop; i++) begin
      if (i < stop && !is_space(line[i])) begin
        if (start < 0) start = i;
      end else if (start >= 0) begin
        token = line.substr(start, i - 1);
        start = -1;
        if (key == "") key = token;
        else begin
          if (count < 16) values[count] = to_real(token);
          else void'(to_real(token));
          count++;
        end
      end
    end
    if (key != "") store_term(key);
  endtask

  task automatic read_params;
    int fd;
    string line;
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "daecol_model: no +params=FILE");
    fd = $fopen(params_path, "r");
    if (fd == 0)
      $fatal(1, "daecol_model: cannot open %s", params_path);
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      parse_line(line);
    end
    $fclose(fd);
    for (int k = 0; k < TERMS; k++)
      if (term_seen[k] == 0)
        $fatal(1, "daecol_model: %s has no '%s'", params_path, term_name[k]);
    if (!(v_half > 0.0))
      $fatal(1, "daecol_model: %s: v_half must be positive", params_path);
  endtask

  initial begin
    Q = 16'bx;
    for (int k = 0; k < TERMS; k++) term_seen[k] = 0;
    read_params;
  end

  // access

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real larger(real x, real y);
    return x > y ? x : y;
  endfunction

  task automatic spoil(input [3:0] address);
    if (^address === 1'bx)
      for (int w = 0; w < 16; w++) mem[w] = 16'bx;
    else
      mem[address] = 16'bx;
  endtask

  task automatic read_word(input [3:0] address, input [3:0] code);
    reg [15:0] word;
    real split, margin, access;
    int dir;
    word = mem[address];
    for (int i = 0; i < 16; i++) begin
      if (word[i] === 1'bx || word[i] === 1'bz) begin
        Q[i] <= #(t_sae[code] + t_out) 1'bx;
      end else begin
        dir = word[i] ? 1 : -1;
        split = r[i] * (t_sae[code] - t_wl) - v_leak;
        margin = split - dir * o[i];
        access = t_sae[code] + tau * $ln(v_half / larger(magnitude(margin), MIN_MARGIN)) + t_out;
        Q[i] <= #(access) margin > 0.0 ? word[i] : ~word[i];
      end
    end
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

endmodule
