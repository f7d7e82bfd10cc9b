# Design notes

Each note records a design failure met while the first cut of the lane was built, with its cause and its fix. Figures come from schematic simulations at the corner named.

## Front end and bias

**TIA loop gain too low or peaking.** A diode-load ratio of 0.5 in the inverter stages gave a loop gain of about 2 (52 dBΩ, 270 MHz), and 0.2 peaked by 5 dB. The stage gain is very sensitive to this ratio. It was set to 0.34, with R_F sized at ss, then to 0.302 with shunt resistors across the second and third stages (see TIA peaking cold and narrow at ff with high R), and is now 0.315 with the drawn fingers (see TIA and replica not written as drawn).

**TIA peaking cold and narrow at ff with high R.** Without the shunts, the `tia` bench at the crossed corners (schematic) gave 3.6 dB of peaking at ss and −20 °C and 2.2 dB at ss with low R and C, and 506 MHz at ff with high R and C, against the specification's 550 MHz. The main loop tool (`python3 tools/size_tia.py --loop-only --corners ...`) opens R_F at `tia_out` with the `tia` bench's loads and reproduces the bench's closed-loop figures. Without the shunts it found a loop gain of 22.4 dB crossing at 345 MHz with 46° of phase margin at ss and −20 °C, and 17.2 dB crossing at 323 MHz with 86° at ff with high R and C. At ss, 1.71 V and −20 °C the thresholds add up to 1.65 V (0.77 and 0.88 V), so the inverters run in weak inversion. The first stage's nfet carries 173 µA with 2.8 mS there, against 1.58 mA and 12.5 mS at ff with high R and C, and the stage poles fall about fourfold. The crossing does not follow them, because weak inversion also gives the highest stage gain, while at ff the short-channel output conductance takes each stage from the ideal 2.9 down to about 2. At ff with high R the loop was overdamped, and its bandwidth was set by the low loop gain against the high R_F. Three changes were tried with the loop tool at tt, ss, ff and the four crossings, in this order.

| Change | Peaking, ss and −20 °C | Peaking, ss | Bandwidth, ff with high R and C | Lowest bandwidth |
|---|---|---|---|---|
| none | 3.57 dB | 1.26 dB | 506 MHz | 506 MHz |
| MIM of 3 × 3 µm across R_F | 3.16 dB | 0.85 dB | 474 MHz | 474 MHz |
| MIM of 5 × 5 µm across R_F | 2.54 dB | 0.31 dB | 430 MHz | 430 MHz |
| MIM of 7 × 7 µm across R_F | 1.73 dB | 0 dB | 377 MHz | 377 MHz |
| lvt nfets in the inverters and their loads | 2.09 dB | 0.53 dB | 444 MHz | 444 MHz |
| diode-load ratio 0.28 | 10.9 dB | 5.98 dB | 859 MHz | 787 MHz |
| shunts of 5.25 kΩ, diode-load ratio 0.275 | 0.36 dB | 0.80 dB | 661 MHz | 579 MHz |
| shunts of 5.25 kΩ, diode-load ratio 0.28 | 0.25 dB | 0.61 dB | 612 MHz | 560 MHz |
| shunts of 6.88 kΩ, diode-load ratio 0.293 | 0.80 dB | 0.83 dB | 575 MHz | 571 MHz |
| shunts of 8.50 kΩ, diode-load ratio 0.302 (drawn) | 1.23 dB | 0.94 dB | 562 MHz | 562 MHz |

Only the shunts meet 550 MHz at every corner. The first three shunted versions each moved a trained CTLE code by one where an adaptation row had been met, so the drawn version keeps the TIA at tt and its peaking at ss close to those of the amplifier without shunts (see Gain-flattening shunts).

**Feedback capacitor across R_F (not fitted).** A MIM across R_F cut the cold peaking from 3.6 to 1.7 dB at 7 × 7 µm, but the bandwidth at ff with high R and C fell from 506 to 377 MHz. Its zero adds phase lead only near the crossing, and the same capacitor puts a pole into the transimpedance at every corner, including the overdamped one that was already short of bandwidth.

**Inverter threshold and load ratio (not fitted).** lvt nfets in the inverters and their loads lowered the trip point by 40 to 55 mV, too little to take the inverters out of weak inversion cold (2.1 dB of peaking), and narrowed the ff corners to 444 MHz. Wider devices do not help either, because in weak inversion gm over capacitance does not depend on width. A narrower diode load alone raises the loop gain at every corner alike, so the bandwidth at ff with high R is met only with 10.9 dB of peaking cold.

**Gain-flattening shunts.** A res_high_po resistor across the second and third stages (w = 1 µm, 5.25 to 8.50 kΩ at tt with its heads, eight times that in the replica) adds a conductance that does not follow the inverter current. It cuts the stage gain where the inverters are weak and hardly where they are strong, and a narrower diode load then restores the loop gain at tt. Every version met the `tia` rows at tt, ss, ff and the four crossings. The drawn one (8.50 kΩ, ratio 0.302) gives 56.7, 58.2 and 55.1 dBΩ and 841, 860 and 726 MHz at tt, ss and ff, a replica phase margin of 67° or more and a step error under 0.01 % (`tia` bench, schematic, crossings under Corners). The `wake` bench at ss gives 39.9 ns and the `dac` bench at ss 355.5 µA, as before. The `lane`, `offset` and `swing` benches were not run with the shunts. The adaptation rows, however, sit within one code, and the first three versions each moved one of them (`model` bench, schematic blocks, worst of the four training runs, with the row without shunts from the sign-off run before them).

| Shunt, ratio | TIA at tt | 10 m at ss: optimum, trained | 50 m at tt: optimum, trained | 50 m at ss: optimum, balance, trained |
|---|---|---|---|---|
| none | 830 MHz | 3, 4 | 15, 14 | 6, 12, 11 |
| 5.25 kΩ, 0.275 | 872 MHz | 3, 4 | 15, 13 | 7, 13, 12 |
| 5.25 kΩ, 0.28 | 840 MHz | 3, 5 | 15, 14 | 8, 14, 13 |
| 6.88 kΩ, 0.293 | 844 MHz | 3, 5 | 15, 14 | 7, 13, 12 |
| 8.50 kΩ, 0.302 (drawn) | 841 MHz | 3, 4 | 15, 14 | 7, 13, 12 |

The 10 m eye at ss changes by under 0.1 % from code 2 to code 6, and the 50 m eye at tt by 0.4 % from code 13 to code 15, so these codes move with changes that the eye hardly sees. The drawn version keeps 0.94 dB of peaking at ss and 841 MHz at tt, and gives the same code errors as the amplifier without shunts at tt and ss and one code less at 10 m and ff (1, 5 and 0 codes at 50 m, 1, 1 and 0 at 10 m). The error-rate estimate at the trained 50 m code is 1e-15.6, 1e-15.9 and 1e-16.3 at tt, ss and ff. It leaves 12 MHz above the specification's 550 MHz at ff with high R and C, and 1.2 dB of peaking at ss and −20 °C against 3.6 dB. The ss code error at 50 m stays at 5 codes with every version, because flattening the ss TIA moves the optimum and the balance together.

**Pedestal current short.** The pedestal came out at 47 µA instead of 64 µA, because the series enable PMOS (about 36 mV) degenerated the pfet_lvt mirror. An always-on dummy PMOS in the diode's source now matches that drop, giving 65 µA at tt.

**ESD capacitance short.** Diodes of 50 µm² gave 78 fF. They are now 100 µm² each, 155 fF at 0.87 V.

**Pad diodes corrupt the transient.** With the kit's plain `diode_pw2nd_05v5` and `diode_pd2nw_05v5` at `pd`, a 25 µA photocurrent step moved `tia_out` by 3.3 mV with trapezoidal integration and 4.0 mV with gear, against 12.2 mV between two operating points, and a lane whose AC matched the model within 0.05 dB gave a transient eye a third smaller. Their tiny internal series resistance leaves the matrix at `pd` ill-conditioned. The pad now belongs to the bench, as the kit's `_esd` diodes of 65 µm² each (1.54 times the area inside, no series resistance), and the `tia` bench's step row holds the transient to its operating points at 20 ps and 4 ps steps.

**ib_dac slope.** The first weights of the constant-gm and Vgs/R currents left a slope of +3.7 % from −20 to 85 °C, because the start-up current into the Vgs/R loop rises with temperature. After refitting, the slope is −1.8 % at tt.

**DAC steps at the major carries.** Each binary branch of the DAC was one device of its own width, in its own model width bin. The DAC sank about 4 % more than 2 µA a code, and at tt the steps from code 31 to 32, 63 to 64 and 127 to 128 were 5.3, 5.9 and 6.6 µA against 1.8 µA elsewhere, which left the offset bench's worst sample at 11.98 mV. Every bit is now a number of equal unit devices, and the largest step is 2.3 µA against 2.0 µA.

**DAC top short at ss.** With units equal to the reference's 0.5 µm, the top code's threshold fell to 340 µA at ss and 85 °C, because `ib_dac` runs 16 % low there. The units are 0.53 µm (356 µA at ss, 2.00 µA a code at tt). Units of 0.55 µm fall into another width bin and gave 342 µA.

**Replica reference slow after power-up.** The first replica output filter (10 kΩ, 1 pF, 16 MHz) left ``rep_out`` about 6 mV short 50 ns after ``rstb`` rose, which drifted the slicer input by up to 28 mV through the first 60 bits of the tt lane run and closed the measured eye. The filter resistor is now 2.5 kΩ (64 MHz), which settles within 25 ns.

**Replica offset.** ``rep_out`` sat 9, 19 and 23 mV above ``tia_out`` at tt, ss and ff, because the smaller replica devices trip at a slightly different point. The DC calibration trims it out. The main TIA is now built of the replica's own fingers, which removes the offset (see Replica and main TIA in different model bins).

**Chain noise from the TIA amplifier.** At the 50 m operating point the model's error-rate estimate was 1e-11.6, 1e-10.3 and 1e-10.5 at tt, ss and ff, short of 1e-12, with 7.54, 10.46 and 5.69 mV rms at the slicer input. ``make noise`` showed that the TIA's own inverters gave 59 % of the noise power at the photodiode from 10 MHz to 1 GHz at tt, and 69 % of the slicer's noise. Their voltage noise appears across the 3.15 pF input, and the diode loads, the series enable switches and the second stage add to the first stage's own channel noise. The input DAC, the pedestal and the reference together gave under 3 %, and most of that is the output mirrors' own channel noise, so filtering their gates would not have helped. Doubling the amplifier alone widened the TIA's loop, and the slicer saw the same noise. The amplifier is now twice the sized cell and R_F is 1.33 times the first cut. That keeps the TIA's bandwidth at tt and ss, raises the chain's transimpedance by 3 dB and refers the CTLE and postamplifier noise lower. The slicer noise over the chain's transimpedance fell from 3.50 to 2.51 µA rms at tt, the model now estimates 1e-20.7, 1e-18.2 and 1e-20.7, and the front end draws 2.5 mW more at tt. No mirror gate was filtered, so the start after ``en`` is unchanged (``make start`` gives ``rep_out`` within 1 mV 40 ns after ``en`` at ss and ``tia_out`` 9 ns).

**Out-of-band noise.** About half of the noise power at the slicer input lies above 1 GHz, where the CTLE peaking and the 1.5 GHz postamplifier pass the TIA's rising noise. A 40 fF MIM across the postamplifier's first-stage outputs cuts the slicer noise by a further 18 % at tt for a 2 % smaller model eye, but it also moves the spectrum balance by about one code. It was left out while the error-rate estimate had margin, and it is fitted since the estimate at ss fell under the target (see Error-rate estimate short at ss, under Postamplifier, slicer and clock buffer).

**CTLE input range at 10 m (open).** The larger transimpedance swings the CTLE input by ±98 mV at 10 m and ss. There the CTLE's DC slope at the 320 µA one level is 1.46 times its mid-scale slope, against 1.21 before, because the tail nears triode. The postamplifier's compression with that waveform is covered under Postamplifier compression at 10 m. The transistor lane at 10 m against the model's eye is under Model and lane (Model's 10 m eye against the transistor lane).

**Supply ripple at the slicer.** With one `vdd` for every block, 1 V of ripple on it gave 39 V/V at the slicer input at 625 MHz at tt and the 50 m point, because the replica cancels supply ripple only below its 64 MHz output filter. The lane now has `vdda` and `vssa` for the analog blocks and `vddd` and `vssd` for the clocked ones, and the front end runs from a filtered node of its own. The `supply` bench (package model on every pin, ripple on the board's `vdda`) gave 46.2 V/V at 883 MHz at tt and 68.6 V/V at 701 MHz at ss with the front end as it was, and it then showed three more paths. With 37 Ω and 120 pF in the front end the largest gain was 2.2 V/V at tt, with 45 Ω and 181 pF it was 1.8 V/V at tt, and with 42 Ω and 181 pF it was 3.09 V/V at 639 MHz at ss. At ss most of the rest came through the pad's upper ESD diode, whose 75 fF couples the unfiltered pin into `pd`. A trial deck with that diode's cathode held quiet gave 1.33 V/V, and no filter inside the front end reaches that path. Trial decks with an ideal capacitor at the pin showed that 200 pF behind 1 Ω rings with the bond wire (2.85 V/V at ss), while behind 3 Ω it gave 1.68 V/V at 254 MHz. The pin now carries 200 pF of kit MOS and MIM units behind 3.3 Ω of res_high_po, drawn in the front end, and the `supply` bench gave 1.12, 1.58 and 0.76 V/V at tt, ss and ff with the filter alone, and gives 1.03, 1.37 and 0.77 V/V on the merged blocks (schematic). The `tia` bench at ss gives 805.5 MHz against 859.8 MHz before the filter, 561.3 MHz against 624.3 MHz at ss and −20 °C, and 571.5 MHz at ff with high R and C, all schematic. The `wake` bench at ss gives 40.6 ns against 39.9 ns.

**Photodiode returned to the board ground.** When the photodiode's 3 pF returns to the board's ground, the ripple current through the on-chip decoupling moves the die's `vssa` against it through the 1 nH bond wire, and that bounce enters `pd` as signal. With the front-end filter alone the `supply` bench then gave 14.8 V/V at tt and 13.2 V/V at ss, and the pin decoupling, which draws more ripple current through `vssa`, raises it to 37.7, 58.3 and 23.8 V/V at tt, ss and ff. The bench therefore returned the photodiode to the die's analog ground, a pin that the front end did not have (see the next note), and printed the board-ground case as `ripple_gain_board_return_vv`.

**Photodiode returned to a pin the front end did not have.** The `supply` bench returned the photodiode's 3 pF to the die's `vssa` through 1 mΩ, but `rx_frontend` had no pin for it. The photocurrent flows into `pd` at about 0.8 V, so the photodiode's other end must sit at a positive supply on the board. Returned to the board's `vdda`, the ripple gain at ss was 52.2 V/V (49.4 V/V at 625 MHz), 47.5 V/V on the die's `vdda` pin and 41.3 V/V on the board's ground, against 1.40 V/V in the bench (extracted front end, decks of the review of the drawn front end, finding D2). The front end now has a filtered bias output `vpd` of its own, an RC filter from `vdd_pin` (`photodiode_filter`), and every bench returns the photodiode's cathode to `vpd` through its bond wire, and through the package's 0.2 Ω and 1 nH in the `supply` and `frontend` benches. The filter lies outside the signal loop, so its resistor sets the pole. With ideal parts in the supply deck, 45 Ω and 120 pF gave 2.74 V/V at ss at 276 MHz, near the package resonance, and 180 Ω and 120 pF gave 1.02, 0.56 and 0.43 V/V at ss, tt and ff. On the kit's parts (w 2 l 2.4 segments of res_high_po, 590 Ω at tt with their heads, and the supply filter's units of a 5 by 5 µm MOS gate under a 5 by 5 µm MIM, about 251 fF at tt) the `supply` bench gave the figures below at ss (schematic front end).

| Segments in parallel | Units | Ripple gain at ss | Drop at the 10 m one level, ss | `vpd` − `pd` there, ss |
|---|---|---|---|---|
| 1 | 200 | 0.995 V/V at 359 MHz | 218.4 mV | 0.629 V |
| 2 | 240 | 0.968 V/V at 432 MHz | 109.2 mV | 0.738 V |
| 2 | 320 | 0.941 V/V at 385 MHz | 109.2 mV | 0.738 V |
| 2 | 400 | 0.955 V/V at 320 MHz | 109.2 mV | 0.738 V |
| 3 | 320 | 0.960 V/V at 432 MHz | 72.8 mV | 0.775 V |
| 3 | 480 | 0.917 V/V at 376 MHz | 72.8 mV | 0.775 V |
| 4 | 480 | 0.917 V/V at 422 MHz | 54.6 mV | 0.793 V |

Over time constants from 21 to 35 ns the gain moved by less than 0.08 V/V, and not with the time constant, while the same runs gave 1.29 V/V at ss with the photodiode on the die's `vssa`. The rest therefore comes through the paths that the bench already had, and smaller time constants were not tried. The filter was therefore chosen for its drop and area: three segments (197 Ω at tt) and 320 units (80 pF), a pole at 10 MHz, 27 times the photodiode's capacitance so that its signal current returns through `vpd` almost unchanged. With it the `supply` bench gave 0.55, 0.96 and 0.35 V/V at tt, ss and ff on the schematic front end. Drawn and extracted, it gives 0.55, 1.08 and 0.34 V/V at tt, ss and ff, and 1.12 V/V at ss and −20 °C, where the photodiode keeps 0.83 V of reverse bias at the 10 m one level (0.77 V at ss, 85 °C). In idle under that light the `wake` bench reads `vpd` at 1.737, 1.637 and 1.836 V at tt, ss and ff, while the clamp holds `pd` at 66, 93 and 48 mV. The filter's MOS units then hold `vpd` from gate to body, and the largest voltage across any front-end device stays the supply itself (1.80, 1.71 and 1.89 V). The device listing holds MOS devices only, so the bias segments (at most 73 mV across them) and the MIM units (at `vpd`, below the supply) were read from the node listing. The `tia` bench gives 57.7 dBΩ and 705 MHz at ss with the photodiode on `vpd` through its bond wire, against 57.9 dBΩ and 699 MHz with it on the bench's ground, and the `wake` bench 61.3 ns against 60.5 ns (extracted front end). The `lane` at ss still compared 160 bits without error, but its eye fell from 154.1 to 145.2 mV and the model's at the trained code 15 from 157.0 to 148.8 mV, while the model's optimum stayed at code 8 with 155.6 mV. The second 1 nH in series with the photodiode was not separated from the rest of the change in a run of its own.

**Filter resistor four times too large.** The first cut took four res_high_po segments of w 2 by l 2.4 µm for 37 Ω, but each segment is 590 Ω at tt with its heads, so the filter had 147 Ω and dropped 190 mV at tt. It now has 14 segments (42 Ω, 88 mV at tt).

**Photocurrent in idle.** With `en` low the TIA's series switches, the pedestal's switch and the DAC's enable switch are all open, so nothing sank the photocurrent. At 10 m the light charged `pd` until the bench pad's pd2nw diode and the pfet drains on `pd` and `tia_out` conducted into the substrate beside the input. With the one level of 320 µA held on the photodiode, `pd` sat at 2.60 V and `tia_out` at 2.54 V at tt, and the DAC's enable switch (`xdacen`) held 2.60 V from gate to drain (`wake` bench, tt, schematic). An nfet from `pd` to `vss` with its gate on `enb` (`xclamp`) now sinks the photocurrent while `en` is low. In a deck of the front end and bias alone at ss, with the same light and pad and the clamp's gate held at the supply, 1, 2 and 4 µm of clamp left `pd` at 1.29 V, 205 mV and 88 mV (schematic). The clamp is 4 µm, drawn as two 2 µm fingers on one drain. Awake at the 50 m point it adds 2.3 fF and at most 82 pA to `pd` (the same deck at ff, 85 °C and 1.71 V), and the `tia` bench at ss gives 58.2 dBΩ and 859.35 MHz with it, against 859.76 MHz without it.

The `wake` bench reads the front end in idle under the one level of both lengths before it wakes the chain, and its post script (`benches/idle_terminals.py`) takes every front-end device's terminal voltages and every front-end node there. The table gives the worst of the two lengths, without the clamp and with it (`wake` bench, schematic).

| Corner | Highest `pd` in idle | Margin to the supply | Largest terminal voltage | Wake time |
|---|---|---|---|---|
| tt, without the clamp | 2604 mV | −803.8 mV | 2.60 V | 35.14 ns |
| ss, without the clamp | 2374 mV | −664.1 mV | 2.37 V | 39.89 ns |
| ff, without the clamp | 2788 mV | −897.6 mV | 2.79 V | 30.49 ns |
| tt | 65.5 mV | 1734.5 mV | 1.80 V | 33.65 ns |
| ss | 92.9 mV | 1617.1 mV | 1.71 V | 38.91 ns |
| ff | 47.9 mV | 1842.1 mV | 1.89 V | 26.46 ns |
| ss, −20 °C | 66.2 mV | 1643.8 mV | 1.71 V | 34.33 ns |
| ff, 85 °C, 1.71 V | 73.5 mV | 1636.5 mV | 1.71 V | 29.05 ns |

With the clamp no front-end node leaves the supply at any of these corners, and the largest voltage across a device is the supply itself, from a gate at one rail to a body at the other. No device therefore sees more than its 1.8 V rating, except by the 1.89 V supply at ff, which every block sees in normal operation. In idle `tia_out` sits within 2.1 mV of `pd` at every corner (75.5 mV at most, at ff, 85 °C and 1.71 V), and through the wake transients `pd` stays between 6 mV and 0.92 V.

**Temperature-flat branch on regular pfets.** The Vgs/R loop stacked its pfet diode on a follower whose source carried the nfet gate voltage at `vr`. With regular pfets that diode needs 1.33 V at ss and −20 °C on top of 0.74 V at `vr`, so at 1.71 V the follower had no drain voltage left. The resistor is now fed by a pfet current source (`xctp3`), and the pfet diode (`xctp1`) sits on the drain of a grounded common-source nfet (`xctn2`) driven from `gf`, which keeps 0.38 V of drain against 0.21 V of saturation there. `xctn1` is biased from the core, so the loop needs no start-up of its own. The weights of the two currents were refitted at tt (0.30 of the core current and 0.69 of the Vgs/R current). The table compares the pfet_lvt block of the previous revision with this one, both run with this revision's `bias` bench and the `dac` bench (schematic).

| Figure | Before, tt, ss, ff | After, tt, ss, ff |
|---|---|---|
| `ib_dac` at 27 °C | 19.73, 16.84, 23.57 µA | 19.81, 17.42, 23.37 µA |
| `ib_dac` change from −20 to 85 °C | 1.74, 0.14, 1.94 % | 0.28, 0.50, 1.36 % |
| DAC top threshold, lowest of −20 and 85 °C | 420.9, 355.5, 481.9 µA | 428.3, 369.8, 470.2 µA |

At the crossed corner ss and −20 °C (`tools/crossed.toml`) the `dac` bench gives 355.5 µA before and 369.8 µA after, and the `bias` bench gives the same figures as at ss, because it sets its own temperatures.

**Reference loop unstable after the rebuild.** The first rebuilt loop biased `xctn1` from its own current, as the old loop did. That feeds the loop current back into `gf` directly, a positive path that flattens the loop gain above 10 MHz. Opened at the gate of `xctn2`, it crossed 0 dB at 178 MHz with −45° of phase margin at tt and 0.2 pF across `xctn1`. A 1 pF MIM and a long `xctn2` gave 44 to 50°, and a larger capacitor gained only 3°, because the Miller zero (gm of `xctn1` over the capacitor) moves down with it. `xctn1` now takes a copy of the core current, which removes the positive path, and 5 kΩ in series with the 1 pF MIM moves the zero into the left half-plane. `python3 tools/bias_loop.py` (schematic, tt, ss and ff at −20 and 85 °C) gives a unity-gain frequency of 13.8 to 26.7 MHz, a phase margin of 87.2° or more and a gain margin of 19.9 dB or more. The start from `rstb` ends within 0.001 % of the operating point with gear at 1 ns and 0.2 ns steps, and `ib_dac` is within 0.001 % when `en` rises 64 words after `rstb`. With trapezoidal integration at 1 ns the outputs ring from step to step and read up to 0.9 % off, so the check uses gear, as the lane does.

**Core current with regular pfets.** The regular diode takes 1.27 V at tt against 0.76 V for pfet_lvt, so `xcgn2`'s drain fell from 0.97 to 0.46 V and the core gave 17.6 µA at tt instead of 19.7 µA. The core resistor is now 10 µm long instead of 11 µm. The copies to the other blocks (`ib_post` shown, `bias` bench, schematic) stay within 3 % of the previous revision.

| Corner | Before, −20, 27, 85 °C | After, −20, 27, 85 °C |
|---|---|---|
| tt | 17.58, 19.71, 22.13 µA | 17.57, 19.79, 22.29 µA |
| ss | 14.54, 16.37, 18.47 µA | 14.95, 16.83, 18.97 µA |
| ff | 22.00, 24.63, 27.62 µA | 21.54, 24.32, 27.36 µA |

**TIA and replica not written as drawn.** Every device of `tia_stage` was one stripe up to 156 µm wide with the junction areas of a single stripe, each replica shunt was one 208 µm resistor, and the replica's MIMs were squares of 19.8 and 22 µm, beyond the 5 by 5 µm recipe that passed DRC and LVS. The main amplifier is now eight copies of the replica's cell, finger for finger: nfet fingers of 3 and 2 µm, pfet fingers of 15 and 10 µm, and load and switch fingers in the same ratios. Each device is written as its fingers with `m`, because that is how extraction returns it. The drains take the interior diffusion strips, and every strip is 0.29 µm long, so a drain carries about half the junction of the old stripe. Each main shunt is one straight 25 µm segment, and each replica shunt is eight of the same segments in series, so the replica keeps an eighth of the main's conductance, heads included, at every corner. R_F stays one w 2 µm segment of 3.6 µm. The replica's input MIM is 15 units and its filter MIM 18 units of 5 by 5 µm (0.80 and 0.95 pF at tt against 0.80 and 0.98 pF). The wire estimates now count a met1 strap over every drain strip at 0.1 fF/µm.

The smaller junctions widened the TIA by 21 % at tt and 23 % at ff, and the narrower fingers lowered the inverter currents. With the diode loads at 0.302 the `tia` bench gave 1018 MHz at tt and 891 MHz at ff, and the `model` bench at tt trained codes 2 from the eye optimum at both lengths with 10.69 mV rms of noise at the slicer at code 15 (1e-11.9 estimated there, against 9.13 mV and 1e-14.9). The diode loads are now 0.315 of the inverter. The main loop tool gave these figures at tt, ss and the two crossings before the choice (schematic, fingers written with `m`).

| Diode load, shunt | tt | ss | ss, −20 °C | ff, high R and C |
|---|---|---|---|---|
| 0.302, 8.50 kΩ | 1019 MHz, 0.21 dB | 931 MHz, 1.49 dB | 660 MHz, 1.93 dB | 655 MHz |
| 0.315, 8.50 kΩ (fitted) | 942 MHz, 0.01 dB | 883 MHz, 0.95 dB | 637 MHz, 1.49 dB | 583 MHz |
| 0.325, 8.50 kΩ | 882 MHz, 0 dB | 845 MHz, 0.61 dB | | |
| 0.33, 8.50 kΩ | 853 MHz, 0 dB | 826 MHz, 0.47 dB | 609 MHz, 1.05 dB | 513 MHz |
| 0.33, 10.8 kΩ | 905 MHz, 0 dB | 864 MHz, 0.87 dB | | |
| 0.345, 12.7 kΩ | 840 MHz, 0 dB | 829 MHz, 0.62 dB | 642 MHz, 2.01 dB | 484 MHz |
| 0.36, 8.50 kΩ | 669 MHz, 0 dB | 697 MHz, 0 dB | | |

A ratio that brings tt back to 841 MHz leaves ff with high R and C under the specification's 550 MHz, so 0.315 restores the peaking at ss and keeps 33 MHz there. The `tia` bench (schematic) before and after:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Transimpedance | 56.72 dBΩ | 56.83 dBΩ | 58.20 dBΩ | 58.22 dBΩ | 55.09 dBΩ | 55.08 dBΩ |
| Bandwidth | 841 MHz | 942 MHz | 860 MHz | 883 MHz | 726 MHz | 739 MHz |
| Peaking | 0.00 dB | 0.01 dB | 0.94 dB | 0.96 dB | 0.00 dB | 0.00 dB |
| Replica phase margin | 72.2° | 78.6° | 67.2° | 75.6° | 81.4° | 85.5° |
| Step error | 0.002 % | 0.001 % | 0.001 % | 0.001 % | 0.003 % | 0.003 % |
| `rep_out` − `tia_out` in the dark | +11.25 mV | 0.0005 mV | +15.27 mV | 0.0002 mV | +30.23 mV | 0.0002 mV |
| The same at the photodiode | 16.4 µA | 0.0 µA | 18.8 µA | 0.0 µA | 53.2 µA | 0.0 µA |
| Front end and reference power | 6.30 mW | 5.97 mW | 4.36 mW | 4.05 mW | 11.53 mW | 10.00 mW |

At the crossings the bench now gives 57.35 dBΩ, 637 MHz and 1.49 dB of peaking at ss and −20 °C (624 MHz and 1.23 dB before), and 57.66 dBΩ and 583 MHz at ff with high R and C (562 MHz before), with a replica phase margin of 79° or more. The dark offset is 0.0005 mV at both. The trained codes and the noise moved as follows (`model` bench, schematic blocks, worst of the four training runs, before on the previous blocks).

| `model` bench | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| 10 m trained code, optimum | 7, 7 | 6, 7 | 6, 3 | 6, 4 | 11, 10 | 11, 10 |
| 50 m trained code, optimum | 15, 15 | 14, 15 | 14, 7 | 14, 7 | 15, 15 | 15, 15 |
| Slicer noise at the trained 50 m code | 9.13 mV | 9.78 mV | 12.64 mV | 13.07 mV | 5.88 mV | 6.10 mV |
| The same at the photodiode | 3.01 µA | 3.20 µA | 2.99 µA | 3.15 µA | 2.83 µA | 2.94 µA |
| Error-rate estimate at that code | 1e-14.9 | 1e-13.6 | 1e-13.0 | 1e-12.4 | 1e-16.3 | 1e-15.4 |

At tt both lengths now train one code from the optimum, which the specification allows, and ff trains as before. At ss the 10 m error fell from 4 to 2 codes and the 50 m error stays at 8, both still over the limit. The error-rate row keeps 0.45 decades at ss. The `wake` bench at ss gives 39.7 ns against 39.9 ns before (schematic). The `lane`, `offset` and `swing` benches were not run with the drawn fingers.

**Replica and main TIA in different model bins.** The kit bins its transistor models by finger width (at L 0.15 µm the bins change at 0.55, 1, 3, 5 and 7 µm). In an operating point at tt with 0.9 V on gate and drain (schematic), a 24 µm nfet stripe carries 13 % more current than eight 3 µm fingers. The replica's 3 and 2 µm nfets and 0.9 µm loads were in other bins than the main's 24 and 16 µm stripes and 7.2 and 4.8 µm loads, so the two tripped 11 to 30 mV apart in the dark (`tia` bench at tt, ss and ff on the previous blocks, schematic). With the same fingers in both, the offset is under 0.001 mV at tt, ss, ff and both crossings.

**Corner threshold shift follows the instance width.** Written with `nf=8`, the main TIA still tripped 2.1 mV from the replica at ss and ff (`tia` bench, schematic), while tt agreed within 0.001 mV. The kit scales the threshold shift of its ss and ff corners by the instance's total width, not by its finger width, so a 24 µm instance of 3 µm fingers shifted less than the replica's 3 µm device. Extraction returns every finger as its own device, so the fingers are written with `m`, and the offset is gone at every corner.

**DAC range with the replica offset.** The DAC's threshold is the photocurrent at which `tia_out` crosses `rep_out`, so the replica offset, taken through the TIA's DC transimpedance, shifts the whole range. With `rep_out` above `tia_out` every code's threshold lies lower by that current, and the `dac` bench, which finds the thresholds of the top and bottom codes from that crossing, already carried it. The calibration needs thresholds up to the one level of 320 µA at 10 m (200 µA average) and down to the zero level of 16.7 µA at 50 m (41.7 µA average). The DAC covers −64 to +446 µA at its nominal step. The `dac` bench (schematic, the worse of −20 and 85 °C, before on the previous blocks) gives:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Replica offset at the photodiode (`tia` bench) | 16.4 µA | 0.0 µA | 18.8 µA | 0.0 µA | 53.2 µA | 0.0 µA |
| Threshold at the top code | 420.9 µA | 440.8 µA | 355.5 µA | 371.3 µA | 481.9 µA | 527.4 µA |
| Margin above the 10 m one level | 100.9 µA | 120.8 µA | 35.5 µA | 51.3 µA | 161.9 µA | 207.4 µA |
| Threshold at the bottom code | −80.2 µA | −64.5 µA | −70.3 µA | −54.7 µA | −94.7 µA | −77.5 µA |
| Margin below the 50 m zero level | 96.9 µA | 81.2 µA | 87.0 µA | 71.4 µA | 111.4 µA | 94.2 µA |

The offset took about 16 µA of reach at ss, where the top code is shortest, and the `dac_top` row (at least 350 µA) now holds with 21.3 µA to spare instead of 5.5 µA. The bottom end gives up as much and keeps at least 71 µA below the 50 m zero level, so both lengths stay inside the range at every corner.

**DAC carries under mismatch.** The binary DAC's 0.53 by 1 µm units spread by about 8 to 10 % each, so its carries stepped by about 0.5, 1.1 and 1.6 LSB (1 sigma) at 47 to 48, 63 to 64 and 127 to 128, and the 10 m code sits near 132, on the top carry. The three top bits now drive seven unary cells of 32 units through a thermometer decoder in the front end, so no code step switches more than 31 units against 32. The units are 1.06 by 2 µm, four times the area, and a ring of dummy units closes the array. Without mismatch the carries at 31, 63, 95 and 127 step by 5.8 to 6.7 mV at the slicer input at 50 m, against 6.4 mV at the codes around them (a sweep of every code in the `offset` deck at tt, schematic). The decoder's inputs each see one equal inverter, and the five low bits pass two inverters. They still switch about 0.1 ns ahead of the cells, so the `dac` bench's steps from 95 to 96, 127 to 128 and 159 to 160 drop 31 units (0.97 cell) for that time at tt, ss and ff, and no cell switches out of turn (schematic).

**Pedestal on low-threshold PMOS.** The pedestal mirror used `pfet_01v8_lvt`, which the specification does not allow. It is now regular PMOS at 1 µA/µm. The diode then needs 1.22 V at ss and −20 °C, which leaves `xpedn` 0.48 V of drain, and the output keeps 0.83 V. The pedestal gives 62.3 to 62.6 µA at tt and 52.3 to 53.2 µA at ss, where it follows `ib_dac` down (`dac` bench, top code, schematic). The TIA keeps its rows at ss with the larger devices on `pd` (58.2 dBΩ, 840 MHz against 860 MHz before, step error 0.11 %, replica phase margin 67.2°, `tia` bench, schematic).

**Switch drops understated.** The comments gave under 60 mV for `xdacen` at 510 µA and under 80 mV for the top bit's switch at ss, while the operating points gave 218 and 137 mV. The switches now take about 1 µm per 16 µA of their bit, `xdacen` is 40 µm wide, and each comment gives the drop that the `dac` bench reads at the top code at ss and 85 °C (106 mV at `xdacen`, 68 mV at a cell, 53 to 105 mV at the binary bits). Every unit keeps at least 0.66 V of drain there.

**Charge at a code step.** While a cell is off, its units pull its drain to ground. When its switch closes, the drain charges to `dsum` from `pd`, so the current through `xdacen` peaks at 460 to 860 µA for about 0.1 ns on each step and carries 50 to 83 fC above the new level within the first nanosecond (`dac` bench, tt, ss and ff at −20 and 85 °C, schematic). The same step kicks `ib_dac` by about 12 mV through the units' gate-drain capacitance, and it recovers within about 20 ns, well inside the six words that the calibration lets each probe settle. Nothing was changed for it.

**Drawn TIA stage outputs loaded by their switch nodes.** In the first drawing of `tia_core`, met2 ran over the drain and the source strips of every pfet finger, so each stage output lay beside the node between its series switch and its inverter over the whole 15 or 10 µm finger. The extracted wiring capacitance (`signoff extract` of the region alone, capacitance only) was 79.7, 66.1 and 66.1 fF on `n1`, `n2` and `tia_out`, of which 47.6, 36.6 and 35.3 fF went to the switch nodes, against the schematic's estimates of 11.5, 8.3 and 10 fF. The pfets are now stacked as switch, load and amplifier and the nfets as amplifier, load and switch, so the output runs on met2 only from the foot of the amplifier pfet to the head of the amplifier nfet, and the load drains reach the output through their own gate bars. The same extraction now gives 61.6, 50.0 and 53.6 fF, of which 32.7, 22.6 and 22.2 fF go to the switch nodes. What is left comes from the met1 strips beside each gate, which every finger of that width carries. The `tia` bench has not been run on the extracted netlist.

**Wire estimates in a drawn region.** LVS of the drawn `tia_core` against `ip/rx_frontend.spice` fails with "the schematic holds ideal elements", because `tia_core`, `tia_amplifier` and `replica_core` still carry their `cwire` estimates. The drawn region matches the schematic without those lines, and the extraction replaces them, so they must go when the layout is adopted.

**Unit implants too close in the drawn DAC.** Each unit of the first drawn array carried its own nsdm, 0.07 µm from its neighbour's, and KLayout reported 350 nsdm spacings under 0.38 µm in `input_dac`. The decoder's pfets, 1.2 µm apart, did the same with psdm. Every unit row and every decoder device row now carries one continuous implant stripe, and `input_dac` passes DRC in KLayout and Magic.

**ib_dac coupled to the unary drains in the drawn DAC.** The first drawing joined the unit gates of every row with a met3 line beside the met3 drain tracks. Its extraction gave 20 to 26 fF from `ib_dac` to each unary cell's drain and 513 fF of wiring on `ib_dac` (`signoff extract` of `input_dac` alone, capacitance only). That adds to the units' own gate-drain overlap through which a code step kicks `ib_dac` (see Charge at a code step). The gates are now joined in met1 beside their contact bars, with met3 only over dummy units, and the extraction gives 9 to 13 fF to each unary drain and 402 fF on `ib_dac`, against 580 µm² of unit gate area on that node. The `dac` bench was not run on the extracted region.

**Bias loop without a direct DC solution.** Under `set ngbehavior=hsa`, which the kit needs, every operating point of a deck that held the `bias` block needed dynamic gmin stepping, and in a DC sweep every point needed it again. The block alone at ff and −20 °C, its outputs held at 0.8 V and one of them swept over nine points, took 2,530 iterations with gmin stepping at all ten analyses. With gmin and source stepping disabled, direct Newton iteration found no operating point in 3,000 iterations. The constant-gm core alone converged directly, and so did the threshold-referenced loop alone at ff and −20 °C, but with its current source `xctp2` driven from the core's `pg` the loop failed at every corner, and fed from an ideal `pg` it still failed at six of seven corner and temperature pairs. An ideal capacitor for the MIM, ideal resistors for the poly ones, and removing the compensation, the reset clamps, the start-up or the DAC outputs changed nothing, and a `.nodeset` on a few loop nodes was enough, so the loop's Newton iteration had a small basin around its operating point. The loop has two gain stages, `xctn1` into `xctp2` at `gf` and `xctn2` into the diode `xctp1`, and from the initial guess `xctn2` was driven between cut-off and triode from one iteration to the next. `xctn2` is now degenerated by about 10 kΩ of res_high_po (w 1, l 30), which holds its gm near 1/R, and it is 12 µm wide, so it stays in saturation (Vds 0.17 V against Vdsat 0.13 V at ss and −20 °C). About 6.7 kΩ or less, or the degeneration at the old width, failed again at one or more corners. The block's operating point and the nine-point sweep now converge directly at tt, ss and ff and at −20, 27 and 85 °C, in 120 to 400 iterations for all ten analyses. `python3 tools/bias_loop.py` gives a loop gain crossing at 6.4 to 11.6 MHz (13.8 to 26.7 MHz before), a phase margin of 87.5 to 89.3° and a gain margin of 23.9 to 27.5 dB (19.9 to 23.3 dB before), and the start from `rstb` at 1 ns and 0.2 ns steps ends on the operating point. The `bias` bench gives `ib_dac` of 19.79, 17.41 and 23.35 µA (19.81, 17.42 and 23.37 before) and a drift of 0.295, 0.486 and 1.372 % (0.280, 0.502 and 1.356 %) at tt, ss and ff (schematic).

**DC points that still need gmin stepping.** The fix above does not reach every deck. Four cases remained: the `ctle` bench at every operating point, the postamplifier's second stage alone away from 27 °C, the `dac` deck at ff and −20 °C with the DAC at its top code from 230 µA of photocurrent up, and the detector sweep of the adaptation path. None of them comes from a node without a DC path, a loop with two stable points or a step in a device's characteristic. Each is the same failure of ngspice's Newton iteration from its own starting point, and it also appears in decks of one to three transistors. `python3 tools/direct_op.py --corner C [--temp T] [CASE]` solves the cut-down decks below with gmin, source and transient stepping off, and prints the last two iterates of every node that has not settled (schematic devices, revision a9b846d).

| Case | Contents | tt | ss, 85 °C | ff, −20 °C | tt, −20 °C | tt, 85 °C |
| --- | --- | --- | --- | --- | --- | --- |
| `switch` | one nfet_01v8 W2 L0.15, gate at vdd, fed 20 µA | direct | direct | cycles | direct | direct |
| `cascode` | 833 Ω load, lvt W22 at 1.39 V, tail W52 L0.5 mirrored from 20 µA | cycles | cycles | direct | direct | cycles |
| `postamp_stage2` | the postamplifier's second stage with its mirror and enable switches | direct | cycles | cycles | direct | cycles |
| `ctle` | the CTLE alone at code 0, ideal inputs and 20 µA reference | direct | cycles | cycles | cycles | direct |

In every failed run that was followed the iteration locks into an exact cycle. The lone switch at ff alternates between 0.3933 and −1.0045 V on its drain, whose answer is a few millivolts, at 100, 101, 400 and 1001 iterations alike. The `cascode` at tt repeats 2.204, −8.592, −0.114 and 0.272 V on its common source (answer 0.606 V), and the `ctle` at ss repeats 0.684, −3.934, −0.092, 0.028 and 0.213 V on `srcp`, read at 100 to 111 iterations. Junction areas of zero and a swapped drain and source change nothing, and a `.nodeset` of 0 V on the drain, which is the starting value itself, converges in 8 iterations. The cycle therefore starts in the first iterations, in which BSIM4 evaluates every MOSFET at its own initial bias (Vds 0.1 V, Vgs 0.1 V above vth0) instead of at the node voltages. The device step limits, which hold each device's Vgs and Vds near their last values while the node moves by volts, are the likely reason that it never ends. In the stacks the common-source node swings between a state with the input device cut off and the tail saturated, where only the tail's output conductance holds the node, and a state volts below ground. A `.nodeset` near the answer on that node (0.6 V against 0.606 V) or on the output (1.3 V against 1.295 V) converges in 7 or 8 iterations. A `.nodeset` of 0 V on the enable switches' drains converges the `ctle` at ss and ff and `postamp_stage2` at ff, and leaves `postamp_stage2` at ss and at tt and 85 °C in exactly the cycle of the `cascode` at those points.

The earlier leads do not hold. The lvt pair, the enable switch and the temperature change only which decks land in a cycle, as the table shows (the `cascode` holds no switch, and a regular-Vt pair or a tail straight to ground failed at other corners in the same decks). With an ideal current for each tail the second stage converged directly at all nine corner and temperature pairs, because the common-source node then never loses its current. The CTLE's open bank plates are the only nodes that reach ground only through off devices. They swing by tens of volts in the failed runs, but a `.nodeset` of 0.02 V on all eight leaves the `ctle` at ss cycling on its outputs. The lone switch's drain current is smooth through Vds = 0 at ff and −20 °C (3.44 to 3.46 mS from −5 to 5 mV). In a copy of the `dac` bench's deck at ff and −20 °C (`signoff sim signoff/citral.toml dac --corner ff`, revision a9b846d) with the CTLE replaced by 1 MΩ loads, the operating point converged directly at 0 and 200 µA and cycled at 230 µA between 0.261 and −1.290 V on `pd` and −0.774 and −0.020 V on the unit drains, although the answer moves smoothly from 200 to 300 µA (`pd` 0.829 to 0.845 V, unit drains 0.751 to 0.763 V). Its 20 µA sweep from 180 to 600 µA stepped at 7 of 22 points. With a `.nodeset` of every node at its answer, the operating point at 230 µA converged directly in 8 iterations, with the CTLE in place as well as without it. In a copy of the detector bench's deck (`signoff sim signoff/citral.toml detector --corner tt`, revision a9b846d) the operating point at zero input fails to converge directly with the regular-Vt pair as well as with the lvt pair, on the comparator's plate and output-swap nodes. As it stands, the 61-point sweep needs stepping at every point (41,415 iterations), and at 53 points with the regular-Vt pair (33,805). With a `.nodeset` of every node at the zero-input answer, both sweeps converged directly at every point, in 509 and 511 iterations, so once a point has needed stepping the following points fail from it as well.

A start other than BSIM4's own is what converges these decks, and in ngspice only a `.nodeset`, the transient operating point or a changed option gives one. None of those was adopted in a bench. No block change was made either, because none of these blocks is wrong, and because the cycle reaches circuits as plain as a switch under a current source, so a change to one block would only move it elsewhere. The benches keep their gmin stepping, and the `signoff/pending` row gives the reason.

**Replica loop on a schematic without wiring.** Once the front end was drawn, the `tia` bench opened a schematic `replica_core` for the replica's loop gain, which left out the 15 to 19 fF of wiring on each drawn stage output, and gave 83.4° at tt and 80.4° at ss. The extracted netlist is flat, so `make extracted` now also writes a copy of it (`tools/open_replica.py`) in which the last of the four segments of the replica's R_F ends on a new port, and the replica amplifier's output becomes a port too. The tool follows the string from `xtia_rep_in` through its unnamed nets and fails unless it finds exactly four segments. The bench places the copy beside `xdut` with its own photodiode at the 50 m average, its own reference, CTLE load and supply source, and takes the loop gain by Tian's voltage and current injection between the two ports. It gives 76.3° at tt and 73.6° at ss (`tia`, extracted replica, `signoff sim` at each corner; the ss run was stopped after its AC runs, once the loop and the transimpedance rows were printed), and the bench's other figures at tt are those that the README gives (56.5 dBΩ, 756 MHz, 0.09 % and 0.03 mV), because the copy shares only ideal sources with `xdut`. The copy doubles the circuit in the bench's transients, so the `tia` bench at tt took 780 CPU seconds on a machine loaded with seven to nine other runs, against 233 before on a machine shared with seven (see Extracted decoupling too slow to simulate). The bench without the copy was not rerun under the same load.

**Noise, start and sizing tools without wiring.** `tools/noise.py`, `tools/start.py` and `tools/size_tia.py` included `ip/rx_frontend.spice`, which lost its wire estimates when the block was drawn, so `make noise` left out the 50 to 63 fF on each stage output. They now include the merged extracted netlist of `make extracted` and stop with a message when it is missing. The noise tool groups the extracted devices, which carry only numbers, by the nets that they touch, and follows a resistor string through its unnamed nets to the named nets at its ends. The schematic's hierarchy had also put the whole TIA under "other". At tt and the 50 m point (`tools/noise.py --corner tt`, before on the schematic front end without wiring, after on the extracted front end) the figures moved as follows.

| Figure at tt | Schematic without wiring | Extracted |
|---|---|---|
| Slicer input, 1 MHz to 20 GHz | 6.35 mV rms | 6.11 mV rms |
| Slicer input, 10 MHz to 1 GHz | 4.73 mV rms | 4.81 mV rms |
| At the photodiode, 10 MHz to 1 GHz | 1.251 µA rms (39.7 pA/√Hz) | 1.268 µA rms (40.3 pA/√Hz) |
| Photodiode density at 1 GHz | 52.7 pA/√Hz | 54.1 pA/√Hz |
| Largest group at the photodiode | "other" (the TIA), 0.966 µA rms | TIA inverters, 0.966 µA rms |

The wiring lowers the noise far above the band, where it rolls off the chain, and raises the noise gain near 1 GHz, so the in-band figures grow by about 1.5 %. The chain's transimpedance at 1 MHz stays 2.996 kΩ. The `model` bench takes its noise from its own `.noise` runs on the extracted netlist, so its figures in the README do not move. `make start` and `tools/size_tia.py` were not rerun.

## CTLE

**Tail in triode at ss.** With a 100 µm input pair and a 150 µm tail, the sources sat at 0.16 V at ss and the tail's resistance shunted the degeneration, so the DC gain rose from 0.75 at tt to 1.22 at ss. The input pair was widened to gm/ID 18 and the tail and enable switch were widened, which leaves the tail 0.18 V of drain against 0.11 V of saturation at ss.

**Code 0 peaking from tail capacitance.** With 400 µm tails, code 0 peaked at 2.9 dB at ss, over the 2 dB limit, because the tail drain capacitance forms a zero with the degeneration resistor. The tails are now 270 µm (1.22 dB at ss).

**Tail current short.** A mirror ratio of 50 gave about 0.9 mA, because the tails sit at 0.2 V of drain against the diode's 0.63 V. The ratio is 54, with an always-on switch in the reference leg that matches the enable switch.

**Large-signal asymmetry at ss (open).** The slope is 1.14 at +67 mV input and 0.77 at −67 mV, because the tail nears triode when the input falls. Wider devices improved it but raised code 0 peaking at ss to 1.64 dB, so the margin on the limit was kept.

**Tail noise (open).** Each tail's channel noise current reaches the outputs differentially, because the tails are separate, and the degeneration refers it to the input through about 0.8 kΩ. After the TIA change the tails give 24 % of the chain's noise power at the photodiode from 10 MHz to 1 GHz at tt and 38 % at ff. A lower gm/ID would cut it, but the tails have only 76 mV of drain above saturation at ss.

**Output common mode (open).** With a fixed 20 µA reference the output common mode is 1.07 V at ss and 1.45 V at ff, outside the 1.2 to 1.35 V window.

**Regular reference and tails.** The reference and tails were nfet_lvt for headroom alone. As regular nfets of the same sizes they keep the tails at 185 mV of drain against 107 mV of saturation at ss (184 and 108 mV with nfet_lvt), at 1.04 mA. Their larger drain capacitance raises code 0 peaking at ss from 1.22 to 1.46 dB. The bias bench now loads `ib_ctle` with the same regular diode and its switch.

| `ctle` bench, schematic | Before, tt, ss, ff | After, tt, ss, ff |
|---|---|---|
| Peaking at code 0 | 0.92, 1.22, 0.47 dB | 1.15, 1.46, 0.65 dB |
| Peaking at code 15 | 9.19, 9.65, 7.64 dB | 9.43, 9.85, 8.02 dB |
| DC gain | 0.730, 0.862, 0.652 | 0.717, 0.848, 0.628 |

**Regular tails add noise.** `python3 tools/noise.py --corner tt` (schematic) gives 0.622 µA rms at the photodiode from 10 MHz to 1 GHz from the regular tails against 0.547 µA rms with nfet_lvt, with most of the rise below 100 MHz (46.8 against 39.3 pA/√Hz at 30 MHz), and 1.140 against 1.101 µA rms for the whole chain. The `model` bench (schematic blocks, model) estimates an error rate of 1e-14.1, 1e-12.8 and 1e-14.8 at tt, ss and ff at the trained 50 m code, against 1e-14.9, 1e-13.0 and 1e-16.3 in the previous revision's sign-off run. Longer tails could cut the low-frequency part, but their drain capacitance sets the code 0 peaking, so they were left at 270 by 0.25 µm.

**Input pair kept on nfet_lvt.** A regular pair at 0.85 V of input common mode sits higher in Vgs, so the sources fall and the tails lose their drain voltage. An operating-point and AC deck of the `ctle` bench's circuit at ss, with regular tails, gave the figures below. A regular pair keeps the tails' headroom only at 600 to 800 µm, and its capacitance then cuts code 15 peaking to the limit or below it. The pair stays nfet_lvt for that reason.

| Input pair at ss | Tail drain above saturation | Code 0 | Code 15 | −3 dB frequency, code 0 |
|---|---|---|---|---|
| nfet_lvt, 200 µm | 78 mV | 1.46 dB | 9.85 dB | 14.6 GHz |
| regular, 200 µm | 20 mV | 0.74 dB | 7.20 dB | 8.6 GHz |
| regular, 400 µm | 54 mV | 0.50 dB | 7.99 dB | 5.4 GHz |
| regular, 600 µm | 72 mV | −0.13 dB | 7.31 dB | 3.6 GHz |
| regular, 800 µm | 85 mV | −0.76 dB | 6.37 dB | 2.6 GHz |

**Bench driven by ideal sources.** The `ctle` bench fed both inputs from ideal 0.85 V sources through 50 Ω and both references from ideal 20 µA sources. On the chip the CTLE sits on `tia_out` and `rep_out` of the front end and takes `ib_ctle` from the bias block, whose constant-gm current follows the corner. The bench now drives the extracted front end at the 50 m point (DAC code 53, 41.7 µA) with the bench photodiode, bond wires, pad ESD and `vpd` return of the `tia` bench, takes `ib_ctle` and `ib_post` from the bias block, and injects the AC signal as photocurrent. The peaking and the DC gain are taken from the ratio of the differential output to the CTLE's own input, `rep_out` minus `tia_out`, at 625 MHz against 10 MHz, so the TIA's response stays out of them. The bench also prints `tia_out_v`, `rep_out_v` and `input_cm_v`. Each of its 17 operating points needs gmin stepping at tt, ss and ff (see DC points that still need gmin stepping), and ngspice took 3 to 12 s a corner on a shared machine. With the ideal sources, moving the common mode to 0.79 V at ss and −20 °C gave 6.95 dB at code 15. On the chip the bias block gives 15 µA there, the tails carry 0.68 mA instead of 1 mA, and the same CTLE gave 9.11 dB. The worst corner on the chip is ss with low R and C instead, where the bias block gives 28.4 µA and code 15 gave 6.33 dB.

**Tail drain resistance at low R and C.** The operating points of the new bench confirm that the tails shunt the degeneration. Each tail's drain conductance sits in parallel with half of the 1.6 kΩ degeneration resistor, so its resistance sets how much of the resistor and the bank the pair sees. At ss with low R and C the 1.44 mA tails keep only 173 mV of drain against 121 mV of saturation, and their resistance of 613 Ω is below the resistor's half of about 725 Ω. The same mechanism makes the DC gain rise as the input common mode falls. With `tia_out` and `rep_out` held by sources and the bias block in place, the DC gain at ss is 0.82 at 0.847 V, 0.97 at 0.80 V and 1.34 at 0.75 V. Not all of the shortfall is headroom, though. Raising `tia_out` at ss with low R and C from 0.864 to 0.95 V, which leaves the tails 242 mV, gave only 7.78 dB, and ff at 85 °C with low R and C, where the tails keep 305 mV, gives 7.79 dB. The low resistor and MIM corner alone holds code 15 under 8 dB.

| Tail of the previous CTLE | ss | ss, −20 °C | ss, low R and C |
|---|---|---|---|
| `ib_ctle` | 19.0 µA | 15.0 µA | 28.4 µA |
| Tail current | 0.99 mA | 0.68 mA | 1.44 mA |
| Drain voltage against Vdsat | 187 against 106 mV | 121 against 68 mV | 173 against 121 mV |
| Drain conductance | 0.84 mS | 1.03 mS | 1.63 mS |

**Wider tails on fingers, and larger banks tried.** The tails are now 60 fingers of 6 µm at L 0.25 µm on shared drains, mirrored from one 6 µm finger (ratio 60), instead of one 270 µm stripe at ratio 54. At 2.8 µA/µm they run at gm/ID 16 at ss against 15 before, which lowers Vdsat at ss with low R and C from 121 to 109 mV and the drain conductance from 1.63 to 1.40 mS. A wider single stripe would have added drain junction on the degeneration node and raised code 0 peaking at ss, while the shared drains hold that junction near the old stripe's. Wider tails still cost code 0 peaking. At 464 µm (4 µm fingers, gm/ID 17) code 15 at ss with low R and C reached 7.52 dB without any other change, but code 0 at ss rose to 2.38 dB. Tails of L 0.5 µm at the same width lost more to their larger Vdsat than they gained in output resistance (5.47 against 6.39 dB at code 15 at ss with low R and C, both 300 µm on 5 µm fingers), and at the same density their width raised code 0 at ss to 4 dB. Larger banks were tried, with the switches widened in proportion so that their Ron·C stays above 6 GHz at ss, because the low R and C corners put the bank's zero highest. On their own, the new tails gave 6.78 dB and a bank 1.3 times larger 7.55 dB at ss with low R and C, and both together 8.05 dB. That bank, however, cost the error-rate row at ss. The ss lane trains its 50 m code to the end stop, code 15 (see Balance away from the eye optimum), and there the larger bank took the `model` bench's estimate at ss from 1e-15.2 to 1e-10.9, under the row's 1e-12. With the new tails the same bench at ss gave 1e-14.4 with the first bank and 1e-12.9 with a bank 1.1 times larger, which gives 7.22 dB at code 15 at ss with low R and C. That bank was kept for a while, but its larger step moved the 50 m eye optimum a code down at tt and ss, away from where the adaptation settles (see 50 m adaptation at tt lost to two mends, under Corners). The bank is the first one again, with the tails on fingers, and code 15 gives 6.78 dB at ss with low R and C, which stays listed in `signoff/pending` as `crossed_ctle_peaking`. The trial figures of this paragraph come from the bench's circuit with `tia_out` and `rep_out` held by sources at the bench's levels and the bias block in place, which reproduces the bench within 0.01 dB. The input pair, the loads, the degeneration and the enable switches are unchanged, so the TIA sees the same load.

The table gives the `ctle` bench before the change (one 270 µm tail stripe) and now (tails on fingers, the first bank), each run once with `signoff sim` at the corner (`tools/crossed.toml` for the crossings), with the extracted front end and the other blocks as schematics. The skewed crossings were run on the present CTLE alone. The first column gives `tia_out` at the 50 m point, which the change does not move.

| Corner, `tia_out` | Code 0, before / now | Code 15, before / now | DC gain, before / now | Output common mode, before / now | Power, before / now |
|---|---|---|---|---|---|
| tt, 0.864 V | 1.14 / 1.05 dB | 9.41 / 9.37 dB | 0.705 / 0.708 | 1.276 / 1.274 V | 3.56 / 3.57 mW |
| ss, 0.847 V | 1.51 / 1.51 dB | 9.89 / 10.17 dB | 0.824 / 0.789 | 1.101 / 1.122 V | 3.38 / 3.26 mW |
| ff, 0.887 V | 0.61 / 0.53 dB | 7.88 / 7.68 dB | 0.634 / 0.654 | 1.421 / 1.386 V | 3.95 / 4.24 mW |
| ss, −20 °C, 0.791 V | 1.35 / 1.37 dB | 9.11 / 9.31 dB | 0.879 / 0.857 | 1.310 / 1.311 V | 2.32 / 2.31 mW |
| ff, 85 °C, 1.71 V, 0.880 V | 0.63 / 0.58 dB | 7.79 / 7.74 dB | 0.656 / 0.659 | 1.071 / 1.066 V | 4.67 / 4.70 mW |
| ss, low R and C, 0.864 V | 0.86 / 0.90 dB | 6.33 / **6.78** dB | 0.936 / 0.876 | 1.043 / 1.057 V | 4.91 / 4.80 mW |
| ff, high R and C, 0.867 V | 0.95 / 0.85 dB | 10.82 / 10.65 dB | 0.622 / 0.641 | 1.472 / 1.439 V | 2.66 / 2.87 mW |
| fs, −20 °C, 0.860 V | 1.37 dB now | 9.08 dB now | 0.734 now | 1.279 V now | 2.83 mW now |
| sf, 85 °C, 0.805 V | 0.68 dB now | 9.10 dB now | 0.726 now | 1.103 V now | 3.81 mW now |

The codes stay monotonic at every corner, and the DC gain moves by at most 0.011 dB over the codes. The output common mode still leaves the 1.2 to 1.35 V window at ss, ff and three crossings, because it follows the bias block's current (see Output common mode). The old deck with ideal sources at 0.79 V and −20 °C gives 8.59 dB at code 15 against 6.95 dB.

**Input level reach.** A TIA with low-threshold nfets would put `tia_out` about 50 to 65 mV lower. The figures of this paragraph were taken with the bank 1.3 times the first, and the first bank reaches less. With `tia_out` and `rep_out` held by sources at a chosen level and the bias block in place, code 15 at ss and −20 °C keeps 7 dB down to 0.732 V of `tia_out`, against 0.751 V before, and gives 8.45 dB at 0.75 V. At 0.80 V it gives 10.14, 10.34 and 8.80 dB at tt, ss and ff, but only 5.67 dB at ss with low R and C (3.89 dB before), where the tails are left with 126 mV of drain at 1.3 mA. That crossing would need less tail current from the bias block or more input level, which the CTLE alone cannot give.

**Other benches after the change.** The runs below were made once each with `signoff sim` on the changed CTLE while its bank was 1.3 times the first, with the extracted front end, and were not repeated with the first bank. The `wake` bench settles in 60.1 ns at ss (61.3 ns before, on a copy with the previous CTLE) and 52.7 ns at ss and −20 °C. The `swing` bench gives 0.11 dB of compression at tt and 0.08 dB at ss (0.04 and 0.08 dB before), because the top code now peaks more. The `supply` bench gives 1.21 V/V at 452 MHz at ss (1.08 V/V before), and 0.03 % between transient and AC. The `tia` bench at ss gives 57.7 dBΩ and 705.8 MHz, as before. `python3 tools/noise.py --corner tt` gives 1.237 µA rms at the photodiode from 10 MHz to 1 GHz against 1.274 µA before, with the tails at 0.594 against 0.651 µA, while the slicer input rises from 4.78 to 5.21 mV rms over the same band because code 8 peaks more. The `model`, `lane` and `offset` benches were not run, so the error-rate estimate and the adaptation codes with the larger bank are not known yet. With every bank switch at 0.42 µm (`tests/faults/ctle_switch_min_width.patch`) the `ctle` bench at ss gives 6.59 dB at code 15 with the tails on fingers and the first bank and fails `ctle_peaking_high`, against 6.42 dB with the single tail stripe.

## Postamplifier, slicer and clock buffer

**Slicer memory.** The first slicer repeated its last decision for inputs of 1 mV and below, because its NAND latch loaded the two sense nodes unequally and a narrow precharge left about 20 mV on them. A wider precharge, a sense-node equalizer and equal inverter buffers fixed it.

**NAND latch too slow.** Behind the buffers, the NAND latch took four gate delays and 404 ps at ss against the 400 ps budget. It was replaced by cross-coupled inverters set and reset by NMOS pull-downs (326 ps at ss).

**Slow clock chain.** Four stages gave 175 ps at tt. The 50 Ω source can drive a wide NAND directly, so the chain is a NAND and one driver (110 ps).

**Postamplifier gain short.** The first cut gave 11.3 dB instead of 16 dB, because of the body effect of the degenerated lvt pairs and tail mirrors running 11 % high. The degeneration was retuned and the tails narrowed.

**Postamplifier tail headroom at ss.** With 1.25 kΩ first-stage loads the second-stage tail sat at 0.28 V at ss. The first-stage loads are now 1 kΩ, which leaves 0.44 V.

**Postamplifier compression at 10 m.** After R_F was raised for noise, the 10 m waveform at the top CTLE code reached the postamplifier with 559 mVppd at ss (303 mVppd at tt), and the low gain of 3.45 (10.8 dB) drove the second stage to 1645 mVppd, near the 2 Vppd that its tails can steer into the 833 Ω loads. The `swing` bench gave 1.38 dB of compression at ss and 1.34 dB at ss and −20 °C. With the stage outputs saved in the same decks, the second stage gave 1.43 dB of it at ss, while the first stage and the CTLE stayed within 0.1 dB. The first-stage degeneration that sets the low gain is now 1.95 kΩ instead of 1.05 kΩ, which lowers the small-signal gain in the `swing` bench from 3.23 to 2.15 at tt (10.2 to 6.7 dB) and from 3.45 to 2.42 at ss (10.8 to 7.7 dB). The switched branch is shorter and its switch narrower, so the high-gain response that the `model` bench measures in the lane stays within 0.6 % of its old value at tt, ss and ff, with the same −3 dB frequency. The bench now gives 0.10, 0.32 and 0.03 dB at tt, ss and ff, and 0.48 dB at ss and −20 °C. At ss the first-stage sources follow the input down to 0.17 V, where the tails run short of drain voltage, so that stage expands by 0.36 dB against 0.68 dB of compression in the second stage. The CTLE's low output common mode at ss (1.10 V, see CTLE) is the cause. The output common mode is unchanged, and the outputs at ss now stay between 0.84 and 1.54 V (0.77 and 1.60 V before), inside the slicer's input range.

A larger degeneration was tried and left out. The source capacitance of the first stage (tail, enable switch and gain switch junctions) forms a zero with the degeneration that lifts the low-gain response above 1 GHz. With 2.4 kΩ and the old 20 µm gain switch the compression at ss fell to 0.10 dB, but the model's 10 m balance at tt moved from code 7 to 6 while the eye optimum stayed at 7, and the trained code ended two codes from the optimum (`model` bench at tt). The ratio of low-pass to band power at code 6 and tt was 1.006, so the balance had little in hand, and with 1.95 kΩ and a 12 µm gain switch it is 1.002. With 1.95 kΩ the `model` bench gives a 10 m code error of 1, 1 and 2 codes at tt, ss and ff (1, 3 and 2 before). At ss the eye optimum moved from code 5 to 3, where the balance now lies. The 10 m eye at the optimum code is 250, 373 and 171 mV at tt, ss and ff (380, 544 and 258 mV before), against 3.3, 3.8 and 2.7 mV rms of noise. The 50 m eye moved by under 0.5 % (141.3, 184.0 and 94.3 mV).

**Postamplifier enable switches short of headroom.** The 10 µm series switches between the first-stage tails and sources dropped 46 mV at ss, which left the tails 33 mV of drain above saturation, against a comment of 10 mV. The figures come from an operating-point deck of the `ctle` bench's circuit at ss, with the CTLE's output at 1.07 V. Switches of 48 µm in the same place dropped 9.7 mV and left 70 mV, but their junctions add to the source capacitance that sets the low-gain response above 1 GHz, and the `swing` bench's small-signal gain at ff rose from 1.90 to 2.02. The switches now sit under the tails (40 µm in stage 1, 60 µm in stage 2) with an always-on copy in the reference leg, as in the CTLE. At ss they drop 8.6 and 8.7 mV, and the tails keep 69 and 216 mV above saturation. The high-gain response from the CTLE output stays within 1 % of the previous revision up to 2 GHz at tt, ss and ff. The low-gain response changes, because the old tail at ss ran near triode and its output resistance shunted the degeneration, and because the switch junctions have left the sources. At DC it falls by 5 % at ss, and at 1.25 GHz by 5 %, 10.5 % and 2.4 % at tt, ss and ff. The `model` bench (schematic blocks, model) still trains both lengths onto the eye optimum at tt (0 codes, after 1 and 833 words) and within one code of it at ff (1 and 0 codes at 10 and 50 m, after 2049 and 769 words). At ss the trained codes lie 4 and 9 codes from the optimum at 10 and 50 m, against 4 and 8 in the previous revision's sign-off run, in rows that were open already.

| `swing` bench, schematic | Before, tt, ss, ff | After, tt, ss, ff |
|---|---|---|
| Compression with the 10 m waveform | 0.096, 0.251, 0.027 dB | 0.106, 0.144, 0.024 dB |
| Small-signal gain, low gain | 2.152, 2.417, 1.910 | 2.128, 2.352, 1.897 |

**Postamplifier pairs kept on nfet_lvt.** Both pairs were tried as regular nfets in an operating-point and AC deck of the `ctle` bench's circuit at ss (CTLE at code 0, high gain, figures to the postamplifier output). A regular first-stage pair needs three times the width to keep its tails in saturation, and its gate capacitance on the CTLE outputs costs a third of the bandwidth. A regular second-stage pair at the same width loses 0.6 dB of gain, and at the width that restores the gain its capacitance on the first-stage loads costs 13 % of the bandwidth. Both pairs stay nfet_lvt for speed.

| Pairs at ss | Stage 1 tail above saturation | Stage 2 tail above saturation | Gain | −3 dB frequency |
|---|---|---|---|---|
| nfet_lvt, 16 and 22 µm | 69 mV | 216 mV | 15.25 dB | 3.36 GHz |
| stage 1 regular, 16 µm | −6 mV | 240 mV | 14.76 dB | 3.27 GHz |
| stage 1 regular, 48 µm | 71 mV | 215 mV | 16.39 dB | 2.33 GHz |
| stage 2 regular, 22 µm | 69 mV | 130 mV | 14.64 dB | 3.26 GHz |
| stage 2 regular, 28 µm | 69 mV | 152 mV | 15.21 dB | 2.92 GHz |

**Slicer input pair on regular nfets.** A deck of the clock buffer and slicer alone, with ±2.5 mV on each input through 833 Ω, 10 fF on each output and the bench clock through 50 Ω, measured the time from `clk_bit` to `q` at mid supply. At the postamplifier's 1.13 V output common mode at ss, a regular pair takes 374 ps at ss and 390 ps at ss and −20 °C, against 363 and 379 ps with nfet_lvt. Both meet the 400 ps budget, so the pair is regular. At 1.05 V and ss and −20 °C the regular pair takes 411 ps (384 ps with nfet_lvt), so the budget holds only while the postamplifier's output common mode stays near its present value.

**Error-rate estimate short at ss.** The drawn TIA, the regular CTLE tails and the unary DAC together raised the noise at the slicer, and at ss the estimate at the trained 50 m code fell to 1e-11.9 against the own row's 1e-12 (`model`, ss, schematic). About half of the noise power at the slicer lay above 1 GHz, where the CTLE peaking at code 15 passes the TIA's rising noise. Two MIMs of 3 by 3 µm, facing opposite ways, now put 40 fF across the first stage's outputs, a pole near 2 GHz. At ss and CTLE code 15 the noise at the slicer input fell from 13.59 to 11.33 mV rms, while the in-band noise referred to the photodiode stayed at 1.30 to 1.31 µA rms (`python3 tools/noise.py --corner ss --code 15`, schematic). With this pole the first stage's bandwidth no longer sets the chain's, so its lvt pair keeps its speed reason only through the CTLE's output load (a regular pair needs 48 µm, three times the gate load). A regular first-stage pair with this MIM was not tried.

## Adaptation path

**Integrator leak.** Swapping the detector currents directly at the integrator plates shared charge between the plates every word, a leak with a time constant of about 20 ns, so the result followed the signal. The currents are now swapped at cascode sources held at a fixed voltage.

**Plate cascodes in triode.** Cascodes biased at 0.12 V ran in triode with the plates at 0.88 V. PMOS cascodes with their gates at vss and plates reset to 0.45 vdd fixed it.

**Square law compressed.** The detector's output mirror ran short of headroom as the square-law current grew, compressing by 1.3 dB. A lower cascode bias (a PMOS diode, 0.35 V) fixed it.

**Filter trim range.** With 10 % steps no code reached ss or ff, and steps of 12 % left a die between two codes up to 6 % off, so the trim has 4 bits, which the logic finds by successive approximation on the ramp time of `rc_timer`. Four binary bits with steps under 6 % span about 1.74× with one code to spare at each end. At a fixed code the poles moved 1.73 to 1.86× from ss to ff, more than R·C of the 1 µm res_high_po loads and a large MIM plate (1.79×), and the search landed on code 0 at ss with the low-pass pole 6.1 % low. Two parts of that spread were not R·C of the loads. The pairs' output resistance (9 kΩ at ff and 23 kΩ at ss on the low-pass drains) sat across the loads, and cascodes with their gates at vdd now remove it. They leave the pairs at least 0.23 V and themselves 0.32 V above their saturation voltage at ss and ff. The loads and the timer's resistor are now res_high_po 0.35 µm wide. The kit widens the poly by 11 nm at ss and narrows it at ff, which offsets part of the sheet resistance's spread, so they spread 1.30× from ff to ss against 1.37× at 1 µm. The bits are also a little more than binary (each plate 2.0 to 2.1 times the one below), and the fixed plates were re-centred.

The poles also move with the transistor corner, which the timer does not copy. At the crossings of `make crossed` that take R·C furthest, the search found code 14 at ss with low R and C, where the poles were 7.0 % (low-pass) and 4.8 % (band) low, and code 1 at ff with high R and C, where they were 8.9 % and 4.8 % high. Read at the same code and the same R and C, the low-pass drain nodes at ss and ff were within 0.4 % of each other, but the low-pass output was 7.8 % apart, and most of that was lost across the output switch (4 µm) into the coupling capacitor and the detector load. The output switches are now three times as wide (12 µm on the low-pass taps, 18 µm on the band drains), which leaves 4.4 % between ss and ff on the low-pass pole and 0.4 % on the band pole. Switches of 24 µm left 3.7 %, because their junctions move with the corner too, and they pulled the pole down by about 11 %.

With less of the transistor corner in them, the poles spread less from ss to ff at a fixed code, and the switch junctions add fixed capacitance that the ramp does not copy, so the poles now need fewer codes over that spread than the timer gave. The timer's resistor is now 27 segments (95 kΩ) instead of 23, and its copy of the node parasitics is five plates 4.817 µm square instead of 6.1 µm, which puts the codes found at 1, 5 and 12 at ss, tt and ff. The band's fixed plates are 12.294 µm square instead of 11.625 µm, which centres the band pole on the low-pass pole, where it had sat about 2 % below. The low-pass plates and both trim banks are unchanged. These sizes came from a linear fit of both poles (1/f against the trim bits) and of the ramps at the five corners. The table gives the poles at the code found (`python3 benches/trim_study.py`, schematic, at full and half rate).

| Corner | Code found | Low-pass | Band | Low-pass, half rate | Band, half rate |
|---|---|---|---|---|---|
| ss | 1 | −1.5 % | −2.1 % | −1.1 % | −3.5 % |
| tt | 5 | +2.1 % | +1.1 % | +3.8 % | +1.4 % |
| ff | 12 | +1.9 % | +2.8 % | +3.3 % | +1.9 % |
| ss, low R and C | 12 | −2.5 % | +3.5 % | +1.3 % | +0.2 % |
| ff, high R and C | 1 | +2.9 % | −2.1 % | +1.5 % | −0.6 % |

These figures are of the timer before its delays were cut. The codes found are now 1, 6 and 12 at ss, tt and ff (see Poles high at −20 °C and 1.71 V).

At ss, tt and ff the poles were also measured at all 16 codes (schematic, the deck of `trim_measure.filter_poles`). The code found keeps 1 code of range below it at ss and 3 above it at ff.

| Corner | Low-pass at code −1, +1 | Band at code −1, +1 | Largest step, low-pass and band |
|---|---|---|---|
| ss | +4.1, −6.9 % | +3.2, −7.3 % | 5.8, 5.6 % |
| tt | +6.3, −2.2 % | +4.9, −2.8 % | 5.4, 5.4 % |
| ff | +5.8, −0.9 % | +6.8, +0.3 % | 5.6, 5.3 % |

The `model` bench with these blocks (`signoff sim`, schematic blocks, model) reads the filter rows at 2.10 and 1.10 % at tt (trim 5), 1.48 and 2.10 % at ss (trim 1) and 1.93 and 2.84 % at ff (trim 12). The effective low-pass gain that it measures at ff moved from 1.2925 to 1.2966 at the trim found, because the wider switches drop less of the signal. The tap resistors are unchanged.

The ramps at tt, ss and ff were rerun with a maximum step of 1 ns against the bench's 5 ns, and the ramp times agreed within 0.06 %. `vref` at 1.5 µs agreed with the operating point with `start` high within 0.01 mV at tt and ss (0.778 and 0.782 V) and within 0.3 mV at ff, where it is still settling then.

**Balance at ff and 10 m moved by the wider switches.** With the wider output switches, and the model still taking the paths at the filter outputs, the `model` bench at ff put the 10 m balance at code 13 against an eye optimum at code 10, and the loop settled on code 12, 2 codes off (`signoff sim` at ff, schematic blocks, model). The blocks before the change had met both 10 m rows there (1 code, 2881 words). The low-pass gain was not changed for the trim. Since the model takes the paths at the detector inputs and both gains are 0.9 % lower (see Swap switches take more of the band power), the same bench puts the 10 m balance at ff on code 12 against the optimum 10 and settles on code 11, 1 code off, after 2945 words, which meets both rows.

**Band pole under the detector load.** In a design bench the band pole at a fixed code fell by 19 % once the comparator's swap switches were added between the filter outputs and the detectors, because that load reaches the filter node through the 1 pF coupling capacitor. With the band pair at the low-pass pair's size, that load and the pair's own parasitics were about 80 % of the band node at its target, which left no room for a 4-bit bank and made the band pole follow the trim less than the low-pass pole. The band pair is now three low-pass pairs in parallel at the same current density and degeneration voltage (0.86 mW more), so its node needs three times the MIM capacitance and the two poles follow the trim alike.

**Small MIM plates spread more.** The kit's MIM carries an edge bias of 0.15 µm that moves by ±0.095 µm at ss and ff, so a 2.4 µm plate changes about 6 % more than a 10 µm plate from tt to ss. Trim bits built of many unit plates widened the spread that the bank had to cover. Every bit above the unit is now one square plate, and `rc_timer` copies the geometry of each plate five times, so the ramp follows the bank at every corner. The ramp's copy of the filter's node parasitics was built of unit plates, whose larger spread matched the pairs' output resistance. With the cascodes and the narrow loads it put the ramp 0.7 codes high at ff, so that copy became five plates 6.1 µm square (4.817 µm when the timer's resistor grew, see Filter trim range, and 4.55 µm since its delays were cut).

**Switch junctions in the bank.** Trim switches of 2 to 16 µm added about 100 fF of junction capacitance to the band node, most of it through the switches that were off. A switch only needs ωRC well under 1 at the pole, and the capacitance lost goes with its square, so the switches are now 0.42 to 6 µm. Each switch sits between the two plates of a bit, at the virtual ground of the differential signal, so one switch serves both sides. The trim capacitors no longer load the common mode, whose pole is now set by the fixed plates alone.

**Filter transient cost.** In the 3-bit filter the trim and half-rate banks were two thirds of its own transient cost (100 bits at tt: 2.92 s with them, 1.01 s without them, no load on the outputs). Neither the filter nor its coupling nodes set the lane's time step: a 30-bit tt lane took 101.9 s with the filter and 89.9 s with the filter replaced by its input and output loads, with 5785 against 5775 time points and 21468 against 21388 iterations. The differential banks need 26 switches for the 4-bit trim and its half-rate copies, where single-ended banks would need 52. Run side by side three times, 100 bits of the filter with the bias start-up and both detectors took 8.0 s before and 7.9 s after on average, and the 30-bit lane 137.9 s before and 139.9 s after, so the fourth bit, the gain select and the wider band pair cost no more time than the old banks.

**Ramp transient checked.** The ramp at trim 6 was run with maximum steps of 5 ns and 1 ns at tt, ss and ff, and the ramp times agreed within 0.02 %. At both steps and every corner, `vref` at 1.5 µs agreed with the operating point with `start` high within 0.01 mV. Both checks were repeated after the timer took its own reference and the narrow resistor. The reference mirrors and the nodes at 50 ns with `start` low were checked against the operating point on the earlier timer only. On the timer with the short diode and the nfet_lvt comparator, a maximum step of 1 ns against 5 ns moved the ramp times by at most 0.07 % at tt, ss and ff, and `vref` 1.5 µs after `start` agreed with the operating point within 0.5 mV (0.843, 0.782 and 0.879 V).

**Timer mismatch.** The ramp time is set by the ratio of one pfet unit to 20, and with units of 0.5 by 1 µm it spread by 15 % (σ, 8 mismatch samples at tt and trim 6), about three trim codes. The units are now 0.5 by 16 µm and the comparator inputs 4 by 1 µm, which gave 0.8 % (12 samples, before the timer's resistor became 23 narrow segments). The larger gates delayed the start of the ramp by about 200 ns, and by more at −20 °C, until the diode became one short device (see Poles high at −20 °C and 1.71 V). The ramp now takes one unit against ten.

**Timer leak while off.** With `start` low the comparator's output node floated a threshold under vdd, and its second stage drew 0.5 µA at ff. A pull-up on that node while `start` is low brings the timer's supply current under 3 nA at tt, ss and ff. At ff, 1.71 V and 85 °C it draws 56 nA with `start` low, against 87 nA before its delays were cut.

**Pole read high at half rate.** Reading the −3 dB point against the response at 20 MHz read a 125 MHz pole 2.5 % high, because the response has already fallen there. The measurement now refers the 20 MHz value to DC through the pole it finds.

**Timer reference.** The bias block had no spare 20 µA output, so `rc_timer` took `ib_filt` together with the filter, and the filter ran at reduced bias while `start` was high. The bias block now has its own output for the timer (`ib_timer`), drawn only while `rc_start` is high. The timer's reference diode is twice as wide as before, so its mirrors still run at half of the 20 µA.

**Half-rate copies short.** Behind their two series switches, the half-rate copies of the trim plates add less than their trim plates' step, and the output switch and the detector load take a larger share off the poles at full rate than at half rate, most on the band pole. The copies were resized on the half-rate poles at the codes found at ss, tt and ff, and are now larger than their trim plates by 17 to 33 % (low-pass) and 50 to 73 % (band). With the code found at full rate, both half-rate poles are within 3.8 % (low-pass) and 3.5 % (band) of 125 and 312.5 MHz at tt, ss, ff and the two crossings of R and C, after the output switches were widened (`trim_study.py`, schematic, table in Filter trim range).

**First trim step at ss.** The first step was 6.0 % on the low-pass pole and 6.4 % on the band pole at ss, where the unit plate grows more than the rest of the node, and smaller steps would have left ff outside the range. With the smaller spread of the filter trim range note, the unit plates are smaller, and the largest step is now 5.8 % at ss (table there).

**Band pole off under mismatch.** `make trim_mismatch` draws ten fixed-seed mismatch samples at tt, the timer and the filter in decks of their own (seeds 101 to 110 and 1101 to 1110), runs the search on each timer's ramps, and reads both poles of its filter at the code found (schematic). The search picked code 6 in five samples and code 7 in the other five, because the nominal ramp at tt sat within 15 ns of the point where the search turns from code 6 to 7. At tt the band pole sat about 2 % below the low-pass pole at the same code, so it was 5.2 to 7.2 % low in four of the samples at code 7, against the 5 % of the filter rows. The band pole is now centred on the low-pass pole, and the nominal ramp at tt lands on code 5 with 22 ns (0.9 %) to the turn to code 6 (see Filter trim range). The same run now picks code 5 in nine samples and code 6 in one, and every pole is within 3.9 % (low-pass +3.9 % in seed 102, band at most 2.3 %). The timer's own spread is unchanged, with the ramp at code 5 spreading by 32 ns (1.3 %, σ, over the ten samples). Ramp and reference pfet units twice as wide (1 by 16 µm) gave 41 ns over the same seeds, so the units were left as they were. Since the timer's delays were cut, tt lands on code 6 with 27 ns to the turn to code 5. The same run then picks code 6 in eight samples and code 5 in two, the worst pole is the band pole of seed 108 at code 5, 4.7 % high, and the ramp at code 6 spreads by 35 ns (1.35 %, σ). The timer's new devices move the kit's mismatch sequence, so these are new draws.

**Poles high at −20 °C and 1.71 V.** The `model` bench at the crossed corners of `make crossed` (revision a22acdb, extracted front end, other blocks schematic) read the band pole 6.6 % high at ss, −20 °C, high R and C (trim 1) and 14.5 % high at fs, −20 °C, typical R and C (trim 5, as at tt). The low-pass pole was 2.9 and 4.7 % high there. The deck of `trim_measure.filter_poles` with the inner nodes probed and an operating point saved (schematic, trim 5 at tt and at fs and −20 °C) showed two causes, one in the comparator's input swap and one in the timer.

The swap's straight-phase nfets (W1 L0.15) carry the filter outputs to the detectors at `vbias`. At fs, 1.71 V and −20 °C, `vbias` sits 51 mV higher than at tt, because its diode follows the nfet threshold up in the cold. The swap nfet's own threshold rises with the cold and with its source at `vbias`, while its gate falls with the supply. Its overdrive falls from 0.29 to 0.05 V and its resistance rises from 2.0 to 7.0 kΩ, which cuts the detector's input capacitance off the filter outputs. The drain nodes then carry less load, and the divider of the 1 pF coupling capacitor rises toward the pole.

| Trim 5 | tt | fs, 1.71 V, −20 °C |
|---|---|---|
| `vbias` | 0.644 V | 0.695 V |
| Swap nfet overdrive, resistance | 0.29 V, 1.96 kΩ | 0.05 V, 6.98 kΩ |
| Band pole at the drains | 638.6 MHz | 681.5 MHz |
| Band pole at the filter output | 631.9 MHz | 715.8 MHz |
| Band pole at the detector input | 533.7 MHz | 316.7 MHz |
| Low-pass pole at the filter output and at the detector input | 255.9, 247.2 MHz | 261.7, 198.8 MHz |

With the four straight-phase nfets replaced by 1.96 kΩ resistors in the same deck, fs at −20 °C reads 641.7 and 261.0 MHz against 632.4 and 257.2 MHz at tt. The filter cannot take this part out. Held at tt's 0.644 V, `vbias` gives 671.5 MHz and cuts the detector pair's current from 10.0 to 5.6 µA, and 0.58 V gives 650.1 MHz with 2.1 µA, because the detector pair's overdrive and the swap's overdrive share about 0.21 V at that corner. Making the filter outputs stiff enough against that load would take several times the band pair's current. With the swap nfets as nfet_lvt of the same size, the same deck puts both poles within 3.9 % at the nine corners with this revision's filter and timer, and fs at −20 °C at −0.8 and +0.6 %. The comparator's eight input swap nfets, both phases so that the chopping stays symmetric, are now `nfet_01v8_lvt` of the same size. With them `benches/trim_study.py` put both poles within 3.9 % at full rate and 3.6 % at half rate at the nine corners (fs at −20 °C at −0.8 and +0.6 %), and `review_s3` kept its decisions and 197.4 and 121.0 mV of plate margin at tt and ss (schematic, before the detector's divider changed). The `model` bench figures with every change in place are under Corners.

The timer added a delay of its own that followed the transistors. The ramp began only once `pg` had fallen from vdd to the units' gate voltage, with 20 diode units and 21 mirror units of 8 µm² gate each at 8 µA, and at −20 °C `vref` followed the bias current down to 0.55 V, below the gate voltage that the comparator's regular input pair needed. At ss and fs at −20 °C the ramp was 112 and 133 ns (4.5 and 5.3 %) longer than at tt for the same R·C, so the search landed a code low and both poles sat high. The diode is now one short device at twice the reference current, ten units instead of 20 feed the resistor, and the comparator has an nfet_lvt input pair on a tail four times as large, with a second stage that copies its load. The table gives the delay from `start` to the ramp's extrapolated start and from the crossing to `done`, at the code found (the ramp deck of `trim_measure.rc_ramps` with the timer's nodes saved, schematic).

| Corner | Start, before | Crossing to done, before | `vref`, before | Start, now | Crossing to done, now | `vref`, now |
|---|---|---|---|---|---|---|
| tt | 197 ns | 15 ns | 0.780 V | 40 ns | 23 ns | 0.843 V |
| ss | 213 ns | 20 ns | 0.798 V | 47 ns | 30 ns | 0.781 V |
| ff | 175 ns | 9 ns | 0.759 V | 34 ns | 18 ns | 0.878 V |
| ss, −20 °C, high R and C | 260 ns | 65 ns | 0.591 V | 51 ns | 34 ns | 0.698 V |
| fs, −20 °C | 244 ns | 101 ns | 0.550 V | 46 ns | 34 ns | 0.717 V |
| ff, 1.89 V, −20 °C, high R and C | 231 ns | 15 ns | 0.693 V | 44 ns | 21 ns | 0.860 V |
| ss, 85 °C, low R and C | 154 ns | 18 ns | 0.717 V | 39 ns | 27 ns | 0.713 V |
| ff, 1.71 V, 85 °C, low R and C | 147 ns | 2 ns | 0.888 V | 33 ns | 16 ns | 0.932 V |
| sf, 85 °C | 176 ns | 10 ns | 0.808 V | 40 ns | 21 ns | 0.805 V |

The sum of both delays now spans 35 ns over the nine corners, against 197 ns. The timer's resistor (57 segments, 201 kΩ) and its parasitic copy (five plates 4.55 µm square) were then refitted on a linear fit of the poles (1/f against the trim bits, from codes 0, 1, 2, 4, 8 and 15) and of the ramps at all nine corners. Every corner now keeps at least 27 ns of ramp to a code change, where tt kept 21 ns and ff with high R and C 6 ns before. The band's fixed plates went from 12.294 to 12.171 µm square, which puts the band pole on the low-pass pole at tt's new code 6. Results of `python3 benches/trim_study.py` (schematic), before on a22acdb and now:

| Corner | Code, before | Low-pass, band | Half rate | Code, now | Low-pass, band | Half rate |
|---|---|---|---|---|---|---|
| tt | 5 | +2.4, +1.1 % | +3.9, +1.4 % | 6 | −1.9, −1.9 % | −0.7, −2.4 % |
| ss | 1 | −1.2, −2.0 % | −1.0, −3.6 % | 1 | −1.2, −0.8 % | −1.0, −3.0 % |
| ff | 12 | +2.1, +2.8 % | +3.4, +1.9 % | 12 | +2.2, +3.6 % | +3.4, +2.3 % |
| ss, −20 °C, high R and C | 1 | +2.9, +6.6 % | +3.6, +2.9 % | 2 | −2.7, +2.0 % | −2.1, −2.1 % |
| fs, −20 °C | 5 | +4.7, +14.5 % | +5.0, +6.4 % | 6 | −0.1, +10.3 % | +0.4, +2.0 % |
| ff, 1.89 V, −20 °C, high R and C | 1 | +3.1, −2.2 % | +1.5, −0.7 % | 1 | +3.1, −1.0 % | +1.5, −0.1 % |
| ss, 85 °C, low R and C | 12 | −2.3, +3.6 % | +1.3, +0.3 % | 12 | −2.3, +4.4 % | +1.3, +0.6 % |
| ff, 1.71 V, 85 °C, low R and C | 11 | −0.1, +1.2 % | +2.1, −0.3 % | 11 | −0.1, +2.0 % | +2.2, +0.1 % |
| sf, 85 °C | 5 | −0.6, −2.2 % | +0.9, −1.9 % | 5 | −0.6, −1.2 % | +0.9, −1.5 % |

The band pole at fs and −20 °C still misses by 10.3 %, which is the swap's part. The band pole at ss, 85 °C and low R and C, 4.4 %, also carries the swap's part (4.0 kΩ there), and reads +1.7 % with the nfet_lvt swap. Both half-rate poles are within 3.4 % at every corner.

The `model` bench (`signoff sim`, extracted front end, other blocks schematic, model) on a22acdb and on revision 7f24e73:

| Corner | Trim | Filter rows | 10 m code error, words | 50 m code error, words | Error-rate estimate, 50 m |
|---|---|---|---|---|---|
| tt, before | 5 | 2.37, 1.10 % | 5, never | 0, 833 | 1e-18.6 |
| tt, now | 6 | 1.90, 1.88 % | 3, never | 1, 3329 | 1e-19.5 |
| ss, before | 1 | 1.22, 2.04 % | 8, never | 7, never | 1e-15.2 |
| ss, now | 1 | 1.21, 0.76 % | 8, never | 7, never | 1e-15.2 |
| ff, before | 12 | 2.14, 2.83 % | 2, never | 0, 769 | 1e-18.6 |
| ff, now | 12 | 2.15, 3.62 % | 2, never | 0, 769 | 1e-18.6 |
| ss, −20 °C, high R and C, before | 1 | 2.93, 6.61 % | 3, never | 1, 641 | 1e-15.0 |
| ss, −20 °C, high R and C, now | 2 | 2.70, 2.00 % | 3, never | 1, 641 | 1e-15.0 |
| fs, −20 °C, before | 5 | 4.68, 14.52 % | 13, never | 9, never | 1e-15.8 |
| fs, −20 °C, now | 6 | 0.14, 10.26 % | 10, never | 9, never | 1e-15.8 |

The rows before at tt and at both crossings were run on a22acdb for this note, and those at ss and ff are the README's (revision fd5a1d6). On 7f24e73 the 50 m training at tt ended one code below the optimum (code 14 against 15) after 3329 words, where it had reached the optimum after 833, and both 50 m rows were still met; two later changes lost them (see 50 m adaptation at tt lost to two mends, under Corners). At fs and −20 °C the adaptation misses every code and word row before and after, with the balance on code 15 against an optimum of 6 at 50 m. That fits the swap's pole of 317 MHz on the band path at the detector inputs, but it was not traced further.

**Detector bias on regular pfets.** The mirror that sets `vbias` used pfet_lvt. Its pfets are now regular, W16 L1 for the diode and W17 L1 for the output, at 0.5 µA/µm. They need up to 1.18 V at ss and −20 °C, which leaves XMvm 0.53 V of drain against its 0.13 V of saturation. XMvm then has less drain voltage than the reference diode and gives 6 to 10 % less current, so the output is one micrometre wider than the diode. `vbias` moved by −2.5 to +0.3 mV and the detector pair's current by at most 2.4 % at the nine corners (operating points of the deck above, at the code found), and the swap nfet's overdrive by at most 4 mV. The `detector` bench gives 0.026 and 0.113 dB against 0.016 and 0.108 dB on a22acdb at tt and ss. `review_s3` gives, at tt and ss, 20.9 and 13.5 mV for 10 mV of input, a mismatch shift of 2.7 and 3.3 mV and a least cascode margin of 197.8 and 121.1 mV, against 199.1 and 120.6 mV on a22acdb, with all four decisions right.

**Plates too small for the detector mismatch.** The two detectors' standing currents differ by 0.6 to 0.7 uA (1 sigma, 16-sample mismatch runs at tt of the old and the new detector), and with 35 fF plates 3 sigma moved each plate about 250 mV in one word, past the plate cascodes' saturation edge, so the chopping stopped cancelling. The plates are now a 6 by 6 µm MIM with the StrongARM's gate, 155 to 185 fF over the corners with the swap held, which 3 sigma moves 70 to 85 mV a word. Through a decision with 2 uA of mismatch the least cascode margin is 202 mV at tt, 124 mV at ss and 224 mV at ff.

**Comparator offset against one code.** The StrongARM's W4 L0.5 input pair had several mV of offset (1 sigma), against a few mV that one code integrates at 50 m. The pair is now W20 L2, and three fixed-seed samples give a worst offset of 5.0 mV at tt, ss and ff.

**Detector pair out of square law at 10 m levels.** At the filter's detector bias the regular-Vt pair ran in moderate inversion, so beyond about 60 mV of differential input one device was nearly off and the current grew more slowly than the square. The pair is now nfet_lvt W4 L2, which sits in strong inversion (Vov about 0.18 V at tt) at the same bias.

**Output mirror short of headroom in the lane.** The detector sweep held the output at 0.45 vdd, while in the lane the output feeds the comparator's cascode source at 1.2 to 1.4 V. There the mirror output device was in triode and its cascode had no room, which compressed the square law by 17 %. A wide L2 mirror kept its headroom but lagged the swap by several ns, so a chopped decision integrated only 18 % of the detector difference. The mirror is gone. A 1.3 times copy of the reference pair's current feeds the output directly, whose current now falls as the input power rises, and the StrongARM's inputs are swapped to keep the output polarity. The sweep now feeds the detector through the comparator's input switches into its cascode source.

**Square law bent by the comparator's cascode source.** With the direct output, the detector's output conductance took a share of the signal that grew as the cascode source voltage moved with the current (0.64 dB at tt). The plate cascodes are now W7 L0.35 in weak inversion, which keep their sources within 70 mV over the range. The error from 15 to 150 mV is 0.02 to 0.13 dB over the corners.

**StrongARM hysteresis.** The decision latch loaded o1 and o2 with a gate load that followed its own state, which gave the comparator 3 mV of hysteresis at tt, the same on every sample. Two equal inverters now buffer each side, and PMOS equalizers clear the sense nodes. A triangular offset ramp shows rising and falling thresholds within 0.1 mV of each other.

**Reset through the reference divider.** The integrator reset tied each plate to vref, so the detectors' standing current that the common-mode sinks did not take flowed into the 280 kOhm divider and pulled vref 60 to 120 mV high. The reset now only shorts the plates, and the common-mode loop holds them at vref. Its tail was 2 uA against detectors that source up to 6.7 uA each, so the loop could not hold the plates, and the tail is now about 14 uA.

**Reset switch left the mismatch on the plates.** The minimum-size reset switch was about 40 kOhm at ss, so the detectors' 3-sigma mismatch current left 40 mV across the plates when the reset opened, and the comparator decided down with 15 mV of signal integrated up. The switch is now a W4 lvt pair.

**Mismatch residual at the decision.** With 2 µA of detector mismatch (a little over 3σ), a decision of 13 mV read up instead of down at ss. The one cascode-source step that 29 swaps leave over was taken for the cause, but the plates and the cascode sources traced word by word through a decision (schematic, ss, with and without the mismatch) showed three larger effects:

| Effect at ss with 2 µA of mismatch | Per word pair | Per decision |
|---|---|---|
| The straight swap phase ended 54 ps sooner after its `det_swap` edge than the crossed phase, which has one inverter more, so the mismatch reached one plate for longer | +1.15 mV | +17 mV |
| A leak of about 90 nS between the plates (85 °C) drains the mismatch's swing, so its sign follows the order of the two words of a pair | ∓0.85 mV | ∓13 mV |
| The StrongARM's input pair pulls both plates down by about 250 mV when strobed and decides 5 to 6 ns later, while the mismatch keeps moving the plates by about 6 mV/ns | | up to 30 mV |

In the old timing the first two nearly cancelled and left the 6 mV shift that the bench read, and the third turned the decision. Three changes remove them:

- Both swap-phase gates are driven from a phase-aligned pair (one inverter against two, with a weak cross-coupled pair between the outputs). The two phases now end within 3 ps of each other after their edges at ss and tt and within 7 ps at ff (the block's swap phases in a short run of the decision bench).
- The logic holds `det_swap` across the reset's release, after the 16th word and across the strobe. The 30 integrated words then hold 15 words of each swap state and 28 swaps, begin and end in the same state, and half of the pairs start each way, so the source step and the leak cancel. A decision starts in the other state than the one before, and the logic bench's stand-in fails when an integration ends in the other state than it began.
- The strobe turns both swap phases off, which parks the detectors and the sinks and holds the plates while the StrongARM decides. The detectors' outputs rise to about 1.5 V and are back within 4 ns of the reset word.

The `review_s3` bench now makes each mismatch decision in both swap states and reads the integrated voltage from just before the reset's release. Results of `review_s3` (schematic):

| Corner | 10 mV input integrates | Mismatch decisions (4) | Largest mismatch shift | Least cascode margin with mismatch | Plate capacitance |
|---|---|---|---|---|---|
| tt | 20.9 mV | right | 2.7 mV | 199 mV | 183.5 fF |
| ss | 13.5 mV | right | 3.3 mV | 122 mV | 199.7 fF |
| ff | 30.5 mV | right | 6.8 mV | 177 mV | 172.5 fF |
| ss, −20 °C, high R and C | 19.2 mV | right | 4.1 mV | 275 mV | 214.2 fF |
| ss, 85 °C, low R and C | 13.9 mV | right | 4.3 mV | 98 mV | 182.5 fF |

The square law stays within 0.12 dB at every one of these corners. The three fixed-seed comparator offset samples are new draws, because the added devices move the kit's mismatch sequence, and give a worst of 1.5 mV at every corner.

The figures assume ideal `det_swap` edges through the logic's 1 kΩ. Any difference between the rising and the falling clock-to-output of the flop that drives `det_swap` acts like the old phase skew, about 3 mV a decision at ss for each 10 ps with 2 µA of mismatch, and it has not been simulated. A shorter cascode went into triode, and twice the standing current made the common-mode loop ring, so neither was used. The 31 mV that an earlier half-word shift of `det_swap` left at ss was not rerun. It most likely came from the strobe in the middle of a swap state, where the mismatch moves the plates by up to 30 mV while the StrongARM decides.

**Plate difference halved at the strobe.** When the strobe turns the StrongARM's input pair on, the pair's channel charge comes from the plates. At ss both plates fall from 0.71 to 0.46 V within 0.4 ns, and the 13.5 mV of an up decision shrinks to 6.9 mV before the pair decides about 6 ns later (the `review_s3` decision deck at ss with the StrongARM's nodes saved, schematic). The comparator offset run held the plates with sources, so it gave the offset at the pair's gates, while the model compares the offset with the plates' integrated voltage.

The offset run now holds the plates through bench switches only between strobes. The switches open at each strobe edge, and the plates float through a strobe one word long while the strobe keeps the swap phases off, as in the lane. A coarse ramp in 4 mV steps brackets the flip in each `det_swap` state. A fine ramp in 0.5 mV steps then rises through the bracket with `det_swap` low and falls through it with `det_swap` high, and the model takes the largest flip of the three fixed-seed samples as `comparator_offset_v`. The charge sharing divides the pair's own offset along with the signal, so that part refers to the plates almost unchanged, and a run without mismatch flips within 0.25 mV of zero (the offset run alone at ss, schematic). What grows is the part that arises after the input pair and at the swap's turn-off, which also makes the two `det_swap` states of one sample differ by up to 1.5 mV.

| Corner | Plates held (three samples) | Plates floating, `det_swap` low and high | Worst | Difference left 0.5 ns after the strobe |
|---|---|---|---|---|
| ss | −1.5, −1.5, +0.5 mV | −0.25 and −0.75, −2.24 and −0.76, −3.75 and −2.75 mV | 3.75 mV | 44 to 60 % |
| tt | −1.5, −1.5, +0.5 mV | −0.26 and −0.75, −2.24 and −0.76, −2.75 and −2.25 mV | 2.75 mV | 39 to 57 % |
| ff | −1.5, −1.5, +0.5 mV | −1.26 and −1.25, −2.24 and −0.75, −1.75 and −1.25 mV | 2.24 mV | 35 to 53 % |

The floating figures come from the `model` bench at each corner and the held figures from the previous run alone on the same netlist, whose ramp had 0.5 mV steps (schematic). Seed 101 at ss gave the same flips with a 20 ps maximum time step, and a hold of one word instead of 3.2 ns between strobes moved a flip by 0.12 mV. The run takes about as long as before, 40 to 60 s a corner.

At tt the larger offset stops the 50 m PRBS7 training at code 13, two codes below the optimum, and that training no longer settles, so the 50 m code and word rows now miss at tt as well as at ss. At ff every 50 m training still reaches code 15 after 769 words. The figures come from the `model` bench (model on schematic measurements), the held rows from the same bench with the previous offset run.

| Corner | Offset | 50 m code error | 50 m words | 10 m code error | 10 m words |
|---|---|---|---|---|---|
| ss, plates held | 1.52 mV | 5 | 12289 | 1 | 2689 |
| ss, plates floating | 3.75 mV | 5 | 12289 | 1 | 2689 |
| tt, plates held | 1.52 mV | 1 | 3329 | 1 | 1857 |
| tt, plates floating | 2.75 mV | 2 | 12289 | 1 | 1857 |

The plates were not changed. With 8 by 8 µm plates in the offset run alone (tt, six samples, schematic), 54 % of the difference is left instead of 48 %, but each plate grows from 183.5 to 247.8 fF. In charge the flips then grow from 266 to 314 aC rms and the worst from 505 to 558 aC, so every code's integrated voltage would lose more than the offset. Smaller plates would give back the margin for the detector mismatch (see the note on plates too small for the detector mismatch). A smaller input pair would cut the kickback, but its own offset grows as the root of its area falls, and that offset refers to the plates unchanged. The comparator is unchanged, so `review_s3` was not rerun.

**Integration lost to the StrongARM's tail node.** The tail node floated while the strobe was low and crept back up through the input pair for hundreds of ns after each strobe. The pair's gate charge followed it, and a decision integrated only 64 % of the detector difference over the plates' static capacitance. The tail node is now precharged to vdd, which keeps the pair off while the plates integrate. The plate capacitance is now measured with the swap and the strobe running as in the lane (185 fF at tt against 166 fF with both held), and a decision with the detectors reaches 93 % of the detector difference over that capacitance at tt and 85 % at ss. The rest is lost while the detectors' inputs settle after each swap.

**Adaptation path on regular pfets.** The detector's output mirror (`XPr`, `XPs`) and the comparator's reset switch (`XRscp`) and common-mode mirror (`XPcd`, `XPcm`) used `pfet_01v8_lvt`, which the specification does not allow. They are now regular pfets, and the blocks around them were rebuilt as follows.

- A regular pfet diode on `refd` takes 1.44 V at ss, −20 °C and 1.71 V, which would leave `refd` at 0.27 V, below the reference cascode's source at 0.72 V. With the lvt diode that cascode (`XMk2`) was already in triode there and at ss with low R and C and at sf. The mirror gate `pg` is now driven from `refd` by an nfet follower (`XMf`, with `XMfs` from the bias reference), so `refd` sits one gate voltage above the gate. The follower put a second pole into the mirror loop, which left 2° of phase margin. A 14 by 14 µm MIM between `refd` and `pg` bypasses it, and the loop broken at `XPr`'s gate crosses at 53 to 87 MHz with at least 62° of phase margin at every corner below.
- `XPs` is 1.275 times `XPr` instead of 1.3 times. With both drains near the same voltage, that keeps the standing current within 7 % of the lvt mirror's. At 1.3 times the standing current rose by up to 10 %, which lifted the plates, and the least plate cascode margin at ss with low R and C fell to 74 mV against 87 mV now.
- With the regular output device and the reference divider unchanged, the square-law fit at fs and −20 °C went from 0.33 to 0.61 dB. The divider's current crosses the comparator's input switches, whose nfet sits at its threshold at −20 °C and 1.71 V (Vgs 0.95 V against 0.98 V at fs), and their drop took 3.6 % of a 15 mV input and 5.6 % of a 150 mV input. The lvt device's larger output conductance had hidden part of that compression. Each divider resistor now has an L600 segment on the `mid` side, which takes three quarters of the current. The input side keeps its L200 segment, because a single L800 resistor hung four times the parasitic capacitance on the detector input and pulled the filter poles at tt down by 4.7 % (low-pass) and 2.4 % (band).
- The reset switch's pfet cannot conduct at the plates' 0.45 vdd with a regular threshold (Vsg 0.67 to 0.78 V against a threshold of 1.09 to 1.24 V at tt, ss, sf and ss at −20 °C). It stays, same size, for its gate overlap, which takes back the nfet's feedthrough when the reset opens. The switch is 0.25 to 0.95 kΩ over the corners instead of 0.25 to 0.75 kΩ, with 1 µA between the plates.
- `XPcd` and `XPcm` are W4 L1 at gm/ID 10 to 11 at ss and −20 °C, which holds `ccm` at 0.46 V there, 0.27 V above the sense pair's saturation edge. At W2 it held 0.39 V. The common-mode loop broken at the sinks' gates keeps at least 65° of phase margin (69° or more with the lvt mirror). The lower `ccm` takes a little current from the sense side, and the plates sit about 9 mV higher at ss with low R and C.

Saturation margins (Vds less Vdsat) of the changed devices and their neighbours, the worst of 0 and 150 mV at the detector input, before and after, from operating points of the detector sweep's deck (schematic, int_rst high):

| Corner | `XMk2` | `XPr` | `XPs` | `XMf` | `XMfs` | `XPcd` | `XPcm` | `XMcp` |
|---|---|---|---|---|---|---|---|---|
| tt | 75 / 312 mV | diode / 328 mV | 178 / 234 mV | 1298 mV | 216 mV | 455 / 986 mV | 782 / 887 mV | 818 / 390 mV |
| ss | 40 / 307 | diode / 260 | 182 / 233 | 1189 | 199 | 425 / 893 | 720 / 823 | 750 / 380 |
| ff | 124 / 333 | diode / 378 | 174 / 239 | 1391 | 237 | 466 / 1059 | 836 / 950 | 890 / 409 |
| ss, −20 °C, 1.71 V | −66 / 213 | diode / 419 | 93 / 112 | 1368 | 132 | 632 / 1073 | 727 / 789 | 651 / 272 |
| ff, 85 °C, 1.71 V | 94 / 247 | diode / 253 | 130 / 222 | 1206 | 119 | 254 / 879 | 663 / 808 | 838 / 351 |
| ss, 85 °C, low R and C | −22 / 262 | diode / 250 | 125 / 173 | 1213 | 120 | 433 / 901 | 685 / 790 | 709 / 343 |
| ff, −20 °C, high R and C | 202 / 397 | diode / 386 | 219 / 285 | 1370 | 292 | 459 / 1054 | 864 / 974 | 919 / 432 |
| fs, −20 °C | 68 / 253 | diode / 348 | 93 / 171 | 1338 | 157 | 391 / 1021 | 635 / 751 | 825 / 307 |
| sf, 85 °C | −28 / 222 | diode / 327 | 123 / 160 | 1234 | 109 | 491 / 930 | 761 / 852 | 675 / 323 |

At ss and −20 °C every changed device stays inside the 1.8 V rating: `XPr` and `XPs` have 1.44 V of Vsg, `XMf` 1.44 V of Vds, and the MIM holds 0.74 V.

The `detector` bench (schematic, each corner run alone) before and after:

| Corner | Square-law fit | Coefficient | Standing current |
|---|---|---|---|
| tt | 0.016 / 0.071 dB | 107.4 / 112.7 µA/V² | 5.16 / 4.87 µA |
| ss | 0.108 / 0.144 dB | 81.7 / 86.4 µA/V² | 4.01 / 3.78 µA |
| ff | 0.037 / 0.033 dB | 141.1 / 147.5 µA/V² | 6.84 / 6.45 µA |
| ss, −20 °C, 1.71 V | 0.010 / 0.055 dB | 125.4 / 139.0 µA/V² | 4.21 / 4.27 µA |
| ff, 85 °C, 1.71 V | 0.100 / 0.008 dB | 80.4 / 85.9 µA/V² | 5.59 / 5.26 µA |
| ss, 85 °C, low R and C | 0.107 / 0.004 dB | 76.0 / 82.9 µA/V² | 4.76 / 4.61 µA |
| ff, −20 °C, high R and C | 0.087 / 0.109 dB | 145.3 / 150.1 µA/V² | 5.90 / 5.49 µA |
| fs, −20 °C | 0.331 / 0.227 dB | 126.4 / 141.4 µA/V² | 5.27 / 5.11 µA |
| sf, 85 °C | 0.120 / 0.009 dB | 80.3 / 86.2 µA/V² | 4.50 / 4.36 µA |

The `review_s3` bench (schematic) before and after:

| Corner | Decisions, mismatch decisions | 10 mV input integrates | Largest mismatch shift | Least cascode margin with mismatch | Plate capacitance | Square law |
|---|---|---|---|---|---|---|
| tt | 1, 1 / 1, 1 | 20.9 / 22.1 mV | 2.7 / 4.2 mV | 199 / 197 mV | 183.6 / 175.1 fF | 0.016 / 0.071 dB |
| ss | 1, 1 / 1, 1 | 13.5 / 14.1 mV | 3.3 / 5.6 mV | 121 / 116 mV | 200.2 / 193.6 fF | 0.108 / 0.144 dB |
| ff | 1, 1 / 1, 1 | 30.6 / 32.8 mV | 6.9 / 7.6 mV | 176 / 175 mV | 172.0 / 161.1 fF | 0.037 / 0.033 dB |
| ss, −20 °C, 1.71 V | 1, 1 / 1, 1 | 19.0 / 20.8 mV | 4.1 / 6.4 mV | 276 / 261 mV | 215.4 / 199.3 fF | 0.010 / 0.055 dB |
| ss, 85 °C, low R and C | 1, 1 / 1, 1 | 13.7 / 15.3 mV | 4.3 / 5.2 mV | 96 / 87 mV | 184.1 / 170.8 fF | 0.107 / 0.004 dB |

The detectors now shunt less of what reaches their outputs. In a deck of the mismatch decisions at ss and −20 °C, about 7 % of the bench's 2 µA of injected mismatch flows back into the two detectors, against 14 % with the lvt mirror. The plates therefore swing further with the mismatch, and the plate capacitance, which the bench measures with currents injected at the same nodes, reads 3 to 8 % lower. That accounts for about 9 % more mismatch at the plates, but the largest mismatch shift grew by 11 to 70 %, and the rest was not traced. On intermediate versions at ss and −20 °C, a 20 µm bypass capacitor took the shift from 6.4 to 5.7 mV and twice the follower current from 6.6 to 6.0 mV. Neither was kept. In a 16-seed mismatch run at tt the two detectors' standing currents differ by 0.55 µA (σ) against 0.74 µA with the lvt mirror, but the seeds draw different samples once devices are added.

The `model` bench at tt (schematic blocks, model) gives the same training results as before: 10 m settles on codes 8 and 9 against an optimum of 4 (5 codes, 12289 words, as before), and 50 m on code 15 at the optimum after 769 to 833 words. The 10 m balance moved from code 9 to 10. The error-rate estimate at 50 m stays 1e-18.6. The measured comparator offset is 4.25 mV against 2.75 mV, because the changed devices move the kit's mismatch sequence, and the detector's fit is 0.071 dB. The filter poles at trim 5 moved from 2.37 and 1.10 % to 1.81 and 1.86 %. The `model` bench was not run at ss and ff, so the filter pole rows there were not rechecked. The fault `detector_pair_regular_vt` applies unchanged and fails `detector_fit_model` at tt, ss and ff (1.33, 1.55 and 0.81 dB).

Two older points stand, and neither was changed here. The pair cascode's bias source `XPk` is in triode at eight of the nine corners (Vds 0.27 V against 0.38 V at ss and −20 °C), and the common-mode tail `XMct` runs at a Vds of 30 to 50 mV in the sweep's operating point. The input switches that sit at their threshold at −20 °C also form a lower pole with the detector input there. The response from the filter output to the detector input falls to 0.76 at 312.5 MHz at fs and −20 °C and to 0.86 at ss and −20 °C, against 0.97 at tt (−3 dB at 376, 562 and 1334 MHz), and the model's measurements are taken at tt, ss and ff only.

**Low-threshold nfets in the adaptation path.** The specification allows low-threshold NMOS only where speed needs it, and the adaptation path kept `nfet_01v8_lvt` in five places whose comments gave headroom, or a delay that no run showed, as the reason: the detector's cascode bias diodes (`XMd1`, `XMd2`), its pair cascodes (`XMk1`, `XMk2`), the comparator's common-mode sense (`XMcp`, `XMcb`, `XMcr`) and reset switch (`XRscn`), and the timer's comparator pair (`XNc1`, `XNc2`). The sense pair's comment also claimed that it left its tail in saturation, but the tail `XMct` ran at 26 to 46 mV of drain at every corner. All of them are now regular devices. The detector's signal and reference pairs, the comparator's input swap and the StrongARM's input pair keep nfet_lvt, each for a speed reason that a run below shows.

Operating points come from the detector sweep's deck with `int_rst` high at tt, ss, ff, ss and −20 °C (1.71 V, high R and C) and ff and 85 °C (1.71 V, low R and C), and from the timer with its ramp tied to `vref` at tt and the two crossings, schematic, on revision a9b846d before and fa6c00b after. The common-mode loop was broken at the sinks' gates in the same deck (an AC source behind 1 F, the DC path through 1 MH, and the sinks' gate load put back on `nctl`).

- Detector. Two regular diodes (`XMd1` W2 L0.5 at the cascodes' current density, `XMd2` W8 L1) hold `ncas` at 1.35 to 1.48 V against 1.36 to 1.45 V with the lvt diodes, and the regular cascodes (same size) put the pair drains at 0.60 to 0.66 V instead of 0.72 to 0.76 V. The least saturation margin of `XMk1` and `XMk2` over 0 and 150 mV of input went from 214 to 300 mV at ss and −20 °C and from 223 to 358 mV at ff and 85 °C. The signal pair keeps 442 and 351 mV there (526 and 486 mV before).
- Comparator. Regular sense devices of the lvt size cannot carry the sinks' current at the plates' level, and at the same current density wider devices run at a gm/ID near 20 instead of 8, which raises the loop gain. The table gives the attempts, at tt, ss, ff, ss and −20 °C, ff and 85 °C.

| Sense devices (`XMcp`, `XMcb` / `XMcr`) and the rest | Phase margin | Plates against the lvt sense | Kept |
|---|---|---|---|
| nfet_lvt W0.5 L1 / W1 L1 (before) | 62.4 to 67.7° | 0.694 to 0.763 V | |
| Regular W4 L1 / W8 L1, reset switch regular W4 | 39.5 to 47.7° | −35 to +14 mV | no, phase margin |
| The same with `XMcd` W4, so the sinks take half the sense current | 61.1 to 67.0° | +19 to +66 mV | no, plates high |
| `XMcr` W4 L1 and a W8 reset pair as well | 63.3 to 68.7° | +2 to +37 mV | no, 18 fF more gate on each plate |
| Regular W2 L0.25 / W2 L0.25, `XMcd` W4 | 60.4 to 68.2° | +40 to +73 mV | no, plates high |
| The same with `XMcr` W1 L0.25 | 61.9 to 69.1° | +27 to +55 mV | no, plates high |
| The same with `vref` at 0.43 vdd | 62.3 to 69.4° | 2 to 9 mV under the row above | no, `vref` hardly moves the plates |
| Regular W2 L0.25 / W2 L0.25, `XMcd` W2 | 39.5 to 50.4° | −19 to +24 mV | no, phase margin |
| The same with `XPcd` and `XPcm` W2 L0.5 | 54.7 to 62.1° | −20 to +23 mV | no, phase margin |
| The same with `XMcd` W3, a W8 reset pair | 65.0 to 70.6° | +12 to +52 mV | yes |

With the W4 L1 sense devices, `review_s3` at tt read 201.9 fF of plate capacitance against 174.9 fF and 19.4 mV integrated for 10 mV of input against 22.5 mV, so the kept sense devices are short (2.5 fF of gate a plate). Because the tail runs in triode, the plates settle where the sense side carries the sinks' current, and moving `vref` down by about 35 mV moved them by 2 to 9 mV. The mirror's shorter devices put the `ccm` pole higher, and with the sinks at two thirds of the sense current the loop crosses at 40 to 89 MHz (25 to 53 MHz before). The reset switch is a W8 regular nfet, 0.13 to 1.23 kΩ over the five corners against 0.23 to 0.75 kΩ, and its pfet is W8 as well, so that their overlaps still cancel. At W4 the regular nfet gave up to 1.34 kΩ.

| Corner | Plates | `XKlp` margin | `XMcp` margin | `XMct` drain | Reset switch | Loop crossover, phase margin |
|---|---|---|---|---|---|---|
| tt | 0.735 / 0.768 V | 307 / 275 mV | 392 / 497 mV | 40 / 50 mV | 0.39 / 0.32 kΩ | 36.3 MHz, 65.1° / 60.2 MHz, 67.6° |
| ss | 0.722 / 0.734 V | 222 / 210 mV | 381 / 502 mV | 36 / 45 mV | 0.72 / 0.56 kΩ | 25.1 MHz, 67.7° / 40.2 MHz, 70.3° |
| ff | 0.748 / 0.800 V | 371 / 320 mV | 413 / 504 mV | 45 / 58 mV | 0.23 / 0.13 kΩ | 52.6 MHz, 62.4° / 89.2 MHz, 65.0° |
| ss, −20 °C | 0.763 / 0.788 V | 356 / 332 mV | 273 / 358 mV | 26 / 28 mV | 0.75 / 1.23 kΩ | 33.0 MHz, 67.2° / 52.4 MHz, 70.6° |
| ff, 85 °C, 1.71 V | 0.694 / 0.727 V | 224 / 192 mV | 354 / 491 mV | 46 / 57 mV | 0.41 / 0.36 kΩ | 36.8 MHz, 64.1° / 59.3 MHz, 67.1° |

- Timer. The regular pair keeps the lvt pair's size, so the ramp keeps its gate load. In the ramp deck of `trim_measure.rc_ramps` at the nine corners of `make crossed` (schematic, with the search of `benches/trim_study.py` on the ramps), it raised `done` 11 to 21 ns later at the codes found (most at ss and −20 °C and at fs and −20 °C) and found the same code at every corner, but tt kept only 15 ns of ramp to a code change against 27 ns. The timer's resistor segments are now 0.6 % shorter (l 2.560 instead of 2.576 µm), which takes back the mean of that delay. The codes stay 6, 1, 12, 2, 11, 12, 1, 6 and 5 at tt, ss, ff, ss and −20 °C, ff and 85 °C, ss with low R and C, ff with high R and C, fs and −20 °C and sf and 85 °C, and the least ramp to a code change is 26 ns at tt (30 and 32 ns at ff and at ff and 85 °C). At the crossing at ss and −20 °C the tail runs 39 mV into triode (44 mV above saturation with the lvt pair), and it keeps 46 mV at tt and 83 mV at ff and 85 °C (149 and 196 mV). The ramps show what that costs, and the codes hold.

The pairs that keep nfet_lvt were checked the same way.

- StrongARM input (`XSi1`, `XSi2`). Its comment said that speed was no concern, but the pair must decide inside the one strobe word. With regular devices of the same size on the blocks of fa6c00b, `review_s3` decided wrong at ss and at ss and −20 °C (decision and mismatch rows 0) and its offset samples grew to 6.7 and 13.2 mV. In the first decision of that bench's deck at ss and −20 °C the strobe left the plates at 0.61 V, and the regular pair stayed undecided through the 12.8 ns word, where the lvt pair decides 9.0 ns after the strobe.
- Detector pairs (`XM1` to `XM4`). They run at the filter's detector bias, 0.61 to 0.67 V, which the input swap needs for its overdrive. Regular pairs with the bias diode `XMvd` at W2 L1 (W10 L0.5 drawn) carry about the same 10 µA at fs and −20 °C with `vbias` at 0.807 V against 0.693 V, and the swap's nfet there falls from 0.18 to 0.05 V of overdrive and rises from 2.6 to 7.6 kΩ. That is the state in which the regular swap read the band pole 10 to 14 % high (see Poles high at −20 °C and 1.71 V). The fault `detector_pair_regular_vt` is the regular pair at the present bias.
- Input swap (`XTa*n`, `XTb*n`). Their pole in the band path is the speed reason recorded under Poles high at −20 °C and 1.71 V.

The `detector`, `review_s3` and `model` benches (`signoff sim signoff/citral.toml BENCH --corner C -j 1`, each corner once) before on a9b846d and now on the blocks of fa6c00b, whose later revisions change only comments. `detector` and `review_s3` are schematic, and `model` has the extracted front end with every other block a schematic.

| Corner | Square-law fit (`detector`) | Decisions, mismatch decisions | 10 mV input integrates | Least cascode margin with mismatch | Plate capacitance | Comparator offset |
|---|---|---|---|---|---|---|
| tt | 0.073 / 0.078 dB | 1, 1 / 1, 1 | 22.5 / 21.6 mV | 195.2 / 201.7 mV | 174.9 / 181.2 fF | 4.25 / 2.74 mV |
| ss | 0.140 / 0.147 dB | 1, 1 / 1, 1 | 14.7 / 14.1 mV | 116.4 / 125.7 mV | 193.6 / 201.2 fF | 4.25 / 2.75 mV |
| ff | 0.038 / 0.042 dB | 1, 1 / 1, 1 | 33.3 / 32.2 mV | 174.7 / 191.3 mV | 160.8 / 165.9 fF | 4.24 / 2.74 mV |

The wider reset pair adds 5 to 8 fF to each plate, which takes 3 to 4 % off the integrated voltage. The offset is the worst of three fixed-seed samples (the `model` bench gives the same), and the samples are new draws, because the changed devices move the kit's mismatch sequence. The `model` bench gives the same training as before at every corner, with the worst of PRBS7 and seeds 11 to 13:

| Corner | Trim, filter poles | 10 m code error, words | 50 m optimum, balance, code error, words | Error-rate estimate, 50 m |
|---|---|---|---|---|
| tt | 6, 2.04 and 1.35 % | 2, never | 15, 15, 0, 833 | 1e-18.8 |
| ss | 1, 0.95 and 1.63 % | 4, never | 8, 15, 7, never | 1e-14.4 |
| ff | 12, 1.25 and 4.09 % | 1, 1857 | 15, 15, 0, 769 | 1e-19.1 |

These equal the figures before the change (see 50 m adaptation at tt lost to two mends), and every settled, time-out and locked flag is met at each corner. The timer finds the same codes, so the filter poles do not move. The fault `detector_pair_regular_vt`, refreshed on the new comment lines, fails `detector_fit_model` at tt, ss and ff with 2.01, 3.09 and 0.94 dB (1.33, 1.55 and 0.81 dB in the note above). The crossings of `make crossed` were not rerun with the benches, only with the ramp deck and the operating points above.

## Logic

**Keywords as names.** ``byte``, ``table`` and ``checker`` are SystemVerilog keywords, so the port is ``byte_in``, the bench argument ``table_name`` and the PRBS checker instance ``prbs``.

**Garbled tables accepted.** ``$sscanf`` with ``%d`` read ``x123`` as unknown, and a two-state ``int`` turned it into 0. The reader now parses into four-state integers and fails on any unknown.

**Settle window too slow.** With a window of 64 decisions, 2 of 80 seeded runs took over 4095 words, because the code wandered two codes away while waiting for its fourth reversal. The window now counts code steps (0 of 80 over, worst 3615 words on random data).

**Trim hung on a stuck timer.** The first trim waited for ``rc_done`` to fall before each ramp, so a timer whose output stayed high held the sequencer in the trim step for good. Each ramp now starts after a fixed 4-word gap, a ``rc_done`` that is already high within two word periods counts as a failed ramp like one that reaches the 1023 limit, and a failed trim keeps the nominal code 8 with the flag in ``STATUS``.

**Stand-in trim off by a code.** The lane stand-in first took the trim whose ramp was nearest 2560 ns as the one its table was made at. The logic counts whole word periods, so on a near tie it can pick the neighbour, and the stand-in would then read the drift one code away and move the balance, although the table was made at the logic's trim. The stand-in now applies the logic's own search rule, with the count quantization at the table's rate, and the bench checks the pick against the continuous nearest within one word period.

**Second calibration read no light at 50 m.** At code 0 the hand-made 50 m table gives a spread of 9 codes between the 25 % and 75 % crossings, against the no-light threshold of 8. With random data the second calibration, at the chosen gain, read a spread under 8 once and waited 1024 words for its retry, which put the settle from reset release at 4156 words. The DAC sits at the TIA input, so the gain does not change the spread, and only the first calibration now judges the light. The second one retries only when a crossing is missing. The same case now settles 2334 words after reset release. The spread at code 0 of the model's 50 m tables still sets how close the first calibration comes to the threshold.

**Crossings quantized to a code.** The calibration set the DAC halfway between the last codes whose ones counts reached 75 % and 25 %, which takes each crossing to lie half a code above its kept code. A noise-free slicer cannot show which of two codes is nearer, so the DAC could sit almost a whole step from the midpoint of the true crossings. The calibration now interpolates each crossing in eighths of a code from the counts at the kept code and the code above it, and rounds the midpoint of the two, which leaves at most about half a step. On the graded table with 1325 nA of threshold offset, the logic bench (RTL in Icarus) places both crossings six eighths above codes 43 and 63, and sets code 54, where the whole-code midpoint is 53.

**Sequencer hung on a done pulse.** The trim and the calibration report their end with a pulse one word long, and the sequencer skipped its state logic while idle or in manual mode. A pause that began on the word where the sequencer would have taken the pulse left it in the trim or calibration state for good, with `en` high, `locked` low and no flag. In the logic bench (RTL in Icarus, 50 m table, seed 3) the idle pin, the CTRL idle bit and the CTRL manual bit raised for 40 words on the trim's or either calibration's done word each left the lane unlocked 8192 words after the release. The sequencer now keeps each done until it leaves the step. As a second guard a trim that runs 8192 words and a calibration that runs 2048 words are started again with a time-out flag in `STATUS`.

**PRBS checker locked onto silence.** The checker seeded its generator from the last seven bits of any word, and seven zeros, which PRBS7 never holds, predict zeros for good. It also compared words while `en` was low. With the DAC held at 255 in manual mode the logic bench counted 3006 compared words with no bit error in 3000 dark words, and 1008 compared words with 11 bit errors in about 1000 words of idle. Seven zeros now seed nothing, and the checker pauses while `en` is low and seeds again after. The same cases now compare no word in the dark and 5 words at the start of idle.

**Retry period from the end of the calibration.** The retry wait of 1024 words began when a calibration without light ended, so searches started 1432 words apart in the logic bench and only 11 fit in the no-light time-out. The wait now ends 1024 words after the search began. The directed case reads six searches exactly 1024 words apart, and the bench's retry-period checks read 16 searches in the time-out, each 1024 words after the last.

**Directed probe read before the state.** The directed cases note the word where each state begins from `STATUS`, whose read lags the state by a word. The first probe stopped on the word `locked` rose, before `STATUS` showed the locked state, so the pauses aimed at the locked state landed in the trim instead. The probe now runs 4 words past lock, and every pause case checks the state that it met.

**Force on a port-driven variable.** Icarus refuses a `force` on a `logic` variable that a module output drives, with an error at elaboration. The time-out cases force the sequencer's input port instead, which is a net.

**Slips that passed the logic bench.** Four slips in the logic each left the bench at 0 failures: a no-light retry period of 512 words, a `CODE` read from the manual copy (one word late), a calibration that ignored idle and a vote count of ±3. The stand-in's comparator never erred near the balance, idle and manual came only during adaptation and after lock, the registers were read only while the codes were steady, and the `ONES` check compared the register with the calibration's own count. The stand-in's comparator now gives the wrong answer on one decision in every three, and a reference of the vote count in the testbench, fed with the decisions that the stand-in gives, checks every code step and settle of every case. Two bring-ups read a register on every word, the one that has just moved if any, against the value that the bench saw one word earlier, with `ONES` counted from the words of each calibration window. The PRBS counts are read as they grow, both calibrations are paused by idle, and the searches without light are timed. On a copy of the logic with each slip, the bench (RTL in Icarus) failed the two noisy bring-ups' register checks for the late `CODE` read, the eight pause checks and the 50 m calibration result for the calibration without idle, and the two noisy bring-ups' step checks and `adaptation_reference` for the ±3 vote. The 512-word period was caught once the retry period was repaired, with all three retry-period checks failing on searches 512 words apart.

**Falling-edge byte register without a listed reset.** The reset check of the synthesised netlist (`make rtl`) finds 449 flops, of which the 8 of `capture.early_byte` (`$_DFF_N_`) have no reset. The README gives the reason in its word assembly, but it has no list that a check can read, so the logic bench counted the 8 flops as failures. The README now lists `capture.early_byte` under "Flops without reset" with its reason, and the check passes with 449 flops and 8 listed.

**Comparator share drawn on each decision.** A seeded draw of one in three on each decision gave 11 wrong decisions of 50 in the 10 m bring-up, so a check of the share could not be tight. The stand-in now draws a place in each group of three decisions and gives the wrong answer there, which makes the share exact (27 of 82 and 32 of 96 in the two bring-ups).

**Slip copies without the reset check.** Once the logic bench synthesised the logic for the reset check, it needed the Makefile and `tools/flop_resets.py`, which the copies of `make slips` did not hold. The bench then stopped with an error in every copy, and `tools/slips.py` reads a bench error as a caught slip, so every slip would have read as caught whatever the checks found. The copies now take both files, and each slip's verdict in the logic's README comes from a bench that ran to its figures.

**CI at 84 minutes with the flow.** With the flow bench and the logic bench's new cases, `.ci/run` took 87.7 minutes on revision 19237d7 and 83.9 on 32324d4 (8 cores, 484 and 495 CPU minutes), against 39.3 and 203 before. signoff starts the benches in the order of the locked rows, so the `offset` samples fill the first 27 minutes, the lanes start after them and run 28 to 32 minutes beside the model benches and the flow, whose processes together exceed the 8 cores, and the `dac` bench at ff and −20 °C runs 20 to 24 minutes on its own at the end. Moving the longest benches to the top of `signoff/citral.toml` moved the `dac` bench 10 minutes earlier and saved 4 minutes. The run is still above the plan's 30 minutes, and the row stays open.

**Queue arguments in Icarus.** Icarus 13 stopped with a segmentation fault on a task that took a queue as its argument. The address list of the register sweep is therefore set in a variable of the testbench before the sweep starts, and the addresses that must move are passed as a mask. Icarus also rejects `inside`, and pads the shorter of two string literals in a conditional with NUL characters, so those spots use plain comparisons and an `if`.

**Adder cells missed setup at slow.** With the platform's adder map, Yosys put the 16-bit ones count of the DC calibration on `fa` and `ha` cells, and one full-adder sum took 1.16 ns at the slow corner. A trial of the stock flow on an earlier revision of the logic missed setup at slow by 1.27 ns, and global routing spent 180 s on timing repair that could not close. The flow's configuration now leaves `ADDER_MAP_FILE` empty, as the flow's own sky130hd designs do, and the same trial then closed with 2.35 ns of setup slack at slow.

**Dark receiver stuck in the adaptation.** The light monitor ran only once locked, and the adaptation's time-out only raises its flag. With the light turned off 100 words into the adaptation and a comparator that alternates, the sequencer was still adapting 20,480 words later, with `adapt_timeout` high, `no_light` low and no new search. The monitor now runs from the start of the adaptation, so the same case in the logic bench (RTL in Icarus, 50 m table, seed 6) is back in the first calibration 60 words after the light goes, with the code parked at 0, raises `no_light` exactly 16384 words into the search with `adapt_timeout` low, and relocks 1842 words after the light returns.

**Lower end stop never reached.** Every case that ran into an end stop ran into code 15, so a slip in the end-stop rule at code 0 passed the bench. An always-down table (`tables_always_down.txt`) now settles the code at 0 with `code_at_limit`, and the slip `lower_end_stop_ignored`, which counts only pushes past code 15, fails it.

**Reset check passed a flop without a reset.** With the reset taken off `reg_rdata`, Yosys folded the read multiplexer's zero default into a synchronous clear (`$_SDFF_PN0_`) driven from the address, and the netlist check accepted every synchronous-reset cell whatever drove its R input. The Icarus check began two clock edges into the reset, when the running clock had already loaded the read data from a register that was reset. The netlist check now follows each reset pin through buffers and inverters and accepts it only when it reaches `rstb` or the synchronised reset with the polarity that resets, and the Icarus check runs 1 ps after `rstb` falls, before the first clock edge. The slip `read_data_without_reset` fails both (16 flops of `register_block.reg_rdata` in the netlist, `reg_rdata` unknown at 2 ps).

**Time-outs checked to two words.** The bench allowed ±2 words on the no-light, adaptation and state time-outs, so a time-out one word late passed. The checks are now exact. The directed state time-outs then read one word late (8193 and 2049 words), because the loop read the bench's copy of `STATUS`, which is taken on the same falling edge and was not yet updated. The loop now reads `reg_rdata` itself, and the counts are 8192 and 2048.

**Unknown check of a concatenation in Icarus.** With `rstb` falling 1 ps into the run, `$isunknown` of the concatenation of all 18 outputs returned 1 in the reset case of Icarus 13 while each output, printed and tested alone, was known. The reset case now counts the outputs one at a time, as the falling-edge monitor does.

**Slow corner timed with nominal wiring.** The final timing read the flow's one SPEF, extracted with the platform's nominal rules, for both library corners, while the kit pairs the slow corner with maximum RC and the fast one with minimum. The flow bench now extracts the routed layout twice with OpenRCX, with the kit's `rules.openrcx.sky130A.max.calibre` and `min.calibre` rules, and times each corner with its own SPEF.

**Demultiplexer window of zero width.** `byte_in` had minimum and maximum input delays of 3.2 ns, so the spread of the demultiplexer's outputs was not budgeted. `tools/demux_timing.py` runs the slicer, `clock_buffer` and `demux` as the lane wires them, each byte and `word_clk` loaded with 10 fF as in the lane, and measures every byte change after the `word_clk` edge before it. Over 200 PRBS7 bits at a fixed 2 ps step the bytes change 3.223 to 3.270 ns after each edge at ff and 3.215 to 3.269 ns at ss (schematic). Most of the spread comes from the unequal halves of `word_clk` (6.43 and 6.37 ns at ss), which the word flop's unequal rise and fall give. The SDC now takes 3.215 and 3.271 ns. Each corner took about 11 minutes on one ngspice thread.

## Model and lane

**DAC code from the model off by 14 codes.** The first tables assumed a threshold of exactly (2 µA × code − 64 µA). The replica offset and the DAC gain error moved the real threshold by −31.5 µA at tt, so the code the logic found on the model put the slicer input 45 mV off centre in the transistor lane. The lane bench now measures the chain's DC transfer at two DAC codes for each length, and the tables carry the measured DAC step and threshold offset.

**Calibration failed at 10 m at ss.** With the CTLE at code 8 during calibration, the 10 m overshoot spread the one levels up to 439 µA, while the DAC reached only 381 µA at ss after the threshold offset. The 25 % crossing fell outside the range and the calibration-failed flag was raised. The logic now holds the CTLE at code 0 while it calibrates (one levels below 325 µA at ss) and starts the adaptation at code 8.

**No PWL file source.** ngspice 45 refuses ``pwl file=`` on a plain current source. The lane writes the model's photocurrent points inline into the source.

**Noise plot name.** The integrated noise of the block-response run is read from the plot that the ``noise`` command leaves current, because the plot number depends on how many analyses ran before it.

**Detector sweep at the wrong bias.** The first detector sweep held the detector's gates at 0.9 V and read the output current with the wrong sign, so the model found no square law. The sweep now takes the common mode from the filter's own ``vbias`` and holds the output at the integrator's reset level (0.45 vdd).

**Lane transient depends on the integration method.** The lane's transient eye at tt was 66.9 mV against the model's 98.8 mV, and its TIA swing changed with the integration method. The cause was the pad diodes (see Front end and bias). With the pad in the bench the eye at tt agrees with the model within 0.1 %, trapezoidal and gear integration differ by at most 2.2 mV at the slicer input, and the lane runs trapezoidal at 20 ps, which costs 24 % less CPU than gear.

**Lane window before the chain settled at ss.** At ss the first compared bits sat up to 40 mV off, because `ib_dac` and the pedestal mirror gate settle 76 and 82 ns after `rstb` (15.6 mV and 50 mV away at 60 ns). In the product the sequencer waits 64 words before it raises `en`, so the lane now compares from 103 ns after `rstb`, past the 100 ns wake time, instead of slowing the reference.

**Lane window before the DAC reference settled.** With the unary DAC's larger units, about 5 pF of unit gates hang on `ib_dac`, and the bias slews them with its 20 µA. In the first lane at ss after that change `ib_dac` reached only 430 mV of its final 734 mV 100 ns after `rstb`, the pedestal gate followed it, and the slicer input drifted by up to 190 mV from one PRBS7 period to the next. That lane made 1 error in 160 bits, with a 126.5 mV eye against the model's 177.9 mV, and the lane at tt missed the model by 14.8 % (`lane`, schematic, compare from 103 ns). The references are within 1 mV of their operating point about 280 ns after `rstb` at ss. In the product the sequencer waits 64 words (819 ns) after `rstb` before it raises `en`, so the lane now compares from 320 ns after `rstb` (400 bits of settling) instead of speeding up the reference. The transient then runs 575 bits in place of 279.

**Eye ties set by the phase grid.** At 1/64 UI the 50 m eye at tt moved by up to 0.5 mV between neighbouring codes only through where the grid fell, which is more than the difference between the largest codes. The eye is now taken on a 1/512 UI grid, which stays within 0.1 mV of a 1/1024 UI grid (up to 0.10 mV at ss and 50 m, in the study of the third adaptation attempt below), and codes tie only within 0.1 mV.

**Balance away from the eye optimum (open).** The settled code cannot sit within one code of the eye-height optimum at every corner and both lengths. The power balance answers a change of the chain by about the same number of codes at 10 and 50 m, while the eye optimum answers the same change very differently at the two lengths. At 50 m the optimum is code 15 at tt, on a top within 0.6 % from code 12, and code 6 at ss, a real peak. At 10 m the eye changes by less than 1 % over every code at ss and over codes 2 to 15 at tt, yet the optimum is code 5 at ss, 7 at tt and 10 at ff, and it stays put on a 1/1024 UI grid. Three attempts are recorded for the adaptation rows.

The first, with the first lane, studied the band pole and the low-pass gain with an untrimmed filter and found no pair that serves both lengths at every corner. The second trimmed both poles with `rc_timer`, gave each postamplifier gain its own low-pass gain, and searched those gains over the three corners (`python3 -m model.gain_search`). The best gains lie within 0.5 % of the drawn 1.322 and leave the settled code 2.0 codes from the optimum at 10 m and 2.6 codes at 50 m, so the filter keeps its drawn gains.

The third (`python3 -m model.balance_study`) used the block responses that the `model` bench measured at tt, ss and ff (schematic blocks, filter at the trims that the logic found, 5, 0 and 14). It first put one block of ss or ff at a time into the tt chain and took the eye optimum and the crossing of P_LPF/P_band through one at the drawn gain (model).

| tt chain with | optimum, 10 m | crossing, 10 m | optimum, 50 m | crossing, 50 m |
|---|---|---|---|---|
| its own blocks | 7 | 6.5 | 15 | 14.0 |
| TIA of ss | 7 | 3.8 | 7 | 9.6 |
| CTLE of ss | 4 | 5.0 | 15 | 11.8 |
| postamplifier of ss | 6 | 6.6 | 15 | 14.3 |
| filter of ss | 7 | 7.2 | 15 | none |
| every block of ss | 5 | 3.2 | 6 | 8.8 |
| TIA of ff | 7 | 8.7 | 15 | none |
| CTLE of ff | 10 | 9.9 | 15 | none |
| every block of ff | 10 | 12.7 | 15 | none |

The TIA at ss peaks by 1.4 dB at 500 MHz and falls faster above (−6.1 dB at 1 GHz against −5.1 dB at tt). It moves the balance by 2.7 codes at 10 m and 4.4 codes at 50 m, but the optimum by none at 10 m and by 8 codes at 50 m. The CTLE at ss moves the 10 m optimum by 3 codes and the balance by 1.5, and at 50 m it moves the balance by 2.2 codes and the optimum not at all. The low-pass gain that keeps the settled code within one code of the optimum therefore moves with the corner, and not alike at the two lengths (gain at the filter, model, with the settled code taken half a code below the crossing):

| Length | tt | ss | ff |
|---|---|---|---|
| 10 m (gain low) | 1.304 to 1.329 | 1.339 to 1.370 | 1.278 to 1.297 |
| 50 m (gain high) | above 1.308 | 1.281 to 1.304 | above 1.254 |

At 10 m the ss and ff ranges lie 3.2 % apart, while the drawn filter gives 1.304 to 1.318 over the corners. The study then replaced the measured filters by ideal first-order paths, the low-pass at 0.2 Rb with the sinc² gain of the band path times one scale per length, and searched 216 band paths: one pole from 0.25 to 2 Rb in steps of 0.05 Rb, alone or with a second pole at 1 or 2 Rb, with the detectors at the postamplifier output or at the CTLE output. No band path reaches one code. The best worst distance is 2.48 codes at 10 m (postamplifier output, band pole 1.8 Rb) and 1.32 codes at 50 m (CTLE output, band pole 1.3 Rb), against 2.31 and 1.97 codes with the drawn filters and the best gain per length. The bench gives 3 codes at 10 m and 2 at 50 m with the drawn filters, because the loop settles on the lower code of its pair, up to half a code below the estimate.

The detectors weigh power only, so a fixed pair of filters sees a corner's change of the TIA or CTLE by its effect on power, which is nearly the same at both lengths. The eye reacts to the same change by how steep its top is at that length. A gain per length corrects one offset per length, not one per corner, and the only corner signal that the logic holds, `rc_trim`, reads the R·C of the filter, not the transistor corner of the TIA and CTLE. With this balance the rows are out of reach. The best figures are 3 codes at 10 m (ss) and 2 codes at 50 m (tt and ss), `model` bench. The filter keeps its drawn band path and gains.

The filter's cascodes and narrow loads (see Filter trim range) later put both poles on target at ss, where the trim had sat at the end of its range. The `model` bench at ss then read 5 codes at 50 m, with the balance at code 12 against the optimum at code 6 (9 before), and 0 codes at 10 m. The code errors at tt and ff were unchanged.

With the postamplifier's lower low gain, the trimmed filter and the comparator's balanced swap window together, the `signoff run` of this revision (model, schematic blocks) meets both 10 m rows at every corner (1 code at tt, ss and ff, settled after 1857, 2689 and 2881 words) and the 50 m rows at tt (1 code, 3329 words) and ff (0 codes, 769 words). At ss and 50 m the settled code is 11 against an optimum of 6 (balance code 12), 5 codes, and it never settles within one code, which is the best figure of the two rows that stay open. The block swaps above put this on the ss TIA, whose 1.3 dB of peaking near 500 MHz moves the 50 m optimum by 8 codes and the balance by about 4. A capacitor across R_F that flattens the TIA at ss lowers the TIA bandwidth at every corner (see Feedback capacitor across R_F). The shunted amplifiers (see Gain-flattening shunts) took the ss peaking from 1.26 dB down to 0.61 dB in the `model` bench runs at ss, and the optimum and the balance moved up together by one or two codes, so the code error stayed at 5 codes. The TIA peaking therefore does not account for the gap at ss by itself. The drawn amplifier, with 8.50 kΩ shunts, peaks by 0.94 dB at ss, where the `model` bench gives an optimum of code 7, a balance of code 13 and trained codes of 11 and 12.

**Block measurements one after another.** The model bench ran its measurement decks one after another and took 11 to 15 minutes a corner, and the lane bench, which repeats them before its transient, 16 to 21. The chain's AC deck, its noise runs at each gain, the timer ramps, the detector sweep, the comparator offset and the plate run need nothing of each other, so they now run side by side, at most four ngspice runs at a time with one thread each, and the aperture and slicer-offset runs follow together. KLU now solves the AC, plate, comparator and slicer decks. It gave the same responses within 1e-9, plate differences within 1 µV and the same decisions and edge times, in a quarter to a third less time. It stays out of the noise decks, which it breaks. With other simulations loading the machine (load 8 to 10 on 8 cores), the `lane` bench at tt then took 706 s and 953 CPU seconds with the same figures as before (0 errors of 160, eye 142.7 mV), and its block measurements, model and training took 4.5 minutes of that.

**Lane bench repeating the model bench.** The `lane` bench measured every block, ran the model at both lengths and trained all eight runs before its transient, although the lane holds only the codes of the PRBS7 training run at 50 m and compares its eye with the model's at that code. It now leaves the chain's `.noise` runs, the 10 m model, the random-data training runs and the filter poles to the `model` bench, and the model skips its noise budgets when no noise was measured. On one core of this machine, loaded by other runs, the `lane` bench at tt took 838 CPU seconds against 1042 before, of which the two noise runs had taken 203 (`signoff sim`, schematic). The logic tables, the codes, the lane's waveform file and every figure of the lane were the same to the last digit at tt, and at ss and ff against the last CI run.

**Model's 10 m eye against the transistor lane.** The model builds its 10 m eye from the chain's small-signal responses at the 50 m operating point, while at 10 m and ss the CTLE input swings by about ±98 mV and its slope at the one level is 1.46 times its mid-scale slope (see CTLE input range at 10 m). `make lane10` runs the transistor lane at 1.25 Gb/s through 10 m, at low gain, with the DAC and CTLE codes that the logic trained on the model's 10 m tables (PRBS7 run), and compares the eye at the slicer input with the model's eye at those codes. The table gives `signoff sim tools/review.toml lane10` at tt and at ss, one after the other, on revision e5e5d40 (extracted front end, other blocks schematic). Each lane simulated 575 bits, and a run of 160 bits proves no low error rate.

| Corner | rc_trim | DAC, CTLE code (eye optimum) | Errors | Eye, transistor | Eye, model | Model against transistor | CPU seconds |
|---|---|---|---|---|---|---|---|
| tt | 6 | 124, 6 (4) | 0 of 160 | 242.7 mV | 235.7 mV | 2.89 % | 574 |
| ss | 1 | 135, 7 (3) | 0 of 160 | 320.6 mV | 299.3 mV | 6.62 % | 575 |

The transistor eye is the larger at both corners, and by more at ss, where the CTLE's slope rises towards the one level. Both are within the specification's 20 % for the model's agreement, which the `lane` bench judges at 50 m. ff was not run.

**Half rate on the model.** `make model_half` measures the blocks at 625 Mb/s with `half` set and the bench clock at 625 MHz, runs the model there and trains the logic on its 625 Mb/s tables (tt, schematic blocks, model). The logic trims to code 5 at half rate as at full rate, and the poles are 127.5 MHz (2.0 %) and 318.0 MHz (1.7 %). The balance sits three codes above the eye optimum at both lengths (trained code 7 against an optimum of 4 at 10 m, and 10 against 7 at 50 m), because the filter poles halve with the rate while the TIA, CTLE and postamplifier keep their bandwidth, so the slower signal needs less peaking for its best eye than the power balance asks for. The model eye at the trained 50 m code is 150.4 mV, with an error-rate estimate of 1e-21.8 for 7.87 mV rms of noise and 5 ps rms of clock jitter. `make lane_half` then ran the transistor lane at 625 Mb/s through 50 m with those codes (tt, schematic): it compared 160 PRBS7 bits of 279 simulated with no error, with an eye of 152.4 mV against the model's 150.4 mV (1.3 %), a latency of 20.9 UI and 26.4 pJ/bit, in 1445 CPU seconds. A run of 160 bits proves no low error rate. Both half-rate runs were made before the postamplifier's low gain, the filter's trim range and the comparator's swap window were changed. The next two notes give the half-rate runs on the present blocks.

**Half rate on the extracted front end.** The `lane_half` bench now runs in the sign-off at tt, where the specification sets its stretch row (`prbs_half_rate`). It models and trains both lengths over the four training runs, without the noise runs, and compares from 320 ns after `rstb` at either rate, which is 200 bits of settling at half rate and keeps the lane at 375 bits. On revision e5e5d40 (`signoff sim signoff/citral.toml lane_half --corner tt -j 1`, extracted front end, other blocks schematic) the logic trims to code 6, and the poles are 123.3 MHz (1.35 %) and 307.1 MHz (1.73 %). The lane compared 168 PRBS7 bits of 375 simulated without error, with an eye of 147.6 mV against the model's 142.6 mV (3.39 %), a latency of 21.1 UI and 23.4 pJ/bit, in 748 CPU seconds on one core. A run of 168 bits proves no low error rate. `make model_half` on the same revision gave the same trim, poles and codes, and an error-rate estimate of 1e-29.8 at the trained 50 m code with 6.34 mV rms of noise at the slicer input (model, 327 CPU seconds).

**Half-rate code away from the eye optimum (not fixed).** In the same run the balance sits one code below the eye optimum at 10 m (6 against 7) and eight codes above it at 50 m (12 against 4). The trained code misses the optimum by 2 codes at 10 m (code 5 in all four runs) and by 7 at 50 m (codes 10 and 11), and never settles within one code of it. The filter poles halve with the rate while the TIA, CTLE and postamplifier keep their bandwidth, so the power balance moves differently with the code than the slower eye does. At this rate the eye hardly depends on the code. The model's 50 m eye spans 142.45 to 142.73 mV over all 16 codes and its 10 m eye 236.25 to 236.35 mV, so the optimum is the middle of the codes that tie within 0.1 mV, and code 11 at 50 m gives 0.14 mV less than the optimum code. No row of the specification binds the code at half rate, so the bench prints the code figures without a limit, and the filter's half-rate gains were not retuned.

**Noise plots named by count.** Selecting each noise spectrum by its plot number failed, because ngspice numbers plots over the whole run. The chain deck now steps back one plot after each noise run. A noise run also stores nothing under a `save` list, so the deck lifts the list before the noise runs.

**Chain deck memory.** Seventeen AC runs of the whole lane kept every node and took 3.5 GB. The deck now saves only the probed nodes and the plate currents.

**Slicer offset ramp missed the threshold at ss.** The offset run set the DAC to the code that the DC transfer put at the threshold, extrapolated past the two measured codes across the DAC's carry at 64, and the slicer input sat 11 mV from zero, outside the ramp. The run now keeps the DAC at the measured code nearer the threshold, moves the photocurrent instead, and ramps over ±15 mV.

**Swap switches take more of the band power (open).** The comparator's input swap switches are W1 transmission gates. At the filter's output common mode of 0.64 V only the nfet conducts, and with the detector input it forms a pole near 1.2 GHz at tt and 0.9 GHz at ss. An AC run of the adaptation path with `det_swap` held low and held high gives the same response from either filter output to its detector inputs in both states (tt and ss, schematic). The band path carries more of its power above 300 MHz, so it loses more. Fed with the model's 50 m postamplifier output at code 15 (`tools/balance_trace.py --settled`, tt, schematic), the paths lost 6.3 % (low-pass) and 8.2 % (band) of their power in decision 1 between the filter outputs and the detector inputs with `det_swap` held low, spread evenly over the word, and 6.2 % and 9.0 % with it running. The loss is therefore linear, and the settling after each swap edge adds no consistent difference between the paths. The model took its path responses at the filter outputs and missed the loss. On transistors the lane decided up at codes 13, 14 and 15 where the model put its balance at 15 (`make review_r10` from the settled operating point, before the change below).

The chain deck of the `model` bench now takes each path at the detector inputs in both swap states (two more AC runs at the filter's code), and the model uses their mean. Both low-pass gains were lowered by 0.9 % (1.282 measured at tt, against 1.294 before), which keeps the balance on the eye optimum at tt at both lengths. Because the pole falls with the corner, the model now puts the 10 m balance at ss four codes above the optimum. The gain that puts the balance on the optimum at 10 m is 1.282 at tt, 1.255 at ss and 1.275 at ff, so no one gain serves tt and ss. Results of the `model` bench on the merged blocks, with the shunted TIA, the wider filter output switches and the plate-referred comparator offset (`signoff sim` at each corner, schematic):

| Corner | rc_trim | Optimum, balance and trained code, 10 m | Words, 10 m | Optimum, balance and trained code, 50 m | Words, 50 m |
|---|---|---|---|---|---|
| tt | 5 | 7, 8, 7 | 1 | 15, 15, 15 | 833 |
| ss | 1 | 3, 7, 6 | 12289 | 7, 15, 14 | 12289 |
| ff | 12 | 10, 12, 11 | 2945 | 15, 15, 15 | 769 |

Wider switches were tried and set back. With W4 nfets and W0.42 pfets the pole moves to about 5.5 GHz at tt and 3.6 GHz at ss (table, AC, schematic), and with both gains 0.9 % above their earlier value (1.305 measured at tt) every adaptation row of the `model` bench was met at tt and ff, and at ss at 10 m (50 m stayed 5 codes off).

| Switch | tt, 316 MHz | tt, 708 MHz | ss, 316 MHz | ss, 708 MHz |
|---|---|---|---|---|
| nfet W1, pfet W1 | 0.962 | 0.872 | 0.911 | 0.725 |
| nfet W4, pfet W0.42 | 0.996 | 0.990 | 0.993 | 0.979 |

On the W1 switches with the paths taken at the detector inputs and the lower gain, `make review_r10` (tt, schematic, settled operating point, from the `model` run of the merged blocks: balance code 15, DAC 61, gain 1, trim 5) decided up at codes 13, 14 and 15 with +15.2, +13.7 and +12.4 mV over decision 1. The model says up at all three with +34.2, +24.1 and +13.7 mV, so the sign agrees. The plate difference falls by 1.4 mV a code on transistors against 10.2 mV in the model, as in the earlier runs, and that difference is not explained. Because the balance sits on the top code, the run brackets no flip. The three lanes took 5024 CPU seconds, with the sign-off running beside them.

On transistors the wide switches failed. `make review_r10` (tt, schematic, settled operating point) decided up at codes 13 and 14 with +352.7 and +349.4 mV over decision 1, against +19.4 and +6.8 mV in the model, and the lane at code 15 was stopped. The adaptation path alone fed with the lane's postamplifier output at code 14 (`tools/balance_trace.py --settled --drive`, tt, schematic) kept both paths' powers at the detector inputs within 1.3 % of the filter outputs. The common mode of the low-pass outputs, however, sat 0.68 to 0.78 mV above that of the band outputs, and the plate currents differed by about 120 nA. Each detector's reference pair takes its inputs' common mode averaged over both swap states, so a common-mode difference that follows the path is not chopped. With W1 switches a trace fed with the model's output at code 15 gave −60.5 and −76.9 µV, and the larger gap most likely comes from the wider switches' channel charge, which reaches the 160 kΩ output bias at every swap. The pole can only be moved once the two paths are held at one common mode at the detector inputs.

The 10 m rows at ss are listed with these two attempts, the gain alone and the wider switches. A third, which holds both paths at one common mode at the detector inputs (for example half-size dummy switches that take back the channel charge, or a lower output bias resistance) before the switches are widened, has not been made.

**Balance lanes judged during the start-up.** The earlier `make review_r10` runs started at `rstb` rising and judged the decision that begins 430 ns later. They decided down at codes 13, 14, 15 and 7 (−68 to −125 mV a decision, on the comparator before its swap window was balanced), and the first decision integrated only +0.23 mV at every code. A trace of the adaptation path alone from `rstb` (`tools/balance_trace.py`, tt, schematic, fed with the model's 50 m postamplifier output) shows the cause. The detectors delivered under 0.12 µA until about 450 ns, and their standing current was still rising through the judged decision (1.4 µA at 500 ns, 3.6 µA at 800 ns), against 4.5 to 5 µA from the settled operating point. With `rstb` low the bias is off, so the filter's outputs start from ground behind their 1 MHz coupling (160 ns) and the detectors' reference pair follows their common mode through 200 kΩ. Chopping removes what differs between the detectors, but not what differs between the paths while they settle, and the trace did not separate the two. In the product the logic adapts only after the wake, the trim search and the DAC calibration, so the balance lanes now start from the operating point with `rstb` high. Decision 0 then integrates +61 to +69 mV, most likely the step of the data's start (the photocurrent sits at the low level before it) through the output coupling, and it is not judged.

**Mismatch flip run not made.** `make review_r4_r5` first runs the lanes of `make review_r10`. It then plays each lane's recorded postamplifier outputs, with their common mode, through copies of the postamplifier's output loads into the adaptation path alone (the references, filter, timer, comparator and detectors, cut from the lane's own top level), at the two codes around the lane's flip. A bench source adds 0 or ±20 mV of DC at the postamplifier output, and each sample is a fixed seed of the kit's mismatch on those blocks. The played-back chain used to start at the CTLE outputs and cost about 3 CPU hours a sample. A deck of the adaptation path alone over two decisions took 330 to 390 s in the traces above, so a sample of six decks should take about 35 CPU minutes. The new playback has not been run, and none of the 30 samples was run, because no lane has yet decided across a flip at codes 13 to 15.

**Lane through the package.** `make lane_package` ran the `lane` bench at ss with the transistor lane fed through 1 nH and 0.2 Ω on `vdda`, `vssa`, `vddd` and `vssd`, the photodiode returned to `vssa`, and the front end's supply filter and pin decoupling in place (schematic, one core). The logic trained on the model to code 15 and DAC 69, and the lane compared 160 of 279 simulated PRBS7 bits through 50 m with no error. The eye at the slicer input was 166.1 mV against the model's 178.2 mV at that code (7.3 %), the latency 21.9 UI and the energy 10.6 pJ/bit (9.1 from `vdda`, 1.5 from `vddd`). The run took 522 CPU seconds. No lane with ideal supplies was run with the filtered front end, so this run does not separate what the package costs the eye from what the filter costs it. On the merged blocks (unary DAC, idle clamp, drawn TIA, regular bias and CTLE tails, the postamplifier's band limit) and with the lane's 400 bits of settling, `make lane_package` compared 160 of 575 bits with no error and a 175.4 mV eye against the model's 177.1 mV, where the `lane` bench on ideal supplies gives 177.3 mV at ss, so the package costs the eye about 2 mV (816 CPU seconds, schematic). With the photodiode on `vpd` and the front end extracted, it compared 160 of 575 bits with no error and a 143.7 mV eye against the model's 148.8 mV, where the `lane` bench on ideal supplies gives 145.2 mV at ss (1102 CPU seconds).

## Layout

**Extracted decoupling too slow to simulate.** Magic extracts every finger and every unit as its own device, so the drawn front end came back with 3920 devices, 3040 of them the MOS and MIM units of the supply filter. Each sky130 instance carries its own model copy and the MIM subcircuit two inner nodes. The `tia` bench at tt took 143 CPU s on the schematic. With the decoupling alone written out unit by unit it ran past 8 minutes, and still past 7 minutes with the units folded into 380 MOS devices of w 20 and 95 MIMs of 20 by 20 µm, so both runs were stopped. `tools/merge_parallel.py` now merges the devices of the extracted netlist that share their model, nets, w and l into one instance with `m` and `mult` and the mean junction areas of its members, and keeps every wiring capacitor, which leaves 163 instances. signoff simulates that netlist through the cell's `extracted` key, checks that it matches the schematic and holds Magic's capacitance, and the `tia` bench at tt took 233 s on a machine shared with seven other runs, against 145 s on the schematic. The `lane` bench still takes about 45 % more CPU time than with the schematic front end, for the 705 wiring capacitors and the nets they add.

**Extracted TIA peaking.** The drawn stage outputs carry 62, 50 and 60 fF of wiring on `n1`, `n2` and `tia_out`, where the schematic estimated 12, 8 and 10 fF. Most of it is the met1 of each drain strip beside the met1 of the source strips that lead to the series switch, along the 15 and 10 µm pfet fingers. With the diode loads at 0.315 the extracted TIA peaked by 1.92 dB at ss against 0.98 dB on the schematic. The `model` bench then trained the ss lane at 50 m on the end stop, code 15, where the eye optimum was code 5, and the error-rate estimate at ss fell to 1e-11.6 against the row's 1e-12. At tt the adapted codes were 2 and 4 from the optimum at 10 and 50 m. The diode loads are now 0.34 of the inverter, which brings the peaking at ss back to that of the schematic. Each choice was drawn, extracted and run on the `frontend` bench and then the `model` bench (extracted front end, other blocks schematic).

| Diode loads | `frontend` ss | `frontend` tt | `model` tt: codes from the optimum, 10 and 50 m | `model` ss: error-rate estimate, 50 m |
|---|---|---|---|---|
| 0.315 (schematic with estimated wiring) | 785.5 MHz, 0.98 dB | 862.4 MHz, 0.10 dB | 1, 0 | 1e-15.8 |
| 0.315 | 754.2 MHz, 1.92 dB | 855.4 MHz, 0.49 dB | 2, 4 | 1e-11.6 |
| 0.33 | 715.7 MHz, 1.29 dB | 793.5 MHz, 0.17 dB | 4, 1 | 1e-14.5 |
| 0.34 | 691.3 MHz, 0.97 dB | 747.3 MHz, 0.04 dB | 4, 0 | 1e-16.3 |
| 0.37 | 595.1 MHz, 0.17 dB | 605.6 MHz, 0.02 dB | | |
| 0.315 with R_F l 4.4 | 696.8 MHz, 1.35 dB | 770.4 MHz, 0.17 dB | | |

No diode ratio brings the tt adaptation at 10 m back within one code, so that row stays open with the others of the adaptation. Shorter shunts were not tried on the layout, because the drawn `n2` line is placed on the heads of the 25 µm shunts.

**Bias feed beside a wide spine.** The photodiode filter's feed from `vdd_pin` runs along the block's bottom edge under the supply filter, where the first cut ended 0.2 µm below the 7.5 µm met2 spine of the pin decoupling. Both DRC decks flagged the wide-metal spacing of 0.28 µm (KLayout m2.3ab once, Magic met2.3b three times), while LVS matched. The feed now ends 0.35 µm below the spine, 0.65 µm wide on met1 and met2 in parallel, about 26 Ω over its 272 µm at the kit's nominal 0.125 Ω/sq. Because extraction holds capacitance only, that resistance is left out of every simulation, and it adds to the filter's 197 Ω in silicon.

**Antenna rules not run.** signoff runs no antenna rules on a drawn block, and nothing else did, so a track that leaves a gate on a long stretch of metal would pass CI. `make antenna`, which `make check` runs, now takes the block through Magic's `antennacheck` with the kit's technology file (`tools/antenna.py`). Two things about the command were found on the way. It prints a violation only after `antennacheck debug`, and otherwise only marks feedback areas, so a first run without it read 0 violations on a layout that had three. The violations go to stderr and the markers to stdout, so both are read from one pipe. The block is checked as drawn, with its parts placed, and the tool requires the check's start and end markers, counts Magic's feedback areas after the check and fails when a check leaves feedback but prints no violation, and fails when Magic extracted no transistor. On the drawn front end it finds no violation (`make antenna`, 2149 transistors). Without the met3 hop beside the gates of the DAC's three smallest switches (`tests/faults/antenna_met3_hop.patch` on a copy of the layout script, `make antenna_fault`), it finds three on metal2 in `input_dac`, with ratios of 521.5, 701.2 and 781.5 against 400. One check takes about 2.3 CPU minutes, most of it the extraction of the supply filter.

**Layout picture.** The pin labels of the picture printed over each other (the eight DAC bits, `tia_out` over `rep_out`), the parts carried no names, and the committed picture (800 by 556 pixels) was not what `make layout_plot` wrote (900 pixels wide). The script now clears the layout's own texts, writes the four part names in the margins beside their parts and one label for the DAC bits, staggers the bottom pins over three rows, and writes 800 by 524 pixels, which is the committed picture.

## Benches

**Residual offset at the DAC's major carries.** The offset bench trims as the logic does, keeping the largest DAC code that the slicer still calls a one, so the residual at the slicer input lies between zero and the next DAC step. An ordinary step is 3.6 mV at tt, but at tt without mismatch the step from code 31 to 32 is 11.4 mV, from 63 to 64 is 12.7 mV and from 127 to 128 is 13.3 mV. The binary branches do not add up, most likely for the cause of the DAC gain error above (each branch is one device of its own width, in its own model width bin). At 50 m the trim codes of the 30 samples lie between 23 and 90 at tt, around the 63 to 64 carry, and sample 27 landed in a 14.9 mV step and kept 11.98 mV against the 12 mV limit. Branches built from equal unit devices would remove the systematic part of these steps. The DAC is now built from equal unit devices (see Front end and bias), and the worst of the 30 samples is 6.8 mV. The TIA's shunts added devices, which changed the kit's draws for every sample. In the sign-off run after that change sample 6 found code 47, whose step to code 48 is 14.3 mV at the slicer input, and kept 13.6 mV against the 12 mV limit, while the other 29 samples stayed at or below 8.7 mV (`offset`, tt, schematic with mismatch). The row is open. A trim that keeps the largest code read as a one leaves up to a whole step, so the cure is a DAC whose carries cannot step that far under mismatch, or a trim that ends on the nearer of the two codes.

**Search state lost between runs.** Vectors made with `let` belong to the plot of the analysis that was current, so the first wake deck lost its supply level and band after the first transient. Both decks now keep their state in the first operating-point plot (`op1`), carry each run's result back in a shell variable, and drop the run's plot before the next one.

**Sweep plot lost behind new operating points.** The `supply` deck went back to its first sweep with `setplot ac1`, and it reads the photodiode's reverse bias at the 10 m one level in two more operating points before the sweeps. ngspice then found no plot named `ac1`, so the worst-frequency loop read nothing and the transient frequency could not be evaluated. The deck now keeps the name of its first sweep's plot from `$curplot`, and it takes the logic level again in the plot of each operating point that uses it.

**Bias pin floating in the wake bench's test.** The stand-in front end of `tests/test_wake_bench.py` had no path to `vpd`, so the photodiode's cathode floated behind its bond wire once the bench returned it there. The transient's high `pd` level then came out at 0.4005 V against the stand-in's known 0.4 V, outside the test's 0.1 %. The stand-in now ties `vpd` to its supply through 100 Ω.

**Decision read as a failed measure.** The first offset deck took a `q` level below zero as the mark of a failed measure, but a decided zero sits a few microvolts below ground. The mark is now -10 V.

**DAC reach sweeps slow.** A DC sweep of the photocurrent from -100 to 600 uA took three minutes at ss, because every point with the TIA saturated needed gmin stepping. Each sweep now covers only the range around its crossing, in 5 uA steps (13 s).

**Final step too small in the swing runs.** A transient that stopped exactly on a point of the photocurrent PWL failed with a time step too small at the stop time, with gear and with trapezoidal integration. The stop time now lies 7 ps off the 50 ps grid of the photocurrent.

**Integration method in the swing chain.** The swing bench's chain (front end to postamplifier, slicer clock held) gives the same CTLE output swing at ss with gear at 20 ps, gear at 10 ps and trapezoidal integration at 5 ps (395.5, 395.1 and 395.1 mVppd). This chain differs from the lane by the adaptation path, the demultiplexer and the waveform (10 m at ss against 50 m at tt), so the lane's dependence on the integration method is to be looked for there.

**Wake time set by the CTLE tail reference.** At ss the CTLE outputs stay near vdd for about 12 ns after `en` rises and reach the 5 mV band after 40 ns. When the tail switches close, the tail sources fall from 0.6 V to ground and pull the shared gate (`ib_ctle`) from 0.64 to 0.36 V through the tails' gate capacitance, and the 20 uA reference takes about 30 ns to recharge it. The row is met with 60 ns to spare, so nothing was changed.

**Settle count of a short training.** The training stops 256 words after lock, and a code that ended outside one code of the optimum reported the length of that short run plus one as its settle count, for example 2947 words at tt and 50 m with the code four away. The count of such a run is now the training's 12288-word bound plus one, so it can never pass as settled.

**Chain deck out of memory.** With six model and lane benches running at once, the chain deck failed at ss, because the plots of its 32 noise runs grew to 8 GB in each ngspice. Every plot is now destroyed after its spectrum is written, and the deck peaks at 0.8 GB with the same spectra to the last digit.

**Idle listing cut to the saved vectors.** The wake deck's `save` of the vectors that the transients measure also applied to the idle operating point, so the first idle node listing held seven vectors and the post script rejected it for missing front-end ports. The deck now clears the saves before the idle operating point and sets them again before the transients. Its device listing cuts names to 21 characters, so the replica's stage devices share one name, and the script keeps the devices in the order listed instead of by name.

**Offset bench kept a whole step.** The bench trimmed by keeping the largest code that the slicer still called a one, as a noise-free slicer at DC shows the logic, so a sample could keep up to a whole DAC step. The bench now applies the calibration's own rule. It counts the ones of a 256-bit PRBS7 window at each code the search visits, finds each 25 % and 75 % crossing by successive approximation, interpolates it in eighths from the counts of the two codes around it and sets the DAC halfway. It does so at 50 m (high gain) and 10 m (low gain), with the model's slicer levels from `tools/offset_levels.py`, and reports each sample's offset against the centre of an exact, unquantised calibration of that sample. Both lengths took the levels at CTLE code 8 and counted one fixed window, which the note on calibration windows and code replaces. With the unary DAC bits the 30 samples gave a mean of 2.04 mV, a sigma of 1.00 mV and a worst of 4.04 mV (sample 26, at 50 m) on the front end before the supply filter, the idle clamp and the drawn TIA were merged. On the merged blocks, with the postamplifier's band limit, they give a mean of 1.74 mV, a sigma of 0.85 mV and a worst of 3.66 mV (sample 9, at 50 m), and no 10 m sample exceeds 2.35 mV (`offset`, tt, schematic with mismatch, `signoff sim` with 30 samples). With the front end extracted from its layout and the diode loads at 0.34 they give a mean of 2.19 mV, a sigma of 1.17 mV and a worst of 4.48 mV (sample 26), `offset`, tt, with mismatch, `signoff sim` with 30 samples.

**Levels added at the slicer input.** The first version of the rule added the model's slicer levels to the slicer input at each DAC code. At 10 m the chain's DC slope falls from 2.67 to 2.14 mV a code over the DAC range, so the code halfway between the crossings sat 2.5 mV from the levels' centre without mismatch (`offset`, tt). Bits and the DAC add their currents at `pd`, so the bench now refers the levels to the photodiode by the model's DC gain and maps each code's slicer input back to photocurrent through a photocurrent sweep at one code. The 10 m offset without mismatch fell to 0.26 mV.

**Code sweep slow.** A DC sweep of the chain over all 256 codes took about 35 s a deck, because every point needed about 210 Newton iterations with gmin stepping (about 180 with the earlier front end). Each deck now runs the search itself and probes only the codes it visits, about 25 operating points, and takes 31 to 39 s.

**Threshold outside the bracket.** In sample 5 the slicer threshold at the fixed code 57 lay more than 40 µA from the average photocurrent, and the bisection stopped. The deck now first finds the largest code that leaves the slicer input above zero, and bisects there.

**Replica include broke the schematic run.** To keep a standalone `replica_core` in the `tia` bench once the front end is extracted, the bench first included `ip/rx_frontend.spice` as it is, which signoff inlines without `rx_frontend` itself. On the schematic the cells already define the same subcircuits, and ngspice ignored the second `tia_stage` but lost its parameters, so the run stopped on an undefined `drain_share` (`tia`, tt, schematic). The include now sits inside a wrapper subcircuit, `open_replica`, whose inlined copies stay local, and the bench gives every figure as before to the last digit (`tia`, tt, schematic).

**Difference probe in a transient measure.** The first `frontend` deck averaged `v(tia_out,rep_out)` in a transient `meas`, which ngspice does not accept there, so both levels kept their start value and the step error read 5840 % (`frontend`, tt, schematic). The deck now forms the difference as a vector first, and the error is 0.0001 %.

**Offset sample timed out in CI.** With the front end extracted, one `offset` sample took 180 to 265 s of wall time in `.ci/run`, where the other benches shared the machine, and sample 30 ran past the bench's 5 minutes, which voided the row. The bench now has 15 minutes, three times the longest sample seen. With the slicer bisected alone and the lengths one after the other, a sample takes up to 120 CPU seconds, and the bench has 10 minutes, three times twice that, because a sample's wall time in CI ran to about twice its CPU time.

**Offset bench cost.** The bench bisected the slicer's threshold in 15 transients of the whole chain at a 5 ps step, ran the two lengths of a sample side by side, and every operating point and sweep point of the chain needed gmin stepping (107 of 107 and 127 of 127 in one sample, about 290 Newton iterations each), so its 30 samples took 122 CPU minutes. What the chain adds around the slicer is DC, so each length now runs three decks, one after the other:

| Deck | Circuit | Analyses |
|---|---|---|
| `chain` | the whole data path with the extracted front end | the code nearest a zero slicer input, the gain from `tia_out` to the slicer there, a sweep of the photocurrent at that code, and the DAC's ends |
| `threshold_10p` | bias, CTLE, postamplifier, clock buffer and slicer, with `tia_out` and `rep_out` held by sources at the chain's levels | bisection of `tia_out` in transient at a 10 ps maximum step, over ±60 mV at the slicer input, to 0.04 mV |
| `probes_1` | the whole data path | the slicer input at every code that the calibration visits at any phase (a second deck only when a code is missing) |

The kit draws its mismatch in the order of the instances, so every deck places the shared blocks first and in one order, and the bench fails when the threshold deck reads the slicer input at the chain's levels more than 0.05 mV from the chain. On two samples at tt the whole chain bisected in photocurrent at 10 ps gave the same threshold within 0.018 mV (`make offset_split`). A sample now takes 73 to 120 CPU seconds, of which the chain deck takes about two thirds, and the 30 samples at tt took 2775 CPU seconds (46 CPU minutes against 122 before, counted from the decks of the tt run in the next note without its 5 ps bisections, on a machine loaded with seven to nine other runs). The ss and ff runs took 2236 and 2704 CPU seconds. Every DC point of the chain still needs gmin stepping (see DC points that still need gmin stepping): per sample and length 74 points in the chain deck at 50 m and 94 at 10 m (an operating point, eight search points, two at the nearest code and the next, the sweep and the DAC's ends), one more for each probed code, and the operating point of each transient in the threshold deck (about 14).

**Bisection step.** With `make offset_step` every sample also bisects its threshold at a 5 ps maximum step. Over the 30 samples at tt the two steps differ by at most 0.54 mV (sample 12), against thresholds from −35.4 to +22.5 mV, and within the bisection's 0.04 mV in 11 samples, while 10 samples moved by more than 0.1 mV. The bench bisects at 10 ps, and 5 ps would cost about 7 CPU seconds more a sample.

**Calibration windows and code.** The bench took the levels at CTLE code 8 and counted 256 bits from the first bit of the pattern, while the logic calibrates at code 0 (`CAL_CODE` of `ctle_adaptation`) and counts words 6 to 21 of each 22-word probe. A probe is 352 bits, so its window of 256 bits moves 98 bits of PRBS7 from one probe to the next, and each window holds two periods and the two bits at its start. `benches/offset_levels.txt` now holds the levels at code 0 (from the block measurements of a `model` run at tt), and the bench runs the logic's sequence probe by probe: code 0, code 255, then eight probes of each search, each count over its own window, and each search's interpolation from the counts of its own probes, as `dc_calibration` keeps them in its registers. The phase at which a calibration starts is not fixed, so the bench runs all 127 phases and reports the worst, against the centre of one period's 75 % and 25 % densities. At 50 m the levels at code 0 cluster by their neighbours. At tt the phase moved a crossing by an eighth of a code but the calibrated code in none of the samples, and at ss and ff it moved the 10 m code by one step in four and five samples, where the bench keeps the worse phase. Over the 30 fixed-seed samples of each corner (`offset`, extracted front end with mismatch, `signoff sim` at tt and `make offset_corners` at ss and ff):

| Corner | Mean | Sigma | Worst sample | Worst at 10 m |
|---|---|---|---|---|
| tt | 2.22 mV | 1.24 mV | 5.26 mV (sample 29, 50 m) | 2.00 mV (sample 19) |
| ss | 2.51 mV | 1.76 mV | 7.48 mV (sample 8, 50 m) | 2.29 mV (sample 14) |
| ff | 1.96 mV | 0.77 mV | 3.87 mV (sample 10, 50 m) | 1.44 mV (sample 24) |

The split into decks changed the order of the instances, so the kit drew new mismatch for every sample. On the earlier draws, at code 8 with one window, the tt samples gave a mean of 2.19 mV, a sigma of 1.17 mV and a worst of 4.48 mV. The tt run bisected the first samples over ±40 mV, and sample 19's threshold of −35.4 mV came close to that bracket, so the bench now bisects over ±60 mV, which samples 25 to 30 at tt and every sample at ss and ff used.

**DAC reach short of one ff sample at 50 m.** `make offset_corners` on revision 89a9048 (`offset`, extracted front end with mismatch, 30 fixed-seed samples at ss and at ff, 2382 CPU seconds) gave at ss a mean of 2.51 mV, a sigma of 1.59 mV and a worst of 5.90 mV (sample 13, 50 m), and at ss no 10 m sample above 2.44 mV (sample 4). At ff 29 samples gave a mean of 1.73 mV, a sigma of 0.99 mV and a worst of 3.68 mV (sample 20, 50 m), but sample 13 did not calibrate at 50 m. Its ones count at DAC code 0 was 177 of 256, under the 192 of the 75 % crossing, so the logic would flag the calibration as failed and the row has no figure for that sample. The DAC code that puts the slicer input at the 50 m average was 9, against 19 to 79 for the other ff samples (mean 44), because the offsets of the replica, the CTLE, the postamplifier and the slicer add up to 42 mV between `rep_out` and `tia_out` in that sample. At ff the transimpedance is lowest, so each millivolt of offset takes the most DAC current, and the 64 µA pedestal leaves about 44 codes under the 50 m average, of which the 75 % crossing takes about 6. The spread of the code over the 30 ff samples is about 14 codes (one sigma), so the reach covers about 2.7 sigma. A larger pedestal would give the reach, at the cost of top-code reach (the `dac_top` row has 401.7 µA at ff with high R and C against 350), of the pedestal's noise and of its drain capacitance on `pd`, and it changes the drawn DAC. It was not tried, and the case stands in `signoff/pending` as `dac_reach_ff`. The same draw is the worst sample at ss. The samples are new draws, because the adaptation path's regular nfets moved the kit's mismatch sequence.

**Probes one code a round.** In the ss run, sample 24 stopped with codes still missing after four rounds of probes. The straight line through the first probes had put a code of a search on the wrong side, and each later round found only the next missing code. Each round now takes every code without a probe from a line through all the probed codes and probes every code that the searches then visit. The ss figures above take sample 24 from a run of the changed bench alone on that sample's header and netlist, which probed in one round a length.

**Runs side by side in a bench slot.** `signoff run` starts eight benches at once, and the `lane` and `model` benches each ran up to four ngspice processes inside their slot, so the lanes took 1449 to 1851 CPU s a corner in `.ci/run` against 817 to 940 alone. Both benches now run their ngspice jobs and training runs one at a time, in the same order, and a failed run stops the bench. `signoff sim` gave the `lane` bench 971 CPU s at tt and the `model` bench 568 and 608 at tt and ss, against 1053, 639 and 539 with the earlier revision also run one process at a time, on a shared machine where one deck varied by up to a fifth between runs. `review_balance.py` now defaults to one run at a time as well (`REVIEW_JOBS`). The `offset` bench still runs the two lengths of a sample side by side.

**DAC threshold sweeps at every fine point.** The `dac` bench swept the photocurrent over 401 points at the top code and 481 at code 0, and with the TIA far from its threshold nearly every point needed gmin stepping (18.5 minutes at ff and −20 °C, `signoff sim` on revision 97becff). Each threshold is now bracketed on a 20 µA (top) or 10 µA (code 0) sweep and read on the same 1 µA or 0.5 µA grid only across that bracket and one grid step either side. The bracketing sweep starts one step before the fine grid, because `meas ... cross=1` misses a crossing inside its first interval, and on a stand-in front end the whole fine sweep read a root at 200.08 µA as 190.4 µA. The thresholds equal those of a whole fine sweep of the same circuit to every printed digit at tt and ff, −20 and 85 °C (477.125, 477.005, 558.801 and 564.148 µA at the top code, and −72.6802 µA at code 0 at ff and −20 °C). The bench took 96 and 134 CPU s at tt and ff for both temperatures, against 374 and about 1340 before.

**A fault that reran the model bench.** The detector fault was judged by the `model` bench's `detector_fit_error_db`, so it reran the whole model bench at three corners (517, 563 and 909 CPU s in the runs of the results tables) to read one DC sweep. The `detector` bench runs that sweep and the model's square-law fit of it alone, through the same file that the model reads, and gives the same figure to six digits (0.0160919, 0.108169 and 0.0369695 dB at tt, ss and ff) in 27 to 32 CPU s. The planted fault fails it at every corner (1.013, 1.005 and 1.028 dB, applied in a copy). The `model` bench still prints its own figure.

**Transient that no row read.** The `frontend` bench stepped the photocurrent at 20 and 4 ps (215 of its 255 CPU s at tt), and no row of the front end's configuration read the result. The step now runs as `make frontend_step`, on a deck that `tools/frontend_step.py` writes from the bench's own circuit, so the two cannot drift apart. The other transients of the sign-off's benches each feed a row.

**Open replica doubling the tia bench.** The opened copy of the extracted front end first sat in the `tia` bench beside `xdut`, so the bench's dark and step transients simulated two front ends, and the bench took 780 CPU seconds at tt. The copy now has its own deck bench, `replica`, with its operating point and the two AC injections alone. `signoff sim` gives 76.31°, 73.63° and 83.79° of phase margin at tt, ss and ff in about 3 CPU seconds each, the same margins as the copy in the `tia` bench at tt and ss, and the `tia` bench alone takes 222 CPU seconds at tt (extracted front end with `vpd`).

**Stock flow run out of order under make check.** Once `make check` ran its parts side by side with `make -j 4 -k`, the `flow` bench failed in `.ci/run` at the floorplan ("No rule to make target 2_1_floorplan.sdc"), because the flags of the calling make reached the stock flow's own make through `MAKEFLAGS` and ran its stages side by side. `flow/run.sh` now unsets `MAKEFLAGS`, `MFLAGS` and `MAKELEVEL` before it starts the flow. In the `.ci/run` on revision fd5a1d6 the flow then ran every stage in order under `make check` (0 violations, 0.47 ns of setup and 0.08 ns of hold slack).

## Corners

Every bench of the slice and the front end's own bench were run once outside CI at the crossings of the specification's supply and temperature ranges with the kit's corners (`tools/crossed_corners.toml`, `make crossed` and `make crossed_lanes`). The locked corners stay as they are. Slow and cold is ss at 1.71 V and −20 °C with high R and C, fast and hot at low supply is ff at 1.71 V and 85 °C with low R and C, and the passives cross the transistors in ss at 85 °C with low R and C and ff at 1.89 V and −20 °C with high R and C. The two skewed corners, fs at 1.71 V and −20 °C and sf at 1.71 V and 85 °C, both with typical R and C, are there because the inverter stages trip where the nfet and the pfet currents meet, so every DC level that the TIA hands on moves with the skew.

The table gives the last run of every bench at the six crossings, on the present blocks, with the front end extracted and every other block a schematic. The front-end and data-path benches ran on revision a9b846d (`signoff sim tools/crossed.toml BENCH --corner ...` three at a time, `make crossed` without its adaptation benches, and the `lane` of `make crossed_lanes`), whose data path is the present one. The `detector`, `review_s3` and `model` benches ran on revision 89a9048, after the adaptation path's headroom nfets became regular. Each ngspice run had one thread, the `offset` and `wake` benches ran 4 of their mismatch samples besides the nominal run, and the `lane` compared 160 PRBS7 bits through 50 m after 400 bits of settling, so its runs prove no low error rate. The benches took 9761 CPU seconds, the lanes 3495 and the adaptation benches about 3000. The `byte_in` window comes from the run on revision 888d649, whose demultiplexer, clock buffer and slicer are the present ones.

| Row | ss, −20 °C | ff, 85 °C, 1.71 V | ss, low R and C | ff, high R and C | fs, −20 °C | sf, 85 °C |
|---|---|---|---|---|---|---|
| Bit errors of 160, eye height at 50 m | 0, 91.2 mV | 0, 72.6 mV | 0, 125.9 mV | 0, 122.3 mV | 0, 126.2 mV | 0, 116.1 mV |
| Model against transistor eye | 5.36 % | 1.86 % | 5.83 % | 0.48 % | 3.46 % | 0.94 % |
| Latency, energy per bit | 22.6 UI, 7.9 pJ | 21.6 UI, 15.5 pJ | 22.0 UI, 13.7 pJ | 21.5 UI, 12.5 pJ | 21.8 UI, 9.7 pJ | 21.8 UI, 12.3 pJ |
| Error-rate estimate at 50 m (`model`) | 1e-14.7 | 1e-16.4 | 1e-18.8 | 1e-26.3 | 1e-21.0 | 1e-19.3 |
| Adapted code from the optimum, 10 and 50 m | 1, **2** | **2**, 0 | **4**, **2** | **3**, 0 | **2**, **6** | **4**, 0 |
| Filter poles from 0.2 and 0.5 Rb at the trim found | 2.37, 2.21 % (trim 2) | 0.74, 2.04 % (11) | 3.09, 2.14 % (12) | 3.11, 0.20 % (1) | 1.55, 1.42 % (6) | 0.85, 0.58 % (5) |
| TIA transimpedance, bandwidth (`tia`) | 56.7 dBΩ, **502.4 MHz** | 54.8 dBΩ, 580.5 MHz | 55.0 dBΩ, 785.0 MHz | 57.2 dBΩ, **502.5 MHz** | 56.2 dBΩ, 777.6 MHz | 56.3 dBΩ, 620.0 MHz |
| TIA step error, replica phase margin | 0.107 %, 78.6° | 0.083 %, 84.6° | 0.104 %, 71.9° | 0.103 %, 85.9° | 0.057 %, 71.7° | 0.151 %, 80.6° |
| Front-end bandwidth (`frontend`) | **497.8 MHz** | 577.8 MHz | 776.0 MHz | **502.4 MHz** | 767.9 MHz | 613.3 MHz |
| CTLE peaking at code 0 and code 15 (`ctle`, on the front end and the bias block) | 1.37, 9.31 dB | 0.58, 7.74 dB | 0.90, **6.78 dB** | 0.85, 10.65 dB | 1.37, 9.08 dB | 0.68, 9.10 dB |
| Wake, supply over the highest idle `pd` | 52.8 ns, 1644 mV | 43.7 ns, 1637 mV | 50.5 ns, 1617 mV | 49.8 ns, 1842 mV | 44.8 ns, 1648 mV | 52.1 ns, 1632 mV |
| Ripple gain, transient against AC | 1.12 V/V, 0.007 % | 0.33 V/V, 0.048 % | 0.67 V/V, 0.065 % | 0.44 V/V, 0.017 % | 0.81 V/V, 0.019 % | 0.54 V/V, 0.009 % |
| DAC top code, glitch, reference change | 418.7 µA, 0.97, 0.49 % | 549.6 µA, 0.97, 1.26 % | 579.2 µA, 0.97, 1.42 % | 401.7 µA, 0.97, 0.55 % | 492.0 µA, 0.97, 0.09 % | 452.0 µA, 0.97, 0.40 % |
| Postamplifier compression at 10 m | 0.26 dB | 0.01 dB | 0.12 dB | 0.07 dB | 0.15 dB | 0.06 dB |
| Detector square-law fit | 0.021 dB | 0.002 dB | 0.010 dB | 0.124 dB | 0.109 dB | 0.018 dB |
| `review_s3` decisions, plate margin | 1, 1, 262.5 mV | 1, 1, 113.3 mV | 1, 1, 80.3 mV | 1, 1, 259.8 mV | 1, 1, 174.5 mV | 1, 1, 122.8 mV |
| Offset after trim, worst of 4 samples | 5.08 mV | 1.86 mV | 3.91 mV | 2.88 mV | 4.00 mV | 3.43 mV |
| `byte_in` change after each `word_clk` edge | 3.213 to 3.299 ns | 3.235 to 3.270 ns | 3.215 to 3.269 ns | 3.223 to 3.270 ns | 3.229 to 3.263 ns | 3.227 to 3.298 ns |

Bold figures miss a row. The lane carries data at every crossing, and every row of the transistor lane, the supply, the DAC, the wake, the offset, the filter poles, the error-rate estimate and the comparator holds. Each nominal idle listing of the `wake` and `frontend` benches keeps every terminal within the supply, whose highest value is the corner's own supply, and the worst of the four mismatch samples of the `wake` bench at ff with high R and C put one node 0.7 mV above its 1.89 V. Three rows miss at the crossings. The TIA misses 550 MHz at ss and −20 °C and at ff with high R and C (see Crossed TIA bandwidth on the drawn front end), and CTLE code 15 misses 7 dB at ss with low R and C (see Wider tails on fingers, and larger banks tried, under CTLE). Both stay listed in `signoff/pending` with these figures. The adaptation's code errors miss at most crossings, as they do at tt, ss and ff, and stand open under their own rows. The 50 m figure at fs and −20 °C, 6 codes (optimum 6, balance 13), is the largest at a crossing, and it was 9 codes on revision a22acdb. Between revision a22acdb and these runs the CTLE's tails, the filter's gains and the adaptation path changed. The TIA, front-end, DAC and ripple figures moved by at most 2 MHz, 0.04 V/V or the last digit shown, the eyes by up to 9.5 mV (ss with low R and C), the wake by up to 4.4 ns (ff with high R and C) and the worst offset by up to 1.3 mV. The adaptation's codes, estimates and detector fits moved with the path, as the table shows.

**Mended at the crossings.** Three blocks were changed for what these runs found, and the cases were run again on revision 888d649 (each `signoff sim` once, or `python3 benches/trim_study.py` for the trim and poles, schematic blocks with the extracted front end).

| Case | Cause | Fix | Before | After |
|---|---|---|---|---|
| CTLE code 15 at ss with low R and C | The `ctle` bench drove the CTLE from ideal 0.85 V sources and ideal 20 µA references. On the front end and the bias block the tails carry 1.44 mA there, leave 173 mV of drain, and shunt the degeneration. | The bench drives the CTLE from the front end and the bias block. Tails on 60 fingers of 6 µm, bank 1.1 times larger (see CTLE). | 6.33 dB | 7.22 dB; 6.78 dB since the bank is the first one again (listed) |
| Band pole at fs and −20 °C | The comparator's input swap nfets kept 45 mV of overdrive and cut the detector load off the filter. The timer's start and comparator delays followed the corner too. | Low-threshold swap nfets, and a timer with short delays (see Poles high at −20 °C and 1.71 V). | 14.52 % (trim 5) | 1.42 % (trim 6, `model`) |
| Band pole at ss and −20 °C | The same | The same | 6.61 % (trim 1) | 2.21 % (trim 2, `model`) |
| `byte_in` window | The SDC took ff and ss alone | The window over all eight corners | 3.215 to 3.271 ns | 3.212 to 3.299 ns |

Before the detector's input divider changed (see Adaptation path on regular pfets), `trim_study` put both poles within 3.9 % at full rate and 3.6 % at half rate at tt, ss, ff and the six crossings. On revision 888d649, with the fixes of the table in place, the `model` bench gave 2.09 and 2.21 % at ss and −20 °C and 1.30 and 1.42 % at fs and −20 °C. The bank 1.1 times larger and the swap on low-threshold nfets then cost the 50 m adaptation at tt (next note), and the bank is the first one again. The figures of the present blocks at the crossings are those of the table above. `signoff` can set a row's supply, temperature and parameters but not its R and C corner or its process, so these cases stay as rows of `tools/crossed.toml` through `make crossed` and `make crossed_lanes`, not in CI.

**50 m adaptation at tt lost to two mends.** On revision 888d649 the `model` bench at tt trained the 50 m code to 12 and 13 against an eye optimum of 14 (2 codes, never settled), where revision fd5a1d6 had reached the optimum in 833 words, and at ss the 50 m figure grew from 7 to 8 codes. The specification's adaptation rows stand pending, so CI printed the miss and went on. The rows `adapt_code_50m_tt` and `adapt_words_50m_tt` of `signoff/citral.toml` now hold the case at tt. The `model` bench at tt (`signoff sim`, extracted front end, other blocks schematic, model and logic in Icarus, worst of PRBS7 and seeds 11 to 13) with each change undone in turn:

| Blocks at tt | 50 m optimum, balance, trained codes | 50 m code error, words | 10 m code error |
|---|---|---|---|
| 888d649 | 14, 13, 12 to 13 | 2, never | 2 |
| Input swap on regular nfets | 14, 14, 12 to 13 | 2, never | 3 |
| CTLE tails and bank as on fd5a1d6 | 15, 14, 13 to 14 | 2, never | 3 |
| Both undone | 15, 15, 14 to 15 | 1, 3329 | 3 |
| Tails on fingers with the first bank | 15, 15, 13 to 14 | 2, never | 3 |

The low-threshold swap cuts less of the band path's power at the detector inputs than the regular one did, which moved the balance a code down at both lengths. The bank 1.1 times larger steps the peaking further a code, which moved the 50 m eye optimum a code down at tt (15 to 14) and at ss (8 to 7) and the 10 m balance a code down. The loop settles a code or two under the balance code. The filter's two low-pass gains were both set for the regular swap: G_high, which the 50 m setting (gain 1) selects, and G_low for 10 m (gain 0).

- Attempt 1, both changes undone (row 4): 50 m at tt met, but 10 m at tt went from 2 to 3 codes, a listed figure worse by a half. Not kept.
- Attempt 2, G_high 1 % higher on the blocks of 888d649 (`signoff sim` at tt and ss): 50 m at tt 1 code in 705 words, but ss stays at 8 codes, because its optimum sits at code 7 and its balance on the end stop, and the ss error-rate estimate fell from 1e-13.9 to 1e-12.9. Not kept.
- Attempt 3, kept: the first bank again with the tails on fingers, which puts the ss optimum back on code 8, and both gains moved by shifting resistance between the upper and lower resistor of each string with the sum kept, so the poles stay put. `python3 tools/gain_scan.py` on the block measurements of the row-5 runs at tt, ss and ff (the measured low-pass response of one gain scaled, the model and the logic's training rerun) held the 50 m case at tt within one code from 0.4 % to at least 2 % above the old gain (1 code in 1857 words at 0.4 %, 2 codes at the old gain), and the 10 m cases at tt and ff at 2 and 1 codes from 1 % to 0.75 % below it; 1.25 % below trained ff two codes low and 0.5 % below trained tt three codes high. G_high is now 1.0 % higher and G_low 0.9 % lower (upper resistors l 2.621 and 2.553 µm, lower ones l 0.655 and 0.861 µm), which the `model` bench reads as 1.301 and 1.277 at tt against 1.289.

The `model` bench before on 888d649 (`.ci/run`) and now on f0d35ee (`signoff sim`, each corner once):

| Corner | 10 m code error, words | 50 m optimum, balance, code error, words | Error-rate estimate, 50 m | Filter poles |
|---|---|---|---|---|
| tt | 2, never / 2, never | 14, 13, 2, never / 15, 15, 0, 833 | 1e-20.3 / 1e-18.8 | 1.77, 1.34 / 2.03, 1.34 % |
| ss | 5, never / 4, never | 7, 15, 8, never / 8, 15, 7, never | 1e-13.9 / 1e-14.4 | 0.63, 1.63 / 0.93, 1.63 % |
| ff | 1, 2881 / 1, 1857 | 15, 15, 0, 769 / 15, 15, 0, 769 | 1e-18.5 / 1e-19.1 | 1.50, 4.10 / 1.25, 4.10 % |

The estimate is taken at the trained code, at tt now 15 instead of 12; the row-5 blocks trained to code 13 there and gave 1e-20.7, so the top code costs about two decades and leaves almost seven to the row's 1e-12. The 10 m window for G_low is narrow: a string ratio 0.35 % below or 0.4 % above its drawn value loses the ff or the tt case at 10 m. The string's two resistors differ in width (0.35 and 1 µm), and their mismatch was not run. The transistor lane (`lane`, each corner once) compared 160 PRBS7 bits through 50 m without error at tt, ss and ff with eyes of 132.2, 139.0 and 86.0 mV at codes 15, 15 and 15. The crossings were run again on these blocks (see the table at the head of Corners). CTLE code 15 at ss with low R and C, 6.78 dB with the first bank, stays listed as `crossed_ctle_peaking`.

**Demultiplexer window at the crossings.** The SDC took the `byte_in` window from ff and ss alone (3.215 to 3.271 ns). At ss and −20 °C the bytes change up to 3.299 ns after the edge and as early as 3.213 ns, and at sf and 85 °C up to 3.298 ns, so the logic's flow was timed with a window 28 ps short. The SDC now takes 3.212 to 3.299 ns, the window over all eight corners rounded outward (`tools/demux_timing.py`, schematic, 200 PRBS7 bits a corner, 20 minutes on one thread for the six crossings).

**Crossed TIA bandwidth on the drawn front end (open).** At ss and −20 °C with high R and C, and at ff with high R and C at −20 °C and 1.89 V, the extracted TIA gives 502.4 and 502.5 MHz (`tia`, revision a9b846d; 502.5 and 502.9 MHz on a22acdb), under the 550 MHz that the specification holds at the slow corner, where the same layout gives 705 MHz. The two crossings miss for opposite reasons. The main loop tool (`python3 tools/size_tia.py --loop-only --corners ...` on the merged extracted netlist, whose closed-loop figures equal those of the `tia` bench) gives a loop that crosses at 231 MHz with 58.6° and peaks by 1.5 dB at ss and −20 °C, where the inverters run in weak inversion and their own poles set the bandwidth. At ff with high R the loop gain is 17.6 dB against 19.6 dB at tt, and the loop crosses at 287 MHz with 83°, so it is overdamped and the loop gain against the high R_F sets the bandwidth. The changes below were tried with the loop tool on copies of the merged extracted netlist (bandwidth and peaking).

| Change | tt | ss | ss, −20 °C | ff, high R and C | ff |
|---|---|---|---|---|---|
| As drawn (diode loads 0.34, shunts of l 25) | 766 MHz, 0.16 dB | 705 MHz, 1.06 dB | 503 MHz, 1.54 dB | 503 MHz, 0.18 dB | 627 MHz, 0.14 dB |
| Half the wiring on `n1`, `n2` and `tia_out` | 759 MHz, 0.16 dB | 716 MHz, 0.59 dB | 516 MHz, 0.93 dB | 484 MHz, 0.18 dB | 603 MHz, 0.14 dB |
| No wiring on those nets | 744 MHz, 0.16 dB | 721 MHz, 0.18 dB | 525 MHz, 0.38 dB | 465 MHz, 0.18 dB | 579 MHz, 0.14 dB |
| Diode loads 0.30 | 931 MHz, 1.14 dB | 806 MHz, 2.87 dB | 551 MHz, 2.89 dB | 712 MHz, 0.18 dB | 862 MHz, 0.13 dB |
| Diode loads 0.31, 30 % of the wiring | 903 MHz, 0.20 dB | 812 MHz, 1.40 dB | 566 MHz, 1.43 dB | 622 MHz, 0.18 dB | 766 MHz, 0.13 dB |
| Shunts of l 10 (3.4 kΩ), diode loads 0.25 | 892 MHz, 0.31 dB | 780 MHz, 1.30 dB | 418 MHz, 0.16 dB | 757 MHz, 0.18 dB | 848 MHz, 0.13 dB |
| Low-threshold nfets in the inverters and their loads | 760 MHz, 0.16 dB | 786 MHz, 0.96 dB | 704 MHz, 2.36 dB | 437 MHz, 0.18 dB | 550 MHz, 0.14 dB |
| The same with shunts of l 10 and diode loads 0.27 | 857 MHz, 0.16 dB | 838 MHz, 0.93 dB | 667 MHz, 0.76 dB | 579 MHz, 0.18 dB | 677 MHz, 0.14 dB |

Less wiring lowers the peaking but hardly raises the bandwidth, and at ff with high R it narrows the overdamped loop further. A narrower diode load raises the loop gain at every corner alike, so it meets both crossings only with 2.9 dB of peaking at ss, or with 1.4 dB if 70 % of the stage-output wiring is also taken out of the drawing, where 1.9 dB of peaking at ss sent the trained 50 m code to its end stop before (see Extracted TIA peaking). Stronger shunts flatten the ss peaking but take most of their gain from the weak cold stages. Low-threshold nfets, which the specification allows where speed needs it, lower the inverters' trip point and give the pfets more gate drive, which takes the cold stages out of deep weak inversion, and with 3.4 kΩ shunts and loads of 0.27 every corner and crossing gives 579 MHz or more with 0.93 dB of peaking at ss and 0.5 mW more at tt. That version is not adopted, because it lowers `tia_out` by 50 to 65 mV (0.753 V at ss and −20 °C, about 0.80 V at tt, ss and ff), and at that level the CTLE's tails leave saturation. Even with the CTLE's new tails and a bank 1.3 times the first, code 15 at ss with low R and C falls to 5.67 dB at 0.80 V of `tia_out` (see Input level reach, under CTLE). It needs less CTLE tail current at low R and C or a higher TIA output level first, then a redrawn amplifier (the low-threshold implant over the amplifier and load fingers, shunts of l 10) and every row rerun on it. The case stays listed in `signoff/pending` with the best figure.

**Codes trained cold, run hot.** `make review_s1` trains the logic on the model at tt and −20 °C, places the bench clock by the model at 85 °C, and runs the transistor lane at 85 °C with the cold codes held (DAC 61, CTLE code 10, trim 6 at 50 m). It compared 160 bits with no error, and the eye was 132.7 mV against the model's 133.0 mV at those codes. The run was made before the last change of the rc_timer's plates and took 1976 CPU seconds.
