// CITRAL logic testbench

`timescale 1ps / 1ps

module citral_tb;

  localparam int OUTPUT_COUNT = 18;
  localparam int LOCK_WORDS   = 8192;
  localparam int SETTLE_LIMIT = 4096;
  localparam int DARK_WORDS   = 16384;
  localparam int ADAPT_WORDS  = 8192;

  // STATUS shows a state one word after the sequencer enters it, and the adaptation takes its start
  // one word after its state, so the flags rise these many words after the state seen in STATUS.
  localparam int DARK_FLAG_WORDS  = DARK_WORDS - 1;
  localparam int ADAPT_FLAG_WORDS = ADAPT_WORDS;

  `include "closed_loop.svh"

  string cases_dir;
  int    failures;
  string missed;
  bit    unknown_seen [OUTPUT_COUNT];
  bit    check_known;
  bit    dark_timeout, cal_fail_flagged, codes_held;
  int    settle_words_10m, settle_words_50m;
  int    adapt_words_10m, adapt_words_50m;
  int    adapt_timeout_words;
  int    trim_changes;
  bit    trace_states;

  // Words since reset release, which comes two edges after rstb rises
  int words;

  // Sequencer state as read from STATUS, and the word each state was last entered
  logic [15:0] status;
  int          state;
  int          entered [16];
  int          cal_entries [$];
  logic [4:0]  address_sampled;

  // Code band of the current case
  int band_optimum;
  int last_outside;

  string output_names [OUTPUT_COUNT] = '{
    "word", "dac", "code", "gain", "rc_trim", "rc_start", "half", "det_swap", "int_rst",
    "cmp_strobe", "en", "locked", "no_light", "cal_failed", "adapt_timeout",
    "code_at_limit", "settled", "reg_rdata"
  };

  // Report a check, and list it when it fails
  task automatic check(input bit ok, input string name, input string detail);
    if (ok) begin
      $display("PASS %s: %s", name, detail);
    end else begin
      $display("FAIL %s: %s", name, detail);
      failures++;
      missed = {missed, " ", name};
    end
  endtask

  function automatic int distance(input int a, input int b);
    return (a > b) ? a - b : b - a;
  endfunction

  // Flag each output the first time it is unknown
  task automatic note_unknown_outputs();
    logic unknown [OUTPUT_COUNT];
    unknown = '{$isunknown(word), $isunknown(dac), $isunknown(code), $isunknown(gain),
                $isunknown(rc_trim), $isunknown(rc_start), $isunknown(half), $isunknown(det_swap),
                $isunknown(int_rst), $isunknown(cmp_strobe), $isunknown(en), $isunknown(locked),
                $isunknown(no_light), $isunknown(cal_failed), $isunknown(adapt_timeout),
                $isunknown(code_at_limit), $isunknown(settled), $isunknown(reg_rdata)};
    for (int i = 0; i < OUTPUT_COUNT; i++)
      if (unknown[i] && !unknown_seen[i]) begin
        unknown_seen[i] = 1;
        $display("FAIL unknown_output: %s at %0t ps", output_names[i], $time);
        failures++;
        missed = {missed, " unknown_", output_names[i]};
      end
  endtask

  // Check the outputs on every falling edge, where they are stable
  always @(negedge word_clk)
    if (check_known)
      note_unknown_outputs();

  // Note the first rising edge
  bit clock_seen;

  always @(posedge word_clk)
    clock_seen = 1;

  // Count words and follow the sequencer through STATUS
  always @(posedge word_clk) begin
    if (rstb)
      words <= words + 1;
    address_sampled <= reg_addr;
  end

  always @(negedge word_clk) begin
    if (rstb && words >= 0) begin
      if (address_sampled == STATUS) begin
        status = reg_rdata;
        if (int'(reg_rdata[3:0]) != state) begin
          state          = reg_rdata[3:0];
          entered[state] = words;
          if (state == STATE_FIRST_CALIBRATION)
            cal_entries.push_back(words);
          if (trace_states)
            $display("state %0d at word %0d, dac %0d, code %0d", state, words, dac, code);
        end
      end
      if (code > band_optimum + 1 || code + 1 < band_optimum)
        last_outside = words;
    end
  end

  // Compare every finished ramp's count with the word periods the stand-in's timer took
  int ramp_checks, ramp_mismatches;

  always @(negedge rc_start) begin
    if (rc_done && !model.timer_stuck) begin
      ramp_checks++;
      if ((dut.trim.count - 1) != model.ramp_count(rc_trim, half)) begin
        ramp_mismatches++;
        if (ramp_mismatches <= 5)
          $display("FAIL ramp_count: trim %0d counted %0d, timer took %0d periods", rc_trim,
                   (dut.trim.count - 1), model.ramp_count(rc_trim, half));
      end
    end
  end

  always @(posedge rc_trim[0] or negedge rc_trim[0] or posedge rc_trim[1] or negedge rc_trim[1] or
           posedge rc_trim[2] or negedge rc_trim[2] or posedge rc_trim[3] or negedge rc_trim[3])
    trim_changes++;

  // Compare the word with the two bytes seen at the last falling and rising edges
  logic [7:0] byte_seen [3];
  int         word_checks, word_mismatches;

  always @(word_clk) begin
    byte_seen[2] = byte_seen[1];
    byte_seen[1] = byte_seen[0];
    byte_seen[0] = byte_in;
    if (!word_clk && rstb && words >= 2) begin
      word_checks++;
      if (word !== {byte_seen[1], byte_seen[2]})
        word_mismatches++;
    end
  end

  // Bench copy of CTRL, taken from the writes on the port
  logic [15:0] ctrl_copy;

  always @(posedge word_clk or negedge rstb) begin
    if (!rstb)
      ctrl_copy <= CTRL_ENABLE;
    else if (reg_we && reg_addr == CTRL)
      ctrl_copy <= {10'd0, reg_wdata[5:0]};
  end

  // Reference of the adaptation, fed with the decisions that the stand-in gives. It follows the
  // sequencer's start and park pulses, and takes a decision on every strobe word that ends with
  // en high outside manual mode.
  logic [3:0] ref_code;
  bit         ref_settled, ref_at_limit, ref_active, ref_have_step, ref_last_up;
  int         ref_votes, ref_limit_count, ref_step_count, ref_turning;
  int         ref_reversals [$];
  int         ref_decisions, ref_steps, ref_mismatches;

  task automatic reference_clear(input logic [3:0] code_now, input bit active);
    ref_code        = code_now;
    ref_active      = active;
    ref_settled     = 0;
    ref_at_limit    = 0;
    ref_votes       = 0;
    ref_have_step   = 0;
    ref_limit_count = 0;
    ref_step_count  = 0;
    ref_reversals.delete();
  endtask

  task automatic reference_decision(input bit up);
    int code_before, next_votes;
    bit step_up, step_down, push_out, reversal, settle, settle_at_limit;

    ref_decisions++;
    code_before = ref_code;

    // Resume after a settle only with the track bit set, from a cleared count
    if (!ref_active) begin
      if (!ctrl_copy[3]) begin
        ref_mismatches++;
        if (ref_mismatches <= 5)
          $display("FAIL adaptation_reference: decision at word %0d while the code is held", words);
      end
      ref_active = 1;
      ref_votes  = 0;
    end

    // Count the vote and find the step
    next_votes      = ref_votes + (up ? 1 : -1);
    step_up         = next_votes >= 4 && code_before != 15;
    step_down       = next_votes <= -4 && code_before != 0;
    push_out        = (code_before == 15 && next_votes > 0) || (code_before == 0 && next_votes < 0);
    reversal        = ref_have_step && ((step_up && !ref_last_up) || (step_down && ref_last_up));
    settle          = reversal && ref_reversals.size() >= 3 &&
                      ref_step_count - ref_reversals[ref_reversals.size() - 3] <= 15;
    settle_at_limit = !settle && push_out && ref_limit_count == 15;

    if (step_up || step_down) begin
      ref_steps++;
      if (reversal)
        ref_reversals.push_back(ref_step_count);
      ref_step_count++;
      ref_code      = step_up ? code_before + 1 : code_before - 1;
      ref_votes     = 0;
      ref_last_up   = step_up;
      ref_have_step = 1;
    end else if (next_votes >= 4) begin
      ref_votes = 4;
    end else if (next_votes <= -4) begin
      ref_votes = -4;
    end else begin
      ref_votes = next_votes;
    end
    ref_limit_count = push_out ? (ref_limit_count + 1) % 32 : 0;

    // Settle between the last two turning points, or at the end stop
    if (settle) begin
      ref_code     = (ref_turning + code_before) / 2;
      ref_settled  = 1;
      ref_at_limit = 0;
    end else if (settle_at_limit) begin
      ref_settled  = 1;
      ref_at_limit = 1;
    end
    if (reversal)
      ref_turning = code_before;
    if ((settle || settle_at_limit) && !ctrl_copy[3])
      ref_active = 0;
  endtask

  always @(posedge word_clk) begin
    if (!rstb)
      reference_clear(4'd0, 0);
    else if (dut.adaptation_start || dut.adaptation_park)
      reference_clear(dut.adaptation_start ? 4'd8 : 4'd0, dut.adaptation_start);
    else if (cmp_strobe && en && !ctrl_copy[4])
      reference_decision(adapt_cmp);
  end

  // Compare the code and the settle flags with the reference once the edge has passed
  always @(negedge word_clk) begin
    if (rstb && words >= 0) begin
      if ((!ctrl_copy[4] && code !== ref_code) || settled !== ref_settled || code_at_limit !== ref_at_limit) begin
        ref_mismatches++;
        if (ref_mismatches <= 5)
          $display("FAIL adaptation_reference: word %0d, code %0d settled %0d at_limit %0d, reference %0d %0d %0d",
                   words, code, settled, code_at_limit, ref_code, ref_settled, ref_at_limit);
        reference_clear(code, ref_active);
        ref_settled  = settled;
        ref_at_limit = code_at_limit;
      end
    end
  end

  // Ones of each calibration window, counted from the words that the bench sees. A probe waits
  // 6 words and counts the next 16, restarts on every paused word, and the 18th probe ends the search.
  logic [8:0] ones_model;
  bit         probe_on;
  int         probe_number, probe_words, probe_ones, windows_counted;

  always @(posedge word_clk) begin
    if (!rstb) begin
      probe_on   = 0;
      ones_model = '0;
    end else if (dut.calibration_start) begin
      probe_on     = 1;
      probe_number = 0;
      probe_words  = 0;
      probe_ones   = 0;
    end else if (dut.abort) begin
      probe_on = 0;
    end else if (probe_on && (!en || ctrl_copy[4])) begin
      probe_words = 0;
      probe_ones  = 0;
    end else if (probe_on) begin
      if (probe_words >= 6)
        probe_ones += $countones(word);
      if (probe_words == 21) begin
        ones_model = probe_ones;
        windows_counted++;
        probe_number++;
        probe_words = 0;
        probe_ones  = 0;
        probe_on    = probe_number < 18;
      end else begin
        probe_words++;
      end
    end
  end

  // Errors injected into the words loaded so far, by word
  int injected_by_word [8];

  always @(posedge word_clk)
    injected_by_word[(words + 9) % 8] = model.injected;

  // Register reads while the codes move. Each word reads one address: one whose value has just
  // changed if any, else the next of the list. A read must return the value one word earlier,
  // and the PRBS counts must grow by the words and the injected errors since their last read.
  bit          sweep_on, sweep_pending;
  logic [4:0]  sweep_list [$];
  int          sweep_next;
  logic [4:0]  sweep_address;
  logic [15:0] sweep_expected, sweep_mask;
  bit          sweep_moving;
  logic [15:0] value_before [16];
  int          sweep_reads [16], sweep_wrong [16], sweep_moved [16];
  bit          prbs_read_before [2];
  logic [15:0] prbs_value_before [2];
  int          prbs_base_before [2];

  function automatic logic [15:0] register_model(input logic [4:0] address);
    case (address)
      CTRL:    return ctrl_copy;
      STATUS:  return {5'd0, 1'b0, code_at_limit, adapt_timeout, no_light, cal_failed, settled, locked, 4'd0};
      DAC:     return {8'd0, dac};
      CODE:    return {12'd0, code};
      TRIM:    return {12'd0, rc_trim};
      GAIN:    return {15'd0, gain};
      ONES:    return {7'd0, ones_model};
      default: return 'x;
    endcase
  endfunction

  // Compare the flags of STATUS, and the trim failure unless the timer is stuck. The sequencer state
  // is read, not modelled.
  function automatic logic [15:0] register_mask(input logic [4:0] address);
    if (address == STATUS)
      return model.timer_stuck ? 16'h03f0 : 16'h07f0;
    return 16'hffff;
  endfunction

  // Start reading the addresses of sweep_list, which the case sets first
  task automatic sweep_start();
    sweep_next = 0;
    foreach (sweep_reads[i]) begin
      sweep_reads[i] = 0;
      sweep_wrong[i] = 0;
      sweep_moved[i] = 0;
      value_before[i] = register_model(i);
    end
    prbs_read_before = '{0, 0};
    sweep_pending    = 0;
    @(negedge word_clk);
    sweep_on = 1;
  endtask

  task automatic sweep_stop();
    sweep_on = 0;
    @(negedge word_clk);
    sweep_pending = 0;
    reg_addr      = STATUS;
  endtask

  task automatic sweep_fault(input logic [4:0] address, input logic [15:0] value, input logic [15:0] expected);
    sweep_wrong[address]++;
    if (sweep_wrong[address] <= 3)
      $display("FAIL register_read: %s read %h at word %0d, expected %h", register_name(address), value, words,
               expected);
  endtask

  always @(negedge word_clk) begin
    logic [15:0] value_now [16];
    logic [4:0]  address;
    int          index, side, injected_then;

    if (sweep_on) begin
      // Check the read addressed a word ago
      if (sweep_pending) begin
        sweep_reads[sweep_address]++;
        if (sweep_address == PRBS_ERRORS || sweep_address == PRBS_WORDS) begin
          side          = (sweep_address == PRBS_WORDS);
          injected_then = injected_by_word[(words + 6) % 8];
          if (prbs_read_before[side]) begin
            sweep_expected = prbs_value_before[side] + ((side ? words : injected_then) - prbs_base_before[side]);
            if (reg_rdata !== sweep_expected)
              sweep_fault(sweep_address, reg_rdata, sweep_expected);
            if (reg_rdata != prbs_value_before[side])
              sweep_moved[sweep_address]++;
          end
          prbs_read_before[side]  = 1;
          prbs_value_before[side] = reg_rdata;
          prbs_base_before[side]  = side ? words : injected_then;
        end else begin
          if ((reg_rdata & sweep_mask) !== (sweep_expected & sweep_mask) ||
              (sweep_address == STATUS && reg_rdata[3:0] > 7))
            sweep_fault(sweep_address, reg_rdata, sweep_expected);
          if (sweep_moving)
            sweep_moved[sweep_address]++;
        end
      end

      // Read an address that has just moved, else the next of the list
      foreach (value_now[i])
        value_now[i] = register_model(i);
      address = sweep_list[sweep_next];
      for (int k = 0; k < sweep_list.size(); k++) begin
        index = (sweep_next + k) % sweep_list.size();
        if ((value_now[sweep_list[index]] & register_mask(sweep_list[index])) !==
            (value_before[sweep_list[index]] & register_mask(sweep_list[index]))) begin
          address = sweep_list[index];
          break;
        end
      end
      sweep_next     = (sweep_next + 1) % sweep_list.size();
      sweep_address  = address;
      sweep_expected = value_now[address];
      sweep_mask     = register_mask(address);
      sweep_moving   = (value_now[address] & sweep_mask) !== (value_before[address] & sweep_mask);
      sweep_pending  = 1;
      reg_addr       = address;
      foreach (value_now[i])
        value_before[i] = value_now[i];
    end
  end

  // Start a case from reset on a table
  task automatic start_case(input string table_name, input bit random, input int offset_na, input int unsigned seed);
    words        = -2;
    state        = 0;
    last_outside = -1;
    foreach (entered[i])
      entered[i] = -1;
    cal_entries.delete();
    reset_lane({cases_dir, "/", table_name}, random, offset_na, seed);
    band_optimum = model.optimum;
  endtask

  task automatic run_until(input int word_count);
    while (words < word_count)
      @(negedge word_clk);
  endtask

  task automatic run_words(input int count);
    run_until(words + count);
  endtask

  task automatic run_to_state(input int target, input int word_limit);
    while (state != target && words < word_limit)
      @(negedge word_clk);
  endtask

  task automatic run_to_lock(input int word_limit);
    while (!locked && words < word_limit)
      @(negedge word_clk);
  endtask

  // Expected DAC and spread from the full PRBS7 pattern at calibration code 0
  task automatic expected_crossings(output real center, output int spread);
    logic [6:0] lfsr;
    logic [8:0] history;
    bit         pattern [136];
    int         ones, high_crossing, low_crossing;

    lfsr = 7'h7f;
    for (int i = 0; i < 136; i++) begin
      pattern[i] = lfsr[6] ^ lfsr[5];
      lfsr       = {lfsr[5:0], pattern[i]};
    end

    high_crossing = -1;
    low_crossing  = -1;
    for (int level = 0; level < 256; level++) begin
      ones = 0;
      for (int i = 0; i < 127; i++) begin
        for (int k = 0; k < 9; k++)
          history[k] = pattern[i + 8 - k];
        ones += model.decide(history, level[7:0], 4'd0);
      end
      if (4 * ones >= 3 * 127)
        high_crossing = level;
      if (4 * ones >= 127)
        low_crossing = level;
    end
    center = (high_crossing + low_crossing + 1) / 2.0;
    spread = low_crossing - high_crossing;
  endtask

  // Trim must be the search's pick and within one word period of the nearest ramp
  function automatic bit trim_ok(input int trim);
    int target_ps, error_found, error_best;
    target_ps  = 200 * 12800;
    error_best = -1;
    for (int t = 0; t < 16; t++)
      if (error_best < 0 || distance(model.ramp_ns[t] * 1000, target_ps) < error_best)
        error_best = distance(model.ramp_ns[t] * 1000, target_ps);
    error_found = distance(model.ramp_ns[trim] * 1000, target_ps);
    return (trim == model.table_trim) && (error_found - error_best < ((model.bit_rate_mbps == 625) ? 25600 : 12800));
  endfunction

  function automatic bit flags_clear();
    return !no_light && !cal_failed && !adapt_timeout && !code_at_limit;
  endfunction

  // Bring the lane up on a table and check every trained code
  task automatic bringup_case(input string name, input string table_name, input bit random,
                              input int unsigned seed, input bit gain_high,
                              output int settle_words, output int adapt_words);
    real center;
    int  spread, error;

    start_case(table_name, random, 0, seed);
    expected_crossings(center, spread);
    run_to_lock(LOCK_WORDS);
    run_words(4);

    error        = distance(code, band_optimum);
    settle_words = last_outside + 1;
    adapt_words  = (settle_words > entered[STATE_ADAPT]) ? settle_words - entered[STATE_ADAPT] : 0;
    check(trim_ok(rc_trim), {name, "_trim"},
          $sformatf("rc_trim %0d, expected %0d", rc_trim, model.table_trim));
    if (!random)
      check(dac >= center - 1.0 && dac <= center + 1.0, {name, "_dac"},
            $sformatf("dac %0d, crossings' midpoint %.1f", dac, center));
    check(gain == gain_high, {name, "_gain"}, $sformatf("gain %0d, expected %0d", gain, gain_high));
    check(locked && settled && error <= 1 && adapt_words < SETTLE_LIMIT && flags_clear(), name,
          $sformatf("locked %0d, code %0d, optimum %0d, settle_words %0d, adapt_words %0d, flags %b",
                    locked, code, band_optimum, settle_words, adapt_words,
                    {no_light, cal_failed, adapt_timeout, code_at_limit}));
  endtask

  // Calibration alone with a threshold offset
  task automatic calibration_case(input string name, input string table_name, input int offset_na,
                                  input bit gain_high);
    real center;
    int  spread;
    start_case(table_name, 0, offset_na, 1);
    expected_crossings(center, spread);
    run_to_state(STATE_ADAPT, 4000);
    check(dac >= center - 1.0 && dac <= center + 1.0 && gain == gain_high && !no_light && !cal_failed,
          name, $sformatf("dac %0d, crossings' midpoint %.1f, gain %0d, no_light %0d, cal_failed %0d",
                          dac, center, gain, no_light, cal_failed));
  endtask

  // Ones of a 256-bit calibration window at every DAC code, least and most over the PRBS7 phases
  int window_least [256];
  int window_most [256];

  task automatic window_counts();
    logic [6:0] lfsr;
    logic [8:0] history;
    bit         pattern [136];
    bit         above [127];
    int         period_ones, pair;

    lfsr = 7'h7f;
    for (int i = 0; i < 136; i++) begin
      pattern[i] = lfsr[6] ^ lfsr[5];
      lfsr       = {lfsr[5:0], pattern[i]};
    end

    for (int level = 0; level < 256; level++) begin
      period_ones = 0;
      for (int i = 0; i < 127; i++) begin
        for (int k = 0; k < 9; k++)
          history[k] = pattern[i + 8 - k];
        above[i]     = model.decide(history, level[7:0], 4'd0);
        period_ones += above[i];
      end

      // Add the two bits that a window holds beyond two whole periods
      window_least[level] = 256;
      window_most[level]  = 0;
      for (int i = 0; i < 127; i++) begin
        pair = 2 * period_ones + above[i] + above[(i + 1) % 127];
        if (pair < window_least[level]) window_least[level] = pair;
        if (pair > window_most[level]) window_most[level] = pair;
      end
    end
  endtask

  // Eighths of a code past the kept code, rounded half up
  function automatic int rule_eighths(input int kept_ones, input int refused_ones, input int level);
    return (16 * (kept_ones - level) + kept_ones - refused_ones) / (2 * (kept_ones - refused_ones));
  endfunction

  // Crossing of one ones level by the interpolation rule, with its fraction over the window phases.
  // A code whose count can fall on either side of the level makes the case unclear.
  task automatic rule_crossing(input int level, output int kept, output int least, output int most,
                               output bit clear);
    kept  = -1;
    clear = 1;
    for (int code = 0; code < 256; code++) begin
      if (window_least[code] < level && window_most[code] >= level)
        clear = 0;
      if (window_least[code] >= level)
        kept = code;
    end
    least = 0;
    most  = 0;
    if (kept < 0)
      clear = 0;
    else if (kept < 255) begin
      least = rule_eighths(window_least[kept], window_least[kept + 1], level);
      most  = rule_eighths(window_most[kept], window_most[kept + 1], level);
    end
  endtask

  // Calibration on the graded table, where the DAC must be the interpolation rule's code. The case is
  // built so that mirroring each fraction (8 - F) moves the code, which checks the order of the two codes.
  task automatic graded_case(input string name, input int offset_na, input bit nearer_above);
    int high_code, high_least, high_most, low_code, low_least, low_most;
    int dac_least, dac_most, mirrored_least, mirrored_most, integer_code;
    bit high_clear, low_clear, ordered, ok;

    start_case("tables_graded.txt", 0, offset_na, 1);
    window_counts();
    rule_crossing(192, high_code, high_least, high_most, high_clear);
    rule_crossing(64, low_code, low_least, low_most, low_clear);

    // Code from the rule, and from the same crossings with each fraction mirrored
    dac_least      = (8 * (high_code + low_code) + high_least + low_least + 8) / 16;
    dac_most       = (8 * (high_code + low_code) + high_most + low_most + 8) / 16;
    mirrored_least = (8 * (high_code + low_code) + 16 - high_most - low_most + 8) / 16;
    mirrored_most  = (8 * (high_code + low_code) + 16 - high_least - low_least + 8) / 16;
    integer_code   = (high_code + low_code + 1) / 2;
    ordered        = nearer_above ? (high_least >= 5 && low_least >= 5) : (high_most <= 3 && low_most <= 3);

    run_to_state(STATE_ADAPT, 4000);
    ok = high_clear && low_clear && ordered && dac_least == dac_most &&
         (dac_least < mirrored_least || dac_least > mirrored_most) &&
         dac == dac_least && gain == 1 && !no_light && !cal_failed;
    check(ok, name, $sformatf({"dac %0d, rule %0d to %0d, mirrored %0d to %0d, integer midpoint %0d, ",
                               "crossings %0d + %0d..%0d/8 and %0d + %0d..%0d/8 (logic %0d/8 and %0d/8), ",
                               "clear %0d%0d, gain %0d, flags %b"},
                              dac, dac_least, dac_most, mirrored_least, mirrored_most, integer_code,
                              high_code, high_least, high_most, low_code, low_least, low_most,
                              dut.calibration.position_high, dut.calibration.position_low,
                              high_clear, low_clear, gain, {no_light, cal_failed}));
  endtask

  function automatic int unknown_count();
    int count = 0;
    for (int i = 0; i < OUTPUT_COUNT; i++)
      count += unknown_seen[i];
    return count;
  endfunction

  // Enter idle by pin or CTRL bit and count the words until en falls
  task automatic idle_enter(input bit use_pin, output int fall_words);
    if (use_pin) begin
      @(negedge word_clk);
      idle = 1'b1;
    end else begin
      reg_write(CTRL, CTRL_ENABLE | CTRL_IDLE);
    end
    fall_words = 0;
    while (en && fall_words < 8) begin
      @(negedge word_clk);
      fall_words++;
    end
  endtask

  // Leave idle by pin or CTRL bit
  task automatic idle_leave(input bit use_pin);
    if (use_pin) begin
      @(negedge word_clk);
      idle = 1'b0;
    end else begin
      reg_write(CTRL, CTRL_ENABLE);
    end
  endtask

  // Hold idle for a while and check that every code stays
  task automatic idle_hold(input string name, input bit use_pin, output bit held);
    logic [7:0] dac_before;
    logic [3:0] code_before, trim_before;
    logic       gain_before, half_before;
    bit         ok;
    int         fall_words;

    dac_before  = dac;
    code_before = code;
    trim_before = rc_trim;
    gain_before = gain;
    half_before = half;

    idle_enter(use_pin, fall_words);
    ok = !en && fall_words <= 3;
    repeat (256) begin
      @(negedge word_clk);
      ok &= !en && !locked && int_rst && !cmp_strobe && !rc_start && dac == dac_before &&
            code == code_before && rc_trim == trim_before && gain == gain_before && half == half_before;
    end
    check(ok, {name, "_holds"}, $sformatf("en fell after %0d words, en %0d, dac %0d, code %0d, rc_trim %0d, gain %0d",
                                         fall_words, en, dac, code, rc_trim, gain));

    idle_leave(use_pin);
    repeat (4) @(negedge word_clk);
    ok &= en && dac == dac_before && code == code_before && rc_trim == trim_before && gain == gain_before;
    check(ok, {name, "_wake"}, $sformatf("en %0d, dac %0d (was %0d), code %0d (was %0d)",
                                        en, dac, dac_before, code, code_before));
    held = ok;
  endtask

  `include "directed_cases.svh"

  function automatic string register_name(input logic [4:0] address);
    case (address)
      CTRL:        return "CTRL";
      STATUS:      return "STATUS";
      DAC:         return "DAC";
      CODE:        return "CODE";
      TRIM:        return "TRIM";
      GAIN:        return "GAIN";
      PRBS_ERRORS: return "PRBS_ERRORS";
      PRBS_WORDS:  return "PRBS_WORDS";
      ONES:        return "ONES";
      SPREAD:      return "SPREAD";
      default:     return $sformatf("address %0d", address);
    endcase
  endfunction

  // Every address of the sweep read without a fault, and each one that must move seen moving
  task automatic sweep_report(input string name, input logic [15:0] moving);
    bit    ok, listed [16];
    string detail;

    ok     = 1;
    detail = "";
    foreach (listed[i])
      listed[i] = 0;
    foreach (sweep_list[i])
      listed[sweep_list[i]] = 1;
    foreach (listed[i])
      if (moving[i])
        ok &= sweep_moved[i] > 0;
    foreach (listed[i])
      if (listed[i]) begin
        ok &= sweep_reads[i] > 0 && sweep_wrong[i] == 0;
        if (detail != "")
          detail = {detail, "; "};
        detail = {detail, $sformatf("%s %0d reads, %0d moving, %0d wrong", register_name(i), sweep_reads[i],
                                    sweep_moved[i], sweep_wrong[i])};
      end
    check(ok, name, detail);
  endtask

  // Registers that move in every bring-up
  localparam logic [15:0] MOVING_CODES = (16'd1 << CODE) | (16'd1 << DAC) | (16'd1 << TRIM) | (16'd1 << STATUS) |
                                         (16'd1 << ONES);

  // Bring the lane up with a comparator that is wrong on one decision in three, reading the
  // registers throughout, and check every code step against the reference
  task automatic noisy_case(input string name, input string table_name, input int unsigned seed,
                            input logic [15:0] moving);
    int mismatches_before, steps_before;

    start_case(table_name, 0, 0, seed);
    model.wrong_one_in = 3;
    mismatches_before  = ref_mismatches;
    steps_before       = ref_steps;
    sweep_list = '{CODE, DAC, CODE, TRIM, CODE, GAIN, CODE, STATUS, CODE, ONES, CODE, CTRL, DAC};
    sweep_start();
    run_to_lock(2 * LOCK_WORDS);
    run_words(64);
    sweep_stop();

    check(model.decisions >= 48 && distance(model.decisions, 3 * model.wrong_decisions) <= 2, {name, "_share"},
          $sformatf("%0d of %0d decisions wrong", model.wrong_decisions, model.decisions));
    check(ref_mismatches == mismatches_before && ref_steps - steps_before >= 4, {name, "_steps"},
          $sformatf("%0d code steps, %0d words differ from the reference", ref_steps - steps_before,
                    ref_mismatches - mismatches_before));
    check(locked && distance(code, band_optimum) <= 1 && !no_light && !cal_failed, {name, "_locks"},
          $sformatf("locked %0d at word %0d, code %0d, optimum %0d, adapt_timeout %0d", locked, words, code,
                    band_optimum, adapt_timeout));
    sweep_report({name, "_registers"}, moving);
  endtask

  // Pause a calibration with idle, and check that its probes stop and restart from their first word
  task automatic pause_calibration(input string name, input bit use_pin);
    logic [7:0] dac_held;
    logic [2:0] flags_held;
    int         state_held, fall_words, rise_words, change_words;
    bit         ok;

    idle_enter(use_pin, fall_words);
    dac_held   = dac;
    flags_held = {no_light, cal_failed, gain};
    state_held = state;
    ok         = !en && fall_words <= 3 && (state == STATE_FIRST_CALIBRATION || state == STATE_SECOND_CALIBRATION);
    repeat (200) begin
      @(negedge word_clk);
      ok &= !en && dac == dac_held && state == state_held && int_rst && !rc_start &&
            {no_light, cal_failed, gain} == flags_held;
    end
    check(ok, {name, "_holds"}, $sformatf("en fell after %0d words, state %0d (was %0d), dac %0d (was %0d)",
                                         fall_words, state, state_held, dac, dac_held));

    idle_leave(use_pin);
    rise_words = 0;
    while (!en && rise_words < 8) begin
      @(negedge word_clk);
      rise_words++;
    end
    change_words = 0;
    while (dac == dac_held && change_words < 64) begin
      @(negedge word_clk);
      change_words++;
    end
    check(en && rise_words <= 3 && change_words == 22, {name, "_resumes"},
          $sformatf("en rose after %0d words, next probe %0d words later", rise_words, change_words));
  endtask

  // Idle in the middle of both calibrations, by pin in one and by CTRL bit in the other
  task automatic idle_calibration_case(input string name, input string table_name, input bit pin_first,
                                       input bit gain_high, input int unsigned seed);
    real center;
    int  spread;

    start_case(table_name, 0, 0, seed);
    expected_crossings(center, spread);
    run_to_state(STATE_FIRST_CALIBRATION, 4000);
    run_words(100);
    pause_calibration({name, "_first"}, pin_first);
    run_to_state(STATE_SECOND_CALIBRATION, words + 1000);
    run_words(100);
    pause_calibration({name, "_second"}, !pin_first);
    run_to_state(STATE_ADAPT, words + 1000);
    check(state == STATE_ADAPT && dac >= center - 1.0 && dac <= center + 1.0 && gain == gain_high &&
          !no_light && !cal_failed, {name, "_result"},
          $sformatf("state %0d, dac %0d, crossings' midpoint %.1f, gain %0d, no_light %0d, cal_failed %0d",
                    state, dac, center, gain, no_light, cal_failed));
  endtask

  // Searches that find no light, or one crossing or none, must start exactly 1024 words apart
  task automatic retry_period(input string name, input int end_word, input int least);
    int searches, wrong, first_wrong;

    searches    = 0;
    wrong       = 0;
    first_wrong = 0;
    foreach (cal_entries[i]) begin
      if (cal_entries[i] < end_word)
        searches++;
      if (i > 0 && cal_entries[i] - cal_entries[i - 1] != 1024) begin
        if (wrong == 0)
          first_wrong = cal_entries[i] - cal_entries[i - 1];
        wrong++;
      end
    end
    check(cal_entries.size() > 1 && searches >= least && wrong == 0, name,
          $sformatf("%0d searches before word %0d, %0d of %0d periods not 1024 words (first %0d)",
                    searches, end_word, wrong, cal_entries.size() - 1, first_wrong));
  endtask

  initial begin
    bit          held_pin, held_bit, ok;
    logic [15:0] value;
    int          start_word, flag_word, errors_expected, prbs_start, settle_scratch, adapt_scratch;
    int          trims_before;
    int          latency_words;
    int          strobes, quiet;
    real         center;
    int          spread;

    trace_states = $test$plusargs("trace");
    if (!$value$plusargs("cases=%s", cases_dir))
      cases_dir = "tests/cases";
    failures         = 0;
    missed           = "";
    word_checks      = 0;
    ramp_checks      = 0;
    ramp_mismatches  = 0;
    word_mismatches  = 0;
    check_known      = 0;
    trim_changes     = 0;
    band_optimum     = 0;
    dark_timeout     = 0;
    cal_fail_flagged = 0;
    codes_held       = 0;
    idle             = 1'b0;
    reg_addr         = STATUS;
    reg_wdata        = '0;
    reg_we           = 1'b0;
    words            = -2;

    // Reset
    // rstb falls 1 ps in, once every process waits on it, and the outputs are checked before the
    // first clock edge, where a flop without a reset is still unknown.
    $display("case reset");
    model.load_table({cases_dir, "/tables_50m.txt"});
    #1 rstb = 1'b0;
    #1 check_known = 1;
    note_unknown_outputs();
    check(!clock_seen && unknown_count() == 0, "reset_before_clock",
          $sformatf("%0d outputs unknown at %0t ps, clock edge seen %0d", unknown_count(), $time, clock_seen));
    repeat (2) @(posedge word_clk);
    repeat (2) @(negedge word_clk);
    note_unknown_outputs();
    check(unknown_count() == 0 && !en && !locked && int_rst && !cmp_strobe && !rc_start && !half && code == 0 &&
          flags_clear() && !settled && reg_rdata == 0,
          "reset", $sformatf("%0d outputs unknown, en %0d, int_rst %0d, rc_start %0d, code %0d, flags %b",
                             unknown_count(), en, int_rst, rc_start, code,
                             {no_light, cal_failed, adapt_timeout, code_at_limit, settled}));

    // Bring-up
    $display("case bring-up at 50 m");
    bringup_case("bringup_50m_prbs7", "tables_50m.txt", 0, 3, 1, settle_words_50m, adapt_words_50m);
    bringup_case("bringup_50m_random", "tables_50m.txt", 1, 4, 1, settle_scratch, adapt_scratch);
    if (settle_scratch > settle_words_50m) settle_words_50m = settle_scratch;
    if (adapt_scratch > adapt_words_50m) adapt_words_50m = adapt_scratch;
    $display("case bring-up at 10 m");
    bringup_case("bringup_10m_prbs7", "tables_10m.txt", 0, 1, 0, settle_words_10m, adapt_words_10m);
    bringup_case("bringup_10m_random", "tables_10m.txt", 1, 2, 0, settle_scratch, adapt_scratch);
    if (settle_scratch > settle_words_10m) settle_words_10m = settle_scratch;
    if (adapt_scratch > adapt_words_10m) adapt_words_10m = adapt_scratch;

    // Calibration with a threshold offset
    $display("case calibration with offsets");
    calibration_case("calibration_10m_40uA", "tables_10m.txt", 40000, 0);
    calibration_case("calibration_10m_-40uA", "tables_10m.txt", -40000, 0);
    calibration_case("calibration_50m_40uA", "tables_50m.txt", 40000, 1);
    calibration_case("calibration_50m_-40uA", "tables_50m.txt", -40000, 1);

    // Graded counts around both crossings
    $display("case calibration with interpolated crossings");
    graded_case("calibration_graded_nearer_above", 1325, 1);
    graded_case("calibration_graded_nearer_below", 325, 0);

    // Idle in the middle of each calibration
    $display("case idle during calibration");
    idle_calibration_case("idle_calibration_10m", "tables_10m.txt", 1, 0, 12);
    idle_calibration_case("idle_calibration_50m", "tables_50m.txt", 0, 1, 13);

    // Comparator wrong on a third of its decisions, with the registers read as the codes move
    $display("case noisy comparator");
    noisy_case("noisy_comparator_10m", "tables_10m.txt", 14, MOVING_CODES | (16'd1 << GAIN));
    noisy_case("noisy_comparator_50m", "tables_50m.txt", 15, MOVING_CODES);

    // One crossing only
    $display("case calibration that cannot succeed");
    start_case("tables_one_sided.txt", 0, 0, 1);
    run_until(4000);
    cal_fail_flagged = cal_failed && !no_light && !locked && !adapt_timeout;
    check(cal_fail_flagged, "calibration_failed",
          $sformatf("cal_failed %0d, no_light %0d, locked %0d, adapt_timeout %0d",
                    cal_failed, no_light, locked, adapt_timeout));
    start_word = (cal_entries.size() > 0) ? cal_entries[0] : words;
    retry_period("calibration_failed_retry_period", words, (words - start_word + 1023) / 1024);

    // No light
    $display("case no light");
    start_case("tables_dark.txt", 0, 0, 1);
    run_to_state(STATE_FIRST_CALIBRATION, 4000);
    start_word = entered[STATE_FIRST_CALIBRATION];
    run_until(start_word + DARK_WORDS - 3);
    ok = !no_light;
    while (!no_light && words < start_word + DARK_WORDS + 8)
      @(negedge word_clk);
    flag_word    = words;
    dark_timeout = ok && no_light && !adapt_timeout && !cal_failed && !locked &&
                   flag_word - start_word == DARK_FLAG_WORDS;
    check(dark_timeout, "no_light_timeout",
          $sformatf("no_light after %0d words of calibration, adapt_timeout %0d, cal_failed %0d",
                    flag_word - start_word, adapt_timeout, cal_failed));
    retry_period("no_light_retry_period", flag_word, DARK_WORDS / 1024);

    // Light lost after lock, then back
    $display("case light lost after lock");
    start_case("tables_50m.txt", 0, 0, 5);
    run_to_lock(LOCK_WORDS);
    check(locked, "light_lost_trained", $sformatf("locked %0d at word %0d", locked, words));
    model.light = 0;
    start_word  = words;
    cal_entries.delete();
    run_to_state(STATE_FIRST_CALIBRATION, words + 400);
    check(!locked && state == STATE_FIRST_CALIBRATION, "light_lost_detected",
          $sformatf("locked %0d, state %0d after %0d words", locked, state, words - start_word));
    start_word = entered[STATE_FIRST_CALIBRATION];
    while (!no_light && words < start_word + DARK_WORDS + 8)
      @(negedge word_clk);
    check(no_light && !adapt_timeout && words - start_word == DARK_FLAG_WORDS, "light_lost_flagged",
          $sformatf("no_light after %0d words, adapt_timeout %0d", words - start_word, adapt_timeout));
    retry_period("light_lost_retry_period", words, DARK_WORDS / 1024);
    model.light = 1;
    start_word  = words;
    run_to_lock(words + 5000);
    check(locked && !no_light && distance(code, band_optimum) <= 1, "light_back",
          $sformatf("locked %0d after %0d words, no_light %0d, code %0d", locked, words - start_word,
                    no_light, code));

    // RC timer whose done never rises
    $display("case RC timer that never finishes");
    start_case("tables_50m.txt", 0, 0, 9);
    model.timer_stuck = 1;
    run_to_state(STATE_FIRST_CALIBRATION, 8000);
    start_word = words;
    reg_read(STATUS, value);
    check(state == STATE_FIRST_CALIBRATION && value[10] && rc_trim == 8 && start_word < 6 * 1030 + 100, "trim_time_out",
          $sformatf("state %0d at word %0d, trim failed %0d, rc_trim %0d", state, start_word, value[10], rc_trim));

    // Comparator alternating every decision
    $display("case adaptation time-out");
    start_case("tables_50m.txt", 0, 0, 6);
    model.alternate = 1;
    run_to_state(STATE_ADAPT, 4000);
    start_word = entered[STATE_ADAPT];
    ok = 1;
    while (!adapt_timeout && words < start_word + ADAPT_WORDS + 8) begin
      @(negedge word_clk);
      ok &= (code == 8) && !no_light;
    end
    adapt_timeout_words = words - start_word;
    check(ok && adapt_timeout && !no_light && !locked && adapt_timeout_words == ADAPT_FLAG_WORDS,
          "adapt_timeout", $sformatf("adapt_timeout after %0d words, code held at 8 %0d, no_light %0d",
                                     adapt_timeout_words, ok, no_light));

    // Light lost while adapting, then back
    $display("case light lost during adaptation");
    start_case("tables_50m.txt", 0, 0, 6);
    model.alternate = 1;
    run_to_state(STATE_ADAPT, 4000);
    run_words(100);
    model.light = 0;
    start_word  = words;
    cal_entries.delete();
    run_to_state(STATE_FIRST_CALIBRATION, words + 400);
    check(!locked && state == STATE_FIRST_CALIBRATION && code == 0 && !adapt_timeout, "adapting_light_lost_detected",
          $sformatf("state %0d after %0d words, code %0d, adapt_timeout %0d", state, words - start_word, code,
                    adapt_timeout));
    start_word = entered[STATE_FIRST_CALIBRATION];
    ok         = 1;
    while (!no_light && words < start_word + DARK_WORDS + 8) begin
      @(negedge word_clk);
      ok &= !adapt_timeout && state != STATE_ADAPT;
    end
    check(ok && no_light && words - start_word == DARK_FLAG_WORDS, "adapting_light_lost_flagged",
          $sformatf("no_light after %0d words, adapt_timeout or adaptation meanwhile %0d", words - start_word, !ok));
    retry_period("adapting_light_lost_retry_period", words, DARK_WORDS / 1024);
    model.light     = 1;
    model.alternate = 0;
    start_word      = words;
    run_to_lock(words + 5000);
    check(locked && !no_light && !adapt_timeout && distance(code, band_optimum) <= 1, "adapting_light_back",
          $sformatf("locked %0d after %0d words, no_light %0d, code %0d", locked, words - start_word,
                    no_light, code));

    // Comparator always up, then always down
    $display("case always up");
    start_case("tables_always_up.txt", 0, 0, 1);
    run_to_lock(LOCK_WORDS);
    run_words(64);
    check(code == 15 && code_at_limit && settled && locked && !adapt_timeout && !no_light, "settle_at_limit",
          $sformatf("code %0d, code_at_limit %0d, settled %0d, locked %0d, adapt_timeout %0d",
                    code, code_at_limit, settled, locked, adapt_timeout));
    $display("case always down");
    start_case("tables_always_down.txt", 0, 0, 1);
    run_to_lock(LOCK_WORDS);
    run_words(64);
    check(code == 0 && code_at_limit && settled && locked && !adapt_timeout && !no_light, "settle_at_lower_limit",
          $sformatf("code %0d, code_at_limit %0d, settled %0d, locked %0d, adapt_timeout %0d",
                    code, code_at_limit, settled, locked, adapt_timeout));

    // Idle pin during adaptation, CTRL idle after training
    $display("case idle and wake");
    start_case("tables_50m.txt", 0, 0, 7);
    run_to_state(STATE_ADAPT, 4000);
    run_words(300);
    idle_hold("idle_pin_adapting", 1, held_pin);
    run_to_lock(LOCK_WORDS);
    check(locked && distance(code, band_optimum) <= 1, "idle_resumes_adaptation",
          $sformatf("locked %0d, code %0d, optimum %0d", locked, code, band_optimum));
    idle_hold("idle_register_locked", 0, held_bit);
    repeat (2) @(negedge word_clk);
    check(locked, "idle_relocks", $sformatf("locked %0d", locked));
    codes_held = held_pin && held_bit && locked;

    // Half rate from the start, then full rate
    $display("case half-rate start and change to full rate");
    start_case("tables_50m_625.txt", 0, 0, 8);
    run_words(4);
    reg_write(CTRL, CTRL_ENABLE | CTRL_HALF);
    run_to_lock(LOCK_WORDS);
    check(locked && half && entered[STATE_TRIM] >= 0 && trim_ok(rc_trim) && distance(code, band_optimum) <= 1,
          "half_rate_start", $sformatf("locked %0d, half %0d, rc_trim %0d (expected %0d), code %0d, optimum %0d",
                                       locked, half, rc_trim, model.table_trim, code, band_optimum));
    model.load_table({cases_dir, "/tables_50m.txt"});
    band_optimum = model.optimum;
    trims_before = trim_changes;
    start_word   = words;
    reg_write(CTRL, CTRL_ENABLE);
    run_to_state(STATE_TRIM, words + 64);
    check(state == STATE_TRIM && !half, "rate_change_trims", $sformatf("state %0d, half %0d", state, half));
    run_to_lock(words + LOCK_WORDS);
    check(locked && trim_ok(rc_trim) && trim_changes > trims_before && distance(code, band_optimum) <= 1,
          "full_rate_after_change",
          $sformatf("locked %0d after %0d words, rc_trim %0d (expected %0d), trim steps %0d, code %0d, optimum %0d",
                    locked, words - start_word, rc_trim, model.table_trim, trim_changes - trims_before,
                    code, band_optimum));

    // Registers and manual codes, continuing locked at full rate
    $display("case registers and manual codes");
    expected_crossings(center, spread);
    reg_read(CTRL, value);
    check(value == CTRL_ENABLE, "register_ctrl", $sformatf("CTRL %h", value));
    reg_read(STATUS, value);
    check(value[3:0] == STATE_LOCKED && value[4] && value[5] && value[10:6] == 0, "register_status",
          $sformatf("STATUS %h", value));
    reg_read(DAC, value);
    ok = (value == dac);
    reg_read(CODE, value);
    ok &= (value == code);
    reg_read(TRIM, value);
    ok &= (value == rc_trim);
    reg_read(GAIN, value);
    ok &= (value == gain);
    check(ok, "register_codes", $sformatf("dac %0d, code %0d, rc_trim %0d, gain %0d", dac, code, rc_trim, gain));
    reg_read(SPREAD, value);
    check(distance(value, spread) <= 2, "register_spread", $sformatf("SPREAD %0d, expected %0d", value, spread));
    reg_read(ONES, value);
    check(windows_counted > 0 && value == ones_model, "register_ones",
          $sformatf("ONES %0d, last window counted from the words %0d", value, ones_model));

    reg_write(CTRL, CTRL_ENABLE | CTRL_MANUAL);
    reg_write(DAC, 16'h0055);
    reg_write(CODE, 16'h0003);
    reg_write(TRIM, 16'h000c);
    reg_write(GAIN, 16'h0000);
    repeat (2) @(negedge word_clk);
    ok = dac == 8'h55 && code == 3 && rc_trim == 12 && gain == 0 && !locked && int_rst;
    reg_read(DAC, value);
    ok &= (value == 16'h0055);
    reg_read(CODE, value);
    ok &= (value == 16'h0003);
    reg_read(TRIM, value);
    ok &= (value == 16'h000c);
    reg_read(GAIN, value);
    ok &= (value == 16'h0000);
    check(ok, "manual_codes", $sformatf("dac %0d, code %0d, rc_trim %0d, gain %0d, locked %0d",
                                        dac, code, rc_trim, gain, locked));

    // Step the DAC from all zeros to all ones and count words to the first full word of ones
    reg_write(DAC, 16'h00ff);
    repeat (8) @(negedge word_clk);
    reg_write(DAC, 16'h0000);
    latency_words = 0;
    while (word !== 16'hffff && latency_words < 16) begin
      @(negedge word_clk);
      latency_words++;
    end
    check(latency_words == 4 && latency_words <= dut.calibration.SETTLE_WORDS, "dac_latency",
          $sformatf("%0d words from the DAC to the word register, calibration waits %0d",
                    latency_words, dut.calibration.SETTLE_WORDS));

    reg_write(CTRL, CTRL_ENABLE);
    repeat (2) @(negedge word_clk);
    check(locked && distance(code, band_optimum) <= 1 && gain == 1, "manual_release",
          $sformatf("locked %0d, code %0d, gain %0d", locked, code, gain));

    // Tracking after lock, then holding again
    $display("case adaptation tracking");
    strobes = 0;
    ok      = 1;
    reg_write(CTRL, CTRL_ENABLE | CTRL_TRACK);
    repeat (1600) begin
      @(negedge word_clk);
      strobes += cmp_strobe;
      ok      &= locked && distance(code, band_optimum) <= 1 && !adapt_timeout;
    end
    check(ok && strobes >= 45, "tracking", $sformatf("%0d decisions in 1600 words, code %0d, locked %0d",
                                                     strobes, code, locked));
    reg_write(CTRL, CTRL_ENABLE);
    start_word = words;
    quiet      = 0;
    while (quiet < 64 && words < start_word + 4000) begin
      @(negedge word_clk);
      quiet = (cmp_strobe || !int_rst) ? 0 : quiet + 1;
    end
    check(quiet == 64 && locked && distance(code, band_optimum) <= 1, "tracking_off",
          $sformatf("held again %0d words after tracking ended, code %0d", words - start_word - 64, code));

    // PRBS checker with injected errors, then saturation
    $display("case PRBS checker");
    errors_expected = 37;
    reg_write(CTRL, CTRL_ENABLE | CTRL_PRBS);
    prbs_start = words;
    model.inject_errors(errors_expected, 401);
    run_words(8);
    sweep_list = '{PRBS_ERRORS, PRBS_WORDS, CODE, PRBS_ERRORS, STATUS, PRBS_WORDS, DAC};
    sweep_start();
    run_words(errors_expected * 401 / 16 + 32);
    sweep_stop();
    sweep_report("registers_prbs_counting", (16'd1 << PRBS_ERRORS) | (16'd1 << PRBS_WORDS));
    reg_read(PRBS_ERRORS, value);
    check(value == errors_expected && model.injected == errors_expected, "prbs_errors",
          $sformatf("PRBS_ERRORS %0d, injected %0d", value, model.injected));
    start_word = words;
    reg_read(PRBS_WORDS, value);
    check(distance(value, start_word - prbs_start) <= 4, "prbs_words",
          $sformatf("PRBS_WORDS %0d over %0d words", value, start_word - prbs_start));

    // Preload the word count near its top and run past it
    dut.prbs.words = 16'hfff0;
    run_words(40);
    reg_read(PRBS_WORDS, value);
    check(value == 16'hffff, "prbs_words_saturate", $sformatf("PRBS_WORDS %h 40 words after a preload of fff0", value));

    // Hold the DAC at its bottom so that every bit reads one
    reg_write(CTRL, CTRL_ENABLE | CTRL_PRBS | CTRL_MANUAL);
    reg_write(DAC, 16'h0000);
    run_words(6000);
    reg_read(PRBS_ERRORS, value);
    check(value == 16'hffff, "prbs_errors_saturate", $sformatf("PRBS_ERRORS %h", value));
    reg_write(CTRL, CTRL_ENABLE);
    reg_write(PRBS_ERRORS, 16'h0000);
    reg_read(PRBS_ERRORS, value);
    check(value == 0, "prbs_clear", $sformatf("PRBS_ERRORS %h after a write", value));

    // Disable and enable again through CTRL
    $display("case CTRL enable");
    reg_write(CTRL, 16'h0000);
    repeat (2) @(negedge word_clk);
    reg_read(STATUS, value);
    check(!en && !locked && !rc_start && int_rst && value[3:0] == 0, "disable",
          $sformatf("en %0d, locked %0d, state %0d", en, locked, value[3:0]));
    trims_before = trim_changes;
    start_word   = words;
    reg_write(CTRL, CTRL_ENABLE);
    run_to_lock(words + LOCK_WORDS);
    check(locked && trim_changes > trims_before && trim_ok(rc_trim) && distance(code, band_optimum) <= 1,
          "enable_relocks", $sformatf("locked %0d after %0d words, rc_trim %0d, code %0d", locked,
                                      words - start_word, rc_trim, code));

    check(ref_decisions > 0 && ref_steps > 0 && ref_mismatches == 0, "adaptation_reference",
          $sformatf("%0d decisions, %0d code steps, %0d words differ from the reference", ref_decisions, ref_steps,
                    ref_mismatches));
    check(ramp_checks > 0 && ramp_mismatches == 0, "ramp_counts",
          $sformatf("%0d of %0d ramp counts differ from the timer's word periods", ramp_mismatches, ramp_checks));
    check(word_checks > 0 && word_mismatches == 0, "word_order",
          $sformatf("%0d of %0d words differ from the bytes in order", word_mismatches, word_checks));
    check(model.control_faults == 0, "adaptation_controls",
          $sformatf("%0d strobe, reset or swap faults", model.control_faults));

    directed_cases();

    if (missed == "")
      missed = " none";
    $display("missed checks:%s", missed);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_count());
    $display("dark_timeout = %0d", dark_timeout);
    $display("cal_fail_flagged = %0d", cal_fail_flagged);
    $display("codes_held = %0d", codes_held);
    $display("settle_words_10m = %0d", settle_words_10m);
    $display("settle_words_50m = %0d", settle_words_50m);
    $display("adapt_words_10m = %0d", adapt_words_10m);
    $display("adapt_words_50m = %0d", adapt_words_50m);
    $display("adapt_timeout_words = %0d", adapt_timeout_words);
    $display("bits = %0d", model.bits_sent);
    $finish;
  end

endmodule
