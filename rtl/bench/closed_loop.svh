// Logic closed around the lane model

  logic        rstb, idle;
  logic        word_clk, adapt_cmp;
  logic [7:0]  byte_in;
  logic [15:0] word;
  logic [7:0]  dac;
  logic [3:0]  code;
  logic [2:0]  rc_trim;
  logic        gain, half, det_swap, int_rst, cmp_strobe, en, locked;
  logic        no_light, cal_failed, adapt_timeout, code_at_limit, settled;

  lane_model model (
    .rstb       (rstb),
    .en         (en),
    .dac        (dac),
    .code       (code),
    .cmp_strobe (cmp_strobe),
    .word_clk   (word_clk),
    .byte_out   (byte_in),
    .adapt_cmp  (adapt_cmp)
  );

  citral_logic dut (
    .word_clk      (word_clk),
    .rstb          (rstb),
    .byte_in       (byte_in),
    .adapt_cmp     (adapt_cmp),
    .idle          (idle),
    .word          (word),
    .dac           (dac),
    .code          (code),
    .gain          (gain),
    .rc_trim       (rc_trim),
    .half          (half),
    .det_swap      (det_swap),
    .int_rst       (int_rst),
    .cmp_strobe    (cmp_strobe),
    .en            (en),
    .locked        (locked),
    .no_light      (no_light),
    .cal_failed    (cal_failed),
    .adapt_timeout (adapt_timeout),
    .code_at_limit (code_at_limit),
    .settled       (settled)
  );
