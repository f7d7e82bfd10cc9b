// PRBS7 checker

module prbs_checker #(
  parameter int RESEED_ERRORS = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        active,
  input  logic        clear,
  input  logic [15:0] word,
  output logic [15:0] errors,
  output logic [15:0] words,
  output logic        synced
);

  logic        enabled;
  logic        seeded;
  logic [6:0]  history;
  logic [6:0]  seed;
  logic [6:0]  expected_history;
  logic [15:0] mismatch;
  logic [4:0]  word_errors;
  logic [16:0] errors_sum;

  // Run the generator
  function automatic logic [22:0] compare(input logic [6:0] start, input logic [15:0] bits);
    logic [6:0]  lfsr;
    logic [15:0] mismatch_bits;
    lfsr = start;
    for (int i = 0; i < 16; i++) begin
      mismatch_bits[i] = bits[i] ^ lfsr[6] ^ lfsr[5];
      lfsr      = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
    end
    return {lfsr, mismatch_bits};
  endfunction

  assign {expected_history, mismatch} = compare(history, word);

  always_comb begin
    word_errors = '0;
    for (int i = 0; i < 16; i++)
      word_errors = word_errors + 5'(mismatch[i]);
  end

  assign errors_sum = {1'b0, errors} + {12'd0, word_errors};
  assign seed       = {word[9], word[10], word[11], word[12], word[13], word[14], word[15]};
  assign synced     = enable && seeded;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enabled <= 1'b0;
      seeded  <= 1'b0;
      history <= '0;
      errors  <= '0;
      words   <= '0;
    end else begin
      enabled <= enable;

      if (clear || (enable && !enabled)) begin
        seeded <= 1'b0;
        errors <= '0;
        words  <= '0;
      end else if (enable && !active) begin
        // Reseed after the pause
        seeded <= 1'b0;
      end else if (enable) begin
        if (seeded) begin
          errors <= errors_sum[16] ? 16'hffff : errors_sum[15:0];
          if (words != 16'hffff)
            words <= words + 16'd1;
        end

        // Seed from the received bits
        // Seven zeros never occur in PRBS7 and would seed zeros for good, so a dark input leaves
        // the checker unseeded.
        if (!seeded || word_errors > 5'(RESEED_ERRORS)) begin
          history <= seed;
          seeded  <= (seed != '0);
        end else begin
          history <= expected_history;
        end
      end
    end
  end

endmodule
