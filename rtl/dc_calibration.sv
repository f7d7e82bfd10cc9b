// Input DAC calibration

module dc_calibration #(
  parameter int SETTLE_WORDS = 6,
  parameter int COUNT_WORDS  = 16,
  parameter int LIGHT_SPREAD = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic        hold,
  input  logic [15:0] word,
  output logic [7:0]  dac,
  output logic        done,
  output logic        light,
  output logic        failed,
  output logic [7:0]  spread,
  output logic [8:0]  window_ones
);

  localparam int PROBE_WORDS = SETTLE_WORDS + COUNT_WORDS;
  localparam int ONES_HIGH   = COUNT_WORDS * 16 * 3 / 4;
  localparam int ONES_LOW    = COUNT_WORDS * 16 / 4;

  typedef enum logic [2:0] {
    IDLE,
    PROBE_BOTTOM,
    PROBE_TOP,
    SEARCH_HIGH,
    SEARCH_LOW,
    INTERPOLATE,
    FINISH
  } phase_t;

  phase_t      phase;
  logic [4:0]  word_count;
  logic [8:0]  ones;
  logic [2:0]  bit_index;
  logic [7:0]  result;
  logic [7:0]  crossing_high;
  logic [7:0]  crossing_low;
  logic        bottom_high, bottom_low;
  logic        top_high, top_low;
  logic [8:0]  bottom_ones;
  logic [8:0]  kept_ones, refused_ones;
  logic [8:0]  high_kept_ones, high_refused_ones;
  logic [3:0]  fraction_high, fraction_low;
  logic [12:0] bound_high, bound_low;

  logic [4:0]  word_ones;
  logic [8:0]  ones_total;
  logic        probe_end;
  logic [7:0]  trial;
  logic        high_passed, low_passed;
  logic        graded_high, graded_low;
  logic [8:0]  step_high, step_low;
  logic [12:0] excess_high, excess_low;
  logic [11:0] position_high, position_low;
  logic [12:0] center_sum;
  logic        found_both;

  // Count ones in the word
  always_comb begin
    word_ones = '0;
    for (int i = 0; i < 16; i++)
      word_ones = word_ones + word[i];
  end

  assign ones_total  = (word_count >= SETTLE_WORDS) ? ones + word_ones : ones;
  assign probe_end   = (word_count == PROBE_WORDS - 1);
  assign trial       = result | (8'd1 << bit_index);
  assign high_passed = (ones_total >= ONES_HIGH);
  assign low_passed  = (ones_total >= ONES_LOW);

  // Grade both crossings
  // A crossing at code 255 has no refused code above it, so it keeps no fraction.
  assign graded_high = (crossing_high != 8'd255) && (high_kept_ones >= ONES_HIGH) &&
                       (high_refused_ones < ONES_HIGH);
  assign graded_low  = (crossing_low != 8'd255) && (kept_ones >= ONES_LOW) && (refused_ones < ONES_LOW);
  assign step_high   = high_kept_ones - high_refused_ones;
  assign step_low    = kept_ones - refused_ones;
  assign excess_high = {high_kept_ones - 9'(ONES_HIGH), 4'b0000};
  assign excess_low  = {kept_ones - 9'(ONES_LOW), 4'b0000};

  // Place the crossings in eighths
  assign position_high = {1'b0, crossing_high, 3'b000} + {8'b0, fraction_high};
  assign position_low  = {1'b0, crossing_low, 3'b000} + {8'b0, fraction_low};

  // Round the midpoint
  assign center_sum = position_high + position_low + 13'd8;

  // Require both levels crossed
  assign found_both = bottom_high && !top_high && bottom_low && !top_low;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase             <= IDLE;
      word_count        <= '0;
      ones              <= '0;
      bit_index         <= '0;
      result            <= '0;
      crossing_high     <= '0;
      crossing_low      <= '0;
      bottom_high       <= 1'b0;
      bottom_low        <= 1'b0;
      top_high          <= 1'b0;
      top_low           <= 1'b0;
      bottom_ones       <= '0;
      kept_ones         <= '0;
      refused_ones      <= '0;
      high_kept_ones    <= '0;
      high_refused_ones <= '0;
      fraction_high     <= '0;
      fraction_low      <= '0;
      bound_high        <= '0;
      bound_low         <= '0;
      dac               <= 8'd32;
      done              <= 1'b0;
      light             <= 1'b0;
      failed            <= 1'b0;
      spread            <= '0;
      window_ones       <= '0;
    end else begin
      done <= 1'b0;

      if (start) begin
        phase      <= PROBE_BOTTOM;
        dac        <= 8'd0;
        word_count <= '0;
        ones       <= '0;
      end else if (abort) begin
        phase <= IDLE;
      end else if (hold) begin
        // Restart the probe window
        word_count <= '0;
        ones       <= '0;
      end else begin
        case (phase)
          IDLE: ;

          // Interpolate without a divider
          // Step j (1 to 8) counts an eighth when (2j - 1)(kept - refused) <= 16(kept - level).
          INTERPOLATE: begin
            word_count <= word_count + 5'd1;
            if (word_count == 0) begin
              fraction_high <= '0;
              fraction_low  <= '0;
              bound_high    <= {4'b0000, step_high};
              bound_low     <= {4'b0000, step_low};
            end else begin
              if (graded_high && bound_high <= excess_high)
                fraction_high <= fraction_high + 4'd1;
              if (graded_low && bound_low <= excess_low)
                fraction_low <= fraction_low + 4'd1;
              bound_high <= bound_high + {3'b000, step_high, 1'b0};
              bound_low  <= bound_low + {3'b000, step_low, 1'b0};
              if (word_count == 5'd8)
                phase <= FINISH;
            end
          end

          FINISH: begin
            if (crossing_low > crossing_high)
              spread <= crossing_low - crossing_high;
            else
              spread <= '0;
            dac    <= center_sum[11:4];
            failed <= !found_both;
            light  <= found_both && (crossing_low >= crossing_high + LIGHT_SPREAD);
            done   <= 1'b1;
            phase  <= IDLE;
          end

          default: begin
            word_count <= probe_end ? '0 : word_count + 5'd1;
            ones       <= probe_end ? '0 : ones_total;

            if (probe_end) begin
              window_ones <= ones_total;

              case (phase)
                PROBE_BOTTOM: begin
                  bottom_high <= high_passed;
                  bottom_low  <= low_passed;
                  bottom_ones <= ones_total;
                  phase       <= PROBE_TOP;
                  dac         <= 8'd255;
                end

                PROBE_TOP: begin
                  top_high  <= high_passed;
                  top_low   <= low_passed;
                  phase     <= SEARCH_HIGH;
                  result    <= '0;
                  bit_index <= 3'd7;
                  dac       <= 8'd128;
                  kept_ones <= bottom_ones;
                end

                // Search the 75 % crossing
                // The code above the kept one is always the last refused trial, so its count needs
                // no probe of its own.
                SEARCH_HIGH: begin
                  if (high_passed) begin
                    result    <= trial;
                    kept_ones <= ones_total;
                  end else begin
                    refused_ones <= ones_total;
                  end
                  if (bit_index == 0) begin
                    crossing_high     <= high_passed ? trial : result;
                    high_kept_ones    <= high_passed ? ones_total : kept_ones;
                    high_refused_ones <= high_passed ? refused_ones : ones_total;
                    kept_ones         <= bottom_ones;
                    phase             <= SEARCH_LOW;
                    result            <= '0;
                    bit_index         <= 3'd7;
                    dac               <= 8'd128;
                  end else begin
                    bit_index <= bit_index - 3'd1;
                    dac       <= (high_passed ? trial : result) | (8'd1 << (bit_index - 3'd1));
                  end
                end

                // Search the 25 % crossing
                SEARCH_LOW: begin
                  if (low_passed) begin
                    result    <= trial;
                    kept_ones <= ones_total;
                  end else begin
                    refused_ones <= ones_total;
                  end
                  if (bit_index == 0) begin
                    crossing_low <= low_passed ? trial : result;
                    phase        <= INTERPOLATE;
                  end else begin
                    bit_index <= bit_index - 3'd1;
                    dac       <= (low_passed ? trial : result) | (8'd1 << (bit_index - 3'd1));
                  end
                end

                default: phase <= IDLE;
              endcase
            end
          end
        endcase
      end
    end
  end

endmodule
