// Calibration interpolation arithmetic

`timescale 1ps / 1ps

module eighths_tb;

  logic        clk, rst_n;
  logic [7:0]  dac, spread;
  logic [8:0]  window_ones;
  logic        done, light, failed;
  int          levels [2];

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

  initial begin
    int checked, wrong, expected, found;

    clk     = 1'b0;
    rst_n   = 1'b0;
    levels  = '{64, 192};
    checked = 0;
    wrong   = 0;

    // Compare with the divided rule wherever the kept count reaches the level and the refused one does not
    foreach (levels[i]) begin
      $display("level %0d", levels[i]);
      for (int kept = levels[i]; kept <= 256; kept++)
        for (int refused = 0; refused < levels[i]; refused++) begin
          expected = (16 * (kept - levels[i]) + kept - refused) / (2 * (kept - refused));
          found    = calibration.eighths(kept[8:0], refused[8:0], levels[i][8:0]);
          checked++;
          if (found != expected) begin
            wrong++;
            if (wrong <= 5)
              $display("FAIL kept %0d, refused %0d, level %0d: %0d eighths, expected %0d",
                        kept, refused, levels[i], found, expected);
          end
        end
    end

    // Check that counts outside the rule give no fraction
    foreach (levels[i]) begin
      for (int kept = 0; kept <= 256; kept += 8) begin
        found = calibration.eighths(kept[8:0], levels[i][8:0], levels[i][8:0]);
        checked++;
        wrong += (found != 0);
        if (kept < levels[i]) begin
          found = calibration.eighths(kept[8:0], 9'd0, levels[i][8:0]);
          checked++;
          wrong += (found != 0);
        end
      end
    end

    $display("checked = %0d", checked);
    $display("wrong = %0d", wrong);
    $finish;
  end

endmodule
