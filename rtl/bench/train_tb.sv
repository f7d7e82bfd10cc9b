// Training run on a logic table

`timescale 1ps / 1ps

module train_tb;

  `include "closed_loop.svh"

  string       table_path, data;
  int          offset_na, word_limit, words;
  int          adapt_start_word, trim_end_word, locked_word;
  int unsigned seed;
  bit          stop_after_trim, trimming;
  logic [3:0]  last_code;

  initial begin
    if (!$value$plusargs("table=%s", table_path))
      $fatal(1, "no +table given");
    if (!$value$plusargs("data=%s", data))
      data = "prbs7";
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    if (!$value$plusargs("offset=%d", offset_na))
      offset_na = 0;
    if (!$value$plusargs("words=%d", word_limit))
      word_limit = 12288;
    stop_after_trim = $test$plusargs("stop_after_trim");
    if (data != "prbs7" && data != "random")
      $fatal(1, "data must be prbs7 or random, not %s", data);

    $display("training on %s with %s data, seed %0d, offset %0d nA, %0d words",
             table_path, data, seed, offset_na, word_limit);

    // Count words from reset release, two edges after rstb rises
    words = -2;
    reset_lane(table_path, data == "random", offset_na, seed);

    // Select the table's rate before the start wait ends
    if (model.bit_rate_mbps == 625) begin
      repeat (4) @(negedge word_clk);
      words += 4;
      reg_write(CTRL, CTRL_ENABLE | CTRL_HALF);
      words += 2;
    end

    adapt_start_word = -1;
    trim_end_word    = -1;
    locked_word      = -1;
    trimming         = 0;
    last_code        = code;
    $display("trace %0d %0d", (words < 0) ? 0 : words, code);

    while (words < word_limit) begin
      @(posedge word_clk);
      words++;
      @(negedge word_clk);
      if (dut.adaptation_start && adapt_start_word < 0)
        adapt_start_word = words;
      if (dut.trim_start)
        trimming = 1;
      if (dut.trim_done && trimming) begin
        trimming      = 0;
        trim_end_word = words;
      end
      if (code !== last_code) begin
        $display("trace %0d %0d", words, code);
        last_code = code;
      end
      if (words % 2048 == 0)
        $display("progress %0d words, code %0d, dac %0d", words, code, dac);
      if (stop_after_trim && trim_end_word >= 0) begin
        repeat (2) @(negedge word_clk);
        break;
      end

      // End a run 256 words after lock, because the code is held from then on
      if (locked && locked_word < 0)
        locked_word = words;
      if (locked_word >= 0 && words >= locked_word + 256)
        break;
    end

    $display("dac = %0d", dac);
    $display("code = %0d", code);
    $display("gain = %0d", gain);
    $display("rc_trim = %0d", rc_trim);
    $display("half = %0d", half);
    $display("locked = %0d", locked);
    $display("settled = %0d", settled);
    $display("no_light = %0d", no_light);
    $display("cal_failed = %0d", cal_failed);
    $display("adapt_timeout = %0d", adapt_timeout);
    $display("code_at_limit = %0d", code_at_limit);
    $display("optimum = %0d", model.optimum);
    $display("trim_end = %0d", trim_end_word);
    $display("adapt_start = %0d", adapt_start_word);
    $display("words = %0d", words);
    $display("bits = %0d", model.bits_sent);
    $finish;
  end

endmodule
