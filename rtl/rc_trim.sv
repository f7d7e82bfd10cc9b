// Filter trim from the RC timer

module rc_trim #(
  parameter int         FULL_RATE_COUNT = 200,
  parameter int         COUNT_LIMIT     = 1023,
  parameter int         GAP_WORDS       = 4,
  parameter logic [3:0] NOMINAL_TRIM    = 4'd8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       abort,
  input  logic       hold,
  input  logic       half,
  input  logic       done_sync,
  output logic [3:0] trim,
  output logic       rc_start,
  output logic       done,
  output logic       failed
);

  typedef enum logic [2:0] {
    IDLE,
    GAP,
    RAMP,
    SEARCH,
    NEAR_LOW,
    NEAR_HIGH
  } phase_t;

  phase_t             phase, next_phase;
  logic [9:0]         count;
  logic signed [10:0] margin;
  logic [9:0]         error, error_low;
  logic               fits;
  logic [1:0]         bit_index;
  logic [3:0]         result;
  logic [2:0]         gap_count;
  logic signed [10:0] expected;

  // Count from one word above
  // The count includes the word of the synchronizer.
  localparam logic signed [10:0] FULL_START = 11'(FULL_RATE_COUNT + 1);
  localparam logic signed [10:0] HALF_START = 11'(FULL_RATE_COUNT / 2 + 1);

  assign expected = half ? HALF_START : FULL_START;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= IDLE;
      next_phase <= IDLE;
      trim       <= NOMINAL_TRIM;
      rc_start   <= 1'b0;
      done       <= 1'b0;
      failed     <= 1'b0;
      count      <= '0;
      margin     <= '0;
      error      <= '0;
      error_low  <= '0;
      fits       <= 1'b0;
      bit_index  <= '0;
      result     <= '0;
      gap_count  <= '0;
    end else begin
      done <= 1'b0;

      if (start) begin
        phase      <= GAP;
        next_phase <= SEARCH;
        failed     <= 1'b0;
        result     <= '0;
        bit_index  <= 2'd3;
        trim       <= 4'b1000;
        rc_start   <= 1'b0;
        gap_count  <= '0;
      end else if (abort) begin
        phase    <= IDLE;
        rc_start <= 1'b0;
      end else if (hold) begin
        // Restart the ramp after idle
        if (phase == RAMP) begin
          phase     <= GAP;
          gap_count <= '0;
        end
        rc_start <= 1'b0;
      end else begin
        case (phase)
          // Let done fall
          GAP: begin
            gap_count <= gap_count + 3'd1;
            if (gap_count == 3'(GAP_WORDS - 1)) begin
              phase    <= RAMP;
              rc_start <= 1'b1;
              count    <= '0;
              margin   <= expected;
            end
          end

          // Count the ramp
          RAMP: begin
            if (done_sync || count == 10'(COUNT_LIMIT)) begin
              // Fail a stuck done
              if (!done_sync || count < 10'd2)
                failed <= 1'b1;
              fits     <= done_sync && !margin[10];
              error    <= margin[10] ? 10'(-margin) : 10'(margin);
              rc_start <= 1'b0;
              phase    <= next_phase;
            end else begin
              count  <= count + 10'd1;
              margin <= margin - 11'sd1;
            end
          end

          // Keep a bit that fits
          SEARCH: begin
            if (fits)
              result <= trim;
            if (bit_index == 0) begin
              trim       <= fits ? trim : result;
              next_phase <= NEAR_LOW;
            end else begin
              trim       <= (fits ? trim : result) | (4'd1 << (bit_index - 2'd1));
              bit_index  <= bit_index - 2'd1;
              next_phase <= SEARCH;
            end
            phase     <= GAP;
            gap_count <= '0;
          end

          // Ramp the upper neighbour
          NEAR_LOW: begin
            error_low <= error;
            if (failed) begin
              trim  <= NOMINAL_TRIM;
              phase <= IDLE;
              done  <= 1'b1;
            end else if (trim == 4'd15) begin
              phase <= IDLE;
              done  <= 1'b1;
            end else begin
              trim       <= trim + 4'd1;
              next_phase <= NEAR_HIGH;
              phase      <= GAP;
              gap_count  <= '0;
            end
          end

          // Keep the closer code
          NEAR_HIGH: begin
            if (failed)
              trim <= NOMINAL_TRIM;
            else if (error >= error_low)
              trim <= trim - 4'd1;
            phase <= IDLE;
            done  <= 1'b1;
          end

          default: ;
        endcase
      end
    end
  end

endmodule
