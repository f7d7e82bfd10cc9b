// Logic closed around the lane stand-in

  logic        rstb, idle;
  logic        word_clk, adapt_cmp;
  logic [7:0]  byte_in;
  logic [15:0] word;
  logic [7:0]  dac;
  logic [3:0]  code;
  logic [3:0]  rc_trim;
  logic        rc_start, rc_done;
  logic        gain, half, det_swap, int_rst, cmp_strobe, en, locked;
  logic        no_light, cal_failed, adapt_timeout, code_at_limit, settled;
  logic [4:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;
  logic [15:0] reg_rdata;

  lane_model model (
    .rstb       (rstb),
    .en         (en),
    .dac        (dac),
    .code       (code),
    .gain       (gain),
    .rc_trim    (rc_trim),
    .rc_start   (rc_start),
    .half       (half),
    .det_swap   (det_swap),
    .int_rst    (int_rst),
    .cmp_strobe (cmp_strobe),
    .word_clk   (word_clk),
    .byte_out   (byte_in),
    .adapt_cmp  (adapt_cmp),
    .rc_done    (rc_done)
  );

  citral_logic dut (
    .word_clk      (word_clk),
    .rstb          (rstb),
    .byte_in       (byte_in),
    .adapt_cmp     (adapt_cmp),
    .idle          (idle),
    .rc_done       (rc_done),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_we        (reg_we),
    .reg_rdata     (reg_rdata),
    .word          (word),
    .dac           (dac),
    .code          (code),
    .gain          (gain),
    .rc_trim       (rc_trim),
    .rc_start      (rc_start),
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

  // Register addresses
  localparam logic [4:0] CTRL        = 5'd0;
  localparam logic [4:0] STATUS      = 5'd1;
  localparam logic [4:0] DAC         = 5'd2;
  localparam logic [4:0] CODE        = 5'd3;
  localparam logic [4:0] TRIM        = 5'd4;
  localparam logic [4:0] GAIN        = 5'd5;
  localparam logic [4:0] PRBS_ERRORS = 5'd6;
  localparam logic [4:0] PRBS_WORDS  = 5'd7;
  localparam logic [4:0] ONES        = 5'd8;
  localparam logic [4:0] SPREAD      = 5'd9;

  // CTRL bits
  localparam logic [15:0] CTRL_ENABLE = 16'h0001;
  localparam logic [15:0] CTRL_IDLE   = 16'h0002;
  localparam logic [15:0] CTRL_HALF   = 16'h0004;
  localparam logic [15:0] CTRL_TRACK  = 16'h0008;
  localparam logic [15:0] CTRL_MANUAL = 16'h0010;
  localparam logic [15:0] CTRL_PRBS   = 16'h0020;

  // Sequencer states in STATUS
  localparam int STATE_TRIM               = 2;
  localparam int STATE_FIRST_CALIBRATION  = 3;
  localparam int STATE_SECOND_CALIBRATION = 4;
  localparam int STATE_ADAPT              = 6;
  localparam int STATE_LOCKED             = 7;

  // Write a register on the next rising edge
  task automatic reg_write(input logic [4:0] address, input logic [15:0] data);
    @(negedge word_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge word_clk);
    reg_we    = 1'b0;
    reg_addr  = STATUS;
  endtask

  // Read a register through the registered read port
  task automatic reg_read(input logic [4:0] address, output logic [15:0] data);
    @(negedge word_clk);
    reg_addr = address;
    @(negedge word_clk);
    data     = reg_rdata;
    reg_addr = STATUS;
  endtask

  // Hold reset, load a table, then release rstb on a falling edge
  task automatic reset_lane(input string path, input bit random, input int offset_na, input int unsigned seed);
    model.load_table(path);
    model.configure(random, offset_na, seed);
    idle      = 1'b0;
    reg_addr  = STATUS;
    reg_wdata = '0;
    reg_we    = 1'b0;
    rstb      = 1'b0;
    repeat (4) @(posedge word_clk);
    @(negedge word_clk);
    rstb = 1'b1;
  endtask
