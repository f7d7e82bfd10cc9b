// CITRAL logic top

module citral_logic (
  input  logic        word_clk,
  input  logic        rstb,
  input  logic [7:0]  byte_in,
  input  logic        adapt_cmp,
  input  logic        idle,
  input  logic        rc_done,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic [15:0] word,
  output logic [7:0]  dac,
  output logic [3:0]  code,
  output logic        gain,
  output logic [3:0]  rc_trim,
  output logic        rc_start,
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

  logic        rst_n;
  logic        idle_pin, idle_any;
  logic        rc_done_sync;
  logic        enable, idle_bit, track, manual, prbs_enable, prbs_clear;
  logic [3:0]  state;
  logic        trim_start, trim_done, trim_failed;
  logic        cal_start, cal_done, cal_light, cal_failed_result;
  logic [7:0]  cal_spread;
  logic [8:0]  cal_ones;
  logic        adapt_start, adapt_park, abort;
  logic        trim_timeout, cal_timeout;
  logic [7:0]  trained_dac, manual_dac;
  logic [3:0]  trained_code, manual_code;
  logic [3:0]  trained_trim, manual_trim;
  logic        trained_gain, manual_gain;
  logic [15:0] prbs_errors, prbs_words;
  logic        prbs_synced;
  logic [13:0] status;

  reset_sync reset (
    .clk   (word_clk),
    .rstb  (rstb),
    .rst_n (rst_n)
  );

  // Bring in the asynchronous idle pin and timer
  bit_sync idle_sync (
    .clk   (word_clk),
    .rst_n (rst_n),
    .in    (idle),
    .out   (idle_pin)
  );

  bit_sync done_sync (
    .clk   (word_clk),
    .rst_n (rst_n),
    .in    (rc_done),
    .out   (rc_done_sync)
  );

  assign idle_any = idle_pin || idle_bit;

  word_capture capture (
    .clk     (word_clk),
    .rst_n   (rst_n),
    .byte_in (byte_in),
    .word    (word)
  );

  bringup_sequencer sequencer (
    .clk             (word_clk),
    .rst_n           (rst_n),
    .enable          (enable),
    .idle            (idle_any),
    .hold            (manual),
    .half            (half),
    .word            (word),
    .trim_done       (trim_done),
    .cal_done        (cal_done),
    .cal_light       (cal_light),
    .cal_failed      (cal_failed_result),
    .cal_spread      (cal_spread),
    .adapt_settled   (settled),
    .state           (state),
    .en              (en),
    .gain            (trained_gain),
    .trim_start      (trim_start),
    .cal_start       (cal_start),
    .adapt_start     (adapt_start),
    .adapt_park      (adapt_park),
    .abort           (abort),
    .no_light        (no_light),
    .cal_failed_flag (cal_failed),
    .trim_timeout    (trim_timeout),
    .cal_timeout     (cal_timeout),
    .locked          (locked)
  );

  rc_trim trim (
    .clk       (word_clk),
    .rst_n     (rst_n),
    .start     (trim_start),
    .abort     (abort),
    .hold      (idle_any || manual),
    .half      (half),
    .done_sync (rc_done_sync),
    .trim      (trained_trim),
    .rc_start  (rc_start),
    .done      (trim_done),
    .failed    (trim_failed)
  );

  dc_calibration calibration (
    .clk         (word_clk),
    .rst_n       (rst_n),
    .start       (cal_start),
    .abort       (abort),
    .hold        (idle_any || manual),
    .word        (word),
    .dac         (trained_dac),
    .done        (cal_done),
    .light       (cal_light),
    .failed      (cal_failed_result),
    .spread      (cal_spread),
    .window_ones (cal_ones)
  );

  ctle_adaptation adaptation (
    .clk        (word_clk),
    .rst_n      (rst_n),
    .start      (adapt_start),
    .park       (adapt_park),
    .hold       (idle_any || manual),
    .track      (track),
    .adapt_cmp  (adapt_cmp),
    .code       (trained_code),
    .det_swap   (det_swap),
    .int_rst    (int_rst),
    .cmp_strobe (cmp_strobe),
    .settled    (settled),
    .at_limit   (code_at_limit),
    .timeout    (adapt_timeout)
  );

  prbs_checker prbs (
    .clk    (word_clk),
    .rst_n  (rst_n),
    .enable (prbs_enable),
    .active (en),
    .clear  (prbs_clear),
    .word   (word),
    .errors (prbs_errors),
    .words  (prbs_words),
    .synced (prbs_synced)
  );

  // Codes to the analog blocks, from the registers in manual mode
  assign dac     = manual ? manual_dac : trained_dac;
  assign code    = manual ? manual_code : trained_code;
  assign rc_trim = manual ? manual_trim : trained_trim;
  assign gain    = manual ? manual_gain : trained_gain;

  assign status = {prbs_synced, cal_timeout, trim_timeout, trim_failed, code_at_limit, adapt_timeout, no_light,
                   cal_failed, settled, locked, state};

  registers register_block (
    .clk         (word_clk),
    .rst_n       (rst_n),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_we      (reg_we),
    .reg_rdata   (reg_rdata),
    .status      (status),
    .dac         (dac),
    .code        (code),
    .trim        (rc_trim),
    .gain        (gain),
    .prbs_errors (prbs_errors),
    .prbs_words  (prbs_words),
    .ones        (cal_ones),
    .spread      (cal_spread),
    .enable      (enable),
    .idle        (idle_bit),
    .half        (half),
    .track       (track),
    .manual      (manual),
    .prbs_enable (prbs_enable),
    .prbs_clear  (prbs_clear),
    .manual_dac  (manual_dac),
    .manual_code (manual_code),
    .manual_trim (manual_trim),
    .manual_gain (manual_gain)
  );

endmodule
