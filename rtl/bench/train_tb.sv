// Training run on a logic table

`timescale 1ps / 1ps

module train_tb;

  `include "closed_loop.svh"

  string       table_path, data;
  int          offset_na, word_limit, words;
  int unsigned seed;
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
      word_limit = 8192;
    if (data != "prbs7" && data != "random")
      $fatal(1, "data must be prbs7 or random, not %s", data);

    model.load_table(table_path);
    model.configure(data == "random", offset_na, seed);
    $display("training on %s with %s data, seed %0d, offset %0d nA, %0d words",
             table_path, data, seed, offset_na, word_limit);

    // Hold reset, then count words from its release two edges after rstb rises
    idle = 1'b0;
    rstb = 1'b0;
    repeat (4) @(posedge word_clk);
    @(negedge word_clk);
    rstb      = 1'b1;
    words     = -2;
    last_code = code;
    $display("trace %0d %0d", 0, code);

    while (words < word_limit) begin
      @(posedge word_clk);
      words++;
      @(negedge word_clk);
      if (code !== last_code) begin
        $display("trace %0d %0d", words, code);
        last_code = code;
      end
      if (words % 2048 == 0)
        $display("progress %0d words, code %0d, dac %0d", words, code, dac);
    end

    $display("dac = %0d", dac);
    $display("code = %0d", code);
    $display("gain = %0d", gain);
    $display("rc_trim = %0d", rc_trim);
    $display("locked = %0d", locked);
    $display("settled = %0d", settled);
    $display("no_light = %0d", no_light);
    $display("cal_failed = %0d", cal_failed);
    $display("adapt_timeout = %0d", adapt_timeout);
    $display("code_at_limit = %0d", code_at_limit);
    $display("optimum = %0d", model.optimum);
    $display("words = %0d", words);
    $display("bits = %0d", model.bits_sent);
    $finish;
  end

endmodule
