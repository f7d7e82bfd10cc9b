// CITRAL logic testbench

`timescale 1ps / 1ps

module citral_tb;

  localparam int OUTPUT_COUNT = 16;
  localparam int RUN_WORDS    = 8192;

  `include "closed_loop.svh"

  string cases_dir;
  int    failures;
  bit    unknown_seen [OUTPUT_COUNT];
  bit    check_known;
  bit    dark_timeout, cal_fail_flagged, codes_held;

  // Words since reset release, which comes two edges after rstb rises
  int words;
  int last_outside;
  int band_optimum;

  string output_names [OUTPUT_COUNT] = '{
    "word", "dac", "code", "gain", "rc_trim", "half", "det_swap", "int_rst",
    "cmp_strobe", "en", "locked", "no_light", "cal_failed", "adapt_timeout",
    "code_at_limit", "settled"
  };

  // Report a check
  task automatic check(input bit ok, input string name, input string detail);
    if (ok) begin
      $display("PASS %s: %s", name, detail);
    end else begin
      $display("FAIL %s: %s", name, detail);
      failures++;
    end
  endtask

  // Flag any unknown output on the falling edge, where every output is stable
  always @(negedge word_clk) begin
    if (check_known) begin
      logic unknown [OUTPUT_COUNT];
      unknown = '{$isunknown(word), $isunknown(dac), $isunknown(code), $isunknown(gain),
                  $isunknown(rc_trim), $isunknown(half), $isunknown(det_swap),
                  $isunknown(int_rst), $isunknown(cmp_strobe), $isunknown(en),
                  $isunknown(locked), $isunknown(no_light), $isunknown(cal_failed),
                  $isunknown(adapt_timeout), $isunknown(code_at_limit), $isunknown(settled)};
      for (int i = 0; i < OUTPUT_COUNT; i++)
        if (unknown[i] && !unknown_seen[i]) begin
          unknown_seen[i] = 1;
          $display("FAIL unknown_output: %s at %0t ps", output_names[i], $time);
          failures++;
        end
    end
  end

  // Track the words and the last word with the code out of band
  always @(negedge word_clk) begin
    if (rstb) begin
      if (code > band_optimum + 1 || code + 1 < band_optimum)
        last_outside = words;
    end
  end

  always @(posedge word_clk) begin
    if (rstb)
      words <= words + 1;
  end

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

  // Load a table and hold the logic in reset, then release it
  task automatic start_case(input string table_name, input bit random, input int offset_na, input int unsigned seed);
    model.load_table({cases_dir, "/", table_name});
    model.configure(random, offset_na, seed);
    idle = 1'b0;
    rstb = 1'b0;
    repeat (4) @(posedge word_clk);
    band_optimum = model.optimum;
    @(negedge word_clk);
    rstb         = 1'b1;
    words        = -2;
    last_outside = -1;
  endtask

  task automatic run_until(input int word_count);
    while (words < word_count)
      @(negedge word_clk);
  endtask

  // Expected DAC from the full PRBS7 pattern at the start code
  function automatic real expected_center();
    logic [6:0]  state;
    logic [8:0]  history;
    bit          pattern [136];
    int          ones, high_crossing, low_crossing;

    state = 7'h7f;
    for (int i = 0; i < 136; i++) begin
      pattern[i] = state[6] ^ state[5];
      state      = {state[5:0], pattern[i]};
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
    return (high_crossing + low_crossing + 1) / 2.0;
  endfunction

  // Check both calibrations and the gain choice
  task automatic calibration_case(input string name, input string table_name, input int offset_na, input bit gain_high);
    real center;
    start_case(table_name, 0, offset_na, 1);
    center = expected_center();
    run_until(1000);
    check((dac >= center - 1.0) && (dac <= center + 1.0) && !no_light && !cal_failed && en,
          name, $sformatf("dac %0d, crossings' midpoint %.1f, no_light %0d, cal_failed %0d",
                          dac, center, no_light, cal_failed));
    check(gain == gain_high, {name, "_gain"}, $sformatf("gain %0d, expected %0d", gain, gain_high));
  endtask

  // Train on a table and report the settle words
  task automatic adaptation_case(input string name, input string table_name, input bit random, input int unsigned seed);
    int error, settle_words;
    start_case(table_name, random, 0, seed);
    run_until(RUN_WORDS);
    error        = (code > band_optimum) ? code - band_optimum : band_optimum - code;
    settle_words = last_outside + 1;
    check(error <= 1 && settle_words < 4096 && settled && !adapt_timeout, name,
          $sformatf("code %0d, optimum %0d, code_error %0d, settle_words %0d, settled %0d, adapt_timeout %0d",
                    code, band_optimum, error, settle_words, settled, adapt_timeout));
  endtask

  int calibration_offsets [3] = '{0, 40000, -40000};

  function automatic int unknown_count();
    int count = 0;
    for (int i = 0; i < OUTPUT_COUNT; i++)
      count += unknown_seen[i];
    return count;
  endfunction

  // Enter idle once trained, leave it again, and compare the codes
  task automatic idle_case(output bit held);
    logic [7:0] dac_before;
    logic [3:0] code_before;
    logic [2:0] trim_before;
    logic       gain_before;
    bit         ok;

    start_case("tables_50m.txt", 0, 0, 6);
    while (!locked && words < RUN_WORDS)
      @(negedge word_clk);
    check(locked, "idle_trained", $sformatf("locked %0d at word %0d", locked, words));
    dac_before  = dac;
    code_before = code;
    trim_before = rc_trim;
    gain_before = gain;
    ok          = locked;

    idle = 1'b1;
    repeat (2) @(negedge word_clk);
    repeat (256) begin
      @(negedge word_clk);
      ok &= !en && !locked && dac == dac_before && code == code_before &&
            rc_trim == trim_before && gain == gain_before;
    end
    check(ok, "idle_holds", $sformatf("en %0d, dac %0d, code %0d, gain %0d, rc_trim %0d",
                                      en, dac, code, gain, rc_trim));

    idle = 1'b0;
    repeat (2) @(negedge word_clk);
    repeat (64) begin
      @(negedge word_clk);
      ok &= en && locked && dac == dac_before && code == code_before &&
            rc_trim == trim_before && gain == gain_before;
    end
    check(ok, "idle_wake", $sformatf("en %0d, locked %0d, dac %0d (was %0d), code %0d (was %0d)",
                                     en, locked, dac, dac_before, code, code_before));
    held = ok;
  endtask

  initial begin
    if (!$value$plusargs("cases=%s", cases_dir))
      cases_dir = "tests/cases";
    failures        = 0;
    word_checks     = 0;
    word_mismatches = 0;
    check_known     = 0;
    idle        = 1'b0;
    rstb        = 1'b0;

    // Reset
    $display("case reset");
    model.load_table({cases_dir, "/tables_50m.txt"});
    repeat (2) @(posedge word_clk);
    check_known = 1;
    repeat (2) @(negedge word_clk);
    check(!$isunknown({word, dac, code, gain, rc_trim, half, det_swap, int_rst, cmp_strobe, en,
                       locked, no_light, cal_failed, adapt_timeout, code_at_limit, settled}) &&
          !en && !locked && int_rst && !cmp_strobe && code == 0 &&
          !no_light && !cal_failed && !adapt_timeout && !code_at_limit && !settled,
          "reset", $sformatf("en %0d, int_rst %0d, code %0d, flags %b", en, int_rst, code,
                             {no_light, cal_failed, adapt_timeout, code_at_limit, settled}));

    // DC calibration with offsets
    foreach (calibration_offsets[i]) begin
      $display("case calibration at offset %0d nA", calibration_offsets[i]);
      calibration_case($sformatf("calibration_10m_%0duA", calibration_offsets[i] / 1000),
                       "tables_10m.txt", calibration_offsets[i], 0);
      calibration_case($sformatf("calibration_50m_%0duA", calibration_offsets[i] / 1000),
                       "tables_50m.txt", calibration_offsets[i], 1);
    end

    // One crossing only
    $display("case one-sided table");
    start_case("tables_one_sided.txt", 0, 0, 1);
    run_until(1000);
    cal_fail_flagged = cal_failed && !no_light && !locked;
    check(cal_fail_flagged, "calibration_failed",
          $sformatf("cal_failed %0d, no_light %0d, locked %0d", cal_failed, no_light, locked));

    // No light
    $display("case no light");
    start_case("tables_dark.txt", 0, 0, 1);
    run_until(16000);
    check(!no_light && !adapt_timeout, "no_light_waits",
          $sformatf("no_light %0d, adapt_timeout %0d at word 16000", no_light, adapt_timeout));
    run_until(16384);
    dark_timeout = no_light && adapt_timeout && !locked;
    check(dark_timeout, "no_light_timeout",
          $sformatf("no_light %0d, adapt_timeout %0d at word 16384", no_light, adapt_timeout));

    // Comparator always up
    $display("case always up");
    start_case("tables_always_up.txt", 0, 0, 1);
    run_until(RUN_WORDS);
    check(code == 15 && code_at_limit && settled && !adapt_timeout, "settle_at_limit",
          $sformatf("code %0d, code_at_limit %0d, settled %0d, adapt_timeout %0d",
                    code, code_at_limit, settled, adapt_timeout));

    // Adaptation
    $display("case adaptation");
    adaptation_case("adapt_10m_prbs7", "tables_10m.txt", 0, 1);
    adaptation_case("adapt_10m_random", "tables_10m.txt", 1, 2);
    adaptation_case("adapt_50m_prbs7", "tables_50m.txt", 0, 3);
    adaptation_case("adapt_50m_random", "tables_50m.txt", 1, 4);

    // Idle in the middle of adaptation
    $display("case idle during adaptation");
    start_case("tables_50m.txt", 0, 0, 5);
    run_until(1200);
    idle = 1'b1;
    run_until(1328);
    check(!en && !cmp_strobe && int_rst, "idle_pauses_adaptation",
          $sformatf("en %0d, cmp_strobe %0d, int_rst %0d", en, cmp_strobe, int_rst));
    idle = 1'b0;
    run_until(RUN_WORDS);
    check(settled && (code + 1 >= band_optimum) && (code <= band_optimum + 1), "idle_resumes_adaptation",
          $sformatf("code %0d, optimum %0d, settled %0d", code, band_optimum, settled));

    // Idle after training
    $display("case idle after training");
    idle_case(codes_held);

    check(word_checks > 0 && word_mismatches == 0, "word_order",
          $sformatf("%0d of %0d words differ from the bytes in order", word_mismatches, word_checks));

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_count());
    $display("dark_timeout = %0d", dark_timeout);
    $display("cal_fail_flagged = %0d", cal_fail_flagged);
    $display("codes_held = %0d", codes_held);
    $display("bits = %0d", model.bits_sent);
    $finish;
  end

endmodule
