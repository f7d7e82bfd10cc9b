# Design notes

Each note records a design failure met while the first cut of the lane was built, with its cause and its fix. Figures come from schematic simulations at the corner named.

## Front end and bias

**TIA loop gain too low or peaking.** A diode-load ratio of 0.5 in the inverter stages gave a loop gain of about 2 (52 dBΩ, 270 MHz), and 0.2 peaked by 5 dB. The stage gain is very sensitive to this ratio. It is now 0.34, with R_F sized at ss.

**Pedestal current short.** The pedestal came out at 47 µA instead of 64 µA, because the series enable PMOS (about 36 mV) degenerated the pfet_lvt mirror. An always-on dummy PMOS in the diode's source now matches that drop, giving 65 µA at tt.

**ESD capacitance short.** Diodes of 50 µm² gave 78 fF. They are now 100 µm² each, 155 fF at 0.87 V.

**ib_dac slope.** The first weights of the constant-gm and Vgs/R currents left a slope of +3.7 % from −20 to 85 °C, because the start-up current into the Vgs/R loop rises with temperature. After refitting, the slope is −1.8 % at tt.

**DAC gain error (open).** The DAC sinks about 4 % more than its nominal 2 µA a code, because each binary branch is one device of its own width and falls in another model width bin. Calibration absorbs it. Equal unit cells would remove it.

**Replica reference slow after power-up.** The first replica output filter (10 kΩ, 1 pF, 16 MHz) left ``rep_out`` about 6 mV short 50 ns after ``rstb`` rose, which drifted the slicer input by up to 28 mV through the first 60 bits of the tt lane run and closed the measured eye. The filter resistor is now 2.5 kΩ (64 MHz), which settles within 25 ns.

**Replica offset (open).** ``rep_out`` sits 13, 24 and 28 mV above ``tia_out`` at tt, ss and ff, because the quarter-size devices trip at a slightly different point. The DC calibration trims it out.

## CTLE

**Tail in triode at ss.** With a 100 µm input pair and a 150 µm tail, the sources sat at 0.16 V at ss and the tail's resistance shunted the degeneration, so the DC gain rose from 0.75 at tt to 1.22 at ss. The input pair was widened to gm/ID 18 and the tail and enable switch were widened, which leaves the tail 0.18 V of drain against 0.11 V of saturation at ss.

**Code 0 peaking from tail capacitance.** With 400 µm tails, code 0 peaked at 2.9 dB at ss, over the 2 dB limit, because the tail drain capacitance forms a zero with the degeneration resistor. The tails are now 270 µm (1.22 dB at ss).

**Tail current short.** A mirror ratio of 50 gave about 0.9 mA, because the tails sit at 0.2 V of drain against the diode's 0.63 V. The ratio is 54, with an always-on switch in the reference leg that matches the enable switch.

**Large-signal asymmetry at ss (open).** The slope is 1.14 at +67 mV input and 0.77 at −67 mV, because the tail nears triode when the input falls. Wider devices improved it but raised code 0 peaking at ss to 1.64 dB, so the margin on the limit was kept.

**Output common mode (open).** With a fixed 20 µA reference the output common mode is 1.07 V at ss and 1.45 V at ff, outside the 1.2 to 1.35 V window.

## Postamplifier, slicer and clock buffer

**Slicer memory.** The first slicer repeated its last decision for inputs of 1 mV and below, because its NAND latch loaded the two sense nodes unequally and a narrow precharge left about 20 mV on them. A wider precharge, a sense-node equalizer and equal inverter buffers fixed it.

**NAND latch too slow.** Behind the buffers, the NAND latch took four gate delays and 404 ps at ss against the 400 ps budget. It was replaced by cross-coupled inverters set and reset by NMOS pull-downs (326 ps at ss).

**Slow clock chain.** Four stages gave 175 ps at tt. The 50 Ω source can drive a wide NAND directly, so the chain is a NAND and one driver (110 ps).

**Postamplifier gain short.** The first cut gave 11.3 dB instead of 16 dB, because of the body effect of the degenerated lvt pairs and tail mirrors running 11 % high. The degeneration was retuned and the tails narrowed.

**Postamplifier tail headroom at ss.** With 1.25 kΩ first-stage loads the second-stage tail sat at 0.28 V at ss. The first-stage loads are now 1 kΩ, which leaves 0.44 V.

## Adaptation path

**Integrator leak.** Swapping the detector currents directly at the integrator plates shared charge between the plates every word, a leak with a time constant of about 20 ns, so the result followed the signal. The currents are now swapped at cascode sources held at a fixed voltage.

**Plate cascodes in triode.** Cascodes biased at 0.12 V ran in triode with the plates at 0.88 V. PMOS cascodes with their gates at vss and plates reset to 0.45 vdd fixed it.

**Square law compressed.** The detector's output mirror ran short of headroom as the square-law current grew, compressing by 1.3 dB. A lower cascode bias (a PMOS diode, 0.35 V) fixed it.

**Filter trim range.** With 10 % steps no code reached ss or ff, because the poles spread from 0.76× to 1.36×, more than R·C alone. The steps are now 12 %.

**Detector square law at ss (open).** The square-law error is 0.52 dB at ss from 20 to 100 mV peak, against 0.4 dB.

## Logic

**Keywords as names.** ``byte``, ``table`` and ``checker`` are SystemVerilog keywords, so the port is ``byte_in``, the bench argument ``table_name`` and the PRBS checker instance ``prbs``.

**Garbled tables accepted.** ``$sscanf`` with ``%d`` read ``x123`` as unknown, and a two-state ``int`` turned it into 0. The reader now parses into four-state integers and fails on any unknown.

**Settle window too slow.** With a window of 64 decisions, 2 of 80 seeded runs took over 4095 words, because the code wandered two codes away while waiting for its fourth reversal. The window now counts code steps (0 of 80 over, worst 3615 words on random data).

**Trim hung on a stuck timer.** The first trim waited for ``rc_done`` to fall before each ramp, so a timer whose output stayed high held the sequencer in the trim step for good. Each ramp now starts after a fixed 4-word gap, a ``rc_done`` that is already high within two word periods counts as a failed ramp like one that reaches the 1023 limit, and a failed trim keeps the nominal code 8 with the flag in ``STATUS``.

**Stand-in trim off by a code.** The lane stand-in first took the trim whose ramp was nearest 2560 ns as the one its table was made at. The logic counts whole word periods, so on a near tie it can pick the neighbour, and the stand-in would then read the drift one code away and move the balance, although the table was made at the logic's trim. The stand-in now applies the logic's own search rule, with the count quantization at the table's rate, and the bench checks the pick against the continuous nearest within one word period.

**Second calibration read no light at 50 m.** At code 0 the hand-made 50 m table gives a spread of 9 codes between the 25 % and 75 % crossings, against the no-light threshold of 8. With random data the second calibration, at the chosen gain, read a spread under 8 once and waited 1024 words for its retry, which put the settle from reset release at 4156 words. The DAC sits at the TIA input, so the gain does not change the spread, and only the first calibration now judges the light. The second one retries only when a crossing is missing. The same case now settles 2334 words after reset release. The spread at code 0 of the model's 50 m tables still sets how close the first calibration comes to the threshold.

## Model and lane

**DAC code from the model off by 14 codes.** The first tables assumed a threshold of exactly (2 µA × code − 64 µA). The replica offset and the DAC gain error moved the real threshold by −31.5 µA at tt, so the code the logic found on the model put the slicer input 45 mV off centre in the transistor lane. The lane bench now measures the chain's DC transfer at two DAC codes for each length, and the tables carry the measured DAC step and threshold offset.

**Calibration failed at 10 m at ss.** With the CTLE at code 8 during calibration, the 10 m overshoot spread the one levels up to 439 µA, while the DAC reached only 381 µA at ss after the threshold offset. The 25 % crossing fell outside the range and the calibration-failed flag was raised. The logic now holds the CTLE at code 0 while it calibrates (one levels below 325 µA at ss) and starts the adaptation at code 8.

**No PWL file source.** ngspice 45 refuses ``pwl file=`` on a plain current source. The lane writes the model's photocurrent points inline into the source.

**Noise plot name.** The integrated noise of the block-response run is read from the plot that the ``noise`` command leaves current, because the plot number depends on how many analyses ran before it.

**Detector sweep at the wrong bias.** The first detector sweep held the detector's gates at 0.9 V and read the output current with the wrong sign, so the model found no square law. The sweep now takes the common mode from the filter's own ``vbias`` and holds the output at the integrator's reset level (0.45 vdd).

**Lane transient depends on the integration method (open).** The lane's AC response at its operating point agrees with the model within 0.05 dB from 1 MHz to 5 GHz, yet the transient eye at tt is 66.9 mV against the model's 98.8 mV. Runs of the same lane with the clock stopped give a TIA output swing of 24 mV pp with gear at 20 ps steps and 12 mV pp with trapezoidal integration at 5 ps, against about 28 mV from the AC gain, and the slicer input differs between them by a large part of the eye. The lane bench keeps gear at 20 ps, and the eye and agreement rows stay open until the cause is found.

**Eye ties set by the phase grid.** At 1/64 UI the 50 m eye at tt moved by up to 0.5 mV between neighbouring codes only through where the grid fell, which is more than the difference between the largest codes. The eye is now taken on a 1/512 UI grid, which stays within 0.05 mV of a 1/1024 UI grid, and codes tie only within 0.1 mV.

**Balance away from the eye optimum.** With the low-pass gain of the sinc² condition the balance sat at code 4 at 10 m and code 9 at 50 m at tt, against optima of 7 and 14. Raising the low-pass gain by 3.0 % over the measured 1.250 moves both balances onto their optima at tt within 1.7 codes at every corner. At 50 m no single gain serves both tt (optimum 14 on a top flat within 1.6 mV from code 9) and ss (a real peak at code 5), so the 50 m code row stays open at those corners.

**Noise plots named by count.** Selecting each noise spectrum by its plot number failed, because ngspice numbers plots over the whole run. The chain deck now steps back one plot after each noise run.

**Chain deck memory.** Seventeen AC runs of the whole lane kept every node and took 3.5 GB. The deck now saves only the probed nodes and the plate currents.
