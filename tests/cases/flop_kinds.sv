// Flop kinds for the reset check

module flop_kinds (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [1:0] d,
  output logic [1:0] held,
  output logic [1:0] cleared,
  output logic       sampled
);

  // Reset asynchronously
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      held <= '0;
    else if (load)
      held <= d;

  // Reset synchronously
  always_ff @(posedge clk)
    if (!rst_n)
      cleared <= 2'b01;
    else
      cleared <= d;

  // Sample without a reset
  always_ff @(negedge clk)
    sampled <= d[0];

endmodule
