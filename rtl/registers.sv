// Register block

module registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  input  logic [13:0] status,
  input  logic [7:0]  dac,
  input  logic [3:0]  code,
  input  logic [3:0]  trim,
  input  logic        gain,
  input  logic [15:0] prbs_errors,
  input  logic [15:0] prbs_words,
  input  logic [8:0]  ones,
  input  logic [7:0]  spread,
  output logic        enable,
  output logic        idle,
  output logic        half,
  output logic        track,
  output logic        manual,
  output logic        prbs_enable,
  output logic        prbs_clear,
  output logic [7:0]  manual_dac,
  output logic [3:0]  manual_code,
  output logic [3:0]  manual_trim,
  output logic        manual_gain
);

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

  logic write_control;

  // Decode the writes
  assign write_control = reg_we && (reg_addr == CTRL);
  assign prbs_clear    = reg_we && (reg_addr == PRBS_ERRORS || reg_addr == PRBS_WORDS);

  // Write the control bits
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= 1'b1;
      idle        <= 1'b0;
      half        <= 1'b0;
      track       <= 1'b0;
      manual      <= 1'b0;
      prbs_enable <= 1'b0;
    end else if (write_control) begin
      {prbs_enable, manual, track, half, idle, enable} <= reg_wdata[5:0];
    end
  end

  // Follow or write manual codes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      manual_dac  <= '0;
      manual_code <= '0;
      manual_trim <= '0;
      manual_gain <= 1'b0;
    end else if (!manual) begin
      manual_dac  <= dac;
      manual_code <= code;
      manual_trim <= trim;
      manual_gain <= gain;
    end else if (reg_we) begin
      case (reg_addr)
        DAC:     manual_dac  <= reg_wdata[7:0];
        CODE:    manual_code <= reg_wdata[3:0];
        TRIM:    manual_trim <= reg_wdata[3:0];
        GAIN:    manual_gain <= reg_wdata[0];
        default: ;
      endcase
    end
  end

  // Register the read data
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        CTRL:        reg_rdata <= {10'd0, prbs_enable, manual, track, half, idle, enable};
        STATUS:      reg_rdata <= {2'd0, status};
        DAC:         reg_rdata <= {8'd0, dac};
        CODE:        reg_rdata <= {12'd0, code};
        TRIM:        reg_rdata <= {12'd0, trim};
        GAIN:        reg_rdata <= {15'd0, gain};
        PRBS_ERRORS: reg_rdata <= prbs_errors;
        PRBS_WORDS:  reg_rdata <= prbs_words;
        ONES:        reg_rdata <= {7'd0, ones};
        SPREAD:      reg_rdata <= {8'd0, spread};
        default:     reg_rdata <= '0;
      endcase
    end
  end

endmodule
