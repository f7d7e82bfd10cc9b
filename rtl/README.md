# CITRAL logic

The logic runs on `word_clk` alone and is held in reset until `rstb` has been high for two rising edges of `word_clk`. It assembles the 16-bit words, brings the receiver up, calibrates the input DAC, chooses the postamplifier gain and adapts the CTLE code. The top level is `citral_logic` in `citral_logic.sv`, with one module a file.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `word_clk` | in | 1 | word clock from the demultiplexer, 78.125 MHz |
| `rstb` | in | 1 | chip reset, active low |
| `byte_in` | in | 8 | demultiplexer byte (`byte0` to `byte7`, bit 0 earliest) |
| `adapt_cmp` | in | 1 | latched adaptation comparator, high asks for a higher code |
| `idle` | in | 1 | idle request |
| `word` | out | 16 | word register, bit 0 earliest |
| `dac` | out | 8 | input DAC code |
| `code` | out | 4 | CTLE code |
| `gain` | out | 1 | postamplifier gain, high when 1 |
| `rc_trim` | out | 3 | filter trim, held at 4 |
| `half` | out | 1 | half rate, held at 0 |
| `det_swap` | out | 1 | detector swap, toggles every word while adapting |
| `int_rst` | out | 1 | integrator reset |
| `cmp_strobe` | out | 1 | adaptation comparator strobe |
| `en` | out | 1 | data path enable |
| `locked` | out | 1 | bring-up finished and not idle |
| `no_light` | out | 1 | no light found within the time-out |
| `cal_failed` | out | 1 | DAC calibration found one crossing or none |
| `adapt_timeout` | out | 1 | adaptation not settled within its time-out |
| `code_at_limit` | out | 1 | adaptation settled at an end stop |
| `settled` | out | 1 | adaptation settled |

The RTL names the byte input `byte_in` because `byte` is a SystemVerilog keyword.

## Word assembly

The byte present at the falling edge of `word_clk` is the earlier one and goes to `word[7:0]`. On the rising edge the word register is loaded with the current byte in `word[15:8]` and the stored byte below it.

## Bring-up

After reset release the sequencer waits 64 words, raises `en`, waits 8 words more for the analog blocks to wake, and runs the DC calibration. The spread it measures sets `gain` (low above 60 codes, high otherwise), and the calibration is run once more at that gain. The CTLE adaptation follows, and `locked` rises when it has settled.

## DC calibration

Each probe sets the DAC, lets 4 words pass for the change to reach the word register, and counts the ones of the next 16 words (256 bits). The DAC is first probed at codes 0 and 255. Two binary searches then find the highest code whose count is at least 192 (75 %) and the highest code whose count is at least 64 (25 %). A calibration takes about 360 words.

| Result | Condition | Action |
|---|---|---|
| light | both levels crossed and the spread is at least 8 codes | DAC set halfway between the two crossings |
| no light | both levels crossed, spread under 8 codes | retried every 1024 words |
| failed | one level or neither is crossed between codes 0 and 255 | `cal_failed` raised, retried every 1024 words |

A level counts as crossed only when the probe at code 0 is at or above it and the probe at code 255 below it. If no calibration has found light 16384 words after reset release, `no_light` and `adapt_timeout` are raised, and the retries go on. A later calibration that finds light clears `no_light` and `cal_failed`.

## CTLE adaptation

The CTLE is held at code 0 while the DAC is calibrated, because at 10 m the overshoot of a mid-range code spreads the one levels past the top of the DAC at ss. The adaptation starts at code 8, and a decision is made every 32 words.

| Word of the decision | `int_rst` | `cmp_strobe` |
|---|---|---|
| 1 | high | low |
| 2 to 31 | low | low |
| 32 | low | high |

`det_swap` toggles every word, so the 30 integrating words hold 15 words in each swap state. The strobe rises at the start of word 32, one word before the next integrator reset, so the StrongARM never decides while the reset switch closes. The latched `adapt_cmp` is sampled on the edge that ends word 32.

Each decision adds one to an up/down count (`adapt_cmp` high) or subtracts one. The code steps up at +4 and down at -4, and the count is cleared on every step.

The code is settled on the step that completes four direction reversals within the last 16 code steps. At an end stop the count saturates at +4 or -4 instead of stepping, and 16 decisions in a row that leave the count on the outward side settle the code at its limit with `code_at_limit` raised. Once settled the code is held, `int_rst` stays high and the strobe stops. An adaptation that has run 8192 words without settling raises `adapt_timeout` and goes on.

## Idle

While `idle` is high, `en` and `locked` are low, every counter is paused, `int_rst` is held high, and the codes, the gain and the trim stay in their registers. When `idle` falls, `en` rises with the held codes, and an interrupted probe or decision restarts from its first word.

## Testbench

`python3 benches/logic.py` compiles the logic with the lane model (`rtl/bench/lane_model.sv`) and runs `rtl/bench/citral_tb.sv` in Icarus. The model turns PRBS7 or random bits into slicer decisions from the cursors of a logic table and the current DAC and CTLE codes, with a latency of 2 words, and answers each strobe with a draw against the table's `up` probability. The test tables are in `tests/cases/`.

| Case | Pass condition |
|---|---|
| reset | every output known, `en` low, `int_rst` high, code 0, no flag |
| calibration, 10 and 50 m, offsets 0 and ±40 µA | DAC within one code of the midpoint of the crossings, no flag, expected gain |
| one-sided table | `cal_failed` raised |
| no light | `no_light` and `adapt_timeout` low at word 16000 and raised at word 16384 |
| always up | code 15, `code_at_limit` and `settled` raised, no time-out |
| adaptation, 10 and 50 m, PRBS7 and random | code within one of the optimum, under 4096 settle words, no time-out |
| idle during adaptation and after training | adaptation resumes, codes held, `en` back high |
| word order | every word equals the two bytes in the order they arrived |

Word counts in the testbench start at reset release. `tools/train.py` runs the same model in `rtl/bench/train_tb.sv` for a bounded number of words and returns the codes, the flags and the code trace.
