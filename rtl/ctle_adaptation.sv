// CTLE code adaptation

module ctle_adaptation #(
  parameter logic [3:0] START_CODE       = 4'd8,
  parameter logic [3:0] CALIBRATION_CODE = 4'd0,
  parameter int         STEP_VOTES       = 4,
  parameter int         REVERSAL_WINDOW  = 16,
  parameter int         LIMIT_DECISIONS  = 16,
  parameter int         TIMEOUT_WORDS    = 8192
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       park,
  input  logic       hold,
  input  logic       track,
  input  logic       adapt_cmp,
  output logic [3:0] code,
  output logic       det_swap,
  output logic       int_rst,
  output logic       cmp_strobe,
  output logic       settled,
  output logic       at_limit,
  output logic       timeout
);

  logic              active;
  logic [4:0]        phase;
  logic signed [3:0] votes;
  logic              last_up;
  logic              have_step;
  logic [4:0]        reversal_age [3];
  logic [3:0]        reversal_code;
  logic [4:0]        limit_count;
  logic [13:0]       elapsed;

  logic              decide;
  logic              swap_hold;
  logic signed [3:0] votes_next;
  logic              step_up, step_down;
  logic              push_out;
  logic              reversal;
  logic              settle_now;
  logic [4:0]        middle_sum;

  function automatic logic [4:0] older(input logic [4:0] age);
    return (age == '1) ? age : age + 5'd1;
  endfunction

  // Tally the comparator
  assign decide     = active && !hold && (phase == 5'd31);
  assign votes_next = votes + (adapt_cmp ? 4'sd1 : -4'sd1);
  assign step_up    = (votes_next >= STEP_VOTES) && (code != 4'd15);
  assign step_down  = (votes_next <= -STEP_VOTES) && (code != 4'd0);
  assign push_out   = ((code == 4'd15) && (votes_next > 0)) || ((code == 4'd0) && (votes_next < 0));
  assign reversal   = have_step && ((step_up && !last_up) || (step_down && last_up));

  // Choose the swap holds
  // Holding on words 1, 17 and 31 gives the 30 integrated words 15 words of each swap state,
  // beginning and ending in the same state, so the detectors' mismatch cancels on the plates.
  assign swap_hold = (phase == 5'd0) || (phase == 5'd16) || (phase == 5'd30);

  // Settle on four recent reversals
  assign settle_now = reversal && (reversal_age[2] <= REVERSAL_WINDOW - 2);

  // Average the turning points
  assign middle_sum = {1'b0, reversal_code} + {1'b0, code};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      // Start at the lowest peaking
      // The calibration runs at this code, because at 10 m and ss the overshoot of a mid-range
      // code spreads the one levels past the top of the DAC.
      code          <= CALIBRATION_CODE;
      phase         <= '0;
      det_swap      <= 1'b0;
      int_rst       <= 1'b1;
      cmp_strobe    <= 1'b0;
      active        <= 1'b0;
      settled       <= 1'b0;
      at_limit      <= 1'b0;
      timeout       <= 1'b0;
      votes         <= '0;
      last_up       <= 1'b0;
      have_step     <= 1'b0;
      reversal_code <= '0;
      limit_count   <= '0;
      elapsed       <= '0;
      for (int i = 0; i < 3; i++)
        reversal_age[i] <= '1;
    end else if (start || park) begin
      code          <= start ? START_CODE : CALIBRATION_CODE;
      phase         <= '0;
      int_rst       <= 1'b1;
      cmp_strobe    <= 1'b0;
      active        <= start;
      settled       <= 1'b0;
      at_limit      <= 1'b0;
      timeout       <= 1'b0;
      votes         <= '0;
      have_step     <= 1'b0;
      limit_count   <= '0;
      elapsed       <= '0;
      for (int i = 0; i < 3; i++)
        reversal_age[i] <= '1;
    end else if (!active || hold) begin
      // Park the integrator
      phase      <= '0;
      int_rst    <= 1'b1;
      cmp_strobe <= 1'b0;

      // Resume when tracking is set
      if (track && settled && !hold) begin
        active <= 1'b1;
        votes  <= '0;
      end
    end else begin
      phase      <= phase + 5'd1;
      det_swap   <= det_swap ^ !swap_hold;
      int_rst    <= (phase == 5'd31);
      cmp_strobe <= (phase == 5'd30);

      // Flag a slow adaptation
      if (!settled) begin
        if (elapsed == 14'(TIMEOUT_WORDS - 1))
          timeout <= 1'b1;
        else
          elapsed <= elapsed + 14'd1;
      end

      if (decide) begin
        // Step on full votes
        if (step_up || step_down) begin
          for (int i = 0; i < 3; i++)
            reversal_age[i] <= older(reversal_age[i]);
          code      <= step_up ? code + 4'd1 : code - 4'd1;
          votes     <= '0;
          last_up   <= step_up;
          have_step <= 1'b1;
        end else if (votes_next >= STEP_VOTES) begin
          votes <= STEP_VOTES;
        end else if (votes_next <= -STEP_VOTES) begin
          votes <= -STEP_VOTES;
        end else begin
          votes <= votes_next;
        end

        if (reversal) begin
          reversal_age[0] <= '0;
          reversal_age[1] <= older(reversal_age[0]);
          reversal_age[2] <= older(reversal_age[1]);
          reversal_code   <= code;
        end

        // Count pushes past limits
        if (push_out)
          limit_count <= limit_count + 5'd1;
        else
          limit_count <= '0;

        if (settle_now) begin
          settled  <= 1'b1;
          at_limit <= 1'b0;
          code     <= middle_sum[4:1];
        end else if (push_out && limit_count == 5'(LIMIT_DECISIONS - 1)) begin
          settled  <= 1'b1;
          at_limit <= 1'b1;
        end

        // Hold the settled code
        if ((settle_now || (push_out && limit_count == 5'(LIMIT_DECISIONS - 1))) && !track) begin
          active     <= 1'b0;
          int_rst    <= 1'b1;
          cmp_strobe <= 1'b0;
        end
      end
    end
  end

endmodule
