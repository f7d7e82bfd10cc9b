# CITRAL datasheet

CITRAL is a 1.25 Gb/s NRZ optical receiver slice on SKY130 at 1.8 V for 10 to 50 m of graded-index PMMA polymer fibre. You connect the photodiode to its input pad and a bench clock to its clock pin, and its logic delivers 16-bit words at 78.125 MHz. A shunt-feedback TIA with a matched replica and an input DAC feeds a source-degenerated CTLE, a two-stage postamplifier and a StrongARM slicer. A TSPC 1:8 demultiplexer hands bytes to the SystemVerilog logic, which makes the final 1:2. The logic brings the slice up by itself. It trims the adaptation filter to the bit rate, calibrates the input DAC, chooses the postamplifier gain and adapts the CTLE code by spectrum balancing, and it keeps the trained codes through idle. The same slice runs at 625 Mb/s in its half-speed mode.

```
 photodiode ─ pad ─┬─ TIA ───────────┐                                          bench clock
   (bench)   ESD   │                 ├─ CTLE ─ postamp ─┬─ slicer ─ demux 1:8 ─┬─ byte[7:0]
               input DAC replica TIA ┘ (code[3:0]) (gain)│     ▲        ▲      ├─ word_clk
                                                         │     └─ clock_buffer (runs from rstb)
                                                         └─ adapt_filter ─ power_detector x2 ─ adapt_comparator
 logic (word_clk): final 1:2, word register, sequencer, RC trim (rc_timer), DC calibration, gain choice,
                  CTLE adaptation, PRBS checker, registers
```

The slice has no clock recovery. You supply the bit clock and set its phase so that the slicer decides at the eye centre. The benches take that phase from the model at each corner, and the transistor lane then samples within 0.002 UI of the model's eye centre at tt, ss and ff (`lane` bench, extracted front end, `.ci/run` on revision a3c74bd).

## Analog pins

The lane's top level is the subcircuit `rx_lane`. Every control input is a CMOS level of 0 or 1.8 V, and the benches drive each one through 1 kΩ, as a logic output would drive it.

| Pin | Direction | Level or current | Description |
|---|---|---|---|
| `pd` | in | 50 µA peak to peak at 50 m (41.7 µA average), 240 µA at 10 m (200 µA average, 320 µA one level) | Photodiode anode, the TIA input. The slice sinks the photocurrent. The pad's ESD diodes belong to the photodiode's pad, not to the slice. |
| `vpd` | out | `vdda` through 197 Ω and 80 pF, 8.2 mV under the pin at 50 m and 63.0 mV at the 10 m one level (tt) | Photodiode cathode bias. Connect the cathode to this pin and to nothing else. |
| `clk_in` | in | 1.25 GHz, 0 to 1.8 V, 50 ps edges from 50 Ω in the benches, about 40 fF | Bench clock. The slicer decides on its rising edge. It runs at 625 MHz at half rate. |
| `rstb` | in | CMOS, active low | Holds the bias block off, stops the clock buffer and resets the demultiplexer. It is also the logic's reset. |
| `en` | in | CMOS | Data path enable. Low is idle, in which a clamp at `pd` sinks the photocurrent. |
| `dac0` to `dac7` | in | CMOS | Input DAC code. The threshold photocurrent at code 255 is 477.0 µA at tt and 418.7 µA at ss, the lower of −20 and 85 °C (`dac` bench). |
| `code0` to `code3` | in | CMOS | CTLE code. Code 0 peaks least and code 15 most (Results). |
| `gain` | in | CMOS | Postamplifier gain, high when 1. It also selects the filter's low-pass gain for that length. |
| `rc_trim0` to `rc_trim3` | in | CMOS | Trim of both filter poles and of `rc_timer` |
| `rc_start` | in | CMOS | Starts one ramp of `rc_timer`. The timer draws its reference only while this pin is high. |
| `rc_done` | out | CMOS | Ramp finished. It falls with `rc_start`. |
| `half` | in | CMOS | Half rate. Adds the half-rate capacitor banks to both filter paths. |
| `det_swap` | in | CMOS | Swaps the two power detectors between the filter paths |
| `int_rst` | in | CMOS | Integrator reset of the adaptation comparator |
| `strobe` | in | CMOS | Adaptation comparator strobe (`cmp_strobe` of the logic) |
| `adapt_cmp` | out | CMOS | Latched comparator decision, high asks for a higher CTLE code |
| `byte0` to `byte7` | out | CMOS on `vddd`, 10 fF in the benches | Demultiplexer byte, `byte0` earliest. It changes 3.212 to 3.299 ns after each edge of `word_clk`. |
| `word_clk` | out | CMOS on `vddd`, 78.125 MHz (39.0625 MHz at half rate), 10 fF in the benches | Word clock, the bit clock divided by 16, and the logic's only clock |
| `vdda`, `vssa` | supply | 1.8 V ±5 % | `bias`, `rc_timer`, `rx_frontend`, `ctle`, `postamp`, `adapt_filter`, `power_detector`, `adapt_comparator` |
| `vddd`, `vssd` | supply | 1.8 V ±5 % | `slicer`, `clock_buffer`, `demux` |

The `vpd` drops and the DAC thresholds come from the `supply` and `dac` benches in the `.ci/run` on revision a3c74bd, with the front end extracted. The clock pin's load is the estimate in the `clock_buffer` schematic. The byte window is the logic flow's input delay, taken from `tools/demux_timing.py` and the crossed corners on the schematic (CITRAL README, Logic layout).

### Supplies

The two supplies have their own grounds, so the switching current of the slicer, clock buffer and demultiplexer never flows through the front end's supply. Inside the front end the TIA, its replica and the input DAC run from a filtered node, 42 Ω and 181 pF behind the `vdda` pin. The benches that include the package feed every supply pin and `vpd` from the board through 1 nH and 0.2 Ω each. They are the `supply` bench, the front end's own bench and `make lane_package`. Every other bench feeds `vdda` and `vddd` from ideal sources and returns the photodiode to `vpd` through a 1 nH bond wire.

Ripple on the board's `vdda` reaches the slicer input with a gain of at most 0.55 V/V at tt and 1.06 V/V at ss from 10 MHz to 1.25 GHz, against the project's limit of 2 V/V (`supply` bench, extracted front end, `.ci/run` on a3c74bd). With the photodiode returned to the board's ground instead of `vpd`, the same bench gives 31.1 V/V at tt and 40.6 V/V at ss. Through the package at ss, `make lane_package` compared 160 PRBS7 bits through 50 m without error, with a 143.7 mV eye against 145.2 mV on ideal supplies (575 bits simulated, extracted front end, recorded on revision 0ab2bcd).

## Logic ports

The logic's top level is `citral_logic`, and it runs on `word_clk` alone.

| Port | Direction | Width | Lane pin or function |
|---|---|---|---|
| `word_clk` | in | 1 | `word_clk` |
| `rstb` | in | 1 | `rstb`, active low |
| `byte_in` | in | 8 | `byte0` to `byte7`, bit 0 earliest |
| `adapt_cmp` | in | 1 | `adapt_cmp` |
| `rc_done` | in | 1 | `rc_done`, asynchronous, two synchronizer flops |
| `idle` | in | 1 | idle request from the host, asynchronous, two synchronizer flops, ORed with the CTRL idle bit |
| `reg_addr` | in | 5 | register address |
| `reg_wdata` | in | 16 | register write data |
| `reg_we` | in | 1 | register write, taken on the rising edge |
| `reg_rdata` | out | 16 | register read data, one word after the address |
| `word` | out | 16 | word register, bit 0 earliest |
| `dac` | out | 8 | `dac0` to `dac7` |
| `code` | out | 4 | `code0` to `code3` |
| `gain` | out | 1 | `gain` |
| `rc_trim` | out | 4 | `rc_trim0` to `rc_trim3` |
| `rc_start` | out | 1 | `rc_start` |
| `half` | out | 1 | `half`, from the CTRL register |
| `det_swap` | out | 1 | `det_swap` |
| `int_rst` | out | 1 | `int_rst` |
| `cmp_strobe` | out | 1 | `strobe` |
| `en` | out | 1 | `en` |
| `locked` | out | 1 | bring-up finished, not idle and not in manual mode |
| `no_light` | out | 1 | no light found within the calibration time-out |
| `cal_failed` | out | 1 | DAC calibration found one crossing or none |
| `adapt_timeout` | out | 1 | adaptation not settled within its time-out |
| `code_at_limit` | out | 1 | adaptation settled at an end stop |
| `settled` | out | 1 | adaptation settled |

Drive `reg_addr`, `reg_wdata` and `reg_we` from `word_clk`. The logic's flow gives the host and the analog blocks half the word period on each side, with input and output delays of 6.4 ns (CITRAL README, Logic layout).

## Registers

A write takes effect on the rising edge of `word_clk` where `reg_we` is high. A read returns the addressed register one rising edge after the address is applied. Unused addresses read 0.

| Address | Name | Access | Fields | Reset |
|---|---|---|---|---|
| 0 | `CTRL` | read/write | control bits, below | 0x0001 |
| 1 | `STATUS` | read | status bits, below | 0x0000 |
| 2 | `DAC` | read, write in manual mode | `dac` in bits 7:0 | 0x0020 |
| 3 | `CODE` | read, write in manual mode | `code` in bits 3:0 | 0x0000 |
| 4 | `TRIM` | read, write in manual mode | `rc_trim` in bits 3:0 | 0x0008 |
| 5 | `GAIN` | read, write in manual mode | `gain` in bit 0 | 0x0001 |
| 6 | `PRBS_ERRORS` | read, a write clears both counts | bit errors of the PRBS checker, saturating at 0xFFFF | 0x0000 |
| 7 | `PRBS_WORDS` | read, a write clears both counts | words compared by the PRBS checker, saturating at 0xFFFF | 0x0000 |
| 8 | `ONES` | read | ones counted in the last calibration window (0 to 256) | 0x0000 |
| 9 | `SPREAD` | read | DAC codes between the 75 % and 25 % crossings of the last calibration | 0x0000 |

| `CTRL` bit | Name | Function |
|---|---|---|
| 0 | enable | Low holds the sequencer in its start wait with `en` low. A rising edge starts a full bring-up. |
| 1 | idle | Idle, ORed with the `idle` port |
| 2 | half | Half rate, drives `half`. A change repeats the trim, both calibrations and the adaptation. |
| 3 | track | The adaptation keeps running after it has settled. |
| 4 | manual | `dac`, `code`, `rc_trim` and `gain` come from their registers, and the sequencer pauses. |
| 5 | prbs | PRBS checker enable. A rising edge clears both counts. |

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

When you set the manual bit, the code registers keep the values in force, and your writes to `DAC`, `CODE`, `TRIM` and `GAIN` go straight to the pins. When you clear it, the trained codes return and the sequencer resumes.

## Bring-up

Bring-up starts when `rstb` rises. The bias block then starts and the clock buffer passes the bench clock to the slicer and the demultiplexer, so `word_clk` starts, and the logic leaves reset two rising edges of `word_clk` later. The references settle within 1 mV about 280 ns after `rstb` rises at ss (`lane` bench, schematic, design notes, Lane window before the DAC reference settled), inside the start wait. The sequencer then runs the steps below without help from the host, and `locked` rises when the CTLE code has settled. The word counts are the logic's parameters, and the times are those counts at 12.8 ns a word at 1.25 Gb/s and 25.6 ns a word at 625 Mb/s.

| Step | State | Words | At 1.25 Gb/s | At 625 Mb/s |
|---|---|---|---|---|
| Start wait after reset release, `en` low | 0 | 64 | 819.2 ns | 1,638.4 ns |
| Wake, `en` high | 1 | 8 | 102.4 ns | 204.8 ns |
| Filter trim | 2 | about 1250 at full rate, 630 at half rate | about 16,000 ns | about 16,100 ns |
| First DAC calibration, at the gain in force | 3 | about 400 | about 5,120 ns | about 10,240 ns |
| Second DAC calibration, at the chosen gain | 4 | about 400 | about 5,120 ns | about 10,240 ns |
| CTLE adaptation, one decision | 6 | 32 | 409.6 ns | 819.2 ns |
| CTLE adaptation, 50 m at tt on the model (`.ci/run` on a3c74bd) | 6 | 833 | 10,662.4 ns | |
| Locked, light monitored | 7 | | | |

The filter trim is a successive approximation on the ramp time of `rc_timer`. For each trial code the logic raises `rc_start` and counts word periods until `rc_done`, against an expected count of 200 at full rate and 100 at half rate, so the target ramp stays 2560 ns at both rates. It ends by comparing the code found with the code above it.

The DC calibration holds the CTLE at code 0. Each probe sets the DAC, waits 6 words and counts the ones of the next 16 words (256 bits), 281.6 ns at full rate. Two binary searches find the codes where the ones density crosses 75 % and 25 %, and the DAC is set to the midpoint of the two crossings, interpolated to an eighth of a code. The spread between the crossings chooses the gain, low above 60 codes (10 m) and high otherwise (50 m), and the second calibration repeats the search at that gain. A spread under 8 codes means no light.

The CTLE adaptation starts at code 8 and decides once every 32 words on the comparator's sign. The code steps after a net 4 votes in one direction, so one step takes at least 128 words (1,638.4 ns). It is settled after four reversals within the last 16 steps, at the middle of the last two turning points, and is then held with `int_rst` high unless the CTRL track bit is set. At an end stop, 16 decisions in a row that push outward settle the code there with `code_at_limit` raised.

From the start of the adaptation on, the logic counts the ones of 64 words in every 80. Fewer than 128 or more than 896 ones means that the data has stopped toggling. `locked` then falls, the CTLE is parked at code 0 and the calibration starts again.

### Time-outs and flags

Each step has a limit. A trim or calibration that overruns its limit is started again with its flag raised in `STATUS`, and the flag clears when the step next finishes within the limit or when CTRL enable is cleared.

| Limit | Words | At 1.25 Gb/s | At 625 Mb/s | On the limit |
|---|---|---|---|---|
| One trim ramp | 1023 word periods | 13,094.4 ns | 26,188.8 ns | Ramp ends, trim failed (`STATUS` bit 10), nominal trim 8 kept |
| Whole trim step | 8192 | 104,857.6 ns | 209,715.2 ns | Trim started again, trim time-out (`STATUS` bit 11) |
| Each calibration | 2048 | 26,214.4 ns | 52,428.8 ns | Search started again, calibration time-out (`STATUS` bit 12) |
| Search period without light or with one crossing | 1024 from the last search's start | 13,107.2 ns | 26,214.4 ns | Next search starts |
| No light | 16384 from the calibration step's start | 209,715.2 ns | 419,430.4 ns | `no_light` raised, searches go on |
| One crossing or none | at once | | | `cal_failed` raised, searches go on |
| Adaptation | 8192 | 104,857.6 ns | 209,715.2 ns | `adapt_timeout` raised, adaptation and light monitor go on |

A later calibration that finds light clears `no_light` and `cal_failed`. A receiver that goes dark during the adaptation is caught by the light monitor and searches again, so `no_light` and `adapt_timeout` never stand together.

### Idle and wake

While idle is high (the `idle` port or the CTRL idle bit), `en` and `locked` are low, every counter is paused and the codes, the gain, the trim and the rate stay in their registers. `en` falls two words after the port rises because of the synchronizer. When idle falls, `en` rises with the held codes, and a probe, ramp or decision that was interrupted restarts from its first word. The wake row of the results gives the time until the CTLE output is within 5 mV of its final value. With 10 or 50 m light in idle, the clamp holds `pd` 1734 mV or more below the supply at tt and 1617 mV or more at ss (`wake` bench, extracted front end, `.ci/run` on a3c74bd).

## Rates

The slice runs at 1.25 Gb/s after reset. To run at 625 Mb/s, set CTRL half and halve the bench clock. The logic drives `half` at once, parks the CTLE, waits the 8 wake words and repeats the trim, both calibrations and the adaptation at the new rate. A rate chosen during the start wait takes effect before the first trim. The TIA, CTLE, postamplifier and slicer are the same at both rates.

| Quantity | 1.25 Gb/s | 625 Mb/s |
|---|---|---|
| Bench clock at `clk_in` | 1.25 GHz | 625 MHz |
| CTRL half and `half` | 0 | 1 |
| Adaptation filter poles | 0.2 and 0.5 times the bit rate | 0.2 and 0.5 times the bit rate, with the half-rate banks switched in |
| Expected count of one trim ramp | 200 word periods | 100 word periods |
| `word_clk` | 78.125 MHz (12.8 ns) | 39.0625 MHz (25.6 ns) |
| Word width | 16 bits | 16 bits |

The half-rate banks are copies of the trim plates and one fixed plate behind switches driven by `half`, on both the low-pass and the band node, so the same trim bits scale both poles. The logic repeats the trim after every rate change, and the design notes give both poles at both rates at the codes found (Filter trim range). The `model_half` and `lane_half` runs (`use_half_rate` in `benches/lane.py`) set the bench clock to 625 MHz and hold `half` high.

At half rate the adaptation trains away from the eye optimum, because the filter poles halve with the rate while the TIA, CTLE and postamplifier keep their bandwidth. In the `lane_half` bench at tt (`signoff sim` on revision e5e5d40, model on the extracted front end's measurements, logic in Icarus) the code trained 2 codes from the optimum at 10 m (optimum 7, balance 6) and 7 codes from it at 50 m (optimum 4, balance 12). The model's 50 m eye moves by only 0.28 mV over all 16 codes at this rate, so the trained code costs 0.14 mV of eye, and no row of the specification binds the code at half rate. `make model_half` on the same revision gave an error-rate estimate of 1e-29.8 at the trained 50 m code with 6.34 mV rms of noise at the slicer input and 5 ps rms of clock jitter (model).

## Results

Every figure comes from a simulation of the blocks with the front end extracted from its layout (capacitance only) and every other block a schematic with junction areas and estimated wire loads, or from the model fed by those simulations at the same corner. The corners are tt (1.8 V, 27 °C), ss (1.71 V, 85 °C, high R and C) and ff (1.89 V, −20 °C, low R and C).

The figures below come from the `signoff run` of both configurations in the `.ci/run` on revision a3c74bd, except where the Source column names another run.

| Row | Limit | tt | ss | ff | Verdict | Source |
|---|---|---|---|---|---|---|
| TIA transimpedance into 3.15 pF | ≥ 54 dBΩ at ss | 56.4 dBΩ | 57.7 dBΩ | 54.6 dBΩ | met | `tia`, extracted front end |
| TIA −3 dB bandwidth into 3.15 pF | ≥ 550 MHz at ss | 764 MHz | 705 MHz | 626 MHz | met | `tia`, extracted front end |
| Eye height at the slicer input, 50 m, differential | ≥ 60 mV at ss | 132.2 mV | 139.0 mV | 86.0 mV | met | `lane`, transistor lane, extracted front end |
| CTLE peaking at 625 MHz, code 0 | ≤ 2 dB at ss | 1.05 dB | 1.51 dB | 0.53 dB | met | `ctle`, extracted front end (tt and ff from `signoff sim` on revision f0d35ee) |
| CTLE peaking at 625 MHz, code 15 | ≥ 7 dB at ss | 9.37 dB | 10.17 dB | 7.68 dB | met | same |
| Offset at the slicer input after trim, worst of 30 mismatch samples | ≤ 12 mV | 5.64 mV | 5.90 mV | 3.68 mV in 29 samples, sample 13 does not calibrate at 50 m | not met at ff | `offset`, extracted front end with mismatch (ss and ff from `make offset_corners` on revision 89a9048) |
| Adapted code from the eye optimum, 10 m | ≤ 1 code | 2 | 4 | 1 | not met at tt and ss | `model`, model on the extracted front end's measurements, logic in Icarus, worst of PRBS7 and seeds 11 to 13 |
| Adapted code from the eye optimum, 50 m | ≤ 1 code | 0 | 7 | 0 | not met at ss | same |
| Words to settle within one code, 10 m | < 4096 | never (12289) | never (12289) | 1857 | not met at tt and ss | same |
| Words to settle within one code, 50 m | < 4096 | 833 | never (12289) | 769 | not met at ss | same |
| Adaptation time-out flagged without light | raised | raised | | | met | `logic`, RTL in Icarus |
| Latency, first photocurrent edge to the word register | ≤ 56 UI | 21.6 UI | 22.1 UI | 21.4 UI | met | `lane`, transistor lane, extracted front end |
| Wake from idle, CTLE output within 5 mV, codes held | ≤ 100 ns at ss | 48.3 ns | 60.3 ns | 38.2 ns | met | `wake`, extracted front end |
| Codes held through idle | held | held | | | met | `logic`, RTL in Icarus |
| Model against transistor eye height | ≤ 20 % | 2.59 % | 2.11 % | 0.54 % | met | `lane`, model and extracted front end |
| Bit errors, PRBS7 through 50 m, typical alone and every corner | 0 | 0 | 0 | 0 | met | `lane`, transistor lane, extracted front end |
| Bits compared in that run | ≥ 127 | 160 | 160 | 160 | met | same |
| Logic bench failures | 0 | 0 | | | met | `logic`, RTL in Icarus |
| Outputs unknown after reset | 0 | 0 | | | met | same |
| Calibration that cannot succeed is flagged | raised | raised | | | met | same |

A "never" means that the code did not stay within one code of the optimum in the training's 12288 words, and the figure is that bound plus one. At 50 m and ss the eye optimum is code 8 while the power balance sits on the end stop at code 15. At 10 m the balance sits above the optimum at tt and ss. The attempts at these rows are recorded in the design notes (Balance away from the eye optimum, and 50 m adaptation at tt lost to two mends), and the rows stay open in the sign-off's pending list.

The logic's routed layout has one result, timed at the flow's slow and fast Liberty corners with a 5 % derate. The figures come from `signoff sim signoff/citral.toml flow` on revision c078f95, and the `.ci/run` on a3c74bd met the same rows with the same worst slacks (0.47 ns of setup, 0.08 ns of hold).

| Row | Limit | Result | Verdict | Source |
|---|---|---|---|---|
| Routing and DRC violations | 0 | 0 | met | `flow`, stock OpenROAD flow on sky130_fd_sc_hd, routed layout extracted with OpenRCX |
| Setup slack, slow and fast | ≥ 0 ns | 0.47 ns, 3.28 ns | met | same |
| Hold slack, slow and fast | ≥ 0 ns | 0.30 ns, 0.08 ns | met | same |

The specification's stretch rows are printed and gate nothing. Both come from the `.ci/run` on a3c74bd, the 625 Mb/s lane from its `lane_half` bench at tt.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Energy per bit, `vdda` and `vddd` | ≤ 30 pJ/bit at tt | 12.5 pJ/bit | 10.7 pJ/bit | 15.9 pJ/bit | `lane`, extracted front end |
| Bit errors at 625 Mb/s, PRBS7 through 50 m | 0 at tt | 0 of 168 (375 bits simulated), eye 147.6 mV against the model's 142.6 mV | | | `lane_half`, transistor lane, extracted front end |

### Outside the sign-off corners

Every bench of the slice was also run at six crossings of the supply and temperature ranges with the kit's corners (`make crossed`, `make crossed_lanes`, revisions a9b846d and 89a9048, extracted front end). The transistor lane compared 160 bits without error at each of them. The TIA bandwidth falls to 502.4 MHz at ss and −20 °C and 502.5 MHz at ff with high R and C (`tia` bench), under 550 MHz. CTLE code 15 peaks 6.78 dB at ss with low R and C (`ctle` bench), under 7 dB. Both stay open in the sign-off's pending list, and the design notes (Corners) give every figure.

## Error rate

A run of 160 bits proves no low error rate, and ngspice's devices are silent in transient, so the error rate is the model's estimate. The model weights the chain's `.noise` by the slicer's aperture, adds 5 ps rms of clock jitter, and places the threshold halfway between the 25 % and 75 % levels, where the calibration puts it. It does not include the specification's 12 mV of offset. The figures come from the `model` bench in the `.ci/run` on revision a3c74bd, at the trained 50 m code (code 15 at every corner).

| Figure at 50 m | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Error-rate estimate | ≤ 1e-12 (project's row) | 1e-18.8 | 1e-14.4 | 1e-19.1 | `model` estimate |
| Noise at the slicer input | | 7.30 mV rms | 9.40 mV rms | 4.84 mV rms | `model`, `.noise` |
| Average optical power at an estimated 1e-12 (the 50 m input is −10.2 dBm) | | −11.4 dBm | −10.7 dBm | −11.4 dBm | `model` estimate |

The transistor lane compared 160 PRBS7 bits after 400 bits of settling at each corner, 575 bits simulated in all, and 168 bits after 200 bits of settling at 625 Mb/s, 375 simulated.

## Energy and latency

The `lane` bench integrates the current of both supplies from the end of the settling bits to the end of the run. The stretch table above gives the energy per bit of `vdda` and `vddd` together. The bench also prints each supply's share.

| Energy per bit (`lane`, extracted front end, `.ci/run` on a3c74bd) | tt | ss | ff | 625 Mb/s, tt |
|---|---|---|---|---|
| `vdda` | 10.9 pJ/bit | 9.2 pJ/bit | 14.2 pJ/bit | 21.9 pJ/bit |
| `vddd` | 1.6 pJ/bit | 1.5 pJ/bit | 1.7 pJ/bit | 1.6 pJ/bit |
| Both | 12.5 pJ/bit | 10.7 pJ/bit | 15.9 pJ/bit | 23.4 pJ/bit |

At 625 Mb/s the analog blocks draw the same current for half the bits, so their energy per bit doubles.

The latency row of the results counts from a word's first photocurrent edge to the word register. At 625 Mb/s it is 21.1 UI (`lane_half`, `.ci/run` on a3c74bd). The DAC calibration's wait of 6 words covers the lane's latency from a DAC change to the word register.

## Plots

The channel loss, the 50 m eyes at tt and ss, the bathtub and the training trace come from the `.ci/run` on revision a3c74bd (transistor lane or model, extracted front end), and the half-rate eye from its `lane_half` bench. The layout picture comes from `make layout_plot` on revision 03381c8.

![Loss of the fibre with source at 10 and 50 m](img/channel_loss.png)

The channel is the project's own length-dependent low-pass, 2 dB at 10 m and 6 dB at 50 m at 625 MHz.

![Transistor eye at the slicer input, 50 m, tt](img/eye_50m_tt.png)

![Transistor eye at the slicer input, 50 m, ss](img/eye_50m_ss.png)

The next two eyes come from `make lane10` at tt and ss, each a `signoff sim` run on revision e5e5d40 with the extracted front end and every other block a schematic, at the codes that the logic trained on the model at 10 m. At 10 m the trained code lies two codes above the eye optimum at tt and four above it at ss, so long runs settle well inside the transitions' overshoot.

![Transistor eye at the slicer input, 10 m, tt](img/eye_10m_tt.png)

![Transistor eye at the slicer input, 10 m, ss](img/eye_10m_ss.png)

The last eye is the `lane_half` bench's at 625 Mb/s, from the `.ci/run` on a3c74bd.

![Transistor eye at the slicer input, 50 m, 625 Mb/s, tt](img/eye_50m_half_tt.png)

![Bathtub at 50 m, tt, model estimate](img/bathtub_50m_tt.png)

![CTLE code in training on the model, PRBS7, tt](img/training_tt.png)

![Layout of rx_frontend](img/rx_frontend_layout.png)

The drawn front end is 432.1 by 259.5 µm and holds the TIA, its replica, the input DAC and both supply filters. Its configuration passed DRC and LVS in the `.ci/run` on revision a3c74bd.
