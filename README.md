# CITRAL

CITRAL is a 1.25 Gb/s NRZ optical receiver slice on SKY130 at 1.8 V, for the electrical side of a low-cost optical module on 10 to 50 m of graded-index PMMA polymer fibre. It takes the photocurrent of an external photodiode at its input pad and delivers 16-bit words at 78.125 MHz. A shunt-feedback TIA with a matched replica and an input DAC feeds a source-degenerated CTLE, a two-stage postamplifier and a StrongARM slicer on a bench clock. A TSPC 1:8 demultiplexer and SystemVerilog logic build the words. The CTLE is adapted by spectrum balancing: the power of the postamplifier output through a low-pass at 0.2 times the bit rate is compared with its power through a band path, and the logic integrates the sign into the CTLE code. An `rc_timer` lets the logic trim both filter poles to the bit rate at bring-up. The pad's ESD diodes belong to the bench photodiode, not to the front end.

```
 photodiode ─ pad ─┬─ TIA ───────────┐                                          bench clock
   (bench)   ESD   │                 ├─ CTLE ─ postamp ─┬─ slicer ─ demux 1:8 ─┬─ byte[7:0]
               input DAC replica TIA ┘ (code[3:0]) (gain)│     ▲        ▲      ├─ word_clk
                                                         │     └─ clock_buffer (runs from rstb)
                                                         └─ adapt_filter ─ power_detector x2 ─ adapt_comparator
 logic (word_clk): final 1:2, word register, sequencer, RC trim (rc_timer), DC calibration, gain choice,
                  CTLE adaptation, PRBS checker, registers
```

## Supplies

The lane has two supplies, each with its own ground pin, so that the switching current of the clocked blocks never flows through the front end's supply.

| Pin | Blocks |
|---|---|
| `vdda`, `vssa` | `bias`, `rc_timer`, `rx_frontend`, `ctle`, `postamp`, `adapt_filter`, `power_detector`, `adapt_comparator` |
| `vddd`, `vssd` | `slicer`, `clock_buffer`, `demux` |

Inside `rx_frontend` the TIA, its replica and the input DAC run from a filtered node. It is fed through 42 Ω of res_high_po (14 segments) and decoupled by 181 pF of MOS capacitors with MIM capacitors drawn over them, a pole at 21 MHz. The `vdda` pin itself carries 200 pF of the same units behind 3.3 Ω, which keeps the pad's upper ESD diode, the CTLE and the postamplifier quiet above that pole without letting the bond wire ring. Both sit in the drawn front end, 1520 units of 5 by 5 µm and 194 resistor segments, about 0.06 mm² when each unit takes 6 by 6.2 µm with its taps. The filter drops 85 mV at tt and 73 mV at ss at the 50 m point (`supply`, extracted front end).

The photodiode is biased from the front end's output `vpd`, and its cathode must be connected to that pin alone. `vpd` is fed from the `vdda` pin through 197 Ω of res_high_po (three segments, 230 Ω at ss) and decoupled by 80 pF of the same MOS and MIM units (320 of them), a pole at 10 MHz, drawn as its own part of 0.015 mm² at the right edge of the front end. The photocurrent is its only load, so the pin drops 8 mV at tt at the 50 m point and 63 mV at tt and 73 mV at ss at the 10 m one level of 320 µA. The photodiode then keeps a reverse bias (`vpd` − `pd`) of 0.87 V at tt, 0.77 V at ss and 0.83 V at ss and −20 °C. Returned to any other supply, the photodiode's 3 pF couple that supply's ripple into `pd`, as the table shows.

The `supply` bench feeds the chain at the 50 m point (DAC 53, CTLE code 8, high gain, slicer clock held low) through the package model, 1 nH and 0.2 Ω from the board to each of the four supply pins and to `vpd`, where the bench photodiode returns, and puts the ripple on the board's `vdda` source. It prints the largest gain to the differential slicer input from 10 MHz to 1.25 GHz, then applies a 10 mV tone at that frequency in transient, at 20 ps and 5 ps steps, and compares it with the AC gain. It also prints the largest gain with the photodiode returned to the die's `vssa`, the board's ground or the board's `vdda` instead of `vpd`, and the photodiode's reverse bias at the 10 m one level, without a limit.

| Figure (`supply`, extracted front end, `.ci/run` on 6f2ca4f) | Limit | tt | ss | ff |
|---|---|---|---|---|
| Largest ripple gain, 10 MHz to 1.25 GHz, photodiode on `vpd` | ≤ 2 V/V | 0.55 V/V at 299 MHz | 1.06 V/V at 442 MHz | 0.34 V/V at 232 MHz |
| Transient tone against the AC gain, worst of 20 and 5 ps | ≤ 5 % | 0.050 % | 0.017 % | 0.042 % |
| Largest ripple gain, photodiode on the die's `vssa` | | 1.02 V/V | 1.34 V/V | 0.78 V/V |
| Largest ripple gain, photodiode on the board's ground | | 31.1 V/V | 40.6 V/V | 17.7 V/V |
| Largest ripple gain, photodiode on the board's `vdda` | | 33.0 V/V | 50.7 V/V | 17.4 V/V |
| Drop from the `vdda` pin to `vpd`, 50 m point and 10 m one level | | 8.2, 63.0 mV | 9.5, 72.8 mV | 7.0, 53.5 mV |
| `vpd` − `pd`, 50 m point and 10 m one level | | 0.93, 0.87 V | 0.85, 0.77 V | 1.01, 0.95 V |

At ss and −20 °C the same bench gives 1.12 V/V at 328 MHz on `vpd` and 0.83 V of reverse bias at the 10 m one level (`--at temp=-20`). Those two figures and the rows of the revision before were taken before the CTLE's tails and bank changed, and the drops and reverse biases did not move beyond the last digit shown.

Every other bench feeds `vdda` and `vddd` from two ideal sources and returns the photodiode to `vpd` through a 1 nH bond wire. `make lane_package` runs the transistor lane at ss with the package model on all four pins. On this revision, with the photodiode on `vpd`, it compared 160 PRBS7 bits through 50 m without error, with a 143.7 mV eye at the slicer input against the model's 148.8 mV and the 145.2 mV of the same lane on ideal supplies (extracted front end, 575 bits simulated, 1102 CPU seconds on one core). On the revision before, with the photodiode returned to `vssa`, it gave 151.8 mV against 157.0 and 154.1 mV.

## Results

Every figure below comes from a simulation of the blocks in `ip/` with the front end extracted from its layout (capacitance only, see Drawn front end) and every other block a schematic with junction areas and estimated wire loads, or from the model fed by those simulations at the same corner. The Source column says where the front end is extracted. The figures come from the `signoff run` of both configurations in `.ci/run`, in a fresh clone of revision a3c74bd with an empty HOME on 8 cores, unless the text under the table names another run. The `lane` bench compares 160 PRBS7 bits through 50 m after 400 bits of settling from `rstb` at each corner, and a run of 160 bits proves no low error rate. The error-rate estimates are the model's, with the chain's `.noise` weighted by the slicer's aperture, 5 ps rms of clock jitter and the threshold halfway between the 25 % and 75 % levels, where the calibration puts it, without the specification's 12 mV of offset.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Bit errors, PRBS7 through 50 m | 0 | 0 of 160 | 0 of 160 | 0 of 160 | `lane`, transistor lane, extracted front end |
| Eye height at the slicer input, 50 m | ≥ 60 mV at ss | 132.2 mV | 139.0 mV | 86.0 mV | `lane`, transistor lane, extracted front end |
| Eye height at the slicer input, 50 m, trained code | | 128.8 mV | 141.9 mV | 85.6 mV | `lane`, model |
| Model against transistor eye | ≤ 20 % | 2.59 % | 2.11 % | 0.54 % | `lane` |
| Sampling instant minus model eye centre | ≤ 0.1 UI (plan) | 0.002 UI | 0.002 UI | 0.002 UI | `lane`, extracted front end |
| Latency, first photocurrent edge to word register | ≤ 56 UI | 21.6 UI | 22.1 UI | 21.4 UI | `lane`, extracted front end |
| Energy per bit (stretch), `vdda` and `vddd` | ≤ 30 pJ/bit at tt | 12.5 pJ/bit | 10.7 pJ/bit | 15.9 pJ/bit | `lane`, extracted front end |
| Adapted code from the eye optimum, 10 m | ≤ 1 code | 2 | 4 | 1 | `model`, logic in Icarus, worst of PRBS7 and seeds 11 to 13 |
| Adapted code from the eye optimum, 50 m (at tt also own row) | ≤ 1 code | 0 | 7 | 0 | same |
| Words to settle within one code, 10 m | < 4096 | never | never | 1857 | same |
| Words to settle within one code, 50 m (at tt also own row) | < 4096 | 833 | never | 769 | same |
| Settled, no time-out, locked, both lengths (own rows) | 1, 0, 1 | 1, 0, 1 | 1, 0, 1 | 1, 0, 1 | same |
| Filter poles from 0.2 and 0.5 Rb at the trim found (own rows) | ≤ 5 % | 2.04, 1.35 % (trim 6) | 0.95, 1.63 % (trim 1) | 1.25, 4.09 % (trim 12) | `model`, schematic |
| Detector square-law fit, 14 dB range (own row) | ≤ 0.4 dB | 0.078 dB | 0.147 dB | 0.042 dB | `detector`, schematic sweep and the model's fit |
| Error-rate estimate, 50 m, trained code (own row) | ≤ 1e-12 | 1e-18.8 | 1e-14.4 | 1e-19.1 | `model` estimate |
| Noise at the slicer input, 50 m, trained code | | 7.30 mV rms (code 15) | 9.40 mV rms (code 15) | 4.84 mV rms (code 15) | `model`, `.noise` |
| Sensitivity at an estimated 1e-12, 50 m (average is −10.2 dBm) | | −11.4 dBm | −10.7 dBm | −11.4 dBm | `model` estimate |
| TIA transimpedance into 3.15 pF | ≥ 54 dBΩ at ss | 56.4 dBΩ | 57.7 dBΩ | 54.6 dBΩ | `tia`, extracted front end |
| TIA bandwidth into 3.15 pF | ≥ 550 MHz at ss | 764 MHz | 705 MHz | 626 MHz | `tia`, extracted front end |
| Photocurrent step against its operating points (own row) | ≤ 5 % | 0.10 % | 0.22 % | 0.03 % | `tia`, extracted front end |
| Replica loop phase margin (own row) | ≥ 45° | 76.3° | 73.6° | 83.8° | `replica`, extracted front end with the replica loop opened |
| Replica output minus TIA output in the dark | | 0.03 mV | 0.03 mV | 0.02 mV | `tia`, extracted front end |
| CTLE peaking at 625 MHz, code 0 | ≤ 2 dB at ss | 1.05 dB | 1.51 dB | 0.53 dB | `ctle`, extracted front end |
| CTLE peaking at 625 MHz, code 15 | ≥ 7 dB at ss | 9.37 dB | 10.17 dB | 7.68 dB | `ctle`, extracted front end |
| Offset at the slicer input after trim, worst of 30 mismatch samples, 50 and 10 m | ≤ 12 mV | 5.64 mV | 5.90 mV | 3.68 mV in 29 samples, sample 13 does not calibrate at 50 m | `offset`, extracted front end with mismatch (ss and ff from `make offset_corners` on revision 89a9048) |
| Wake from idle, CTLE output within 5 mV, codes held | ≤ 100 ns at ss | 48.3 ns | 60.3 ns | 38.2 ns | `wake`, extracted front end |
| Supply over the highest `pd` in idle, 10 and 50 m light (own row) | ≥ 0 | 1734 mV | 1617 mV | 1842 mV | `wake`, extracted front end |
| Ripple gain from the board's `vdda` to the slicer input, 10 MHz to 1.25 GHz, photodiode on `vpd` (own row) | ≤ 2 V/V | 0.55 V/V | 1.06 V/V | 0.34 V/V | `supply`, extracted front end, package model |
| Input DAC threshold at its top code, lowest of −20 and 85 °C (own row) | ≥ 350 µA | 477.0 µA | 418.7 µA | 558.8 µA | `dac`, extracted front end |
| Input DAC glitch on the code steps 95 to 96, 127 to 128 and 159 to 160, worst of −20 and 85 °C (own row) | ≤ 1 cell | 0.97 cell | 0.97 cell | 0.97 cell | `dac`, extracted front end |
| Input DAC reference change, −20 to 85 °C (own row) | ≤ 5 % | 0.29 % | 0.49 % | 1.37 % | `bias`, schematic |
| Postamplifier compression with the 10 m waveform, top code, low gain (own row) | ≤ 1 dB | 0.05 dB | 0.03 dB | 0.02 dB | `swing`, extracted front end |
| One transistor decision on the logic's waveforms, without and with 2 µA of detector mismatch (own rows) | 1, 1 | 1, 1 | 1, 1 | 1, 1 | `review_s3`, schematic |
| Plate cascode margin through that decision (own row) | ≥ 50 mV | 202 mV | 126 mV | 191 mV | `review_s3`, schematic |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | `logic`, RTL in Icarus |

The logic bench also raises the time-out without light, flags a calibration that cannot succeed, holds the codes through idle, and lands the calibration on the code that the interpolating rule gives on a table graded on either side of each crossing. It brings the lane up with a stand-in comparator that is wrong on one decision in three and checks every code step against its own vote count, pauses the sequencer by pin, CTRL idle and CTRL manual in every state and on each done word, reads the registers while the codes move, times the searches without light, returns to the search when the light goes during the adaptation, drives the code into both end stops, and checks the PRBS checker on a dark slicer and in idle. Each of the ten slips of `tests/slips/` fails it (table in the logic's README), and every synthesised flop has a reset driven by the reset except the 8 that the logic's README lists. The rows that are not met, and the parts of the specification that are not built yet, are listed with their reasons in `signoff/pending`. On the extracted front end the adaptation settles 7 codes from the optimum at 50 m and ss, where the eye optimum is code 8 and the balance sits on the end stop, and at 10 m 4 codes from it at ss and 2 at tt. At 50 m it meets both adaptation rows at tt and ff, and the rows `adapt_code_50m_tt` and `adapt_words_50m_tt` of `signoff/citral.toml` hold the tt case. The attempts at the rows that miss are recorded in the design notes.

The figures of the table were compared with the `.ci/run` on revision 5ea4da1. Since then the adaptation path's headroom nfets became regular devices (design notes, Low-threshold nfets in the adaptation path), which moved the filter poles by up to 0.02 %, the detector fit by up to 0.007 dB and the plate cascode margin by 7 to 16 mV, and left every adaptation figure and code as it was. The TIA bandwidth reads 764 and 626 MHz at tt and ff against the 766 and 627 MHz given before, and no block of the `tia` bench changed in between. The ss and ff offsets come from `make offset_corners` on revision 89a9048, whose samples are new draws because the adaptation path's devices moved the kit's mismatch sequence. At ff one sample does not calibrate at 50 m, because the DAC cannot reach the 75 % crossing (design notes, DAC reach short of one ff sample at 50 m), so that row is not met at ff and stands in `signoff/pending` as `dac_reach_ff`. The earlier comparison with revision 888d649, which the CTLE's first bank and the filter's two low-pass gains moved, is in the design notes (50 m adaptation at tt lost to two mends).

The CTLE peaking rows are judged at ss alone, so their tt and ff figures come from one `signoff sim` run of the `ctle` bench at each corner on the same blocks (schematic CTLE and postamplifier on the extracted front end). The bench now drives the CTLE from the front end's outputs and the bias block (design notes, CTLE).

Every bench of the slice was also run once at six crossings of the specification's supply and temperature ranges with the kit's corners (`make crossed`, `make crossed_lanes`), on the present blocks (revision a9b846d for the front end and data path, 89a9048 for the adaptation benches, extracted front end). The transistor lane compared 160 bits without error at each of them, with eyes from 72.6 to 126.2 mV. The TIA misses 550 MHz at ss and −20 °C and at ff with high R and C (502.4 and 502.5 MHz, `tia` bench), and CTLE code 15 gives 6.78 dB at ss with low R and C (`ctle` bench), under 7 dB. Both stay listed in `signoff/pending` (`crossed_tia_bandwidth`, `crossed_ctle_peaking`). The adaptation misses at the crossings as it does at tt, ss and ff. The figures and the cases mended are in the design notes (Corners).

At 625 Mb/s the `lane_half` bench of the sign-off runs the lane at tt, where the specification sets its stretch row (`prbs_half_rate`). It measures the blocks with `half` set and the bench clock at 625 MHz, runs the model at both lengths, trains the logic on its 625 Mb/s tables over PRBS7 and seeds 11 to 13, and runs the transistor lane through 50 m at the codes of the PRBS7 run. It compares from 320 ns after `rstb`, as at full rate, which is 200 bits at half rate, so the lane simulates 375 bits. The table gives the bench in the `.ci/run` on revision a3c74bd, where it took 657 CPU seconds. A `signoff sim` of it alone on revision e5e5d40 gave the same figures.

| Figure at 625 Mb/s, tt | Value | Source |
|---|---|---|
| Bit errors, PRBS7 through 50 m (stretch row, at most 0) | 0 of 168 | `lane_half`, transistor lane, extracted front end |
| Eye height at the slicer input, 50 m | 147.6 mV | `lane_half`, transistor lane, extracted front end |
| Eye height at the slicer input, 50 m, trained code | 142.6 mV | `lane_half`, model |
| Model against transistor eye | 3.39 % | `lane_half` |
| Latency, first photocurrent edge to word register | 21.1 UI | `lane_half`, extracted front end |
| Energy per bit, `vdda` and `vddd` | 23.4 pJ/bit | `lane_half`, extracted front end |
| Filter poles from 0.2 and 0.5 Rb (trim 6) | 1.35, 1.73 % | `lane_half`, schematic filter |
| Eye optimum, balance and PRBS7 trained code, 10 m | 7, 6, 5 | `lane_half`, model and logic in Icarus |
| Eye optimum, balance and PRBS7 trained code, 50 m | 4, 12, 10 | same |
| Adapted code from the eye optimum, worst of four runs, 10 and 50 m | 2, 7 | same |

No row of the specification binds the adapted code at 625 Mb/s, so the bench prints it without a limit. The model's 50 m eye moves by 0.28 mV over all 16 codes at this rate, and the worst trained code (11) gives 0.14 mV less than the optimum code (design notes, Half-rate code away from the eye optimum). The energy per bit is about twice that at full rate, because the analog blocks draw the same current for half the bits. `make model_half` runs the model bench at 625 Mb/s with the noise and the error-rate budgets, which the sign-off's bench leaves out. On revision e5e5d40 it gave the same trim, poles and codes, and an error-rate estimate of 1e-29.8 at the trained 50 m code with 6.34 mV rms of noise at the slicer input (model, 327 CPU seconds).

The plots in `doc/img/` come from the `.ci/run` on revision a3c74bd: the transistor eye at 50 m at tt and ss (`eye_50m_tt.png`, `eye_50m_ss.png`) and at 625 Mb/s at tt (`eye_50m_half_tt.png`), and from the model at tt the bathtub at 50 m (`bathtub_50m_tt.png`), the CTLE code in training (`training_tt.png`) and the loss of the fibre with source (`channel_loss.png`). The transistor eyes at 10 m at tt and ss (`eye_10m_tt.png`, `eye_10m_ss.png`) come from `make lane10` on revision e5e5d40. Each was reduced to 32 colours.

Every command bench prints its CPU seconds, and the `model` and `lane` benches also log those of each ngspice run and of each step. Every bench runs one ngspice process at a time, so `signoff` keeps eight processes on the eight cores. The table gives each bench's time in the `.ci/run` on revision a3c74bd, the CPU seconds that command benches print and, for each deck bench's single ngspice process, the wall seconds from its deck to its last log line, all with seven other benches beside them.

| Bench | Runs | Seconds, tt / ss / ff | All runs |
|---|---|---|---|
| `lane` | 3 | 540 / 505 / 626 CPU | 1671 |
| `offset` | 30 samples at tt | 31 to 42 CPU a sample | 1098 |
| `model` | 3 | 267 / 258 / 372 CPU | 897 |
| `lane_half` | 1 (tt) | 657 CPU | 657 |
| `flow` | 1, three threads | 592 CPU | 592 |
| `review_s3` | 3 | 120 / 119 / 113 CPU | 352 |
| `wake` | 3 | 118 / 105 / 127 wall | 349 |
| `tia` | 3 | 106 / 126 / 106 wall | 338 |
| `dac` | 6 (−20 and 85 °C) | 19 and 15 / 11 and 16 / 31 and 15 wall | 106 |
| `supply` | 3 | 24 / 22 / 24 wall | 70 |
| `swing` | 3 | 21 / 22 / 19 CPU | 62 |
| `detector` | 3 | 18 / 19 / 18 CPU | 55 |
| `logic` | 1 | 55 CPU | 55 |
| `replica`, `bias`, `ctle` | 7 | under 10 wall each | 11 |
| Faults (`det_swap_per_decision`, `detector_pair_regular_vt`, `ctle_switch_min_width`) | 7 | 112 wall for all | |

`.ci/run` in a fresh clone of revision a3c74bd beside the project's shared folder, with an empty HOME and 8 cores, took 18.9 minutes of wall time and 113.7 CPU minutes (user and system time of every process, from `/usr/bin/time -v`) and exited 0. The lock compared equal (LOCK PASS in both configurations). `signoff/rx_frontend.toml` ended SIGNOFF PASS and `signoff/citral.toml` SIGNOFF OPEN, with only the four adaptation rows of `signoff/pending` failing, all 45 other rows met, the stretch row `prbs_half_rate` met and its three faults caught. The unit tests (628 passed, two workers), the antenna check and the front end's configuration ran beside the slice's sign-off. The slice's spec rows took 988 s and its faults 112 s. The plan aims at about 30 minutes and 150 CPU minutes on 8 cores, never over 40 minutes and 250 CPU minutes, and this run is within both. A second `.ci/run` in a fresh clone of revision d8e3a4d, whose changes after a3c74bd are documents, a comment and the direct operating point tool, gave the same verdicts and figures in 18.7 minutes and 113.4 CPU minutes. The `lane_half` bench added 657 CPU seconds against the `.ci/run` on revision 6f2ca4f (18.8 minutes, 122.4 CPU minutes), whose `model`, `lane` and `offset` benches took 268, 97 and 280 CPU seconds more than here, although their decks changed only in the adaptation path's devices, so one run's CPU time varies by several percent with the machine's load. The `.ci/run` on revision fd5a1d6 took 43.6 minutes and 289 CPU minutes on another machine of the same size, where one `offset` sample took 94 to 156 CPU seconds against 31 to 42 here and a lane 1223 to 1527 against 505 to 626.

### Logic layout

The logic is placed and routed on sky130_fd_sc_hd by the stock OpenROAD-flow-scripts at `$FLOW_HOME`, with the configuration, the SDC and the run script in `flow/`. The flow sizes and repairs at two Liberty corners, slow (`ss_100C_1v60`) and fast (`ff_n40C_1v95`). The `flow` bench then extracts the routed layout twice with OpenRCX, with the kit's maximum and minimum RC rules (`rules.openrcx.sky130A.max.calibre` and `min.calibre`), and times slow with the maximum wiring and fast with the minimum, each with a 5 % derate on cells and wires, early and late. The figures below come from `signoff sim signoff/citral.toml flow` on revision c078f95, with the `byte_in` window of the crossed corners (run folder `build/sim_flow`, 354 s of wall time and 742 CPU seconds on a shared machine).

| Row | Limit | Result |
|---|---|---|
| Setup slack, slow and fast | ≥ 0 | 0.47 ns, 3.28 ns |
| Hold slack, slow and fast | ≥ 0 | 0.30 ns, 0.08 ns |
| Detailed router violations | 0 | 0 |
| Wiring capacitance, maximum and minimum RC | | 13.11 pF, 10.67 pF |
| Cells after finish, taps included | | 4,290 |
| Standard-cell area | | 31,617 µm² |

The worst setup path at slow ends in the adaptation's reversal ages, and at fast on the falling-edge byte register. The flow repairs hold to a margin of 0.1 ns against its own nominal extraction (12.14 pF), and the minimum wiring at fast left 0.08 ns on a removal check of the internal reset at the calibration's counts.

`word_clk` is a 12.8 ns clock (78.125 MHz) with 0.1 ns of uncertainty. Every input is driven by a `sky130_fd_sc_hd__buf_2` and every output carries 20 fF. The budgets of the ports are given in the table. Those of the host and the analog blocks count from the mean clock arrival at the registers, as the timing help of `signoff` describes, so the flow repairs again once the clock tree is built.

| Ports | Counted from | Input delay, max and min | Output delay, max and min |
|---|---|---|---|
| `byte_in` | each edge of `word_clk` at the port | 3.299 ns and 3.212 ns | |
| `reg_addr`, `reg_wdata`, `reg_we`, `adapt_cmp` | mean clock at the registers | 6.4 ns and 0.5 ns | |
| `reg_rdata`, `word`, `locked` and the flags | mean clock at the registers | | 6.4 ns and 0 ns |
| `dac`, `code`, `gain`, `rc_trim`, `rc_start`, `half`, `det_swap`, `int_rst`, `cmp_strobe`, `en` | mean clock at the registers | | 6.4 ns and 0 ns |
| `rstb`, `idle`, `rc_done` | no clock | at most 6.4 ns to the first register, no hold check | |

The demultiplexer loads its parallel register on the falling byte-clock edge, half a byte after each `word_clk` edge, so `byte_in` changes about 3.2 ns after both edges of `word_clk` at the logic's pins. `tools/demux_timing.py` runs the slicer, `clock_buffer` and `demux` as the lane wires them, with 10 fF on each byte and on `word_clk`, and gives the earliest and latest byte change after each edge: 3.223 to 3.270 ns at ff and 3.215 to 3.269 ns at ss (schematic, 200 PRBS7 bits, fixed 2 ps step). At the crossed corners of `make crossed` the bytes change later, up to 3.299 ns at ss and −20 °C and 3.298 ns at sf and 85 °C, and as early as 3.213 ns at ss and −20 °C. The input delays are the window over all of them rounded outward to the picosecond. Most of its 87 ps come from the unequal halves of `word_clk`. The host and the analog blocks each get half the word period. `idle` and `rc_done` meet two-flop synchronizers and `rstb` the reset synchronizer, so only their wire delay is bounded. The flow lists them as inputs without an input delay, and the first flops of `idle` and `rc_done` as unconstrained endpoints, although the path delay bound times them.

The single `conb_1` tie cell is padded by one site on each side at every legalisation, because beside some cells its npc layer breaks the npc.2 spacing rule. On an earlier revision two runs of the `flow` bench on three threads took 695 and 791 s of wall time and 1560 and 1735 CPU seconds, most of it in detailed routing, and gave the same figures.

## Drawn front end

![Layout of rx_frontend](doc/img/rx_frontend_layout.png)

`rx_frontend` is drawn by one gdstk script, `layout/rx_frontend.py`, and `make layout` writes `build/layout/rx_frontend.gds` (never committed). The script draws its own devices from the recipes that passed the kit's DRC and LVS, and places five parts, one function each, that follow the subcircuits of `ip/rx_frontend.spice`.

| Part | Size | Contents |
|---|---|---|
| `tia_core` | 90.7 × 73.3 µm | Main TIA (three stages of eight fingers, pfets over nfets, one column a stage), R_F and the two shunts standing at its input, and the replica in the same orientation beside it with its resistor string under its 33 MIM units. Each amplifier has its own p ring and n ring. |
| `input_dac` | 92.1 × 98.7 µm | The 18 × 20 unit array with the bits, the seven unary cells, the reference and the pedestal sink placed common-centroid and a ring of dummies, the switches and the enable switch above it, the pedestal in its n ring and the decoder. |
| `frontend_switches` | 10.7 × 7.9 µm | The enable inverter and the idle clamp, between the DAC and the TIA. |
| `supply_filter` | 249.5 × 259.5 µm | 1520 MOS units of 5 by 5 µm under as many MIM units, the 14 filter segments and the 180 damping segments, on a met3 ground sheet. |
| `photodiode_filter` | 58.5 × 251.5 µm | 320 of the same units and the three bias segments under them, on a met3 ground sheet. |

The TIA sits at the top of the left column with the DAC under it, the supply filter fills the middle, and the photodiode filter stands at the right edge. `pd` enters on the left edge and runs as a 4 µm met3 bar to the first stage and R_F, the clamp and the DAC. `tia_out` and `rep_out` leave on the top edge, and `dac0` to `dac7`, `ib_dac`, `en`, `vdd_pin` and `vss` on the bottom edge. The filtered node `vdd` runs on a 5 µm met4 trunk between the column and the supply filter, and `vss` on a 5 µm met2 trunk beside it. `vpd` leaves on the top edge at the right, on the 7.5 µm met2 spine of its array. The photodiode filter is fed from `vdd_pin` by a 0.65 µm line of met1 and met2 along the bottom edge under the supply filter, which adds about 26 Ω by the kit's nominal sheet resistance to the 197 Ω of the bias segments. That resistance is not in the extracted netlist, which holds capacitance only.

`signoff/rx_frontend.toml` is the block's configuration of kind analog. DRC (KLayout's kit deck and Magic's full rules), LVS (Magic and netgen) and the capacitance extraction run on the block, and its own row holds the bandwidth of the extracted block into 3.15 pF at every corner. `make extracted` extracts the block with Magic and merges parallel devices of the same nets and size into one instance with `m` (`tools/merge_parallel.py`), which keeps every wiring capacitor. Both configurations simulate that netlist, and signoff checks that it matches the schematic and holds Magic's capacitance. Unmerged, the 3920 devices made the `tia` bench several times slower (design notes, Layout). The estimated wire loads are gone from the schematic, so a run with `--schematic` sees no wiring.

The `frontend` bench feeds the block through the package model (1 nH and 0.2 Ω on `vdda` and `vssa`), with the bench photodiode, its bond wire and the pad ESD at `pd` and its cathode on `vpd` through the package, the bias block on `ib_dac`, the logic's 1 kΩ drivers on `en` and the DAC code, and the CTLE at code 8 on both outputs, both included as schematics. It also lists the idle front end under 50 m and 10 m light for the post script that reads every device's terminal voltages. No row reads the photocurrent step, so `make frontend_step` runs it on the same circuit outside the sign-off, at 20 and 4 ps against its operating points.

| Figure (`frontend`, extracted front end) | Limit | tt | ss | ff |
|---|---|---|---|---|
| −3 dB bandwidth of `tia_out` against `rep_out` into 3.15 pF (own row, every corner) | ≥ 550 MHz | 755.5 MHz | 696.2 MHz | 622.4 MHz |
| Transimpedance at 10 MHz | | 56.4 dBΩ | 57.8 dBΩ | 54.7 dBΩ |
| Peaking | | 0.18 dB | 1.08 dB | 0.15 dB |
| Photocurrent step against its operating points, worst of 20 and 4 ps (the `frontend` bench before the step moved to `make frontend_step`) | | 0.028 % | 0.058 % | 0.011 % |

These figures come from `signoff run signoff/rx_frontend.toml -j 1` on this revision, which ended SIGNOFF PASS with the planted layout fault failing LVS, and whose bench took 791 s for its three corners. With the photodiode's 3 pF returned to `vpd` through a second 1 nH and 0.2 Ω, the bandwidth is 5 to 16 MHz higher and the peaking at ss 0.11 dB higher than with it returned to `vssa` on the revision before.

| Figure of the layout (`signoff run signoff/rx_frontend.toml --only drc,lvs,pex`, `tools/net_wiring.py`) | Value |
|---|---|
| Area | 112,122 µm² (432.1 × 259.5 µm) |
| DRC errors (KLayout, Magic), LVS | 0, 0, match |
| Wiring capacitance, all nets (signoff's `wiring_fF`) | 19.7 pF, of which 7.3 pF on the filtered `vdd` and 3.1 pF on `vpd` |
| `pd` | 52.5 fF |
| `n1`, `n2`, `tia_out` of the main TIA | 63.0, 50.5, 60.3 fF |
| `rep_in`, `rep_out` | 57.9, 68.6 fF |
| `dsum`, `ib_dac`, `enb` | 24.4, 409.7, 93.5 fF |

Every bench that lists the front end simulates that netlist. It is flat and keeps the schematic's port order and net names, and signoff rewrites a probe such as `v(xdut.xdac.dsum)` to the flat `xdut.xdac_dsum`. Its devices are numbered anew, so no bench reads a front-end device by name. The `dac` bench probes `dsum`, `dm0` to `dm4`, `du7`, `s0` to `s4`, `t1` to `t7`, `peds`, `pedds` and `pedg` inside `input_dac`, and the `supply` bench probes `vdd`. The layout fault is caught by LVS and reruns no bench, so these nets carry no label in the top cell.

The `dac` bench reads the currents of the enable switch (`xdacen`) and the pedestal source (`xpedm`) from sense copies in the bench. Each copy is the same kit device with the same sizes, held at the front end's nets by unity-gain sources that draw nothing, and `tests/test_dac_bench.py` checks both the sizes and the currents against the devices on the schematic. The `replica` bench opens the extracted replica for its loop gain. `make extracted` also writes `build/extracted/rx_frontend_open_replica.spice` (`tools/open_replica.py`), a copy of the merged netlist in which the last segment of the replica's R_F ends on a new port instead of the replica amplifier's output, which becomes a port too. The bench drives that copy as the `tia` bench drives the front end, with the photodiode on `vpd`, the bias block and the CTLE load, and injects a voltage and then a current between the two ports, so the loop gain includes every wiring capacitor of the drawn replica. It runs apart from the `tia` bench, whose transients would otherwise carry a second front end (780 against 222 CPU seconds at tt). The idle listings of the `wake` and `frontend` benches pick the front-end devices and nets by the instance name, which extraction keeps.

The recipes behind the drawing were first tried in a trial cell, which `make layout_trial` draws and takes through DRC and LVS (`tests/cases/layout/`): a four-finger nfet and a two-finger lvt nfet in a p ring, a two-finger pfet contacted at both gate ends in an n ring, a folded string of three resistors, two resistors in parallel under one implant, a 2 by 2 array of 5 by 5 µm MIMs on shared plates, a 20 by 20 µm MIM, and a 20 µm wide decoupling gate. `make layout_regions` takes each part and the whole block through DRC and LVS alone. `make layout_plot` draws the picture above.

signoff runs no antenna rules on a drawn block, so `make antenna`, which `make check` runs, takes `build/layout/rx_frontend.gds` through Magic's `antennacheck` with the kit's technology file (`tools/antenna.py`). It fails on any violation, and when Magic is missing, stops early, prints a line of the check that it cannot read or marks feedback without printing a violation. The drawn front end has no violation (113 CPU seconds, most of it the extraction). Without the met3 hop beside the gates of the DAC's three smallest switches, their metal2 tracks give antenna ratios of 521, 701 and 782 against the kit's 400, and `make antenna_fault` checks that the check fails on them. The case stands in `signoff/pending` until signoff runs these rules itself.

The planted layout fault, `tests/faults/rf_via_missing.patch`, leaves out the via stack from R_F's output head to the TIA output line, a slip of one line in the script. LVS finds the open end of R_F.

## Using it

The [CITRAL datasheet](doc/datasheet.md) is the guide for integrating the slice, with its pins, registers, bring-up and results at 1.25 Gb/s and 625 Mb/s.

You need the SKY130 PDK under `$PDK_ROOT`, ngspice, Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with the OpenROAD-flow-scripts under `$FLOW_HOME`, and Python 3 with `venv`. `signoff` is a tool that the project needs and does not contain: it runs the benches at the corners of the specification and holds every figure to the locked limits. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lane` | Measures on transistors at tt the blocks that the lane's codes and clock depend on, runs the model at 50 m, trains the logic there on PRBS7, and runs the transistor lane with PRBS7 through 50 m. It prints the figures and writes the eye plot into the run folder. |
| `make check` | Draws and extracts the front end, then runs the unit tests (two workers), Magic's antenna rules on the drawn front end (`make antenna`), `signoff run` on `signoff/rx_frontend.toml` and `signoff run` on `signoff/citral.toml` side by side. Each part writes its own log under `build/check/`, which is printed when that part ends, and a part that fails fails the whole after the others have ended. It then prints `signoff/pending`. This is what CI runs. |
| `make antenna_fault` | Removes the met3 hop of the DAC's three smallest switch tracks in a copy of the layout script (`tests/faults/antenna_met3_hop.patch`), draws the copy and requires the antenna check to fail on metal2. Not run by CI. |
| `make model` | The model bench alone at tt (block measurements, model and training). |
| `make logic` | The logic's self-checking bench in Icarus. |
| `make slips` | Plants each logic slip of `tests/slips/` in a copy of the logic under `build/slips/` and runs that copy's logic bench, then prints each slip's failures and whether the bench caught it. Not run by CI. |
| `make flow` | The logic through the stock OpenROAD flow on sky130hd into `build/flow/`, with four threads (`FLOW_THREADS`). The `flow` bench runs the same script in its own folder, extracts the routed layout at the maximum and minimum RC corners, and reads the router's violations and the final slacks at both corners. |
| `make gmid` | The gm/ID tables of the kit devices at tt, ss and ff, into `build/gmid/`. |
| `make noise` | The chain's `.noise` broken down by contributor and referred to the photodiode, with the merged extracted front end, so `make extracted` must have run. `make start` and `python3 tools/size_tia.py` take the same netlist. |
| `make start` | The front end's start after `en` at the 50 m operating point. |
| `make frontend_step` | Writes the `frontend` bench's circuit with a 25 µA photocurrent step in place of its analyses (`tools/frontend_step.py`) and runs it at `CORNER` (default tt) through `tools/frontend_step.toml`, at 20 and 4 ps against its two operating points. It prints `step_error_pct`. Not run by CI. |
| `make offset_corners` | The `offset` bench with its 30 samples at ss and ff, two corners side by side. Not run by CI. |
| `make offset_step` | The `offset` bench at tt with every slicer bisection repeated at a 5 ps step beside the 10 ps one. Not run by CI. |
| `make offset_split` | The `offset` bench at tt on two samples, with the slicer's threshold also bisected on the whole chain in transient. Not run by CI. |
| `make crossed` | Every short bench of the slice (`offset` on 4 samples), the front end's bench and the demultiplexer's timing at the crossed corners of `tools/crossed_corners.toml`: ss at −20 °C, ff at 85 °C and 1.71 V, ss with low R and C, ff with high R and C, fs at −20 °C and sf at 85 °C. `make crossed_lanes` runs the `model` and `lane` benches there. The results are in the design notes (Corners). Not run by CI. |
| `make review_s1` | A lane trained at −20 °C and run at 85 °C with every code held. Not run by CI. |
| `make model_half` | The `model` bench at 625 Mb/s at tt: block measurements with `half` set, the model at half rate with its noise budgets and the logic trained on its tables. Not run by CI. |
| `make lane_half` | The sign-off's `lane_half` bench alone at tt: the blocks, the model and the training at 625 Mb/s at both lengths, then the transistor lane at 625 Mb/s through 50 m with PRBS7. |
| `make lane10` | The transistor lane at 1.25 Gb/s through 10 m with the codes that the logic trained on the model at 10 m, at tt and then ss. It prints the errors, the eye at the slicer input and the model's eye at those codes. Not run by CI. |
| `make lane_package` | The `lane` bench at ss, with the transistor lane fed through the package model (1 nH and 0.2 Ω from the board to `vdda`, `vssa`, `vddd` and `vssd`). Not run by CI. |
| `make review_r10` | The whole transistor lane at tt through 50 m at the model's balance code and its two neighbours, started from its operating point with `rstb` high, with the adaptation path run by the logic's waveforms. It prints the plate difference and the decision at each code against the model's sign. It reads the model run in `MODEL_RUN` (default `build/run_model_tt/spec/model/tt`, made first if missing). Not run by CI. |
| `python3 tools/offset_levels.py DIR` | Writes `benches/offset_levels.txt`, the PRBS7 slicer levels at 50 and 10 m that the `offset` bench counts, from the block measurements of a `model` run at tt (its `measure_trim*` folder, DIR). Not run by CI. |
| `python3 tools/balance_trace.py` | The adaptation path alone (bias, filter, detectors and comparator) fed with the model's postamplifier output or a lane's recorded one, with the filter powers, the detector currents and the plates of each decision against the model. With `--predict` it only puts a lane's recorded postamplifier output through the model's filter and detector. Not run by CI. |
| `python3 tools/gain_scan.py MEASURE CORNER --gain G --scales ...` | Scales the measured low-pass response of one gain setting in a copy of a `model` bench's block measurements, reruns the model and the logic's four training runs at that gain's length, and prints the optimum, the balance and the worst code error and settle count at each scale. It sized the filter's G_high and G_low. Not run by CI. |
| `make review_r4_r5` | The same lanes, then the adaptation path alone (the references, filter, timer, comparator and detectors, cut from the lane's top level) fed with the lane's recorded postamplifier outputs through copies of the postamplifier's loads, with fixed-seed mismatch samples, at the two codes around the flip, with 0 and ±20 mV of DC at the postamplifier output. `SAMPLES` sets how many of the 30 samples run. Not run by CI. |
| `python3 tools/demux_timing.py` | The slicer, `clock_buffer` and `demux` as the lane wires them, at ff and ss, with the earliest and latest byte change after each `word_clk` edge and the window of `byte_in` that the SDC takes. Not run by CI. |
| `python3 tools/bias_loop.py` | The bias block's threshold-referenced loop opened at the gate of `xctn2`, with its unity-gain frequency, phase margin and gain margin at tt, ss and ff at −20 and 85 °C, and its start from `rstb` against the operating point at two time steps. Not run by CI. |
| `python3 tools/direct_op.py [CASE] --corner C [--temp T] [--nodeset NODE=V]` | Solves cut-down decks (a lone switch, a cascode, the postamplifier's second stage, the CTLE alone) by Newton iteration alone, with gmin, source and transient stepping off, and prints the iterations or the last two iterates of every node that has not settled. It exits non-zero when a case has no direct solution (design notes, DC points that still need gmin stepping). Not run by CI. |

`.ci/run` installs what is missing (Magic has no Debian package and must be there), builds the Python environment from `requirements.txt`, compiles and synthesises the logic, and runs `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block, with the reason for each size beside the device, and the lane top level `rx_lane.spice` |
| `benches/` | The decks (`tia`, `ctle`, `bias`, `dac`, `wake`, `supply` with its measurement, and the drawn front end's `frontend`), the lane and model bench (`lane.py`) with its measurements and its deck parts (`lane_deck.py`), the detector fit bench (`detector.py`), the `swing`, `offset`, `review_s3` and `review_balance` benches, the offset bench's PRBS7 levels (`offset_levels.txt`) the logic bench (`logic.py`) and the flow bench (`flow.py`) |
| `layout/` | The front end's gdstk script, with its trial cell and its parts |
| `model/` | The peak-distortion model of the lane, fed by the block responses at the corner |
| `rtl/` | The logic, with its bench in `rtl/bench/` |
| `flow/` | The logic's OpenROAD flow configuration, its SDC, its post-tree repair and tie-cell padding, its run script, the extraction at each RC corner and the final timing script |
| `tools/` | Kit header, gm/ID and inverter delay tables, TIA sizing, noise and start checks, the balance trace, the training wrapper, the generator of the offset bench's levels, the demultiplexer's output timing, the merging of the extracted front end's parallel devices, its wiring by net and its layout picture, the writer of the front-end step deck, the direct operating point check, and the configurations of the crossed corners, the long review runs and the front-end step |
| `tests/` | Unit tests, test inputs written by the project (`tests/cases/`), the planted faults (`tests/faults/`) and the planted logic slips (`tests/slips/`) |
| `signoff/` | The sign-off configuration, the drawn front end's configuration, the locked limits and the pending list |
| `doc/` | The design review table, the design notes and the plots |
