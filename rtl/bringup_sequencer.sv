// Bring-up sequencer

module bringup_sequencer #(
  parameter int START_WORDS    = 64,
  parameter int WAKE_WORDS     = 8,
  parameter int RETRY_WORDS    = 1024,
  parameter int DARK_WORDS     = 16384,
  parameter int LOW_GAIN_ABOVE = 60
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       idle,
  input  logic       cal_done,
  input  logic       cal_light,
  input  logic       cal_failed,
  input  logic [7:0] cal_spread,
  input  logic       adapt_settled,
  output logic       en,
  output logic       gain,
  output logic       cal_start,
  output logic       adapt_start,
  output logic       no_light,
  output logic       cal_failed_flag,
  output logic       locked
);

  typedef enum logic [2:0] {
    WAIT,
    WAKE,
    CAL_FIRST,
    CAL_SECOND,
    RETRY,
    ADAPT,
    DONE
  } state_t;

  state_t      state;
  logic [9:0]  attempt_words;
  logic [13:0] dark_timer;
  logic        dark;

  logic searching;
  logic attempt_over;

  assign searching    = (state == CAL_FIRST) || (state == CAL_SECOND) || (state == RETRY);
  assign attempt_over = (attempt_words == RETRY_WORDS - 1);

  assign en     = (state != WAIT) && !idle;
  assign locked = (state == DONE) && !idle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= WAIT;
      attempt_words   <= '0;
      dark_timer      <= '0;
      dark            <= 1'b0;
      gain            <= 1'b1;
      cal_start       <= 1'b0;
      adapt_start     <= 1'b0;
      no_light        <= 1'b0;
      cal_failed_flag <= 1'b0;
    end else begin
      cal_start   <= 1'b0;
      adapt_start <= 1'b0;

      if (!idle) begin
        if (dark_timer != DARK_WORDS - 1)
          dark_timer <= dark_timer + 14'd1;

        if (!attempt_over)
          attempt_words <= attempt_words + 10'd1;

        // Give up on light at the time-out and keep retrying
        if (searching && dark && dark_timer == DARK_WORDS - 1)
          no_light <= 1'b1;

        case (state)
          WAIT: begin
            if (attempt_words == START_WORDS - 1) begin
              state         <= WAKE;
              attempt_words <= '0;
            end
          end

          WAKE: begin
            if (attempt_words == WAKE_WORDS - 1) begin
              state         <= CAL_FIRST;
              cal_start     <= 1'b1;
              attempt_words <= '0;
            end
          end

          CAL_FIRST, CAL_SECOND: begin
            if (cal_done) begin
              if (cal_failed || !cal_light) begin
                state           <= RETRY;
                cal_failed_flag <= cal_failed;
                dark            <= !cal_failed;
              end else begin
                no_light        <= 1'b0;
                cal_failed_flag <= 1'b0;
                dark            <= 1'b0;
                if (state == CAL_FIRST) begin
                  state     <= CAL_SECOND;
                  gain      <= (cal_spread <= LOW_GAIN_ABOVE);
                  cal_start <= 1'b1;
                end else begin
                  state       <= ADAPT;
                  adapt_start <= 1'b1;
                end
              end
            end
          end

          RETRY: begin
            if (attempt_over) begin
              state         <= CAL_FIRST;
              cal_start     <= 1'b1;
              attempt_words <= '0;
            end
          end

          ADAPT: begin
            if (adapt_settled)
              state <= DONE;
          end

          default: ;
        endcase
      end
    end
  end

endmodule
