// Directed cases of the sequencer and the PRBS checker

  localparam int PAUSE_WORDS      = 40;
  localparam int RELOCK_WORDS     = 8192;
  localparam int TRIM_LIMIT_WORDS = 8192;
  localparam int CAL_LIMIT_WORDS  = 2048;
  localparam int SEARCH_WORDS     = 1024;
  localparam int DECISION_WORDS   = 32;
  localparam int STEP_DECISIONS   = 4;
  localparam int PROBE_SEED       = 3;

  localparam int STATE_WAIT  = 0;
  localparam int STATE_WAKE  = 1;
  localparam int STATE_RETRY = 5;

  localparam int PAUSE_PIN    = 0;
  localparam int PAUSE_IDLE   = 1;
  localparam int PAUSE_MANUAL = 2;

  localparam int TARGET_NONE   = 0;
  localparam int TARGET_TRIM   = 1;
  localparam int TARGET_FIRST  = 2;
  localparam int TARGET_SECOND = 3;
  localparam int TARGET_SETTLE = 4;

  localparam logic [15:0] STATUS_TRIM_FAILED  = 16'h0400;
  localparam logic [15:0] STATUS_TRIM_TIMEOUT = 16'h0800;
  localparam logic [15:0] STATUS_CAL_TIMEOUT  = 16'h1000;
  localparam logic [15:0] STATUS_PRBS_SYNC    = 16'h2000;

  // Words of the probe bring-up at which each done is seen, and each state's entry
  int probe_trim_done, probe_first_done, probe_second_done, probe_settle;
  int probe_entered [16];

  // Pause bookkeeping
  int pause_target;
  bit pause_hit;
  bit pause_seen;
  int paused_state;
  bit watch_flags;
  bit flag_seen;
  bit retry_seen;
  int locked_unsettled;

  initial begin
    pause_target     = TARGET_NONE;
    pause_seen       = 0;
    watch_flags      = 0;
    locked_unsettled = 0;
  end

  // Note the state that a pause meets, and whether it meets the done word it aims at
  always @(posedge word_clk) begin
    if (dut.sequencer.idle || dut.sequencer.hold) begin
      if (!pause_seen) begin
        pause_seen   = 1;
        paused_state = dut.sequencer.state;
      end
      case (pause_target)
        TARGET_TRIM:   pause_hit |= dut.sequencer.trim_done && dut.sequencer.state == STATE_TRIM;
        TARGET_FIRST:  pause_hit |= dut.sequencer.calibration_done && dut.sequencer.state == STATE_FIRST_CALIBRATION;
        TARGET_SECOND: pause_hit |= dut.sequencer.calibration_done && dut.sequencer.state == STATE_SECOND_CALIBRATION;
        TARGET_SETTLE: pause_hit |= dut.sequencer.adaptation_settled && dut.sequencer.state == STATE_ADAPT;
        default: ;
      endcase
    end
  end

  // Watch for flags and retries during a case, and for lock without a settled code at any time
  always @(negedge word_clk) begin
    if (rstb && words >= 0) begin
      if (watch_flags && (no_light || cal_failed || adapt_timeout || code_at_limit ||
                          (status & (STATUS_TRIM_FAILED | STATUS_TRIM_TIMEOUT | STATUS_CAL_TIMEOUT)) != 0))
        flag_seen = 1;
      if (watch_flags && state == STATE_RETRY)
        retry_seen = 1;
      if (locked && !settled)
        locked_unsettled++;
    end
  end

  // Bring the lane up once and note the word of every done
  task automatic probe_bringup();
    start_case("tables_50m.txt", 0, 0, PROBE_SEED);
    probe_trim_done   = -1;
    probe_first_done  = -1;
    probe_second_done = -1;
    probe_settle      = -1;
    while (!locked && words < LOCK_WORDS) begin
      @(negedge word_clk);
      if (dut.sequencer.trim_done && probe_trim_done < 0)
        probe_trim_done = words;
      if (dut.sequencer.calibration_done && dut.sequencer.state == STATE_FIRST_CALIBRATION && probe_first_done < 0)
        probe_first_done = words;
      if (dut.sequencer.calibration_done && dut.sequencer.state == STATE_SECOND_CALIBRATION && probe_second_done < 0)
        probe_second_done = words;
      if (settled && probe_settle < 0)
        probe_settle = words;
    end
    run_words(4);
    foreach (entered[i])
      probe_entered[i] = entered[i];
    check(locked && probe_trim_done > 0 && probe_first_done > probe_trim_done &&
          probe_second_done > probe_first_done && probe_settle > probe_second_done &&
          probe_entered[STATE_LOCKED] > probe_settle, "directed_probe",
          $sformatf("trim done at word %0d, calibrations done at %0d and %0d, settled at %0d, locked %0d at %0d",
                    probe_trim_done, probe_first_done, probe_second_done, probe_settle, locked,
                    probe_entered[STATE_LOCKED]));
  endtask

  // Pause the sequencer for 40 words by one means, then let it lock again
  task automatic pause_case(input string name, input int mode, input int start_word, input int target_state,
                            input int target, input bit dark);
    logic [7:0]  dac_held;
    logic [3:0]  code_held, trim_held;
    logic        gain_held;
    logic [15:0] value;
    bit          held, clean;
    int          release_word, relock_words;

    start_case("tables_50m.txt", 0, 0, PROBE_SEED);
    if (dark) begin
      model.light = 0;
      run_to_state(STATE_RETRY, 4000);
      run_words(300);
    end else begin
      run_until(start_word);
    end
    pause_target = target;
    pause_hit    = 0;
    pause_seen   = 0;
    paused_state = -1;
    flag_seen    = 0;
    retry_seen   = 0;
    watch_flags  = !dark;

    // Raise the pause so that the sequencer first sees it three edges later
    case (mode)
      PAUSE_PIN:  idle = 1'b1;
      PAUSE_IDLE: reg_write(CTRL, CTRL_ENABLE | CTRL_IDLE);
      default:    reg_write(CTRL, CTRL_ENABLE | CTRL_MANUAL);
    endcase
    while (words < start_word + 3 || (dark && !pause_seen))
      @(negedge word_clk);
    @(negedge word_clk);

    // Check that every code holds while paused
    dac_held  = dac;
    code_held = code;
    trim_held = rc_trim;
    gain_held = gain;
    held      = 1;
    repeat (PAUSE_WORDS - 3) begin
      @(negedge word_clk);
      held &= !locked && int_rst && !cmp_strobe && !rc_start && (mode == PAUSE_MANUAL || !en) &&
              dac == dac_held && code == code_held && rc_trim == trim_held && gain == gain_held;
    end

    // Release and run to lock
    case (mode)
      PAUSE_PIN:  idle = 1'b0;
      PAUSE_IDLE: reg_write(CTRL, CTRL_ENABLE);
      default:    reg_write(CTRL, CTRL_ENABLE);
    endcase
    if (dark)
      model.light = 1;
    release_word = words;
    watch_flags  = 1;
    run_to_lock(release_word + RELOCK_WORDS);
    relock_words = words - release_word;
    run_words(4);
    reg_read(STATUS, value);
    watch_flags  = 0;
    pause_target = TARGET_NONE;

    clean = !flag_seen && flags_clear() && (value & 16'h1fc0) == 0 && (dark || !retry_seen);
    check(locked && settled && held && clean && paused_state == target_state &&
          (target == TARGET_NONE || pause_hit) && distance(code, band_optimum) <= 1, name,
          $sformatf({"paused in state %0d (aimed at %0d), done word met %0d, codes held %0d, locked %0d ",
                     "%0d words after the release, code %0d, flags %b, STATUS %h, retry %0d"},
                    paused_state, target_state, pause_hit, held, locked, relock_words, code,
                    {no_light, cal_failed, adapt_timeout, code_at_limit}, value, retry_seen));
  endtask

  // Pause by every means in every state and on every done word
  string pause_names [3] = '{"pin", "idle", "manual"};

  task automatic pause_cases();
    for (int mode = 0; mode < 3; mode++) begin
      $display("case %s pause in every state and on every done word", pause_names[mode]);
      pause_case({"pause_", pause_names[mode], "_wait"}, mode, 20, STATE_WAIT, TARGET_NONE, 0);
      pause_case({"pause_", pause_names[mode], "_wake"}, mode, probe_entered[STATE_WAKE], STATE_WAKE, TARGET_NONE, 0);
      pause_case({"pause_", pause_names[mode], "_trim"}, mode, probe_entered[STATE_TRIM] + 300, STATE_TRIM,
                 TARGET_NONE, 0);
      pause_case({"pause_", pause_names[mode], "_first_calibration"}, mode, probe_entered[STATE_FIRST_CALIBRATION] + 200,
                 STATE_FIRST_CALIBRATION, TARGET_NONE, 0);
      pause_case({"pause_", pause_names[mode], "_second_calibration"}, mode, probe_entered[STATE_SECOND_CALIBRATION] + 200,
                 STATE_SECOND_CALIBRATION, TARGET_NONE, 0);
      pause_case({"pause_", pause_names[mode], "_retry"}, mode, 0, STATE_RETRY, TARGET_NONE, 1);
      pause_case({"pause_", pause_names[mode], "_adapt"}, mode, probe_entered[STATE_ADAPT] + 100, STATE_ADAPT,
                 TARGET_NONE, 0);
      pause_case({"pause_", pause_names[mode], "_locked"}, mode, probe_entered[STATE_LOCKED] + 200, STATE_LOCKED,
                 TARGET_NONE, 0);
      pause_case({"pause_", pause_names[mode], "_trim_done"}, mode, probe_trim_done - 2, STATE_TRIM, TARGET_TRIM, 0);
      pause_case({"pause_", pause_names[mode], "_first_calibration_done"}, mode, probe_first_done - 2, STATE_FIRST_CALIBRATION,
                 TARGET_FIRST, 0);
      pause_case({"pause_", pause_names[mode], "_second_calibration_done"}, mode, probe_second_done - 2,
                 STATE_SECOND_CALIBRATION, TARGET_SECOND, 0);
      pause_case({"pause_", pause_names[mode], "_settle"}, mode, probe_settle - 2, STATE_ADAPT, TARGET_SETTLE, 0);
    end
  endtask

  // Follow a register while its code moves, one read on every edge
  task automatic moving_reads(input logic [4:0] address, input int until_word, output int reads,
                              output int changes, output int mismatches);
    logic [15:0] sampled, now;
    reads      = 0;
    changes    = 0;
    mismatches = 0;
    @(negedge word_clk);
    reg_addr = address;
    sampled  = (address == DAC) ? {8'd0, dac} : (address == CODE) ? {12'd0, code} : {12'd0, rc_trim};
    while (words < until_word) begin
      @(negedge word_clk);
      reads++;
      if (reg_rdata !== sampled)
        mismatches++;
      now = (address == DAC) ? {8'd0, dac} : (address == CODE) ? {12'd0, code} : {12'd0, rc_trim};
      if (now != sampled)
        changes++;
      sampled = now;
    end
    reg_addr = STATUS;
  endtask

  task automatic moving_reads_case();
    int reads, changes, mismatches;
    $display("case reads while the codes move");
    start_case("tables_50m.txt", 0, 0, PROBE_SEED);
    run_until(probe_entered[STATE_TRIM]);
    moving_reads(TRIM, probe_entered[STATE_FIRST_CALIBRATION], reads, changes, mismatches);
    check(changes >= 4 && mismatches == 0, "reads_trim_moving",
          $sformatf("%0d of %0d TRIM reads differ, across %0d changes", mismatches, reads, changes));
    moving_reads(DAC, probe_entered[STATE_ADAPT], reads, changes, mismatches);
    check(changes >= 20 && mismatches == 0, "reads_dac_moving",
          $sformatf("%0d of %0d DAC reads differ, across %0d changes", mismatches, reads, changes));
    moving_reads(CODE, probe_entered[STATE_LOCKED] + 8, reads, changes, mismatches);
    check(changes >= 2 && mismatches == 0, "reads_code_moving",
          $sformatf("%0d of %0d CODE reads differ, across %0d changes", mismatches, reads, changes));
  endtask

  // Every step of a comparator that always asks up takes exactly four decisions
  task automatic step_votes_case();
    int step_words [8];
    int steps, last_code, bad;
    $display("case votes per code step");
    start_case("tables_always_up.txt", 0, 0, 1);
    run_to_state(STATE_ADAPT, 4000);
    last_code = code;
    steps     = 0;
    while (code != 15 && words < entered[STATE_ADAPT] + 4096) begin
      @(negedge word_clk);
      if (code == last_code + 1 && steps < 8) begin
        step_words[steps] = words;
        steps++;
      end
      last_code = code;
    end
    bad = 0;
    for (int i = 1; i < steps; i++)
      if (step_words[i] - step_words[i - 1] != STEP_DECISIONS * DECISION_WORDS)
        bad++;
    check(steps == 7 && bad == 0, "step_votes",
          $sformatf("%0d steps to code %0d, %0d of them not %0d words after the one before, first two %0d words apart",
                    steps, code, bad, STEP_DECISIONS * DECISION_WORDS,
                    (steps > 1) ? step_words[1] - step_words[0] : -1));
  endtask

  // Searches without light start exactly 1024 words apart
  task automatic retry_period_case();
    int starts [6];
    int count, last_state, bad;
    $display("case retry period without light");
    start_case("tables_dark.txt", 0, 0, 1);
    count      = 0;
    last_state = state;
    while (count < 6 && words < 4000 + 6 * SEARCH_WORDS) begin
      @(negedge word_clk);
      if (state == STATE_FIRST_CALIBRATION && last_state != STATE_FIRST_CALIBRATION) begin
        starts[count] = words;
        count++;
      end
      last_state = state;
    end
    bad = 0;
    for (int i = 1; i < count; i++)
      if (starts[i] - starts[i - 1] != SEARCH_WORDS)
        bad++;
    check(count == 6 && bad == 0 && !no_light, "retry_period",
          $sformatf("%0d searches, %0d of the periods not %0d words, first period %0d words, no_light %0d",
                    count, bad, SEARCH_WORDS, (count > 1) ? starts[1] - starts[0] : -1, no_light));
  endtask

  // Hold back a done inside the logic until the state's time-out fires, then let it through
  task automatic timeout_case(input string name, input bit trim);
    logic [15:0] value, flag;
    int          target, limit, start_word, flag_word, release_word;
    bit          flagged;

    target = trim ? STATE_TRIM : STATE_FIRST_CALIBRATION;
    limit  = trim ? TRIM_LIMIT_WORDS : CAL_LIMIT_WORDS;
    flag   = trim ? STATUS_TRIM_TIMEOUT : STATUS_CAL_TIMEOUT;
    start_case("tables_50m.txt", 0, 0, PROBE_SEED);
    if (trim)
      force dut.sequencer.trim_done = 1'b0;
    else
      force dut.sequencer.calibration_done = 1'b0;
    run_to_state(target, 4000);
    start_word = entered[target];
    // Read the flag straight from the port, because the bench's STATUS copy is taken on the same edge
    run_until(start_word + limit - 3);
    flagged = (reg_rdata & flag) != 0;
    while ((reg_rdata & flag) == 0 && words < start_word + limit + 8)
      @(negedge word_clk);
    flag_word = words;
    check(!flagged && (reg_rdata & flag) != 0 && flag_word - start_word == limit && state == target &&
          !locked, name, $sformatf("flag after %0d words in state %0d, early %0d, state %0d, STATUS %h",
                                   flag_word - start_word, target, flagged, state, reg_rdata));

    // Let the done through and check that the flag clears with the next step in time
    if (trim)
      release dut.sequencer.trim_done;
    else
      release dut.sequencer.calibration_done;
    release_word = words;
    run_to_lock(release_word + RELOCK_WORDS);
    run_words(4);
    reg_read(STATUS, value);
    check(locked && (value & flag) == 0 && flags_clear(), {name, "_recovers"},
          $sformatf("locked %0d %0d words after the done was let through, STATUS %h", locked,
                    words - release_word, value));
  endtask

  // Read both PRBS counts and the sync bit
  task automatic prbs_counts(output int errors, output int compared, output bit sync);
    logic [15:0] value;
    reg_read(PRBS_ERRORS, value);
    errors = value;
    reg_read(PRBS_WORDS, value);
    compared = value;
    reg_read(STATUS, value);
    sync = (value & STATUS_PRBS_SYNC) != 0;
  endtask

  // A dark slicer must read as out of step or as errors, never as clean words
  function automatic bit silence_seen(input int errors, input int compared, input bit sync);
    return (!sync && compared <= 16) || errors >= compared;
  endfunction

  task automatic prbs_silence_case();
    int errors [2], compared [2];
    bit sync [2];
    $display("case PRBS checker on silence");
    start_case("tables_50m.txt", 0, 0, PROBE_SEED);
    run_to_lock(LOCK_WORDS);

    // Clean PRBS7
    reg_write(CTRL, CTRL_ENABLE | CTRL_PRBS);
    run_words(2000);
    prbs_counts(errors[0], compared[0], sync[0]);
    check(errors[0] == 0 && compared[0] >= 1990 && sync[0], "prbs_clean",
          $sformatf("PRBS_ERRORS %0d, PRBS_WORDS %0d over 2000 words, sync %0d", errors[0], compared[0], sync[0]));

    // DAC at its top while the checker runs
    reg_write(CTRL, CTRL_ENABLE | CTRL_PRBS | CTRL_MANUAL);
    reg_write(DAC, 16'h00ff);
    run_words(8);
    prbs_counts(errors[0], compared[0], sync[0]);
    run_words(3000);
    prbs_counts(errors[1], compared[1], sync[1]);
    check(silence_seen(errors[1] - errors[0], compared[1] - compared[0], sync[1]), "prbs_dark_slicer",
          $sformatf("%0d errors in %0d words compared over 3000 dark words, sync %0d",
                    errors[1] - errors[0], compared[1] - compared[0], sync[1]));

    // Checker enabled while dark
    reg_write(CTRL, CTRL_ENABLE | CTRL_MANUAL);
    reg_write(CTRL, CTRL_ENABLE | CTRL_PRBS | CTRL_MANUAL);
    run_words(3000);
    prbs_counts(errors[1], compared[1], sync[1]);
    check(silence_seen(errors[1], compared[1], sync[1]), "prbs_enabled_dark",
          $sformatf("%0d errors in %0d words compared over 3000 dark words, sync %0d",
                    errors[1], compared[1], sync[1]));

    // Idle with the checker on
    reg_write(CTRL, CTRL_ENABLE | CTRL_PRBS);
    run_words(200);
    prbs_counts(errors[0], compared[0], sync[0]);
    reg_write(CTRL, CTRL_ENABLE | CTRL_PRBS | CTRL_IDLE);
    run_words(1000);
    prbs_counts(errors[1], compared[1], sync[1]);
    check(sync[0] && errors[0] == 0 && silence_seen(errors[1] - errors[0], compared[1] - compared[0], sync[1]),
          "prbs_idle", $sformatf("in step %0d before, then %0d errors in %0d words compared over 1000 idle words, sync %0d",
                                 sync[0], errors[1] - errors[0], compared[1] - compared[0], sync[1]));

    // Wake and check clean again
    reg_write(CTRL, CTRL_ENABLE | CTRL_PRBS);
    run_words(500);
    prbs_counts(errors[0], compared[0], sync[0]);
    check(sync[0] && errors[0] == errors[1] && compared[0] - compared[1] >= 480, "prbs_after_idle",
          $sformatf("%0d errors in %0d words after idle, sync %0d", errors[0] - errors[1], compared[0] - compared[1],
                    sync[0]));
    reg_write(CTRL, CTRL_ENABLE);
  endtask

  task automatic directed_cases();
    int faults_before;
    faults_before = model.control_faults;
    $display("case directed probe");
    probe_bringup();
    pause_cases();
    moving_reads_case();
    step_votes_case();
    retry_period_case();
    $display("case state time-outs");
    timeout_case("trim_timeout", 1);
    timeout_case("calibration_timeout", 0);
    prbs_silence_case();
    check(locked_unsettled == 0, "locked_only_settled",
          $sformatf("%0d words locked with the code not settled", locked_unsettled));
    check(model.control_faults == faults_before, "directed_controls",
          $sformatf("%0d strobe, reset or swap faults in the directed cases", model.control_faults - faults_before));
  endtask
