// Lane model from a logic table

`timescale 1ps / 1ps

module lane_model #(
  parameter int LATENCY_WORDS = 2
) (
  input  logic       rstb,
  input  logic       en,
  input  logic [7:0] dac,
  input  logic [3:0] code,
  input  logic       cmp_strobe,
  output logic       word_clk,
  output logic [7:0] byte_out,
  output logic       adapt_cmp
);

  localparam int HALF_WORD_PS = 6400;
  localparam int BYTE_SKEW_PS = 3200;

  // Table contents
  int    low_na;
  int    cursor [16][9];
  int    up_prbs [16];
  int    up_random [16];
  int    optimum;
  int    dac_step_na;
  int    dac_offset_na;
  int    length_m;
  string corner;

  // Run settings
  int          offset_na;
  bit          random_data;
  int unsigned data_seed;
  int unsigned cmp_seed;
  longint      bits_sent;

  logic [6:0]  prbs_state;
  logic [8:0]  history;
  logic [7:0]  dac_pipe [LATENCY_WORDS];
  logic [3:0]  code_pipe [LATENCY_WORDS];

  // Read a table, or stop the run on any fault in it
  task automatic load_table(input string path);
    int     fd, count;
    integer code_index, tap, value, permille_prbs, permille_random;
    int    cursor_lines, up_lines;
    bit    have_low, have_optimum;
    string line, key;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "table %s cannot be opened", path);

    cursor_lines = 0;
    up_lines     = 0;
    have_low     = 0;
    have_optimum = 0;
    dac_step_na   = 2000;
    dac_offset_na = 0;
    for (int i = 0; i < 16; i++) begin
      up_prbs[i]   = -1;
      up_random[i] = -1;
      for (int k = 0; k < 9; k++)
        cursor[i][k] = 0;
    end

    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if ($sscanf(line, "%s", key) != 1)
        continue;
      if (key.substr(0, 0) == "#")
        continue;

      if (key == "corner") begin
        count = $sscanf(line, "%s %s", key, corner) - 1;
      end else if (key == "length_m") begin
        count = $sscanf(line, "%s %d", key, length_m) - 1;
      end else if (key == "low_na") begin
        count    = $sscanf(line, "%s %d", key, value) - 1;
        have_low = (count == 1) && !$isunknown(value);
        low_na   = value;
      end else if (key == "cursor") begin
        count = $sscanf(line, "%s %d %d %d", key, code_index, tap, value) - 3;
        if (count != 1 || $isunknown({code_index, tap, value}) ||
            code_index < 0 || code_index > 15 || tap < -2 || tap > 6)
          $fatal(1, "table %s: bad cursor record: %s", path, line);
        cursor[code_index][tap + 2] = value;
        cursor_lines++;
      end else if (key == "up") begin
        count = $sscanf(line, "%s %d %d %d", key, code_index, permille_prbs, permille_random) - 3;
        if (count != 1 || $isunknown({code_index, permille_prbs, permille_random}) ||
            code_index < 0 || code_index > 15 || permille_prbs < 0 ||
            permille_prbs > 1000 || permille_random < 0 || permille_random > 1000)
          $fatal(1, "table %s: bad up record: %s", path, line);
        up_prbs[code_index]   = permille_prbs;
        up_random[code_index] = permille_random;
        up_lines++;
      end else if (key == "optimum") begin
        count        = $sscanf(line, "%s %d", key, value) - 1;
        have_optimum = (count == 1) && !$isunknown(value) && value >= 0 && value <= 15;
        optimum      = value;
      end else if (key == "spread_codes") begin
        count = $sscanf(line, "%s %d", key, value) - 1;
      end else if (key == "dac_step_na") begin
        count       = $sscanf(line, "%s %d", key, value) - 1;
        dac_step_na = value;
        if (count != 1 || $isunknown(value) || value <= 0)
          $fatal(1, "table %s: bad dac_step_na record: %s", path, line);
      end else if (key == "offset_na") begin
        count         = $sscanf(line, "%s %d", key, value) - 1;
        dac_offset_na = value;
        if (count != 1 || $isunknown(value))
          $fatal(1, "table %s: bad offset_na record: %s", path, line);
      end else begin
        $fatal(1, "table %s: unknown record: %s", path, line);
      end

      if (count != 1)
        $fatal(1, "table %s: garbled record: %s", path, line);
    end
    $fclose(fd);

    if (!have_low || !have_optimum || cursor_lines != 144 || up_lines != 16)
      $fatal(1, "table %s incomplete: %0d cursor and %0d up lines", path, cursor_lines, up_lines);
    for (int i = 0; i < 16; i++)
      if (up_prbs[i] < 0)
        $fatal(1, "table %s has no up line for code %0d", path, i);
  endtask

  // Restart the data and comparator streams
  task automatic configure(input bit random, input int offset, input int unsigned seed);
    random_data = random;
    offset_na   = offset;
    data_seed   = seed;
    cmp_seed    = seed * 32'd7919 + 32'd17;
    prbs_state  = 7'h7f;
    history     = '0;
  endtask

  function automatic bit next_bit();
    bit b;
    if (random_data) begin
      b = $urandom(data_seed) & 1;
    end else begin
      b          = prbs_state[6] ^ prbs_state[5];
      prbs_state = {prbs_state[5:0], b};
    end
    return b;
  endfunction

  // Slicer decision on bit i, which sits two places behind the newest bit
  function automatic bit decide(input logic [8:0] bits, input logic [7:0] dac_now, input logic [3:0] code_now);
    int level;
    level = low_na;
    for (int k = -2; k <= 6; k++)
      if (bits[k + 2])
        level += cursor[code_now][k + 2];
    return level > (dac_step_na * int'(dac_now) - 64000 + dac_offset_na + offset_na);
  endfunction

  function automatic logic [7:0] next_byte();
    logic [7:0] out;
    for (int i = 0; i < 8; i++) begin
      history = {history[7:0], next_bit()};
      out[i]  = en && decide(history, dac_pipe[LATENCY_WORDS - 1], code_pipe[LATENCY_WORDS - 1]);
      bits_sent++;
    end
    return out;
  endfunction

  // Up or down from the per mille table at the code the filter sees
  function automatic bit comparator_draw();
    int permille;
    permille = random_data ? up_random[code_pipe[LATENCY_WORDS - 1]] : up_prbs[code_pipe[LATENCY_WORDS - 1]];
    return ($urandom(cmp_seed) % 1000) < permille;
  endfunction

  initial begin
    word_clk  = 1'b0;
    byte_out  = '0;
    adapt_cmp = 1'b0;
    bits_sent = 0;
    for (int i = 0; i < LATENCY_WORDS; i++) begin
      dac_pipe[i]  = '0;
      code_pipe[i] = '0;
    end
    configure(0, 0, 1);
    forever #(HALF_WORD_PS) word_clk = ~word_clk;
  end

  // Delay the controls by the analog and demultiplexer latency
  always @(posedge word_clk) begin
    for (int i = LATENCY_WORDS - 1; i > 0; i--) begin
      dac_pipe[i]  <= dac_pipe[i - 1];
      code_pipe[i] <= code_pipe[i - 1];
    end
    dac_pipe[0]  <= dac;
    code_pipe[0] <= code;
  end

  // Change the byte halfway between word clock edges
  always @(word_clk) begin
    #(BYTE_SKEW_PS);
    if (rstb)
      byte_out = next_byte();
    else
      byte_out = '0;
  end

  // Latch the comparator shortly after its strobe
  always @(posedge cmp_strobe) begin
    #(1000);
    adapt_cmp = comparator_draw();
  end

endmodule
