// daecol_model's parameter file reader, included in the module body

  // scalars first, then the 16-value terms, the half-cell terms last in order of quantity, word and stored bit
  localparam int TERMS = 22;
  localparam int SCALARS = 4;
  localparam int CELL_TERMS = 10;

  // The half-cell terms carry their word, so a 64-word file names word 63 where a 16-word one names word 1.
  string term_name [0:TERMS-1] = '{"v_leak", "tau", "t_out", "v_half", "t_sae", "t_dec", "o", "r", "t_wl", "t_r",
                                   "", "", "", "", "", "", "", "", "", "", "", ""};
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
    int index, needed, place, word, stored;
    index = -1;
    for (int k = 0; k < TERMS; k++)
      if (key == term_name[k]) index = k;
    if (index < 0)
      $fatal(1, "daecol_model: %s line %0d: unknown term '%s'", params_path, line_number, key);
    if (term_seen[index] != 0)
      $fatal(1, "daecol_model: %s line %0d: '%s' given twice", params_path, line_number, key);
    needed = index < SCALARS ? 1 : 16;
    if (count != needed)
      $fatal(1, "daecol_model: %s line %0d: '%s' has %0d values, needs %0d",
             params_path, line_number, key, count, needed);
    term_seen[index] = 1;

    // scalars
    if (index == 0) v_leak = values[0];
    if (index == 1) tau = values[0];
    if (index == 2) t_out = values[0];
    if (index == 3) v_half = values[0];

    // by code or column
    for (int i = 0; i < 16; i++) begin
      if (index == 4) t_sae[i] = values[i];
      if (index == 5) t_dec[i] = values[i];
      if (index == 6) o[i] = values[i];
      if (index == 7) r[i] = values[i];
      if (index == 8) t_wl[i] = values[i];
      if (index == 9) t_r[i] = values[i];
    end

    // by half-cell
    if (index >= CELL_TERMS) begin
      place = index - CELL_TERMS;
      word = place / 2 % 2;
      stored = place % 2;
      for (int i = 0; i < 16; i++) begin
        if (place / 4 == 0) cell_r[word][stored][i] = values[i];
        if (place / 4 == 1) cell_t_wl[word][stored][i] = values[i];
        if (place / 4 == 2) cell_t_r[word][stored][i] = values[i];
      end
    end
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

  task automatic name_cell_terms;
    string quantity [0:2] = '{"r", "t_wl", "t_r"};
    for (int place = 0; place < TERMS - CELL_TERMS; place++)
      term_name[CELL_TERMS + place] = $sformatf("%s_w%0d_s%0d", quantity[place / 4], place / 2 % 2 ? CELL_WORD : 0,
                                                place % 2);
  endtask

  task automatic read_params;
    int fd;
    string line;
    name_cell_terms;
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
    for (int i = 0; i < 16; i++)
      if (t_r[i] < 0.0 || cell_t_r[0][0][i] < 0.0 || cell_t_r[0][1][i] < 0.0 || cell_t_r[1][0][i] < 0.0 ||
          cell_t_r[1][1][i] < 0.0)
        $fatal(1, "daecol_model: %s: a t_r of column %0d is negative", params_path, i);
  endtask
