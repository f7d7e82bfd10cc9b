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
  logic        calibration_start, calibration_done, calibration_light, calibration_result_failed;
  logic [7:0]  calibration_spread;
  logic [8:0]  calibration_ones;
  logic        adaptation_start, adaptation_park, abort;
  logic        trim_timeout, calibration_timeout;
  logic [7:0]  trained_dac, manual_dac;
  logic [3:0]  trained_code, manual_code;
  logic [3:0]  trained_trim, manual_trim;
  logic        trained_gain, manual_gain;
  logic [15:0] prbs_errors, prbs_words;
  logic        prbs_synced;
  logic [13:0] status;

  // Synchronise the reset
  reset_sync reset (
    .clk   (word_clk),
    .rstb  (rstb),
    .rst_n (rst_n)
  );

  // Synchronise idle and done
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

  // Assemble the words
  word_capture capture (
    .clk     (word_clk),
    .rst_n   (rst_n),
    .byte_in (byte_in),
    .word    (word)
  );

  // Sequence the bring-up
  bringup_sequencer sequencer (
    .clk                     (word_clk),
    .rst_n                   (rst_n),
    .enable                  (enable),
    .idle                    (idle_any),
    .hold                    (manual),
    .half                    (half),
    .word                    (word),
    .trim_done               (trim_done),
    .calibration_done        (calibration_done),
    .calibration_light       (calibration_light),
    .calibration_failed      (calibration_result_failed),
    .calibration_spread      (calibration_spread),
    .adaptation_settled      (settled),
    .state                   (state),
    .en                      (en),
    .gain                    (trained_gain),
    .trim_start              (trim_start),
    .calibration_start       (calibration_start),
    .adaptation_start        (adaptation_start),
    .adaptation_park         (adaptation_park),
    .abort                   (abort),
    .no_light                (no_light),
    .calibration_failed_flag (cal_failed),
    .trim_timeout            (trim_timeout),
    .calibration_timeout     (calibration_timeout),
    .locked                  (locked)
  );

  // Trim the filter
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

  // Calibrate the input DAC
  dc_calibration calibration (
    .clk         (word_clk),
    .rst_n       (rst_n),
    .start       (calibration_start),
    .abort       (abort),
    .hold        (idle_any || manual),
    .word        (word),
    .dac         (trained_dac),
    .done        (calibration_done),
    .light       (calibration_light),
    .failed      (calibration_result_failed),
    .spread      (calibration_spread),
    .window_ones (calibration_ones)
  );

  // Adapt the CTLE
  ctle_adaptation adaptation (
    .clk        (word_clk),
    .rst_n      (rst_n),
    .start      (adaptation_start),
    .park       (adaptation_park),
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

  // Check PRBS7 data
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

  // Select trained or manual codes
  assign dac     = manual ? manual_dac : trained_dac;
  assign code    = manual ? manual_code : trained_code;
  assign rc_trim = manual ? manual_trim : trained_trim;
  assign gain    = manual ? manual_gain : trained_gain;

  // Collect the status
  assign status = {prbs_synced, calibration_timeout, trim_timeout, trim_failed, code_at_limit, adapt_timeout,
                   no_light, cal_failed, settled, locked, state};

  // Serve the registers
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
    .ones        (calibration_ones),
    .spread      (calibration_spread),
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
