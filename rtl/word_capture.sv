// Final 1:2 and word register

module word_capture (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  byte_in,
  output logic [15:0] word
);

  logic [7:0] early_byte;

  // Capture the earlier byte
  // This register has no reset, so the reset release has no half-cycle recovery path.
  always_ff @(negedge clk)
    early_byte <= byte_in;

  // Load the word
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      word <= '0;
    else
      word <= {byte_in, early_byte};
  end

endmodule
