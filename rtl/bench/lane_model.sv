// Lane stand-in from a logic table

`timescale 1ps / 1ps

module lane_model #(
  parameter int LATENCY_WORDS = 3
) (
  input  logic       rstb,
  input  logic       en,
  input  logic [7:0] dac,
  input  logic [3:0] code,
  input  logic       gain,
  input  logic [3:0] rc_trim,
  input  logic       rc_start,
  input  logic       half,
  input  logic       det_swap,
  input  logic       int_rst,
  input  logic       cmp_strobe,
  output logic       word_clk,
  output logic [7:0] byte_out,
  output logic       adapt_cmp,
  output logic       rc_done
);

  localparam int FULL_HALF_WORD_PS = 6400;
  localparam int LOW_GAIN_SPREAD   = 60;

  // Table contents
  string corner;
  int    length_m;
  int    bit_rate_mbps;
  int    low_na;
  int    dac_step_na;
  int    dac_offset_na;
  int    cursor [16][9];
  int    optimum;
  int    spread_codes;
  int    drift_prbs [16];
  int    drift_random [16];
  int    drift_sigma [16];
  int    mismatch_uv;
  int    cmp_offset_uv;
  int    ramp_ns [16];
  int    level_na [16][512];
  int    table_gain;
  int    table_trim;

  // Run settings and bench knobs
  int     offset_na;
  bit     random_data;
  bit     light;
  bit     alternate;
  bit     timer_stuck;
  int     wrong_one_in;
  integer data_seed;
  integer drift_seed;
  integer garbage_seed;
  integer wrong_seed;
  longint bits_sent;
  int     inject_left;
  int     inject_spacing;
  int     inject_countdown;
  int     injected;

  // Checks of the adaptation controls
  int     control_faults;
  int     decisions;
  int     wrong_decisions;
  int     wrong_place;
  longint integral_uv;
  int     swap_words [2];
  bit     first_swap;
  bit     last_swap;
  bit     last_up;

  logic [6:0] prbs_state;
  logic [8:0] history;
  logic [7:0] dac_pipe [LATENCY_WORDS];
  logic [3:0] code_pipe [LATENCY_WORDS];
  int         ramp_id;
  int         ramp_end;

  // Check that a field parsed as a known integer
  function automatic bit known(input integer value);
    return !$isunknown(value);
  endfunction

  task automatic table_error(input string path, input int line_number, input string message);
    $fatal(1, "table %s line %0d: %s", path, line_number, message);
  endtask

  // Read a table and stop the run on any missing, repeated or garbled record
  task automatic load_table(input string path);
    int     fd, count, line_number;
    integer index, tap, value, second, third;
    string  line, key, extra, name;
    bit     seen_cursor [16][9];
    bit     seen_drift [16];
    bit     seen_ramp [16];
    bit     seen [10];
    string  singles [10];
    int     single;

    singles = '{"corner", "length_m", "bit_rate_mbps", "low_na", "dac_step_na", "offset_na",
                "optimum", "spread_codes", "mismatch_uv", "cmp_offset_uv"};
    foreach (seen_cursor[i, k])
      seen_cursor[i][k] = 0;
    foreach (seen_drift[i]) begin
      seen_drift[i] = 0;
      seen_ramp[i]  = 0;
    end
    foreach (seen[i])
      seen[i] = 0;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "table %s cannot be opened", path);

    line_number = 0;
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      line_number++;
      if ($sscanf(line, "%s", key) != 1)
        continue;
      if (key.substr(0, 0) == "#")
        continue;

      if (key == "cursor" || key == "drift" || key == "rc_ramp_ns") begin
        // Indexed records
        if (key == "cursor") begin
          count = $sscanf(line, "%s %d %d %d %s", key, index, tap, value, extra);
          if (count != 4 || !known(index) || !known(tap) || !known(value))
            table_error(path, line_number, "garbled cursor record");
          if (index < 0 || index > 15 || tap < -2 || tap > 6)
            table_error(path, line_number, "cursor out of range");
          if (seen_cursor[index][tap + 2])
            table_error(path, line_number, "repeated cursor record");
          seen_cursor[index][tap + 2] = 1;
          cursor[index][tap + 2]      = value;
        end else if (key == "drift") begin
          count = $sscanf(line, "%s %d %d %d %d %s", key, index, value, second, third, extra);
          if (count != 5 || !known(index) || !known(value) || !known(second) || !known(third))
            table_error(path, line_number, "garbled drift record");
          if (index < 0 || index > 15 || third < 0)
            table_error(path, line_number, "drift out of range");
          if (seen_drift[index])
            table_error(path, line_number, "repeated drift record");
          seen_drift[index]   = 1;
          drift_prbs[index]   = value;
          drift_random[index] = second;
          drift_sigma[index]  = third;
        end else begin
          count = $sscanf(line, "%s %d %d %s", key, index, value, extra);
          if (count != 3 || !known(index) || !known(value))
            table_error(path, line_number, "garbled rc_ramp_ns record");
          if (index < 0 || index > 15 || value <= 0)
            table_error(path, line_number, "rc_ramp_ns out of range");
          if (seen_ramp[index])
            table_error(path, line_number, "repeated rc_ramp_ns record");
          seen_ramp[index] = 1;
          ramp_ns[index]   = value;
        end
      end else begin
        // Single records
        single = -1;
        foreach (singles[i])
          if (singles[i] == key)
            single = i;
        if (single < 0)
          table_error(path, line_number, {"unknown record ", key});
        if (seen[single])
          table_error(path, line_number, {"repeated record ", key});
        seen[single] = 1;
        if (key == "corner") begin
          count = $sscanf(line, "%s %s %s", key, name, extra);
          if (count != 2)
            table_error(path, line_number, "garbled corner record");
          corner = name;
        end else begin
          count = $sscanf(line, "%s %d %s", key, value, extra);
          if (count != 2 || !known(value))
            table_error(path, line_number, {"garbled record ", key});
          if (key == "length_m") begin
            if (value < 0) table_error(path, line_number, "length out of range");
            length_m = value;
          end else if (key == "bit_rate_mbps") begin
            if (value != 1250 && value != 625) table_error(path, line_number, "rate out of range");
            bit_rate_mbps = value;
          end else if (key == "low_na") begin
            if (value < 0) table_error(path, line_number, "low_na out of range");
            low_na = value;
          end else if (key == "dac_step_na") begin
            if (value <= 0) table_error(path, line_number, "dac_step_na out of range");
            dac_step_na = value;
          end else if (key == "optimum") begin
            if (value < 0 || value > 15) table_error(path, line_number, "optimum out of range");
            optimum = value;
          end else if (key == "spread_codes") begin
            if (value < 0 || value > 255) table_error(path, line_number, "spread out of range");
            spread_codes = value;
          end else if (key == "offset_na") begin
            dac_offset_na = value;
          end else if (key == "mismatch_uv") begin
            mismatch_uv = value;
          end else begin
            cmp_offset_uv = value;
          end
        end
      end
    end
    $fclose(fd);

    // Check completeness
    foreach (singles[i])
      if (!seen[i])
        $fatal(1, "table %s has no %s record", path, singles[i]);
    foreach (seen_cursor[i, k])
      if (!seen_cursor[i][k])
        $fatal(1, "table %s has no cursor %0d %0d", path, i, k - 2);
    foreach (seen_drift[i]) begin
      if (!seen_drift[i])
        $fatal(1, "table %s has no drift record for code %0d", path, i);
      if (!seen_ramp[i])
        $fatal(1, "table %s has no rc_ramp_ns record for trim %0d", path, i);
    end

    // Tabulate the slicer level of every code and bit history
    for (int c = 0; c < 16; c++)
      for (int h = 0; h < 512; h++) begin
        level_na[c][h] = low_na;
        for (int k = 0; k < 9; k++)
          if (h[k])
            level_na[c][h] += cursor[c][k];
      end

    // The table was made at the gain and trim that the logic should choose
    table_gain = (spread_codes > LOW_GAIN_SPREAD) ? 0 : 1;
    table_trim = search_trim();
  endtask

  // Count the word periods of a ramp. Done rises 1 ps late so that it never meets a clock edge.
  function automatic int ramp_count(input int trim, input bit half_rate);
    int period_ps;
    period_ps = half_rate ? 4 * FULL_HALF_WORD_PS : 2 * FULL_HALF_WORD_PS;
    return (ramp_ns[trim] * 1000 + 1 + period_ps - 1) / period_ps;
  endfunction

  // Trim that the logic's search picks at the table's rate, where the table's drift holds
  function automatic int search_trim();
    bit half_rate;
    int expected, found, error_found, error_next;
    half_rate = (bit_rate_mbps == 625);
    expected  = half_rate ? 100 : 200;
    found     = 0;
    for (int t = 0; t < 16; t++)
      if (ramp_count(t, half_rate) <= expected)
        found = t;
    if (found < 15) begin
      error_found = ramp_count(found, half_rate) - expected;
      error_next  = ramp_count(found + 1, half_rate) - expected;
      if ((error_next < 0 ? -error_next : error_next) < (error_found < 0 ? -error_found : error_found))
        found++;
    end
    return found;
  endfunction

  // Restart the data and comparator streams
  task automatic configure(input bit random, input int offset, input int unsigned seed);
    random_data     = random;
    offset_na       = offset;
    data_seed       = seed;
    drift_seed      = seed * 7919 + 17;
    garbage_seed    = seed * 104729 + 3;
    wrong_seed      = seed * 5413 + 11;
    light           = 1;
    alternate       = 0;
    timer_stuck     = 0;
    wrong_one_in    = 0;
    decisions       = 0;
    wrong_decisions = 0;
    inject_left     = 0;
    injected        = 0;
    prbs_state      = 7'h7f;
    history         = '0;
  endtask

  // Flip one decided bit every spacing bits, count times
  task automatic inject_errors(input int count, input int spacing);
    inject_left      = count;
    inject_spacing   = spacing;
    inject_countdown = spacing;
  endtask

  function automatic bit next_bit();
    bit b;
    if (random_data) begin
      b = $random(data_seed) & 1;
    end else begin
      b          = prbs_state[6] ^ prbs_state[5];
      prbs_state = {prbs_state[5:0], b};
    end
    return b;
  endfunction

  function automatic int word_period_ps();
    return half ? 4 * FULL_HALF_WORD_PS : 2 * FULL_HALF_WORD_PS;
  endfunction

  function automatic bit rate_matches();
    return half == (bit_rate_mbps == 625);
  endfunction

  // Slicer decision on the bit two places behind the newest one
  function automatic bit decide(input logic [8:0] bits, input logic [7:0] dac_now, input logic [3:0] code_now);
    int level;
    level = light ? level_na[code_now][bits] : 0;
    return level > (dac_step_na * int'(dac_now) - 64000 + dac_offset_na + offset_na);
  endfunction

  function automatic logic [7:0] next_byte();
    logic [7:0] out;
    for (int i = 0; i < 8; i++) begin
      history = {history[7:0], next_bit()};
      if (!en)
        out[i] = 1'b0;
      else if (!rate_matches())
        out[i] = $random(garbage_seed) & 1;
      else
        out[i] = decide(history, dac_pipe[LATENCY_WORDS - 1], code_pipe[LATENCY_WORDS - 1]);

      if (en && inject_left > 0) begin
        inject_countdown--;
        if (inject_countdown == 0) begin
          out[i]           = !out[i];
          inject_left--;
          injected++;
          inject_countdown = inject_spacing;
        end
      end
      bits_sent++;
    end
    return out;
  endfunction

  // Detector difference of one word at the code, trim and gain that the filter sees
  function automatic int word_drift_uv();
    int index, drift;
    index = int'(code_pipe[LATENCY_WORDS - 1]) + int'(rc_trim) - table_trim;
    index = (index < 0) ? 0 : (index > 15) ? 15 : index;
    if (!light || !en)
      drift = 0;
    else if (random_data)
      drift = $dist_normal(drift_seed, drift_random[index], drift_sigma[index]);
    else
      drift = drift_prbs[index];
    // Scale the power eight times to the other gain
    if (gain > table_gain)
      drift = drift * 8;
    else if (gain < table_gain)
      drift = drift / 8;
    return drift + (det_swap ? -mismatch_uv : mismatch_uv);
  endfunction

  task automatic control_fault(input string message);
    control_faults++;
    if (control_faults <= 5)
      $display("FAIL adaptation_controls: %s at %0t ps", message, $time);
  endtask

  initial begin
    word_clk       = 1'b0;
    byte_out       = '0;
    adapt_cmp      = 1'b0;
    rc_done        = 1'b0;
    bits_sent      = 0;
    control_faults = 0;
    integral_uv    = 0;
    swap_words     = '{0, 0};
    last_up        = 0;
    ramp_id        = 0;
    bit_rate_mbps  = 1250;
    for (int i = 0; i < LATENCY_WORDS; i++) begin
      dac_pipe[i]  = '0;
      code_pipe[i] = '0;
    end
    configure(0, 0, 1);
    forever #(word_period_ps() / 2) word_clk = ~word_clk;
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

  // Change the byte a quarter word after each word clock edge
  always @(word_clk) begin
    #(word_period_ps() / 4);
    if (rstb)
      byte_out = next_byte();
    else
      byte_out = '0;
  end

  // Integrate the detector difference over each word outside reset
  always @(negedge word_clk) begin
    if (int_rst) begin
      integral_uv = 0;
      swap_words  = '{0, 0};
      if (cmp_strobe)
        control_fault("strobe during integrator reset");
    end else if (!cmp_strobe) begin
      integral_uv += word_drift_uv();
      if (swap_words[0] + swap_words[1] == 0)
        first_swap = det_swap;
      last_swap = det_swap;
      swap_words[det_swap]++;
    end
  end

  // Decide on the strobe against the comparator offset
  always @(posedge cmp_strobe) begin
    if (int_rst)
      control_fault("strobe rises during integrator reset");
    if (swap_words[0] != swap_words[1])
      control_fault($sformatf("%0d and %0d words in the two swap states", swap_words[0], swap_words[1]));
    if (first_swap != last_swap)
      control_fault("integration ends in the other swap state than it began");
    #(1000);
    if (alternate)
      last_up = !last_up;
    else
      last_up = integral_uv > cmp_offset_uv;

    // Give the wrong answer on one decision in each group of wrong_one_in, at a seeded place
    if (wrong_one_in > 0 && decisions % wrong_one_in == 0)
      wrong_place = $unsigned($random(wrong_seed)) % wrong_one_in;
    if (wrong_one_in > 0 && decisions % wrong_one_in == wrong_place) begin
      wrong_decisions++;
      adapt_cmp = !last_up;
    end else begin
      adapt_cmp = last_up;
    end
    decisions++;
  end

  always @(posedge int_rst) begin
    if (cmp_strobe)
      control_fault("integrator reset during strobe");
  end

  // Raise done one ramp after start, at the trim of that moment
  always @(posedge rc_start) begin
    ramp_id++;
    ramp_end <= #(ramp_ns[rc_trim] * 1000 + 1) ramp_id;
  end

  always @(ramp_end) begin
    if (ramp_end == ramp_id && rc_start && !timer_stuck)
      rc_done = 1'b1;
  end

  always @(negedge rc_start) begin
    rc_done = 1'b0;
    ramp_id++;
  end

endmodule
