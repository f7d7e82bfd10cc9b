# CITRAL lane model

The model predicts the eye at the slicer input from the block responses that the lane script measures on transistors at one corner. The photocurrent of a bit pattern passes through the fibre with source, the frontend, the CTLE at one code and the postamplifier at one gain, all as complex responses on one frequency grid. The model is linear, so the pulse response of one bit gives the peak-distortion eye and the table cursors, and the periodic PRBS7 waveform gives the pattern eye. The balance of the adaptation is computed from the postamplifier output through the measured filter paths and a square-law fit of the detector.

You run it from Python with `model.corner.run(measure_dir, out_dir, corner)`, or from the shell:

```
python3 -m model.corner build/lane/measure build/lane/model tt
```

It writes `tables_10m.txt`, `tables_50m.txt` and `model.json` into the output folder, and PNG plots (channel loss, eye and bathtub at each length) when matplotlib is installed. Without matplotlib the run goes on and says so.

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

Every input is measured at the corner by the model bench (`benches/lane.py model`), and a missing one stops the model. The folder holds:

| File | Contents |
|---|---|
| `frontend.csv`, `ctle_code<c>.csv`, `postamp_gain<g>.csv` | Complex responses of the blocks in place in the lane (`freq_hz,re,im`) |
| `filter_lp_gain<g>.csv`, `filter_band_gain<g>.csv` | Both filter paths over the postamplifier output, at each value of `gain` and at the trim in `rc_trim` |
| `noise_code<c>_gain<g>.csv` | Output noise density at the slicer input (`freq_hz,v_per_rthz`) at every code and gain |
| `detector.csv` | One detector's output current against its differential input (`vin_v,iout_a`) |
| `scalars.json` | The numbers below |

| Scalar | Meaning |
|---|---|
| `clock_delay_s` | Clock pin edge to the slicer's sampling instant |
| `slicer_aperture_s` | Slicer clock edge to the first sense node at mid supply |
| `slicer_offset_v` | Slicer input at which its decisions turn from zero to one |
| `comparator_offset_v` | Largest plate difference at the strobe at which the adaptation comparator's decision turns, over its mismatch samples, with the plates floating through the strobe |
| `plate_capacitance_f` | One integrator plate as seen by the detector current |
| `plate_mismatch_a` | Net current into plate lp minus plate band with the integrator in reset |
| `rc_trim`, `rc_ramps_s` | The filter's trim and the timer's ramp at every trim |
| `dc_transfer` | Slicer input at two DAC codes for each length, for the DAC step and threshold |
| `bit_rate`, `corner`, `vdd`, `temp` | The run's setting |

Every response is interpolated in dB against log frequency and in unwrapped phase against frequency. Below the lowest measured point the response is held, and at DC it is the real part of the lowest point. Above the highest point the magnitude falls at 20 dB per decade with the phase held. A missing file, a garbled row, a non-finite value, falling frequencies, a missing scalar or a block with the wrong sign at DC raises `MeasurementError`.

## Eyes and codes

The pattern eye height at a delay is the lowest one minus the highest zero over the whole PRBS7 period, taken on a grid of 1/512 UI, and the eye centre is the delay of the largest height. The width is measured at the mid level of the centre. The peak-distortion eye is the main cursor minus the magnitudes of every other cursor, which for 0/1 data equals the PRBS7 eye when the pulse spans at most seven bits.

The gain follows the spread rule of the logic: the modulation amplitude over the 2 µA DAC step, gain low above 60 codes. That is gain low at 10 m and gain high at 50 m. The eye-height optimum is the code with the largest noise-free PRBS7 eye at that gain, each code at its own eye centre. The model's eye resolution is 0.1 mV (a 1/512 UI grid stays within 0.05 mV of a 1/1024 UI grid on the measured chains). Codes within it of the largest height are tied, and the lower middle one of them is the optimum.

## Adaptation

For every code the model gives P_LPF/P_band of random data from its continuous spectrum, and the drift of the integrated plate voltage per word of 16 bits, k (P_LPF − P_band) T_word / C_plate, with k the detector's square-law coefficient. The drift is positive when the code must rise. The logic tables carry its mean over PRBS7, its mean over random data and the spread of one word on random data. The plate mismatch per word enters the tables with the sign of `det_swap` low.

A decision integrates 32 words. The balance code is the first code whose random-data decision falls below the comparator offset, and it is flagged as an end stop when no code changes the sign. The loop dithers between the two codes around the balance and settles on the lower one. The model therefore also reports the measured low-pass gain over the band gain (at 50 MHz) and the gain that would put the settled code on the optimum. To choose one gain for all corners, run the search over the model results of every corner:

```
python3 -m model.gain_search tt/model.json ss/model.json ff/model.json
```

It prints, for each length, the scale of the low-pass gain that gives the smallest worst distance between the settled code and the optimum, and that distance at every corner. To see why the balance and the optimum part, give the study each corner's model result and its measurement folder:

```
python3 -m model.balance_study tt/model_trim5/model.json tt/measure_trim5 ss/model_trim0/model.json ss/measure_trim0 ...
```

It searches band paths of one or two ideal poles, with the detectors at the postamplifier or the CTLE output and a low-pass gain per length scaled from the path's own sinc² gain, and prints the worst distance of each. With `--decompose tt` it instead puts one block of every other corner at a time into the tt chain and prints the optimum and the balance crossing. A run of the search takes about 7 CPU minutes. The low-pass gain G = 1.271 is the sinc² condition of "Gigabit Receiver over 1-mm SI-POF for Home Area Networks", Section II, equations 1 and 2, with the total power taken through the 0.5 Rb band path.

## Budget and error rate

The noise at the slicer is the measured output noise density at each code and gain, weighted by the slicer's aperture as a rectangular window (sinc² of f times the aperture) and integrated. It grows with the code, so every code carries its own noise. The voltage budget at the eye centre takes the threshold that the 25/75 % ones-density search finds, half a measured DAC step and Q = 7.03 times that noise. The timing budget takes the width at the centre, a clock jitter allowance of 2Q times 5 ps rms, and ±0.1 UI of clock placement. The clock jitter of 5 ps rms is an assumption, and the only input that no simulation gives.

The error rate is an estimate from that noise and jitter, averaged over every PRBS7 bit. The bathtub is the same estimate against the sampling instant. The sensitivity estimate is the optical power at which the estimate reaches 1e-12. The input-referred noise is the slicer noise over the chain's DC transimpedance at that code.
