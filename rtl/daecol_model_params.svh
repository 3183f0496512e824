// daecol_model's parameter file reader, included in the module body

  localparam int TERMS = 8;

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
    for (int k = 0; k < TERMS; k++) term_seen[k] = 0;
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
