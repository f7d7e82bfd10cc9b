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

**Plates too small for the detector mismatch.** The two detectors' standing currents differ by 0.6 to 0.7 uA (1 sigma, 16-sample mismatch runs at tt of the old and the new detector), and with 35 fF plates 3 sigma moved each plate about 250 mV in one word, past the plate cascodes' saturation edge, so the chopping stopped cancelling. The plates are now a 6 by 6 µm MIM with the StrongARM's gate, 155 to 185 fF over the corners with the swap held, which 3 sigma moves 70 to 85 mV a word. Through a decision with 2 uA of mismatch the least cascode margin is 202 mV at tt, 124 mV at ss and 224 mV at ff.

**Comparator offset against one code.** The StrongARM's W4 L0.5 input pair had several mV of offset (1 sigma), against a few mV that one code integrates at 50 m. The pair is now W20 L2, and three fixed-seed samples give a worst offset of 5.0 mV at tt, ss and ff.

**Detector pair out of square law at 10 m levels.** At the filter's detector bias the regular-Vt pair ran in moderate inversion, so beyond about 60 mV of differential input one device was nearly off and the current grew more slowly than the square. The pair is now nfet_lvt W4 L2, which sits in strong inversion (Vov about 0.18 V at tt) at the same bias.

**Output mirror short of headroom in the lane.** The detector sweep held the output at 0.45 vdd, while in the lane the output feeds the comparator's cascode source at 1.2 to 1.4 V. There the mirror output device was in triode and its cascode had no room, which compressed the square law by 17 %. A wide L2 mirror kept its headroom but lagged the swap by several ns, so a chopped decision integrated only 18 % of the detector difference. The mirror is gone. A 1.3 times copy of the reference pair's current feeds the output directly, whose current now falls as the input power rises, and the StrongARM's inputs are swapped to keep the output polarity. The sweep now feeds the detector through the comparator's input switches into its cascode source.

**Square law bent by the comparator's cascode source.** With the direct output, the detector's output conductance took a share of the signal that grew as the cascode source voltage moved with the current (0.64 dB at tt). The plate cascodes are now W7 L0.35 in weak inversion, which keep their sources within 70 mV over the range. The error from 15 to 150 mV is 0.02 to 0.13 dB over the corners.

**StrongARM hysteresis.** The decision latch loaded o1 and o2 with a gate load that followed its own state, which gave the comparator 3 mV of hysteresis at tt, the same on every sample. Two equal inverters now buffer each side, and PMOS equalizers clear the sense nodes. A triangular offset ramp shows rising and falling thresholds within 0.1 mV of each other.

**Reset through the reference divider.** The integrator reset tied each plate to vref, so the detectors' standing current that the common-mode sinks did not take flowed into the 280 kOhm divider and pulled vref 60 to 120 mV high. The reset now only shorts the plates, and the common-mode loop holds them at vref. Its tail was 2 uA against detectors that source up to 6.7 uA each, so the loop could not hold the plates, and the tail is now about 14 uA.

**Reset switch left the mismatch on the plates.** The minimum-size reset switch was about 40 kOhm at ss, so the detectors' 3-sigma mismatch current left 40 mV across the plates when the reset opened, and the comparator decided down with 15 mV of signal integrated up. The switch is now a W4 lvt pair.

**Mismatch residual from the cascode sources.** Each swap moves the plate cascodes' sources by the step that the detectors' mismatch makes in their current, and that charge goes to the plates. The swaps alternate in sign, but a decision holds 29 of them between the reset's release and the strobe, so one is left over. With W20 L1 cascodes it left 14 mV after a decision with 3-sigma mismatch at tt. The W7 L0.35 cascodes leave 4 mV at tt, 6 mV at ss and 12 mV at ff with 2 uA of mismatch, which turned a decision of 13 mV the wrong way at ss (open). A shorter cascode went into triode, and twice the standing current, which would shrink the step, made the common-mode loop ring with the four-times sinks it needs. A bench run with det_swap moved half a word away from the reset's release and the strobe left 31 mV at ss, so that is no cure either.

**Integration lost to the StrongARM's tail node.** The tail node floated while the strobe was low and crept back up through the input pair for hundreds of ns after each strobe. The pair's gate charge followed it, and a decision integrated only 64 % of the detector difference over the plates' static capacitance. The tail node is now precharged to vdd, which keeps the pair off while the plates integrate. The plate capacitance is now measured with the swap and the strobe running as in the lane (185 fF at tt against 166 fF with both held), and a decision with the detectors reaches 93 % of the detector difference over that capacitance at tt and 85 % at ss. The rest is lost while the detectors' inputs settle after each swap.

## Logic

**Keywords as names.** ``byte`` and ``table`` are SystemVerilog keywords, so the port is ``byte_in`` and the bench argument ``table_name``.

**Garbled tables accepted.** ``$sscanf`` with ``%d`` read ``x123`` as unknown, and a two-state ``int`` turned it into 0. The reader now parses into four-state integers and fails on any unknown.

**Settle window too slow.** With a window of 64 decisions, 2 of 80 seeded runs took over 4095 words, because the code wandered two codes away while waiting for its fourth reversal. The window now counts code steps (0 of 80 over, worst 3615 words on random data).

## Model and lane

**DAC code from the model off by 14 codes.** The first tables assumed a threshold of exactly (2 µA × code − 64 µA). The replica offset and the DAC gain error moved the real threshold by −31.5 µA at tt, so the code the logic found on the model put the slicer input 45 mV off centre in the transistor lane. The lane bench now measures the chain's DC transfer at two DAC codes for each length, and the tables carry the measured DAC step and threshold offset.

**Calibration failed at 10 m at ss.** With the CTLE at code 8 during calibration, the 10 m overshoot spread the one levels up to 439 µA, while the DAC reached only 381 µA at ss after the threshold offset. The 25 % crossing fell outside the range and the calibration-failed flag was raised. The logic now holds the CTLE at code 0 while it calibrates (one levels below 325 µA at ss) and starts the adaptation at code 8.

**No PWL file source.** ngspice 45 refuses ``pwl file=`` on a plain current source. The lane writes the model's photocurrent points inline into the source.

**Noise plot name.** The integrated noise of the block-response run is read from the plot that the ``noise`` command leaves current, because the plot number depends on how many analyses ran before it.

**Detector sweep at the wrong bias.** The first detector sweep held the detector's gates at 0.9 V and read the output current with the wrong sign, so the model found no square law. The sweep now takes the common mode from the filter's own ``vbias`` and holds the output at the integrator's reset level (0.45 vdd).

**Lane transient depends on the integration method (open).** The lane's AC response at its operating point agrees with the model within 0.05 dB from 1 MHz to 5 GHz, yet the transient eye at tt is 66.9 mV against the model's 98.8 mV. Runs of the same lane with the clock stopped give a TIA output swing of 24 mV pp with gear at 20 ps steps and 12 mV pp with trapezoidal integration at 5 ps, against about 28 mV from the AC gain, and the slicer input differs between them by a large part of the eye. The lane bench keeps gear at 20 ps, and the eye and agreement rows stay open until the cause is found.
