# Design notes

Each note records a design failure met while the first cut of the lane was built, with its cause and its fix. Figures come from schematic simulations at the corner named.

## Front end and bias

**TIA loop gain too low or peaking.** A diode-load ratio of 0.5 in the inverter stages gave a loop gain of about 2 (52 dBΩ, 270 MHz), and 0.2 peaked by 5 dB. The stage gain is very sensitive to this ratio. It is now 0.34, with R_F sized at ss.

**Pedestal current short.** The pedestal came out at 47 µA instead of 64 µA, because the series enable PMOS (about 36 mV) degenerated the pfet_lvt mirror. An always-on dummy PMOS in the diode's source now matches that drop, giving 65 µA at tt.

**ESD capacitance short.** Diodes of 50 µm² gave 78 fF. They are now 100 µm² each, 155 fF at 0.87 V.

**Pad diodes corrupt the transient.** With the kit's plain `diode_pw2nd_05v5` and `diode_pd2nw_05v5` at `pd`, a 25 µA photocurrent step moved `tia_out` by 3.3 mV with trapezoidal integration and 4.0 mV with gear, against 12.2 mV between two operating points, and a lane whose AC matched the model within 0.05 dB gave a transient eye a third smaller. Their tiny internal series resistance leaves the matrix at `pd` ill-conditioned. The pad now belongs to the bench, as the kit's `_esd` diodes of 65 µm² each (1.54 times the area inside, no series resistance), and the `tia` bench's step row holds the transient to its operating points at 20 ps and 4 ps steps.

**ib_dac slope.** The first weights of the constant-gm and Vgs/R currents left a slope of +3.7 % from −20 to 85 °C, because the start-up current into the Vgs/R loop rises with temperature. After refitting, the slope is −1.8 % at tt.

**DAC steps at the major carries.** Each binary branch of the DAC was one device of its own width, in its own model width bin. The DAC sank about 4 % more than 2 µA a code, and at tt the steps from code 31 to 32, 63 to 64 and 127 to 128 were 5.3, 5.9 and 6.6 µA against 1.8 µA elsewhere, which left the offset bench's worst sample at 11.98 mV. Every bit is now a number of equal unit devices, and the largest step is 2.3 µA against 2.0 µA.

**DAC top short at ss.** With units equal to the reference's 0.5 µm, the top code's threshold fell to 340 µA at ss and 85 °C, because `ib_dac` runs 16 % low there. The units are 0.53 µm (356 µA at ss, 2.00 µA a code at tt). Units of 0.55 µm fall into another width bin and gave 342 µA.

**Replica reference slow after power-up.** The first replica output filter (10 kΩ, 1 pF, 16 MHz) left ``rep_out`` about 6 mV short 50 ns after ``rstb`` rose, which drifted the slicer input by up to 28 mV through the first 60 bits of the tt lane run and closed the measured eye. The filter resistor is now 2.5 kΩ (64 MHz), which settles within 25 ns.

**Replica offset (open).** ``rep_out`` sits 9, 19 and 23 mV above ``tia_out`` at tt, ss and ff, because the smaller replica devices trip at a slightly different point. The DC calibration trims it out.

**Chain noise from the TIA amplifier.** At the 50 m operating point the model's error-rate estimate was 1e-11.6, 1e-10.3 and 1e-10.5 at tt, ss and ff, short of 1e-12, with 7.54, 10.46 and 5.69 mV rms at the slicer input. ``make noise`` showed that the TIA's own inverters gave 59 % of the noise power at the photodiode from 10 MHz to 1 GHz at tt, and 69 % of the slicer's noise. Their voltage noise appears across the 3.15 pF input, and the diode loads, the series enable switches and the second stage add to the first stage's own channel noise. The input DAC, the pedestal and the reference together gave under 3 %, and most of that is the output mirrors' own channel noise, so filtering their gates would not have helped. Doubling the amplifier alone widened the TIA's loop, and the slicer saw the same noise. The amplifier is now twice the sized cell and R_F is 1.33 times the first cut. That keeps the TIA's bandwidth at tt and ss, raises the chain's transimpedance by 3 dB and refers the CTLE and postamplifier noise lower. The slicer noise over the chain's transimpedance fell from 3.50 to 2.51 µA rms at tt, the model now estimates 1e-20.7, 1e-18.2 and 1e-20.7, and the front end draws 2.5 mW more at tt. No mirror gate was filtered, so the start after ``en`` is unchanged (``make start`` gives ``rep_out`` within 1 mV 40 ns after ``en`` at ss and ``tia_out`` 9 ns).

**Out-of-band noise (open).** About half of the noise power at the slicer input lies above 1 GHz, where the CTLE peaking and the 1.5 GHz postamplifier pass the TIA's rising noise. A 40 fF MIM across the postamplifier's first-stage outputs cuts the slicer noise by a further 18 % at tt for a 2 % smaller model eye, but it also moves the spectrum balance by about one code. It is left out until the filter gains are tuned with it.

**CTLE input range at 10 m (open).** The larger transimpedance swings the CTLE input by ±98 mV at 10 m and ss. There the CTLE's DC slope at the 320 µA one level is 1.46 times its mid-scale slope, against 1.21 before, because the tail nears triode. The postamplifier stays under its compression point (585 mVpp static at low gain).

## CTLE

**Tail in triode at ss.** With a 100 µm input pair and a 150 µm tail, the sources sat at 0.16 V at ss and the tail's resistance shunted the degeneration, so the DC gain rose from 0.75 at tt to 1.22 at ss. The input pair was widened to gm/ID 18 and the tail and enable switch were widened, which leaves the tail 0.18 V of drain against 0.11 V of saturation at ss.

**Code 0 peaking from tail capacitance.** With 400 µm tails, code 0 peaked at 2.9 dB at ss, over the 2 dB limit, because the tail drain capacitance forms a zero with the degeneration resistor. The tails are now 270 µm (1.22 dB at ss).

**Tail current short.** A mirror ratio of 50 gave about 0.9 mA, because the tails sit at 0.2 V of drain against the diode's 0.63 V. The ratio is 54, with an always-on switch in the reference leg that matches the enable switch.

**Large-signal asymmetry at ss (open).** The slope is 1.14 at +67 mV input and 0.77 at −67 mV, because the tail nears triode when the input falls. Wider devices improved it but raised code 0 peaking at ss to 1.64 dB, so the margin on the limit was kept.

**Tail noise (open).** Each tail's channel noise current reaches the outputs differentially, because the tails are separate, and the degeneration refers it to the input through about 0.8 kΩ. After the TIA change the tails give 24 % of the chain's noise power at the photodiode from 10 MHz to 1 GHz at tt and 38 % at ff. A lower gm/ID would cut it, but the tails have only 76 mV of drain above saturation at ss.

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

**Filter trim range.** With 10 % steps no code reached ss or ff, because the poles spread from 0.76× to 1.36×, more than R·C alone. Steps of 12 % then left a die between two codes up to 6 % off. The trim now has 4 bits, and the logic finds the code by successive approximation on the ramp time of `rc_timer`. The first step moves the poles by 5.5 % (low-pass) and 5.7 % (band) at tt, the last by about 3 %, and the 16 codes span 1.84× and 1.82× in pole frequency. In the lane the poles need 1.81× (low-pass) and 1.86× (band) from ss to ff, while R·C of res_high_po and a large MIM plate alone spreads 1.75×, so 4 binary bits of at most 6 % hold the three corners with no margin. The code found is 0 at ss and 15 at ff, and at ff the band pole would need more than code 15. With the codes that the search finds on the ramp times (6 at tt, 0 at ss, 15 at ff), both poles are within 2.0 % of their targets at the three corners. You can repeat these figures with `python3 benches/trim_study.py --corner ss` (schematic), which prints the ramp times, the code found and both poles there at both rates.

**Band pole under the detector load.** In a design bench the band pole at a fixed code fell by 19 % once the comparator's swap switches were added between the filter outputs and the detectors, because that load reaches the filter node through the 1 pF coupling capacitor. With the band pair at the low-pass pair's size, that load and the pair's own parasitics were about 80 % of the band node at its target, which left no room for a 4-bit bank and made the band pole follow the trim less than the low-pass pole. The band pair is now three low-pass pairs in parallel at the same current density and degeneration voltage (0.86 mW more), so its node needs three times the MIM capacitance and the two poles follow the trim alike.

**Small MIM plates spread more.** The kit's MIM carries an edge bias of 0.15 µm that moves by ±0.095 µm at ss and ff, so a 2.4 µm plate changes about 6 % more than a 10 µm plate from tt to ss. Trim bits built of many unit plates widened the spread that the bank had to cover. Every bit above the unit is now one square plate, and `rc_timer` copies the geometry of each plate five times, so the ramp follows the bank at every corner. The plate that stands for the filter's node parasitics is built of unit plates too, whose larger spread moves the ramp toward the codes that the poles need at ss and ff.

**Switch junctions in the bank.** Trim switches of 2 to 16 µm added about 100 fF of junction capacitance to the band node, most of it through the switches that were off. A switch only needs ωRC well under 1 at the pole, and the capacitance lost goes with its square, so the switches are now 0.42 to 6 µm. Each switch sits between the two plates of a bit, at the virtual ground of the differential signal, so one switch serves both sides. The trim capacitors no longer load the common mode, whose pole is now set by the fixed plates alone.

**Filter transient cost.** In the 3-bit filter the trim and half-rate banks were two thirds of its own transient cost (100 bits at tt: 2.92 s with them, 1.01 s without them, no load on the outputs). Neither the filter nor its coupling nodes set the lane's time step: a 30-bit tt lane took 101.9 s with the filter and 89.9 s with the filter replaced by its input and output loads, with 5785 against 5775 time points and 21468 against 21388 iterations. The differential banks need 26 switches for the 4-bit trim and its half-rate copies, where single-ended banks would need 52. Run side by side three times, 100 bits of the filter with the bias start-up and both detectors took 8.0 s before and 7.9 s after on average, and the 30-bit lane 137.9 s before and 139.9 s after, so the fourth bit, the gain select and the wider band pair cost no more time than the old banks.

**Ramp transient checked.** The ramp at trim 6 was run with maximum steps of 5 ns and 1 ns at tt, ss and ff, and the ramp times agreed within 0.02 %. At both steps and every corner, `vref` at 1.5 µs agreed with the operating point with `start` high within 0.01 mV. At tt the reference mirrors and `ib_filt` agreed as well, and the probed nodes at 50 ns agreed with the operating point with `start` low.

**Timer mismatch.** The ramp time is set by the ratio of one pfet unit to 20, and with units of 0.5 by 1 µm it spread by 15 % (σ, 8 mismatch samples at tt and trim 6), about three trim codes. The units are now 0.5 by 16 µm and the comparator inputs 4 by 1 µm, which gives 0.8 % (12 samples). The larger gates delay the start of the ramp by about 200 ns, so the parasitic plate has 24 unit plates instead of 32 to keep the ramp on the trim law. At ff the ramp is 2573 ns at code 15 and 2500 ns at code 14, about one and five `word_clk` periods from the 2560 ns target, so a die near ff can land on code 14, where the poles are 3.8 % (low-pass) and 4.8 % (band) high.

**Timer leak while off.** With `start` low the comparator's output node floated a threshold under vdd, and its second stage drew 0.5 µA at ff. A pull-up on that node while `start` is low brings the timer's supply current under 3 nA at every corner.

**Pole read high at half rate.** Reading the −3 dB point against the response at 20 MHz read a 125 MHz pole 2.5 % high, because the response has already fallen there. The measurement now refers the 20 MHz value to DC through the pole it finds.

**Timer reference (open).** The bias block has no spare 20 µA output, so `rc_timer` takes `ib_filt` together with the filter. While `start` is high its reference diode takes about half of the current, and the filter runs at reduced bias during the trim only. After `start` falls, the filter outputs return within 0.6 mV of their operating point in 1 µs at tt, and their difference stays under 0.1 mV throughout. A separate `ib` output of the bias block would remove the sharing.

**Half-rate copies short.** Behind their two series switches, the half-rate copies of the trim plates added only 66 to 91 % of their trim plates' step, and the plate that stands for the fixed part and the node parasitics was 4 to 7 % too large. At half rate, with the code found at full rate, the poles were then up to 4.0 % off at ss and 5.8 % at ff. The copies are now larger by 8 to 38 % and the plate smaller, which puts both half-rate poles within 0.2 % of 125 and 312.5 MHz at tt, 1.3 % at ss and 2.4 % at ff.

**First trim step at ss (open).** The first step is 6.0 % on the low-pass pole and 6.4 % on the band pole at ss, where the unit plate grows more than the rest of the node. Smaller steps would leave ff outside the range.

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

**Lane transient depends on the integration method.** The lane's transient eye at tt was 66.9 mV against the model's 98.8 mV, and its TIA swing changed with the integration method. The cause was the pad diodes (see Front end and bias). With the pad in the bench the eye at tt agrees with the model within 0.1 %, trapezoidal and gear integration differ by at most 2.2 mV at the slicer input, and the lane runs trapezoidal at 20 ps, which costs 24 % less CPU than gear.

**Lane window before the chain settled at ss.** At ss the first compared bits sat up to 40 mV off, because `ib_dac` and the pedestal mirror gate settle 76 and 82 ns after `rstb` (15.6 mV and 50 mV away at 60 ns). In the product the sequencer waits 64 words before it raises `en`, so the lane now compares from 103 ns after `rstb`, past the 100 ns wake time, instead of slowing the reference.

**Eye ties set by the phase grid.** At 1/64 UI the 50 m eye at tt moved by up to 0.5 mV between neighbouring codes only through where the grid fell, which is more than the difference between the largest codes. The eye is now taken on a 1/512 UI grid, which stays within 0.05 mV of a 1/1024 UI grid, and codes tie only within 0.1 mV.

**Balance away from the eye optimum (open).** With one low-pass gain for all corners the settled code cannot sit within one code of the eye-height optimum at every corner, because the optimum moves with the corner more than the balance does. At 50 m the optimum is code 15 at tt, on a top within 0.6 % from code 12, and code 6 at ss, a real peak. The gain search over the three corners (`python3 -m model.gain_search`) puts the best gain within 0.5 % of the drawn 1.322 for both lengths, and leaves the settled code 2.0 codes from the optimum at 10 m and 2.6 codes at 50 m at the worst corner. The filter keeps its drawn gains. Two attempts are recorded for the adaptation rows. The first, with the first lane, studied the band pole and the low-pass gain with an untrimmed filter and found no pair that serves both lengths at every corner. The second, here, trimmed both poles with `rc_timer`, gave each postamplifier gain its own low-pass gain, and searched those gains over the three corners, with the result above. The rows stay open.

**Noise plots named by count.** Selecting each noise spectrum by its plot number failed, because ngspice numbers plots over the whole run. The chain deck now steps back one plot after each noise run. A noise run also stores nothing under a `save` list, so the deck lifts the list before the noise runs.

**Chain deck memory.** Seventeen AC runs of the whole lane kept every node and took 3.5 GB. The deck now saves only the probed nodes and the plate currents.

**Slicer offset ramp missed the threshold at ss.** The offset run set the DAC to the code that the DC transfer put at the threshold, extrapolated past the two measured codes across the DAC's carry at 64, and the slicer input sat 11 mV from zero, outside the ramp. The run now keeps the DAC at the measured code nearer the threshold, moves the photocurrent instead, and ramps over ±15 mV.

**Balance sign on transistors (open).** `make review_r10` runs the whole lane at tt through 50 m (schematic) with PRBS7 at the model's balance code (14) and its two neighbours. The DAC (61), the gain (1) and the trim (5) are those of the logic trained on the model, and the adaptation path runs on the logic's `det_swap`, `int_rst` and `strobe`. One decision lets the lane settle after `rstb` and the next is judged. The lane decided down at all three codes, with −68.3, −73.2 and −76.7 mV on the plates over a decision, where the model gives +10.5, −4.7 and −20.4 mV for the same PRBS7. The sign at code 13 disagrees, so on transistors the loop would settle below the model's balance. The plate difference also falls by only 4.2 mV a code, against 15.5 mV in the model. Two runs outside the target back this. The chain from the postamplifier, played back from the lane's CTLE outputs at code 13 with the pattern repeated, decided down in three judged decisions (−73.0, −79.5 and −50.1 mV, against −68.3 mV in the lane), so the sign is no start-up residue. The lane at code 7 decided down as well (−125.1 mV against +90.6 mV in the model), so the transistor difference is no fixed offset from the model's and does not fall with the code below 13, and the loop would run toward code 0. These figures come from the run of `make review_r4_r5 SAMPLES=0`, whose first part is the lanes of `make review_r10` (about 1500 CPU seconds a lane). `make review_r10` was not run by itself. The cause is not found, and the row stays open.

**First decision integrates nothing.** In the lane the plates moved by only +0.23 mV over the first decision after `rstb`, the same at codes 13, 14 and 15, although the postamplifier output reached its full swing (88 mV rms) within 50 ns. That decision is therefore never judged.

**Mismatch flip run not made.** `make review_r4_r5` first runs the lanes of `make review_r10`, then plays the lane's CTLE outputs into the lane's own top level from the postamplifier on (postamplifier, slicer, clock buffer, demultiplexer, bias, filter, detectors and comparator), so the filter sees the postamplifier's real output. A bench source adds the DC between the postamplifier and the filter. Each sample is a fixed seed of the kit's mismatch, which then applies to every device of that chain, the postamplifier and the bias included. A sample takes six runs of 1026 bits (two codes, three DC levels) at about 1.7 CPU seconds a bit (the played-back chain costs as much as the lane), about 3 CPU hours, so the 30 samples need about 90 CPU hours. In the run made, the lane decided down at codes 13, 14 and 15, so there was no nominal flip to bracket, and none of the 30 samples was run.

## Benches

**Residual offset at the DAC's major carries.** The offset bench trims as the logic does, keeping the largest DAC code that the slicer still calls a one, so the residual at the slicer input lies between zero and the next DAC step. An ordinary step is 3.6 mV at tt, but at tt without mismatch the step from code 31 to 32 is 11.4 mV, from 63 to 64 is 12.7 mV and from 127 to 128 is 13.3 mV. The binary branches do not add up, most likely for the cause of the DAC gain error above (each branch is one device of its own width, in its own model width bin). At 50 m the trim codes of the 30 samples lie between 23 and 90 at tt, around the 63 to 64 carry, and sample 27 landed in a 14.9 mV step and kept 11.98 mV against the 12 mV limit. Branches built from equal unit devices would remove the systematic part of these steps. The DAC is now built from equal unit devices (see Front end and bias), and the worst of the 30 samples is 6.8 mV.

**Search state lost between runs.** Vectors made with `let` belong to the plot of the analysis that was current, so the first wake deck lost its supply level and band after the first transient. Both decks now keep their state in the first operating-point plot (`op1`), carry each run's result back in a shell variable, and drop the run's plot before the next one.

**Decision read as a failed measure.** The first offset deck took a `q` level below zero as the mark of a failed measure, but a decided zero sits a few microvolts below ground. The mark is now -10 V.

**DAC reach sweeps slow.** A DC sweep of the photocurrent from -100 to 600 uA took three minutes at ss, because every point with the TIA saturated needed gmin stepping. Each sweep now covers only the range around its crossing, in 5 uA steps (13 s).

**Final step too small in the swing runs.** A transient that stopped exactly on a point of the photocurrent PWL failed with a time step too small at the stop time, with gear and with trapezoidal integration. The stop time now lies 7 ps off the 50 ps grid of the photocurrent.

**Integration method in the swing chain.** The swing bench's chain (front end to postamplifier, slicer clock held) gives the same CTLE output swing at ss with gear at 20 ps, gear at 10 ps and trapezoidal integration at 5 ps (395.5, 395.1 and 395.1 mVppd). This chain differs from the lane by the adaptation path, the demultiplexer and the waveform (10 m at ss against 50 m at tt), so the lane's dependence on the integration method is to be looked for there.

**Wake time set by the CTLE tail reference.** At ss the CTLE outputs stay near vdd for about 12 ns after `en` rises and reach the 5 mV band after 40 ns. When the tail switches close, the tail sources fall from 0.6 V to ground and pull the shared gate (`ib_ctle`) from 0.64 to 0.36 V through the tails' gate capacitance, and the 20 uA reference takes about 30 ns to recharge it. The row is met with 60 ns to spare, so nothing was changed.

**Settle count of a short training.** The training stops 256 words after lock, and a code that ended outside one code of the optimum reported the length of that short run plus one as its settle count, for example 2947 words at tt and 50 m with the code four away. The count of such a run is now the training's 12288-word bound plus one, so it can never pass as settled.

**Chain deck out of memory.** With six model and lane benches running at once, the chain deck failed at ss, because the plots of its 32 noise runs grew to 8 GB in each ngspice. Every plot is now destroyed after its spectrum is written, and the deck peaks at 0.8 GB with the same spectra to the last digit.

## Corners

The short benches were run once outside CI at the crossings of the specification's ranges (`make crossed`): ss at 1.71 V and −20 °C, ff at 1.71 V and 85 °C, ss with low R and C, and ff with high R and C. The locked corners stay as they are. Each result below is from that run of this revision's blocks, schematic.

| Bench | ss, −20 °C | ff, 85 °C, 1.71 V | ss, low R and C | ff, high R and C |
|---|---|---|---|---|
| `tia` transimpedance, bandwidth, peaking | 57.6 dBΩ, 677 MHz, 3.6 dB | 55.1 dBΩ, 588 MHz, 0 dB | 55.7 dBΩ, 991 MHz, 2.2 dB | 57.6 dBΩ, 506 MHz, 0 dB |
| `tia` replica phase margin, step error | 68.9°, 0.002 % | 86.3°, 0.001 % | 69.4°, 0.002 % | 89.7°, 0.003 % |
| `ctle` peaking at code 0 and code 15 | 1.01, 9.33 dB | 0.59, 7.98 dB | 1.09, 7.70 dB | 0.56, 10.02 dB |
| `bias` DAC reference change | 0.19 % | 0.51 % | 1.80 % | 2.84 % |
| `dac` top threshold, lowest of −20 and 85 °C | 355.8 µA | 454.8 µA | 460.2 µA | 360.0 µA |
| `wake` settling | 43.1 ns | 29.1 ns | 29.6 ns | 41.2 ns |
| `swing` compression at 10 m | 1.34 dB | 0.03 dB | 0.59 dB | 0.23 dB |
| `review_s3` decision, with mismatch, plate margin | 1, 0, 275 mV | 1, 1, 120 mV | 1, 0, 103 mV | 1, 1, 271 mV |

Three crossings fail. The TIA bandwidth at ff with high R and C is 506 MHz against 550 MHz, where the amplifier's loop gain is lowest (the replica's reads 18.3 dB there against 25.5 dB at ss and −20 °C), and at ss and −20 °C the TIA peaks by 3.6 dB. The postamplifier compresses by 1.34 dB at ss and −20 °C, as it does by 1.38 dB at the locked ss corner. The mismatch decision of `review_s3` fails at ss and −20 °C and at ss with low R and C, as at ss. None is mended yet, and each is listed in `signoff/pending`.

**Codes trained cold, run hot.** `make review_s1` trains the logic on the model at tt and −20 °C, places the bench clock by the model at 85 °C, and runs the transistor lane at 85 °C with the cold codes held (DAC 61, CTLE code 10, trim 6 at 50 m). It compared 160 bits with no error, and the eye was 132.7 mV against the model's 133.0 mV at those codes. The run was made before the last change of the rc_timer's plates and took 1976 CPU seconds.

