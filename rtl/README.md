# CITRAL logic

The logic runs on `word_clk` alone and is held in reset until `rstb` has been high for two rising edges of `word_clk`. It assembles the 16-bit words, brings the receiver up, trims the adaptation filter, calibrates the input DAC, chooses the postamplifier gain, adapts the CTLE code and checks PRBS7 data. A synchronous register port gives you control and status. The top level is `citral_logic` in `citral_logic.sv`, with one module a file.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `word_clk` | in | 1 | word clock from the demultiplexer, 78.125 MHz (39.0625 MHz at half rate) |
| `rstb` | in | 1 | chip reset, active low |
| `byte_in` | in | 8 | demultiplexer byte (`byte0` to `byte7`, bit 0 earliest) |
| `adapt_cmp` | in | 1 | latched adaptation comparator, high asks for a higher code |
| `idle` | in | 1 | idle request, asynchronous, ORed with the CTRL idle bit |
| `rc_done` | in | 1 | `rc_timer` ramp finished, asynchronous |
| `reg_addr` | in | 5 | register address |
| `reg_wdata` | in | 16 | register write data |
| `reg_we` | in | 1 | register write, taken on the rising edge |
| `reg_rdata` | out | 16 | register read data, one word after the address |
| `word` | out | 16 | word register, bit 0 earliest |
| `dac` | out | 8 | input DAC code |
| `code` | out | 4 | CTLE code |
| `gain` | out | 1 | postamplifier gain, high when 1 |
| `rc_trim` | out | 4 | filter and timer trim |
| `rc_start` | out | 1 | `rc_timer` start, high for one ramp |
| `half` | out | 1 | half rate, from the CTRL register |
| `det_swap` | out | 1 | detector swap, toggles on 29 words of each decision while adapting |
| `int_rst` | out | 1 | integrator reset |
| `cmp_strobe` | out | 1 | adaptation comparator strobe |
| `en` | out | 1 | data path enable |
| `locked` | out | 1 | bring-up finished, not idle and not in manual mode |
| `no_light` | out | 1 | no light found within the calibration time-out |
| `cal_failed` | out | 1 | DAC calibration found one crossing or none |
| `adapt_timeout` | out | 1 | adaptation not settled within its time-out |
| `code_at_limit` | out | 1 | adaptation settled at an end stop |
| `settled` | out | 1 | adaptation settled |

The RTL names the byte input `byte_in` because `byte` is a SystemVerilog keyword. The `idle` pin and `rc_done` each pass through two synchronizer flops.

## Registers

A write takes effect on the rising edge where `reg_we` is high. A read returns the addressed register one rising edge after the address is applied. Unused addresses read 0.

| Address | Name | Access | Contents | Reset |
|---|---|---|---|---|
| 0 | `CTRL` | read/write | control bits, below | 0x0001 |
| 1 | `STATUS` | read | status bits, below | 0x0000 |
| 2 | `DAC` | read, write in manual mode | `dac` in bits 7:0 | 0x0020 |
| 3 | `CODE` | read, write in manual mode | `code` in bits 3:0 | 0x0000 |
| 4 | `TRIM` | read, write in manual mode | `rc_trim` in bits 3:0 | 0x0008 |
| 5 | `GAIN` | read, write in manual mode | `gain` in bit 0 | 0x0001 |
| 6 | `PRBS_ERRORS` | read, write clears | bit errors of the PRBS checker, saturating at 0xFFFF | 0x0000 |
| 7 | `PRBS_WORDS` | read, write clears | words compared by the PRBS checker, saturating at 0xFFFF | 0x0000 |
| 8 | `ONES` | read | ones counted in the last calibration window (0 to 256) | 0x0000 |
| 9 | `SPREAD` | read | DAC codes between the 75 % and 25 % crossings of the last calibration | 0x0000 |

A write to either PRBS count clears both.

| `CTRL` bit | Name | Function |
|---|---|---|
| 0 | enable | low holds the sequencer in its start wait with `en` low, and a rising edge starts a full bring-up |
| 1 | idle | idle, ORed with the `idle` pin |
| 2 | half | half rate, drives `half`; a change repeats the trim, the calibration and the adaptation |
| 3 | track | the adaptation keeps running after it has settled |
| 4 | manual | `dac`, `code`, `rc_trim` and `gain` come from their registers, and the sequencer pauses |
| 5 | prbs | PRBS checker enable; a rising edge clears both counts |

| `STATUS` bits | Contents |
|---|---|
| 3:0 | sequencer state, below |
| 4 | `locked` |
| 5 | `settled` |
| 6 | `cal_failed` |
| 7 | `no_light` |
| 8 | `adapt_timeout` |
| 9 | `code_at_limit` |
| 10 | trim failed (a ramp reached the count limit, or `rc_done` never fell) |
| 11 | trim time-out |
| 12 | calibration time-out |
| 13 | PRBS checker in step (enabled and seeded) |

| State | Name | Step |
|---|---|---|
| 0 | wait | start wait, `en` low |
| 1 | wake | `en` high, analog blocks settle |
| 2 | trim | filter trim on `rc_timer` |
| 3 | first calibration | DAC calibration at the gain in force |
| 4 | second calibration | DAC calibration at the chosen gain |
| 5 | retry | wait before the next calibration |
| 6 | adapt | CTLE adaptation |
| 7 | locked | running, light monitored |

In manual mode the code registers hold the values that were in force when you set the manual bit, and your writes to `DAC`, `CODE`, `TRIM` and `GAIN` go straight to the outputs. When you clear the bit, the trained codes return and the sequencer resumes.

## Bring-up

After reset release the sequencer waits 64 words, raises `en`, waits 8 words for the analog blocks to wake, and trims the filter. The DAC calibration follows. The spread that it measures sets `gain` (low above 60 codes, high otherwise), and the calibration is run once more at that gain. The CTLE adaptation comes last, and `locked` rises when it has settled. The first calibration runs at the reset gain (high) after reset release, and at the last chosen gain after an enable toggle, a rate change or a loss of light, because the gain register is kept.

A search is the first calibration and, when it finds light, the second. While no light is found, a new search starts 1024 words after the last one started, so 16 searches fit in the no-light time-out. Each state has a limit, and a trim or calibration that overruns its limit is started again with its time-out flag raised in `STATUS`. The trim's limit covers five ramps that each run to the count limit (about 5150 words), and the calibration's limit is five times its length. A flag clears when its step next finishes within the limit, or when CTRL enable is cleared.

| Step | Limit | On the limit |
|---|---|---|
| start wait | 64 words | `en` rises |
| wake | 8 words | trim starts |
| trim, one ramp | 1023 word periods | ramp ends, trim failed flagged, nominal trim 8 kept |
| trim, whole step | 8192 words | trim started again, trim time-out flagged |
| calibration, each | 2048 words | search started again, calibration time-out flagged |
| calibration without light | a new search 1024 words after the last one started | `no_light` raised 16384 words after the step began, retries go on |
| calibration with one crossing or none | a new search 1024 words after the last one started | `cal_failed` raised at once, retries go on |
| retry | ends 1024 words after the search started | next search starts |
| adaptation | 8192 words | `adapt_timeout` raised, adaptation goes on, light monitored |
| locked | none | light monitored |

A later calibration that finds light clears `no_light` and `cal_failed`. A receiver that goes dark during the adaptation is caught by the light monitor and searches again, so `no_light` and `adapt_timeout` never stand together.

## Filter trim

The trim is a successive approximation on `rc_timer`, whose ramp time grows with the trim code. For each bit from the MSB down, the logic sets the trial code, raises `rc_start`, counts `word_clk` periods until the synchronized `rc_done`, and keeps the bit when the count is at most the expected count. It then ramps the code found and the code above it, and keeps the closer of the two (the lower one on a tie). The expected count is 200 at full rate and 100 at half rate, because `word_clk` halves while the target ramp time of 2560 ns stays. `rc_start` is low for 4 words between ramps so that `rc_done` can fall. A trim takes about 1250 words at full rate and 630 at half rate.

## DC calibration

The CTLE is held at code 0 while the DAC is calibrated, because at 10 m the overshoot of a mid-range code spreads the one levels past the top of the DAC at ss. Each probe sets the DAC, lets 6 words pass for the change to reach the word register, and counts the ones of the next 16 words (256 bits). The 6-word wait covers the transistor lane's measured latency of up to 3.5 words and the testbench's 4 words. The DAC is first probed at codes 0 and 255. Two binary searches then find c, the highest code whose count n(c) is at least 192 (75 %), and the highest code whose count is at least 64 (25 %). A calibration takes about 400 words.

A noise-free slicer reads a one at one code and a zero at the next, so the whole codes alone cannot show which of two codes is nearer a crossing. The data's spread of levels makes the counts of the codes around each crossing graded, and the calibration interpolates each crossing between c and c + 1 from them. For a level T (192 or 64) the crossing in eighths of a code is X = 8c + F, with

F = floor((16 (n(c) − T) + n(c) − n(c+1)) / (2 (n(c) − n(c+1)))),

which is the fraction (n(c) − T) / (n(c) − n(c+1)) rounded half up to eighths (0 to 8). The logic gets F without a divider, as the number of j from 1 to 8 with (2j − 1)(n(c) − n(c+1)) ≤ 16 (n(c) − T). It tests one j a word for both crossings at once, so the interpolation adds 9 words after the last probe. Code c + 1 is always the last trial that the search refused, so its count needs no extra probe. A crossing at code 255 has no code above it and keeps F = 0. The DAC is set to floor((X_high + X_low + 8) / 16), the midpoint of the two interpolated crossings rounded to the nearest code, halves up. `SPREAD`, the light decision and the gain choice use the whole codes c.

| Result | Condition | Action |
|---|---|---|
| light | both levels crossed and the spread is at least 8 codes | DAC set to the midpoint of the interpolated crossings |
| no light | both levels crossed, spread under 8 codes, first calibration only | retried 1024 words after the search started |
| failed | one level or neither is crossed between codes 0 and 255 | `cal_failed` raised, retried 1024 words after the search started |

A level counts as crossed only when the probe at code 0 is at or above it and the probe at code 255 below it. The second calibration does not judge the light again, because the gain after the DAC leaves the spread unchanged, and a repeat that lands near 8 codes would only cost a retry.

## CTLE adaptation

The adaptation starts at code 8 and makes a decision every 32 words.

| Word of the decision | `int_rst` | `cmp_strobe` |
|---|---|---|
| 1 | high | low |
| 2 to 31 | low | low |
| 32 | low | high |

`det_swap` toggles at the end of every word of a decision except words 1, 17 and 31, so it holds across the release of the integrator reset, in the middle of the decision and across the strobe. The 30 integrating words then hold 15 words of each swap state with 28 swaps, and they begin and end in the same state. With an odd count a step of the comparator's cascode sources, which carries the detectors' mismatch, stayed on the plates. The strobe rises at the start of word 32, one word before the next integrator reset, so the comparator never decides while the reset switch is closed. The latched `adapt_cmp` is sampled on the edge that ends word 32.

Each decision adds one to an up/down count (`adapt_cmp` high) or subtracts one. The code steps up at +4 and down at -4, and the count is cleared on every step. A comparator that alternates on every decision therefore never steps the code.

A reversal is a step against the direction of the step before it, and its turning point is the code it leaves. The code is settled on the step that completes four reversals within the last 16 code steps, and the settled code is the middle of the last two turning points, rounded down. At an end stop the count saturates at +4 or -4 instead of stepping, and 16 decisions in a row that push outward settle the code at its limit with `code_at_limit` raised. Once settled the code is held, `int_rst` stays high and the strobe stops, unless the CTRL track bit is set. With the track bit set the decisions go on, also when you set it after the code has settled, and the code is held again at the next settle after you clear it. An adaptation that has run 8192 words without settling raises `adapt_timeout` and goes on.

## Light monitor

From the start of the adaptation on, and while locked, the sequencer counts the ones of 64 words in every 80 (the first 16 words of each window are skipped). Fewer than 128 or more than 896 ones (1/8 or 7/8 of the bits) means that the data has stopped toggling. The sequencer then drops `locked`, parks the CTLE at code 0 and calibrates again, with the no-light time-out counted afresh. The monitor runs in the adaptation because the adaptation's time-out only raises its flag, and a receiver that lost its light while adapting would otherwise stay there. Idle and manual mode restart the window.

## Rate change

Writing the CTRL half bit changes `half` at once, and the bench clock must follow it. The sequencer parks the CTLE, waits the 8 wake words, and repeats the trim, both calibrations and the adaptation at the new rate. A rate chosen during the start wait takes effect before the first trim.

## Idle

While idle (pin or CTRL bit) is high, `en` and `locked` are low, every counter is paused, `int_rst` is held high, `rc_start` is low, and the codes, the gain, the trim and the rate stay in their registers. When idle falls, `en` rises with the held codes, and an interrupted probe, ramp or decision restarts from its first word. `en` falls two words after the pin rises, because of the synchronizer. The trim and the calibration report their end with a pulse one word long, which the sequencer keeps until it leaves the step, so a step that ends on the word where idle or manual mode begins is taken when the pause ends.

## PRBS checker

The checker compares each word against the x^7 + x^6 + 1 sequence, oldest bit first. When you enable it, the first word seeds its generator from the last 7 received bits, and every later word is compared bit by bit. A word with more than 4 bit errors means that the checker is out of step, so it seeds again from that word. Every compared word adds to `PRBS_WORDS` and its bit errors to `PRBS_ERRORS`, both saturating. An isolated bit error counts exactly once.

Seven zeros never occur in PRBS7, so they seed nothing, and a dark or dead slicer leaves the checker out of step (`STATUS` bit 13 low) with `PRBS_WORDS` standing still. A stuck-at-one input seeds the generator but counts errors on every word. The checker pauses while `en` is low (idle, or CTRL enable cleared) and seeds again once `en` is back.

## Word assembly

The byte present at the falling edge of `word_clk` is the earlier one and goes to `word[7:0]`. On the rising edge the word register is loaded with the current byte in `word[15:8]` and the stored byte below it. The falling-edge byte register has no reset, so every asynchronous reset in the logic is released against the rising edge.

## Flops without reset

Every other flop of the logic has a reset, and the logic bench fails on a synthesised flop without one that is not listed here. A synchronous reset counts only when its pin is driven by the reset, because synthesis turns the zero default of a multiplexer, such as that of the read data, into a synchronous clear from the select.

| Flop | Reason |
|---|---|
| `capture.early_byte` | holds the earlier byte from the falling edge of `word_clk`, which overwrites it before every load of the word register, and a reset here would give the reset release a half-cycle recovery path to the falling edge |

## Testbench

Run `python3 benches/logic.py`. It compiles the logic with the lane stand-in (`rtl/bench/lane_model.sv`) and runs `rtl/bench/citral_tb.sv` in Icarus, echoing each case and check as it runs. It ends with the figures below, the list of missed checks and its CPU seconds.

The stand-in reads a logic table and generates `word_clk`, halving it while `half` is high. It turns PRBS7 or random bits into slicer decisions from the table's cursors and the DAC and CTLE codes, four words after the logic changes them. Bits are random when `half` does not match the table's rate, and zero while `en` is low. Its comparator integrates, once per word while `int_rst` is low, the table's drift at the current code plus `mismatch_uv`, whose sign follows `det_swap`. The drift is the PRBS7 mean, or a seeded Gaussian draw with the table's mean and sigma for random data. The comparator decides on the rising `cmp_strobe` against `cmp_offset_uv`. When `wrong_one_in` is set, the comparator gives the wrong answer on exactly one decision in each group of that many, at a seeded place, and the testbench keeps a reference of the adaptation's vote count fed with the decisions that the stand-in gives. Its `rc_timer` raises `rc_done` `rc_ramp_ns` after `rc_start` rises, at the trim of that moment. Every control changes what the stand-in returns:

| Control | Effect in the stand-in |
|---|---|
| `dac`, `code` | slicer threshold and cursors |
| `en` | bits forced to zero, no drift |
| `half` | clock period, and random bits against a table of the other rate |
| `rc_trim`, `rc_start` | ramp time of the timer, and the drift read one code higher for each trim step above the trim that the table was made at |
| `gain` | drift eight times larger or smaller than at the gain that the table was made at (low gain above 60 spread codes) |
| `det_swap`, `int_rst`, `cmp_strobe` | sign of the mismatch, integration window, decision |

The stand-in fails a check when a strobe overlaps `int_rst`, or when a decision integrates unequal numbers of words in the two `det_swap` states.

The directed cases in `rtl/bench/directed_cases.svh` first bring the lane up once at 50 m and note the word of every done, then replay the same seed for each pause so that the pause lands on that word. No input of the stand-in can make a working trim or calibration overrun its limit, so the time-out cases hold the done back with a `force` on the sequencer's input.

A table is a text file of records, one a line, and `#` starts a comment. Every record below is required, each once, as integers, in any order. A missing, repeated, unknown, out-of-range or unparsable record stops the run.

| Record | Values |
|---|---|
| `corner` | corner name |
| `length_m` | fibre length |
| `bit_rate_mbps` | 1250 or 625 |
| `low_na` | photocurrent of a long run of zeros, nA |
| `dac_step_na`, `offset_na` | DAC step and threshold offset referred to the photodiode, nA |
| `cursor <code> <k> <na>` | pulse cursor k (-2 to 6) at each code 0 to 15, nA |
| `drift <code> <prbs7_uv> <random_uv> <sigma_uv>` | integrated plate voltage per word at each code, positive asks for a higher code |
| `mismatch_uv` | plate voltage per word from mismatch with `det_swap` low |
| `cmp_offset_uv` | comparator offset referred to the plates |
| `rc_ramp_ns <trim> <ns>` | timer ramp at each trim 0 to 15 |
| `optimum` | eye-height optimum code |
| `spread_codes` | calibration spread that the model expects |

The tables in `tests/cases/` are hand-made test inputs. The model writes tables in the same format for each run. In the graded table (`tables_graded.txt`) the cursors at code 0 beside the main one are binary weights of 250 nA, so the PRBS7 levels are spaced evenly, eight to a DAC step, and the count of a window falls by about 16 a code around both crossings. A window of 256 bits holds two PRBS7 periods and two more bits, so the count at one code can differ by up to 2 from probe to probe, and the case requires that the rule give the same code at every phase.

| Case | Pass condition |
|---|---|
| reset | every output known 1 ps after `rstb` falls, before the first edge of `word_clk`, and again two edges later with `en` low, `int_rst` high, `rc_start` low, code 0 and no flag |
| bring-up, 10 and 50 m, PRBS7 and random | trim equal to the search's pick and within one word period of the nearest ramp, DAC within one code of the crossings' midpoint (PRBS7), expected gain, locked, code within one of the optimum, under 4096 words from the adaptation start, no flag |
| calibration, 10 and 50 m, offsets of ±40 µA | DAC within one code of the midpoint, expected gain, no flag |
| calibration with interpolated crossings, graded table, offsets of 1325 and 325 nA | DAC equal to the code of the interpolation rule, computed in the testbench from the table over every phase of the 256-bit window, both crossings nearer the code above (1325 nA) or nearer the code below (325 nA), a different code with each fraction mirrored (8 − F), expected gain, no flag |
| one-sided table | `cal_failed` raised, `no_light` and `adapt_timeout` low, not locked |
| no light | `no_light` raised exactly 16384 words after the calibration step began and not before, `adapt_timeout` low |
| light lost after lock | `locked` falls and the calibration restarts within 400 words, `no_light` exactly 16384 words after it began, relock when the light returns |
| RC timer that never finishes | trim failed flagged, nominal trim 8, calibration reached |
| adaptation time-out | comparator alternating on every decision, code held at 8, `adapt_timeout` exactly 8192 words after the adaptation starts, `no_light` low |
| light lost during adaptation | comparator alternating, light off 100 words into the adaptation: the calibration restarts within 400 words with the code parked at 0, `no_light` exactly 16384 words after it began, `adapt_timeout` low and no return to the adaptation meanwhile, 16 searches 1024 words apart, relock within one code of the optimum when the light returns |
| always up, always down | code 15 and code 0, `code_at_limit` and `locked`, no time-out |
| idle and wake | pin during adaptation and CTRL bit after lock, `en` low within 3 words, every code held for 256 words, adaptation resumes and locks |
| half rate, then full rate | locked at half rate with the same trim at 100 counts, the trim repeated after the change, locked at full rate |
| registers and manual codes | CTRL, STATUS and code registers read back, SPREAD within 2 of the pattern's, ONES equal to the ones that the testbench counted in the last calibration window, manual codes reach the outputs, DAC-to-word latency of 4 words covered by the calibration wait |
| adaptation tracking | decisions go on while the track bit is set after lock, code within one of the optimum and locked throughout, the code held again after the bit is cleared |
| PRBS checker | exactly 37 injected errors counted, word count within 4, both counts saturate at 0xFFFF (the word count after a preload of 0xFFF0), a write clears the counts |
| CTRL enable | `en` low and state 0 when cleared, a full bring-up with a new trim when set again |
| ramp counts | every finished ramp counted in exactly the word periods that the stand-in's timer took |
| word order | every word equals the two bytes in the order they arrived |
| adaptation controls | no strobe during reset, equal words in both swap states in every decision |
| noisy comparator, 10 and 50 m | comparator wrong on one decision in three, every code step, settle and `code_at_limit` equal to the reference's on every word, one register read on every word (the one that has just changed, else the next in turn) equal to the value one word earlier, with `ONES` from the testbench's own count of the window's words |
| adaptation reference | no word in any case where the code, `settled` or `code_at_limit` differs from the reference |
| PRBS counting | `PRBS_WORDS` and `PRBS_ERRORS` read as they grow, each step equal to the words elapsed and the errors injected |
| idle during calibration, 10 and 50 m | pin in one calibration and CTRL bit in the other, each for 200 words: `en` low within 3 words, DAC and state held, the next probe exactly 22 words after `en` rises, the final DAC and gain right |
| retry period | with no light, after the light is lost, and with one crossing or none, consecutive entries into state 3 exactly 1024 words apart, 16 of them in the no-light time-out |
| flop resets | every flop of the synthesised netlist (`make rtl`) has an asynchronous or synchronous reset whose pin is driven by `rstb` or the synchronised reset, through buffers and inverters only and with the polarity that resets while the reset is asserted, or is listed under "Flops without reset" |
| pauses (directed) | idle pin, CTRL idle bit and CTRL manual bit, each raised for 40 words in every state (retry with the light off) and on the word where the sequencer takes the trim's done, each calibration's done and the adaptation's settle. Every code and control held while paused, the pause met in the aimed state and on the aimed word, `locked` within 8192 words of the release with the code within one of the optimum, no flag and no retry in any lit case |
| reads while the codes move (directed) | `TRIM`, `DAC` and `CODE` read on every edge through the trim, both calibrations and the adaptation, each read equal to the code on the edge that sampled it |
| votes per code step (directed) | always-up table, each of the 7 steps from code 8 to 15 exactly 128 words (4 decisions) after the one before |
| retry period (directed) | dark table, 6 consecutive entries into state 3 exactly 1024 words apart |
| state time-outs (directed) | the trim's or the calibration's done held back inside the logic, `STATUS` bit 11 or 12 raised exactly 8192 or 2048 words after the state began and not before, cleared on lock once the done is let through |
| PRBS checker on silence (directed) | 2000 words of clean PRBS7 with no error and the checker in step. With the DAC at 255 in manual mode for 3000 words, the checker enabled before or during the dark, and 1000 words of idle, the checker out of step with at most 16 words compared, or at least one bit error per compared word. 500 clean words after idle with no error |
| locked only when settled (directed) | `locked` never high while `settled` is low, over the whole run |

| Figure | Meaning |
|---|---|
| `failures` | failed checks |
| `unknown_outputs` | outputs seen unknown at any falling edge |
| `dark_timeout` | no-light case passed |
| `cal_fail_flagged` | one-sided case passed |
| `codes_held` | both idle cases held every code and relocked |
| `settle_words_10m`, `settle_words_50m` | worst words from reset release until the code stayed within one of the optimum |
| `adapt_words_10m`, `adapt_words_50m` | the same from the adaptation start |
| `adapt_timeout_words` | words from the adaptation start to `adapt_timeout` |
| `bits` | bits generated by the stand-in |
| `flops` | flops in the synthesised netlist |
| `flop_exceptions` | flops without reset that "Flops without reset" lists |

The unit tests also run `rtl/bench/eighths_tb.sv`, which loads the search results into the calibration and compares its fractions and DAC code with the divided formula for every kept count from T to 256 and every refused count below T, at both levels, and at the ends of the range. They also train the logic on the graded table at both offsets against the same rule computed in Python.

Word counts start at reset release. The bench notes the word where each state begins from `STATUS`, which shows a state one word after the sequencer enters it, so `no_light` rises on its pin 16383 words after the noted start of the calibration step. The adaptation takes its start one word after its state, so `adapt_timeout` rises 8192 words after the noted start of the adaptation. `tools/train.py` runs the same stand-in in `rtl/bench/train_tb.sv` for at most 12288 words, which reaches the adaptation time-out, and ends 256 words after lock. It returns the codes, the flags and the code trace. Its `settle_words` counts from the adaptation start and `bringup_words` from reset release. With `stop_after_trim=True` the run ends once the trim is done. A 625 Mb/s table makes it select half rate during the start wait.

## Planted slips

`make slips` plants each patch of `tests/slips/` in a copy of the logic under `build/slips/`, runs that copy's logic bench and prints the failures. CI does not run it. Each slip is one a designer could make. The table comes from `python3 tools/slips.py` on each patch of revision dc7c9ce (RTL in Icarus). The planted fault `det_swap_per_decision` of the sign-off, run the same way, gave 61 failures.

| Slip | Failures | Verdict | Checks that failed |
|---|---|---|---|
| `calibration_ignores_idle`, a calibration that goes on probing in idle | 14 | caught | the ten `idle_calibration_10m` and `idle_calibration_50m` checks, and the four pin and CTRL-idle pauses in the calibrations |
| `code_read_late`, a `CODE` read that returns the manual copy one word late | 3 | caught | `noisy_comparator_10m_registers`, `noisy_comparator_50m_registers`, `reads_code_moving` |
| `locked_before_settle`, `locked` raised before the code settles | 61 | caught | the bring-ups, the pauses and `locked_only_settled` |
| `lower_end_stop_ignored`, the end-stop rule counting only pushes past code 15 | 2 | caught | `settle_at_lower_limit`, `adaptation_reference` |
| `no_light_timeout_removed`, the 16384-word no-light time-out removed | 3 | caught | `no_light_timeout`, `light_lost_flagged`, `adapting_light_lost_flagged` |
| `prbs_errors_wrap`, the PRBS error count wrapping | 1 | caught | `prbs_errors_saturate` |
| `rate_change_skips_trim`, a rate change without the trim | 2 | caught | `rate_change_trims`, `full_rate_after_change` |
| `read_data_without_reset`, the read data without its reset | 19 | caught | `reset_before_clock`, `reset`, the unknown `reg_rdata` at 2 ps, and the reset check of the netlist on each of the 16 flops of `register_block.reg_rdata` |
| `retry_period_halved`, the no-light retry period at 512 words | 8 | caught | the four retry-period checks, the directed `retry_period` and the three pauses aimed at the retry |
| `step_votes_three`, a vote count of ±3 | 4 | caught | `noisy_comparator_10m_steps`, `noisy_comparator_50m_steps`, `adaptation_reference`, `step_votes` |
