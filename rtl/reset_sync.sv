// Reset synchronizer

module reset_sync (
  input  logic clk,
  input  logic rstb,
  output logic rst_n
);

  logic first;

  // Release after two edges
  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb) begin
      first <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      first <= 1'b1;
      rst_n <= first;
    end
  end

endmodule
