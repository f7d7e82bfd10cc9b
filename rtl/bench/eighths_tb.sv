// Calibration interpolation arithmetic

`timescale 1ps / 1ps

module eighths_tb;

  localparam int HIGH_LEVEL = 192;
  localparam int LOW_LEVEL  = 64;

  logic        clk, rst_n;
  logic [7:0]  dac, spread;
  logic [8:0]  window_ones;
  logic        done, light, failed;
  int          checked, wrong;

  // Counts and crossings that the interpolation reads
  logic [8:0]  high_kept_ones, high_refused_ones, low_kept_ones, low_refused_ones;
  logic [7:0]  high_crossing, low_crossing;

  dc_calibration calibration (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (1'b0),
    .abort       (1'b0),
    .hold        (1'b0),
    .word        (16'h0000),
    .dac         (dac),
    .done        (done),
    .light       (light),
    .failed      (failed),
    .spread      (spread),
    .window_ones (window_ones)
  );

  always #5000 clk = ~clk;

  function automatic int rule_eighths(input int kept, input int refused, input int level, input int code);
    if (code == 255 || kept < level || refused >= level)
      return 0;
    return (16 * (kept - level) + kept - refused) / (2 * (kept - refused));
  endfunction

  // Load the counts around both crossings, run the interpolation and compare with the divided rule
  task automatic interpolate(input int high_kept, input int high_refused, input int high_code,
                             input int low_kept, input int low_refused, input int low_code);
    int high_eighths, low_eighths, expected_dac, words;

    @(negedge clk);
    high_kept_ones         = high_kept[8:0];
    high_refused_ones      = high_refused[8:0];
    high_crossing          = high_code[7:0];
    low_kept_ones          = low_kept[8:0];
    low_refused_ones       = low_refused[8:0];
    low_crossing           = low_code[7:0];
    calibration.word_count = '0;
    calibration.phase      = calibration.INTERPOLATE;

    words = 0;
    while (!done && words < 20) begin
      @(negedge clk);
      words++;
    end

    high_eighths = rule_eighths(high_kept, high_refused, HIGH_LEVEL, high_code);
    low_eighths  = rule_eighths(low_kept, low_refused, LOW_LEVEL, low_code);
    expected_dac = (8 * (high_code + low_code) + high_eighths + low_eighths + 8) / 16;
    checked++;
    if (!done || calibration.fraction_high != high_eighths || calibration.fraction_low != low_eighths ||
        dac != expected_dac) begin
      wrong++;
      if (wrong <= 5)
        $display("FAIL counts %0d %0d at %0d and %0d %0d at %0d: eighths %0d and %0d, dac %0d, expected %0d, %0d, %0d",
                 high_kept, high_refused, high_code, low_kept, low_refused, low_code,
                 calibration.fraction_high, calibration.fraction_low, dac, high_eighths, low_eighths, expected_dac);
    end
  endtask

  initial begin
    int index, low_kept, low_refused;

    clk     = 1'b0;
    rst_n   = 1'b0;
    checked = 0;
    wrong   = 0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // Hold the search results at the bench's values
    force calibration.high_kept_ones    = high_kept_ones;
    force calibration.high_refused_ones = high_refused_ones;
    force calibration.crossing_high     = high_crossing;
    force calibration.kept_ones         = low_kept_ones;
    force calibration.refused_ones      = low_refused_ones;
    force calibration.crossing_low      = low_crossing;

    // Pair every high count with a low one. Both levels then see every kept count from the level to 256
    // with every refused count below it, because the high pairs outnumber the low ones.
    $display("counts around both crossings");
    index = 0;
    for (int kept = HIGH_LEVEL; kept <= 256; kept++)
      for (int refused = 0; refused < HIGH_LEVEL; refused++) begin
        low_kept    = LOW_LEVEL + (index / LOW_LEVEL) % (257 - LOW_LEVEL);
        low_refused = index % LOW_LEVEL;
        interpolate(kept, refused, 43 + index % 101, low_kept, low_refused, 63 + index % 89);
        index++;
      end

    // Check the ends: crossings at code 255 and counts outside the rule keep no fraction
    $display("ends of the range");
    interpolate(256, 100, 255, 200, 10, 255);
    interpolate(255, 100, 254, 255, 10, 254);
    interpolate(150, 100, 40, 60, 10, 80);
    interpolate(250, 192, 40, 90, 64, 80);
    interpolate(192, 191, 0, 64, 63, 0);

    $display("checked = %0d", checked);
    $display("wrong = %0d", wrong);
    $finish;
  end

endmodule
