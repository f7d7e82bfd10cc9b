// Bring-up sequencer

module bringup_sequencer #(
  parameter int START_WORDS    = 64,
  parameter int WAKE_WORDS     = 8,
  parameter int RETRY_WORDS    = 1024,
  parameter int DARK_WORDS     = 16384,
  parameter int TRIM_LIMIT     = 8192,
  parameter int CAL_LIMIT      = 2048,
  parameter int LOW_GAIN_ABOVE = 60,
  parameter int MONITOR_SKIP   = 16,
  parameter int MONITOR_WORDS  = 64
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        idle,
  input  logic        hold,
  input  logic        half,
  input  logic [15:0] word,
  input  logic        trim_done,
  input  logic        cal_done,
  input  logic        cal_light,
  input  logic        cal_failed,
  input  logic [7:0]  cal_spread,
  input  logic        adapt_settled,
  output logic [3:0]  state,
  output logic        en,
  output logic        gain,
  output logic        trim_start,
  output logic        cal_start,
  output logic        adapt_start,
  output logic        adapt_park,
  output logic        abort,
  output logic        no_light,
  output logic        cal_failed_flag,
  output logic        trim_timeout,
  output logic        cal_timeout,
  output logic        locked
);

  localparam logic [3:0] WAIT       = 4'd0;
  localparam logic [3:0] WAKE       = 4'd1;
  localparam logic [3:0] TRIM       = 4'd2;
  localparam logic [3:0] CAL_FIRST  = 4'd3;
  localparam logic [3:0] CAL_SECOND = 4'd4;
  localparam logic [3:0] RETRY      = 4'd5;
  localparam logic [3:0] ADAPT      = 4'd6;
  localparam logic [3:0] LOCKED     = 4'd7;

  localparam int MONITOR_END  = MONITOR_SKIP + MONITOR_WORDS;
  localparam int ONES_LOW     = MONITOR_WORDS * 16 / 8;
  localparam int ONES_HIGH    = MONITOR_WORDS * 16 * 7 / 8;

  logic [12:0] step_words;
  logic [9:0]  search_words;
  logic [14:0] dark_words;
  logic        dark;
  logic        rate;
  logic        trim_pending, cal_pending;
  logic [6:0]  monitor_count;
  logic [10:0] monitor_ones;
  logic [4:0]  word_ones;
  logic [10:0] monitor_total;

  logic searching;
  logic trim_finished, cal_finished;
  logic retry_over;
  logic light_lost;

  assign searching     = (state == CAL_FIRST) || (state == CAL_SECOND) || (state == RETRY);
  assign trim_finished = trim_done || trim_pending;
  assign cal_finished  = cal_done || cal_pending;
  assign retry_over    = (search_words == 10'(RETRY_WORDS - 1));

  assign en     = (state != WAIT) && !idle;
  assign locked = (state == LOCKED) && !idle && !hold;

  // Watch the ones density once locked
  always_comb begin
    word_ones = '0;
    for (int i = 0; i < 16; i++)
      word_ones = word_ones + 5'(word[i]);
  end

  assign monitor_total = monitor_ones + 11'(word_ones);
  assign light_lost    = (monitor_count == 7'(MONITOR_END - 1)) &&
                         (monitor_total < 11'(ONES_LOW) || monitor_total > 11'(ONES_HIGH));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= WAIT;
      step_words      <= '0;
      search_words    <= '0;
      dark_words      <= '0;
      dark            <= 1'b0;
      rate            <= 1'b0;
      gain            <= 1'b1;
      trim_start      <= 1'b0;
      cal_start       <= 1'b0;
      adapt_start     <= 1'b0;
      adapt_park      <= 1'b0;
      abort           <= 1'b0;
      no_light        <= 1'b0;
      cal_failed_flag <= 1'b0;
      trim_timeout    <= 1'b0;
      cal_timeout     <= 1'b0;
      trim_pending    <= 1'b0;
      cal_pending     <= 1'b0;
      monitor_count   <= '0;
      monitor_ones    <= '0;
    end else begin
      trim_start  <= 1'b0;
      cal_start   <= 1'b0;
      adapt_start <= 1'b0;
      adapt_park  <= 1'b0;
      abort       <= 1'b0;

      // Keep each done until its state takes it. Both done pulses last one word and can come
      // on the word that idle or manual mode begins.
      if (trim_done)
        trim_pending <= 1'b1;
      if (cal_done)
        cal_pending <= 1'b1;

      if (!enable) begin
        // Start over when enabled again
        state           <= WAIT;
        step_words      <= '0;
        dark            <= 1'b0;
        no_light        <= 1'b0;
        cal_failed_flag <= 1'b0;
        trim_timeout    <= 1'b0;
        cal_timeout     <= 1'b0;
        trim_pending    <= 1'b0;
        cal_pending     <= 1'b0;
        rate            <= half;
        adapt_park      <= 1'b1;
        abort           <= 1'b1;
      end else if (state != WAIT && half != rate) begin
        // Repeat trim, calibration and adaptation at the new rate
        rate         <= half;
        state        <= WAKE;
        step_words   <= '0;
        trim_pending <= 1'b0;
        cal_pending  <= 1'b0;
        adapt_park   <= 1'b1;
        abort        <= 1'b1;
      end else if (idle || hold) begin
        monitor_count <= '0;
        monitor_ones  <= '0;
      end else begin
        if (step_words != '1)
          step_words <= step_words + 13'd1;
        if (!retry_over)
          search_words <= search_words + 10'd1;

        // Raise no_light when the calibration step finds none in time
        if (searching) begin
          if (dark_words == 15'(DARK_WORDS - 1))
            no_light <= dark;
          else
            dark_words <= dark_words + 15'd1;
        end

        case (state)
          WAIT: begin
            rate <= half;
            if (step_words == 13'(START_WORDS - 1)) begin
              state      <= WAKE;
              step_words <= '0;
            end
          end

          WAKE: begin
            if (step_words == 13'(WAKE_WORDS - 1)) begin
              state        <= TRIM;
              step_words   <= '0;
              trim_start   <= 1'b1;
              trim_pending <= 1'b0;
            end
          end

          // Restart a trim that overruns its limit
          TRIM: begin
            if (trim_finished) begin
              state        <= CAL_FIRST;
              step_words   <= '0;
              search_words <= '0;
              dark_words   <= '0;
              trim_pending <= 1'b0;
              trim_timeout <= 1'b0;
              cal_start    <= 1'b1;
              cal_pending  <= 1'b0;
            end else if (step_words == 13'(TRIM_LIMIT - 1)) begin
              step_words   <= '0;
              trim_timeout <= 1'b1;
              trim_start   <= 1'b1;
              trim_pending <= 1'b0;
            end
          end

          // Judge the light on the first calibration only. The DAC sits at the TIA input,
          // so the gain leaves the spread alone, and a repeat near 8 codes would only
          // cost a retry.
          CAL_FIRST, CAL_SECOND: begin
            if (cal_finished) begin
              step_words  <= '0;
              cal_pending <= 1'b0;
              cal_timeout <= 1'b0;
              if (cal_failed || (state == CAL_FIRST && !cal_light)) begin
                state           <= RETRY;
                cal_failed_flag <= cal_failed;
                dark            <= !cal_failed;
              end else begin
                no_light        <= 1'b0;
                cal_failed_flag <= 1'b0;
                dark            <= 1'b0;
                if (state == CAL_FIRST) begin
                  state     <= CAL_SECOND;
                  gain      <= (cal_spread <= 8'(LOW_GAIN_ABOVE));
                  cal_start <= 1'b1;
                end else begin
                  state       <= ADAPT;
                  adapt_start <= 1'b1;
                end
              end
            end else if (step_words == 13'(CAL_LIMIT - 1)) begin
              // Start the search over when a calibration overruns its limit
              state        <= CAL_FIRST;
              step_words   <= '0;
              search_words <= '0;
              cal_timeout  <= 1'b1;
              cal_start    <= 1'b1;
              cal_pending  <= 1'b0;
            end
          end

          // Start the next search RETRY_WORDS after the last one started
          RETRY: begin
            if (retry_over) begin
              state        <= CAL_FIRST;
              step_words   <= '0;
              search_words <= '0;
              cal_start    <= 1'b1;
              cal_pending  <= 1'b0;
            end
          end

          ADAPT: begin
            if (adapt_settled) begin
              state         <= LOCKED;
              step_words    <= '0;
              monitor_count <= '0;
              monitor_ones  <= '0;
            end
          end

          LOCKED: begin
            monitor_count <= (monitor_count == 7'(MONITOR_END - 1)) ? '0 : monitor_count + 7'd1;
            if (monitor_count < 7'(MONITOR_SKIP) || monitor_count == 7'(MONITOR_END - 1))
              monitor_ones <= '0;
            else
              monitor_ones <= monitor_total;

            // Calibrate again when the data stops toggling
            if (light_lost) begin
              state        <= CAL_FIRST;
              step_words   <= '0;
              search_words <= '0;
              dark_words   <= '0;
              cal_start    <= 1'b1;
              cal_pending  <= 1'b0;
              adapt_park   <= 1'b1;
            end
          end

          default: state <= WAIT;
        endcase
      end
    end
  end

endmodule
