// CITRAL logic top

module citral_logic (
  input  logic        word_clk,
  input  logic        rstb,
  input  logic [7:0]  byte_in,
  input  logic        adapt_cmp,
  input  logic        idle,
  output logic [15:0] word,
  output logic [7:0]  dac,
  output logic [3:0]  code,
  output logic        gain,
  output logic [2:0]  rc_trim,
  output logic        half,
  output logic        det_swap,
  output logic        int_rst,
  output logic        cmp_strobe,
  output logic        en,
  output logic        locked,
  output logic        no_light,
  output logic        cal_failed,
  output logic        adapt_timeout,
  output logic        code_at_limit,
  output logic        settled
);

  logic       rst_n;
  logic       idle_sync;
  logic       cal_start, cal_done, cal_light, cal_failed_result;
  logic [7:0] cal_spread;
  logic       adapt_start, adapt_timeout_words;

  // Filter trim and rate stay at nominal until rc_timer and half rate exist
  assign rc_trim = 3'd4;
  assign half    = 1'b0;

  reset_sync reset (
    .clk   (word_clk),
    .rstb  (rstb),
    .rst_n (rst_n)
  );

  // Register idle once because it comes from off the word clock
  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n)
      idle_sync <= 1'b0;
    else
      idle_sync <= idle;
  end

  word_capture capture (
    .clk     (word_clk),
    .rst_n   (rst_n),
    .byte_in (byte_in),
    .word    (word)
  );

  bringup_sequencer sequencer (
    .clk             (word_clk),
    .rst_n           (rst_n),
    .idle            (idle_sync),
    .cal_done        (cal_done),
    .cal_light       (cal_light),
    .cal_failed      (cal_failed_result),
    .cal_spread      (cal_spread),
    .adapt_settled   (settled),
    .en              (en),
    .gain            (gain),
    .cal_start       (cal_start),
    .adapt_start     (adapt_start),
    .no_light        (no_light),
    .cal_failed_flag (cal_failed),
    .locked          (locked)
  );

  dc_calibration calibration (
    .clk    (word_clk),
    .rst_n  (rst_n),
    .start  (cal_start),
    .hold   (idle_sync),
    .word   (word),
    .dac    (dac),
    .busy   (),
    .done   (cal_done),
    .light  (cal_light),
    .failed (cal_failed_result),
    .spread (cal_spread)
  );

  ctle_adaptation adaptation (
    .clk        (word_clk),
    .rst_n      (rst_n),
    .start      (adapt_start),
    .hold       (idle_sync),
    .adapt_cmp  (adapt_cmp),
    .code       (code),
    .det_swap   (det_swap),
    .int_rst    (int_rst),
    .cmp_strobe (cmp_strobe),
    .active     (),
    .settled    (settled),
    .at_limit   (code_at_limit),
    .timeout    (adapt_timeout_words)
  );

  // Without light the adaptation never starts, so its time-out follows the no-light flag
  assign adapt_timeout = adapt_timeout_words || no_light;

endmodule
