// Bring-up sequencer

module bringup_sequencer #(
  parameter int START_WORDS       = 64,
  parameter int WAKE_WORDS        = 8,
  parameter int RETRY_WORDS       = 1024,
  parameter int DARK_WORDS        = 16384,
  parameter int TRIM_LIMIT        = 8192,
  parameter int CALIBRATION_LIMIT = 2048,
  parameter int LOW_GAIN_ABOVE    = 60,
  parameter int MONITOR_SKIP      = 16,
  parameter int MONITOR_WORDS     = 64
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        idle,
  input  logic        hold,
  input  logic        half,
  input  logic [15:0] word,
  input  logic        trim_done,
  input  logic        calibration_done,
  input  logic        calibration_light,
  input  logic        calibration_failed,
  input  logic [7:0]  calibration_spread,
  input  logic        adaptation_settled,
  output logic [3:0]  state,
  output logic        en,
  output logic        gain,
  output logic        trim_start,
  output logic        calibration_start,
  output logic        adaptation_start,
  output logic        adaptation_park,
  output logic        abort,
  output logic        no_light,
  output logic        calibration_failed_flag,
  output logic        trim_timeout,
  output logic        calibration_timeout,
  output logic        locked
);

  localparam logic [3:0] WAIT               = 4'd0;
  localparam logic [3:0] WAKE               = 4'd1;
  localparam logic [3:0] TRIM               = 4'd2;
  localparam logic [3:0] FIRST_CALIBRATION  = 4'd3;
  localparam logic [3:0] SECOND_CALIBRATION = 4'd4;
  localparam logic [3:0] RETRY              = 4'd5;
  localparam logic [3:0] ADAPT              = 4'd6;
  localparam logic [3:0] LOCKED             = 4'd7;

  localparam int MONITOR_END = MONITOR_SKIP + MONITOR_WORDS;
  localparam int ONES_LOW    = MONITOR_WORDS * 16 / 8;
  localparam int ONES_HIGH   = MONITOR_WORDS * 16 * 7 / 8;

  logic [12:0] step_words;
  logic [9:0]  search_words;
  logic [14:0] dark_words;
  logic        dark;
  logic        rate;
  logic        trim_pending, calibration_pending;
  logic [6:0]  monitor_count;
  logic [10:0] monitor_ones;
  logic [4:0]  word_ones;
  logic [10:0] monitor_total;

  logic searching;
  logic trim_finished, calibration_finished;
  logic retry_over;
  logic monitoring;
  logic light_lost;

  assign searching            = (state == FIRST_CALIBRATION) || (state == SECOND_CALIBRATION) ||
                                (state == RETRY);
  assign trim_finished        = trim_done || trim_pending;
  assign calibration_finished = calibration_done || calibration_pending;
  assign retry_over           = (search_words == 10'(RETRY_WORDS - 1));

  assign en     = (state != WAIT) && !idle;
  assign locked = (state == LOCKED) && !idle && !hold;

  // Watch the ones density
  // The monitor runs in the adaptation as well as once locked, because the adaptation's
  // time-out only raises a flag and would leave a dark receiver adapting for good.
  assign monitoring = (state == ADAPT) || (state == LOCKED);

  always_comb begin
    word_ones = '0;
    for (int i = 0; i < 16; i++)
      word_ones = word_ones + 5'(word[i]);
  end

  assign monitor_total = monitor_ones + 11'(word_ones);
  assign light_lost    = monitoring && (monitor_count == 7'(MONITOR_END - 1)) &&
                         (monitor_total < 11'(ONES_LOW) || monitor_total > 11'(ONES_HIGH));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state                   <= WAIT;
      step_words              <= '0;
      search_words            <= '0;
      dark_words              <= '0;
      dark                    <= 1'b0;
      rate                    <= 1'b0;
      gain                    <= 1'b1;
      trim_start              <= 1'b0;
      calibration_start       <= 1'b0;
      adaptation_start        <= 1'b0;
      adaptation_park         <= 1'b0;
      abort                   <= 1'b0;
      no_light                <= 1'b0;
      calibration_failed_flag <= 1'b0;
      trim_timeout            <= 1'b0;
      calibration_timeout     <= 1'b0;
      trim_pending            <= 1'b0;
      calibration_pending     <= 1'b0;
      monitor_count           <= '0;
      monitor_ones            <= '0;
    end else begin
      trim_start        <= 1'b0;
      calibration_start <= 1'b0;
      adaptation_start  <= 1'b0;
      adaptation_park   <= 1'b0;
      abort             <= 1'b0;

      // Keep each done pulse
      // Both pulses last one word and can come on the word that idle or manual mode begins,
      // so each is kept until its state takes it.
      if (trim_done)
        trim_pending <= 1'b1;
      if (calibration_done)
        calibration_pending <= 1'b1;

      if (!enable) begin
        // Start over when enabled
        state                   <= WAIT;
        step_words              <= '0;
        dark                    <= 1'b0;
        no_light                <= 1'b0;
        calibration_failed_flag <= 1'b0;
        trim_timeout            <= 1'b0;
        calibration_timeout     <= 1'b0;
        trim_pending            <= 1'b0;
        calibration_pending     <= 1'b0;
        rate                    <= half;
        adaptation_park         <= 1'b1;
        abort                   <= 1'b1;
      end else if (state != WAIT && half != rate) begin
        // Restart at the new rate
        rate                <= half;
        state               <= WAKE;
        step_words          <= '0;
        trim_pending        <= 1'b0;
        calibration_pending <= 1'b0;
        adaptation_park     <= 1'b1;
        abort               <= 1'b1;
      end else if (idle || hold) begin
        monitor_count <= '0;
        monitor_ones  <= '0;
      end else begin
        if (step_words != '1)
          step_words <= step_words + 13'd1;
        if (!retry_over)
          search_words <= search_words + 10'd1;

        // Time the search for light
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

          // Trim, restarting on overrun
          TRIM: begin
            if (trim_finished) begin
              state               <= FIRST_CALIBRATION;
              step_words          <= '0;
              search_words        <= '0;
              dark_words          <= '0;
              trim_pending        <= 1'b0;
              trim_timeout        <= 1'b0;
              calibration_start   <= 1'b1;
              calibration_pending <= 1'b0;
            end else if (step_words == 13'(TRIM_LIMIT - 1)) begin
              step_words   <= '0;
              trim_timeout <= 1'b1;
              trim_start   <= 1'b1;
              trim_pending <= 1'b0;
            end
          end

          // Judge the calibration
          // Only the first calibration judges the light. The DAC sits at the TIA input, so the
          // gain leaves the spread alone, and a repeat near 8 codes would only cost a retry.
          FIRST_CALIBRATION, SECOND_CALIBRATION: begin
            if (calibration_finished) begin
              step_words          <= '0;
              calibration_pending <= 1'b0;
              calibration_timeout <= 1'b0;
              if (calibration_failed || (state == FIRST_CALIBRATION && !calibration_light)) begin
                state                   <= RETRY;
                calibration_failed_flag <= calibration_failed;
                dark                    <= !calibration_failed;
              end else begin
                no_light                <= 1'b0;
                calibration_failed_flag <= 1'b0;
                dark                    <= 1'b0;
                if (state == FIRST_CALIBRATION) begin
                  state             <= SECOND_CALIBRATION;
                  gain              <= (calibration_spread <= 8'(LOW_GAIN_ABOVE));
                  calibration_start <= 1'b1;
                end else begin
                  state            <= ADAPT;
                  adaptation_start <= 1'b1;
                end
              end
            end else if (step_words == 13'(CALIBRATION_LIMIT - 1)) begin
              // Restart the search on overrun
              state               <= FIRST_CALIBRATION;
              step_words          <= '0;
              search_words        <= '0;
              calibration_timeout <= 1'b1;
              calibration_start   <= 1'b1;
              calibration_pending <= 1'b0;
            end
          end

          // Wait out the retry period
          RETRY: begin
            if (retry_over) begin
              state               <= FIRST_CALIBRATION;
              step_words          <= '0;
              search_words        <= '0;
              calibration_start   <= 1'b1;
              calibration_pending <= 1'b0;
            end
          end

          ADAPT: begin
            if (adaptation_settled)
              state <= LOCKED;
          end

          LOCKED: ;

          default: state <= WAIT;
        endcase

        // Count the monitor window
        if (monitoring) begin
          monitor_count <= (monitor_count == 7'(MONITOR_END - 1)) ? '0 : monitor_count + 7'd1;
          if (monitor_count < 7'(MONITOR_SKIP) || monitor_count == 7'(MONITOR_END - 1))
            monitor_ones <= '0;
          else
            monitor_ones <= monitor_total;
        end else begin
          monitor_count <= '0;
          monitor_ones  <= '0;
        end

        // Search again without toggling data
        if (light_lost) begin
          state               <= FIRST_CALIBRATION;
          step_words          <= '0;
          search_words        <= '0;
          dark_words          <= '0;
          calibration_start   <= 1'b1;
          calibration_pending <= 1'b0;
          adaptation_park     <= 1'b1;
        end
      end
    end
  end

endmodule
