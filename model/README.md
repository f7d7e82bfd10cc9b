# CITRAL lane model

The model predicts the eye at the slicer input from the block responses that the lane script measures on transistors at one corner. The photocurrent of a bit pattern passes through the fibre with source, the frontend, the CTLE at one code and the postamplifier at one gain, all as complex responses on one frequency grid. The model is linear, so the pulse response of one bit gives the peak-distortion eye and the table cursors, and the periodic PRBS7 waveform gives the pattern eye. The balance of the adaptation is computed from the postamplifier output through the measured filter paths and a square-law fit of the detector.

You run it from Python with `model.corner.run(measure_dir, out_dir, corner)`, or from the shell:

```
python3 -m model.corner build/lane/measure build/lane/model tt
```

It writes `tables_10m.txt`, `tables_50m.txt` and `model.json` into the output folder, and PNG plots when matplotlib is installed. Without matplotlib the run goes on and says so.

## Channel

The fibre with source is a first-order source pole of 1 dB at 625 MHz (pole at 1.228 GHz) times a zero-phase Gaussian fibre of 0.1 dB/m at 625 MHz, with the loss in dB proportional to length and f². The photocurrent levels are 80 and 320 µA at 10 m and 16.7 and 66.7 µA at 50 m. Other lengths scale the 50 m levels by 0.17 dB/m of optical loss. The responsivity of 0.44 A/W gives the optical power figures.

## Time reference

Bit i of a pattern starts at i/bit_rate before the channel, and `write_pwl` places bit 0 of its list at `start_s`. Every eye centre in `model.json` is a delay after that edge, at the slicer input. `centre_s` and `delay_ui` hold the whole delay and `centre_ui` its fraction of a UI. The slicer decides `clock_delay_s` after the bench clock pin, so `model.corner.clock_phase_s(result, length_m, code, gain)` returns the pin delay after a bit's edge, (centre − clock delay) modulo one UI.

## Photocurrent source

`write_pwl` frames the bit list with 16 zeros on each side and takes that frame as one period of the channel's FFT. The current therefore sits at the low level before the first bit and returns to it after the last, and the first bits see the ISI of a run of zeros. Give `start_s` of at least two UI, or the first rising edge is cut at t = 0. ngspice has no `pwl file=` for a plain source, so the file can take two forms:

| Form | Call | Use in the deck |
|---|---|---|
| Pairs | `write_pwl(path, bits, length_m, bit_rate, start_s, step_s)` | XSPICE `filesource` with an `%id` output |
| Include | the same with `element="iphoto 0 pd"` | `.include path` |

## Measurements

Every response is interpolated in dB against log frequency and in unwrapped phase against frequency. Below the lowest measured point the response is held, and at DC it is the real part of the lowest point. Above the highest point the magnitude falls at 20 dB per decade with the phase held. A missing file, a garbled row, a non-finite value, falling frequencies, a missing scalar or a block with the wrong sign at DC raises `MeasurementError`. `scalars.json` may carry `integrator_cap_f` for the adapt_comparator's integrating capacitor, and 1 pF is used without it.

## Eyes and codes

The pattern eye height at a delay is the lowest one minus the highest zero over the whole PRBS7 period, and the eye centre is the delay of the largest height. The width is measured at the mid level of the centre. The peak-distortion eye is the main cursor minus the magnitudes of every other cursor, which for 0/1 data equals the PRBS7 eye when the pulse spans at most seven bits.

The gain follows the spread rule of the logic: the modulation amplitude over the 2 µA DAC step, gain low above 60 codes. That is gain low at 10 m and gain high at 50 m. The eye-height optimum is the code with the largest PRBS7 eye at that gain. Over-equalized codes reach the full-swing height to within a fraction of a millivolt, so heights within 0.5 % of the largest count as equal and the widest eye among them wins.

## Adaptation

The low-pass gain G = 1.271 follows from equations 1 and 2 of "Gigabit Receiver over 1-mm SI-POF for Home Area Networks", Section II, with the total power taken through the 0.5 Rb band path. For every code the model gives P_LPF/P_band of random data from its continuous spectrum, and the integrator voltage of one decision over 512 bits, k (P_LPF − P_band) T/C, against the comparator offset. A decision says "raise the code" when that voltage exceeds `comparator_offset_v`.

On PRBS7 the up probability is the fraction of the 127 start bits whose decision is up. On random data it is the Gaussian estimate Φ((μ − V_os)/σ), where μ and σ are the mean and spread of 128 decisions on a fixed-seed random sequence. The balance code is the first code whose random-data up probability is below one half, and it is flagged as an end stop when no code changes the sign.

## Budget

The voltage budget at the eye centre takes the threshold that the 25/75 % ones-density search finds, half a DAC step, and a noise allowance of Q = 7.03 times `noise_v_rms` (2 mV rms when `scalars.json` has none). The timing budget takes the width at the centre, a clock jitter allowance of 2Q times 5 ps rms, and ±0.1 UI of clock placement. The error rate is an estimate from that noise and jitter, averaged over every PRBS7 bit, and the sensitivity estimate is the optical power at which it reaches 1e-12. Devices in the model are noiseless apart from that stated noise, and the noise is taken as the same for every code.
