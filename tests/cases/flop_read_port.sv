// Read port without its reset

module flop_read_port (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] address,
  input  logic [3:0] value,
  output logic [3:0] stored,
  output logic [3:0] read
);

  // Store with a reset
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      stored <= '0;
    else
      stored <= value;

  // Read without a reset, where the zero default becomes a synchronous clear
  always_ff @(posedge clk)
    case (address)
      2'd1:    read <= stored;
      2'd2:    read <= ~stored;
      default: read <= '0;
    endcase

endmodule
