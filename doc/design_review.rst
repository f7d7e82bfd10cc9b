Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had not written it and got only the specification and the plan. Each case below was worked by hand or with small linear models of the chain, and each was fixed in the plan before design began. A second reading of the plan added cases S1 to S4. The last column names the test or run in this project that covers the case, and says so plainly where that test does not exist yet. Such a test also has its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The replica TIA had no input capacitance, so its input pole sat near 0.85 GHz beside the three inverter poles and the replica oscillated at every corner. ``rep_out`` then carried a GHz tone into the CTLE.
     - High
     - A 0.79 pF MIM (3.15 pF / 4) on the replica input, so that its loop equals the main TIA's loop.
     - ``tia`` bench: ``replica_pm_deg`` and ``rep_ripple_mv`` (dark transient), at tt, ss and ff.
   * - R2
     - The input DAC reached only 223 µA, while the 75 % crossing at 10 m needs about 310 µA. Calibration found one crossing and set the threshold 119 mV below the centre without a flag.
     - High
     - 2 µA steps against a 64 µA pedestal (−64 to +446 µA). One crossing or none raises the calibration-failed flag.
     - Logic bench cases at 10 and 50 m with ±40 µA offsets and a one-sided table. ``dac`` bench, row ``dac_top`` (the threshold at the top code at least 350 µA at −20 and 85 °C, every corner).
   * - R3
     - With G = 1.524, the low-pass power exceeds the band power at every code at 50 m, so the code ran to its end stop and the no-light time-out fired with light present.
     - High
     - The sinc² condition is taken over a band path with a 0.5 Rb pole (G = 1.271). An end stop with a steady sign is settled at its limit, apart from the time-out.
     - ``model`` bench: balance ratio, balance code and eye optimum at 10 and 50 m at every corner. Logic bench case with an always-up table.
   * - R4
     - One code at 50 m moves the detector difference by about 1e-5 of the standing current, far below detector mismatch and comparator offset, so single one-bit decisions never moved the code.
     - High
     - Detector inputs and outputs are swapped together into an integrating capacitor, with one decision every 32 words and the standing current cancelled. The 30 integrated words hold 15 words of each swap state and begin and end in the same state, the two swap phases end within 7 ps of each other, and the strobe holds the plates while the StrongARM decides.
     - ``review_s3`` bench: opposite decisions for a detector difference and its opposite on the transistor comparator, with and without 2 µA of detector mismatch, each mismatch decision in both swap states (row ``review_s3_mismatch_decision`` at tt, ss, ff and the crossed ss corners). ``make review_r4_r5`` (tt, schematic) plays the lane's postamplifier outputs into the adaptation path alone with fixed-seed mismatch, but has run neither its playback nor any of its 30 samples, because no lane has yet decided across a flip at codes 13 to 15 (pending ``review_r4_r5``).
   * - R5
     - A DC level at the detector inputs adds (G² − 1)·V² to the difference, so 6 mV of offset moved the balance by about 4 codes at 50 m.
     - Medium
     - Both filter outputs are AC-coupled at 1 MHz to one bias.
     - The mismatch run with ±20 mV of DC at the postamplifier output is part of ``make review_r4_r5`` and has run no sample, as for R4 (pending ``review_r4_r5``).
   * - R6
     - The low-pass pole follows R·C of res_high_po and MIM, which spreads from 0.76× to 1.29×, so the balance moved by 5 to 6 codes.
     - High
     - ``rc_timer`` measures R·C in ``word_clk`` periods and sets a 4-bit ``rc_trim`` on both poles (first built with 3 bits).
     - ``rc_timer`` and a 4-bit trim found by the logic on its ramps (P2). ``model`` bench rows ``filter_pole_lp`` and ``filter_pole_band`` at the trim found.
   * - R7
     - The bench clock was placed at the eye centre without the clock buffer and StrongARM delay, up to 0.65 UI at ss.
     - High
     - The slicer's sampling instant after the clock pin edge is measured at every corner, and the bench clock is delayed by the eye centre minus it.
     - ``lane`` bench: ``sample_error_ui`` (sampling instant minus the model's eye centre) at every corner.
   * - R8
     - ``clock_buffer`` and the dividers were enabled by the logic's ``en``, which is low in reset, and the logic runs on ``word_clk`` alone, so it never left reset and idle stopped the clock.
     - High
     - ``rstb`` enables ``bias``, ``clock_buffer`` and the demultiplexer. ``en`` gates only the data path.
     - ``lane`` bench starts from ``rstb`` rising at every corner. The logic bench runs reset and idle.
   * - R9
     - A TIA sized at tt gives about 430 MHz at ss, because res_high_po is about 17 % higher there.
     - High
     - R_F is sized at ss. The postamplifier's gain step, set from the calibration spread, keeps 10 m linear. After R_F was raised for noise the step became about 9 dB (6.7 dB low gain at tt).
     - ``tia`` bench at ss. ``swing`` bench, row ``postamp_compression_10m`` (the model's 10 m photocurrent at the top CTLE code and low gain, at most 1 dB of compression): 0.10, 0.32 and 0.03 dB at tt, ss and ff, 0.48 dB at ss and −20 °C. High gain at 10 m is not run.
   * - R10
     - A sign table on transistors for every code and length cost about 2.4 CPU hours a corner.
     - Medium
     - The model computes the sign from short detector sweeps and block responses.
     - CPU seconds printed by ``model`` and ``lane``. ``make review_r10`` runs the whole transistor lane at tt through 50 m from its settled operating point at the model's balance code and its neighbours (schematic). With the path responses taken at the filter outputs it decided up at codes 13, 14 and 15 against the model's down at 15, because the comparator's input swap switches take 6 to 9 % of the path powers at tt, more of the band path's. The model now takes both paths at the detector inputs in both swap states and the low-pass gain was lowered by 0.9 %, which keeps the balance on the optimum at tt, but the switch pole falls with the corner and the 10 m balance at ss now sits four codes above the optimum. Wider switches moved the pole out of the band but parted the paths' common modes by 0.8 mV, and the lane then decided up by about 350 mV at codes 13 and 14, so they were set back. On the present design (model run at tt with balance code 15, DAC 61, gain 1, trim 5) ``make review_r10`` decided up at codes 13, 14 and 15 with +15.2, +13.7 and +12.4 mV over decision 1, where the model says up with +34.2, +24.1 and +13.7 mV, so the sign agrees at all three. The plate difference falls 1.4 mV a code against 10.2 mV in the model, which is not explained yet, and the balance sits on the top code, so the run brackets no flip.
   * - S1
     - The DAC reference was constant-gm, which rises with absolute temperature. A code trained at −20 °C gives 59 µA instead of 41.7 µA at 85 °C (43 mV at the slicer).
     - High
     - ``ib_dac`` comes from a sum of a PTAT and a CTAT current with a small temperature slope, so a held code keeps its threshold.
     - ``bias`` bench, row ``dac_reference_drift`` (at most 5 % from −20 to 85 °C) at tt, ss and ff: 1.8, 0.2 and 2.0 %, where the constant-gm outputs change by about 26 %. ``make review_s1`` trains at −20 °C and runs the transistor lane at 85 °C with every code and the trim held (tt, schematic): with DAC 61, code 10 and trim 6 at 50 m it compared 160 bits with 0 errors and an eye of 132.7 mV against the model's 133.0 mV. That run was made before the last change of the rc_timer's plates.
   * - S2
     - On random data one decision covers 512 bits, so one code from balance the sign is wrong about 30 % of the time, and the four-reversal rule could freeze the code two codes away.
     - Medium
     - The code starts at mid-range and steps only when an up/down count of decisions reaches ±4. Reversals are counted in code steps.
     - Logic bench adaptation cases on PRBS7 and on random data at 10 and 50 m.
   * - S3
     - No signal was defined to fire the adaptation comparator, so with ``word_clk`` on its clock the logic read the same value every time.
     - High
     - The logic drives ``cmp_strobe`` at the end of word 32, the comparator latches its result, and the logic reads it before the next ``int_rst``.
     - Logic bench (strobe and read order). ``review_s3`` bench: one decision of the transistor comparator on the logic's control waveforms, row ``review_s3_decision``.
   * - S4
     - A bring-up at half speed trims the filter for 625 Mb/s and keeps that trim after a change to full speed, so the code settles about four codes low at 50 m.
     - Medium
     - The rate is selected before the trim starts, the expected count scales with it, and the trim repeats at every rate change.
     - Logic bench case that starts at half speed and changes to full, with the trim repeated at the scaled count. ``lane_half`` bench, stretch row ``prbs_half_rate`` at tt, which trims, trains and runs the transistor lane at 625 Mb/s.

Review of the first lane
------------------------

The first lane was reviewed by reading every block, bench, the logic and the model, and by short runs. Cases L1 to L9 are its findings. A second reading of the changed plan, and a drawing test of the kit's devices, added the plan changes P1 to P4. Figures in the last column are in the results table of the README, each with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The kit's plain pad diodes at ``pd`` made every transient ill-conditioned. At tt a 25 µA photocurrent step moved ``tia_out`` by 3.3 mV (trapezoidal) or 4.0 mV (gear) where two operating points give 12.2 mV, and the lane's eye followed the integration method. At ss the compared window also started before the DAC reference and the pedestal mirror had settled after ``rstb``.
     - High
     - The pad ESD is the bench's, as the kit's ``_esd`` diodes at 65 µm² each. The lane integrates by the trapezoidal rule with at most 20 ps a step, and compares from 320 ns after ``rstb``, because at ss the DAC reference of the unary DAC settles about 280 ns after ``rstb`` (first 103 ns, when it settled in 80 ns).
     - ``tia`` bench, row ``tia_step_error`` (a 25 µA step at 20 ps and 4 ps against two operating points, at most 5 %) at tt, ss and ff. ``lane`` bench, rows ``eye_height_50m`` and ``model_agreement``.
   * - L2
     - The model took a comparator offset and a slicer offset of 0.0, a default 1 pF integrator, and the nominal DAC step where a DC transfer was missing, so no offset could fail an adaptation row.
     - High
     - The comparator offset (a fixed-seed mismatch run), the slicer offset (a slow ramp in the lane), the plate capacitance and the DC transfer are measured on transistors at the corner, and the model stops on any missing input.
     - ``model`` bench at every corner. Unit tests that remove each input in turn and expect a failure.
   * - L3
     - A detector mismatch of about 0.66 µA moved a 35 fF plate out of its cascode's headroom within one word at ss.
     - Medium
     - 6 by 6 µm plates (185 to 202 fF with the swap running), the reset shorts the plates only, and the plate cascodes are resized.
     - ``review_s3`` bench, row ``review_s3_plate_margin`` (at least 50 mV of cascode margin through a decision with 2 µA of mismatch, a little over 3σ). The 30-sample ``review_r4_r5`` run is not built.
   * - L4
     - The logic bench's comparator was a random draw on each strobe, so holding ``int_rst`` high or freezing ``det_swap`` left the bench passing.
     - High
     - The stand-in integrates the table's drift only while ``int_rst`` is low, adds the mismatch with the sign of ``det_swap``, decides on the strobe, and fails on a strobe that overlaps ``int_rst``, on unequal words in the two swap states, or on an integration that ends in the other swap state than it began.
     - ``logic`` bench. The planted fault ``det_swap_per_decision`` is caught by ``logic_bench``.
   * - L5
     - ``no_light`` was ORed into ``adapt_timeout``, so deleting the 8192-word counter passed.
     - Medium
     - Two separate flags. A bench case with a comparator that alternates every decision never steps under the ±4 vote.
     - ``logic`` bench: ``adapt_timeout`` rises 8192 words after the adaptation starts with ``no_light`` low.
   * - L6
     - The balance sat at code 4 at 10 m and code 9 at 50 m against eye optima of 6 to 7 and 14 at tt, and the logic was judged on hand-made tables whose optimum sat on their own balance.
     - High
     - The optimum is the largest noise-free eye with each code at its own centre, ties within 0.1 mV. The 4-bit trim, the settled code between the last two reversals, and a low-pass gain for each postamplifier gain (both 1.322 after a search over the corners, 1.310 since the balance takes both paths at the detector inputs). The ``model`` bench trains the logic at every corner on its own tables, over PRBS7 and three seeds, with flag rows.
     - ``model`` bench, rows ``adapt_code_*``, ``adapt_words_*`` and the flag rows. Not met: the optimum moves with the corner more than the balance does (see N1), so the code rows stay pending.
   * - L7
     - The slicer's aperture run drove it from E sources through 200 Ω, and the detector sweep held the detector's output at 0.45 vdd, unlike the lane.
     - Medium
     - The aperture is found in the lane with the postamplifier driving the slicer, and the detector sweep is loaded by the comparator's input as in the lane.
     - ``model`` bench (``clock_delay_ps``, ``detector_fit_model``), ``lane`` bench row ``sample_error_ui``.
   * - L8
     - The model estimated 1e-11.7, 1e-10.3 and 1e-10.5 at 50 m at tt, ss and ff, with 3.5 µA rms referred to the photodiode. The TIA's own inverters gave 59 % of the in-band noise at tt (77 % at ss), the DAC, pedestal and reference 2.7 %.
     - High
     - The TIA amplifier is doubled and R_F raised 1.33×, which keeps the bandwidth and refers the CTLE and postamplifier noise lower. The model integrates the noise at each code through the slicer's aperture.
     - ``make noise`` at tt, ss and ff. ``model`` bench row ``error_rate_50m`` (the estimate at the trained 50 m code at most 1e-12, with 5 ps rms jitter).
   * - L9
     - The calibration bench assumed 2 words of latency against the lane's 3.5, ``idle`` passed through one flop, and the eye plot was 268 kB.
     - Low
     - The stand-in's DAC-to-word latency is 4 words and the calibration waits 6, ``idle`` passes two flops, and every plot is under 100 kB.
     - ``logic`` bench, and a case with a calibration wait shorter than the latency, which fails.
   * - P1
     - The optimum was judged at the lane's sampling phase and with a 0.5 % tie.
     - High
     - Each code at its own eye centre, ties only within the model's 0.1 mV eye resolution.
     - ``model`` bench prints the optimum and the balance at both lengths and every corner.
   * - P2
     - 12 % trim steps alone left up to 1.2 codes of balance error.
     - Medium
     - ``rc_trim`` has 4 bits, found by successive approximation on ``rc_timer`` with the rate selected first. The settled code is the middle of the last two reversals.
     - ``model`` bench rows ``filter_pole_lp`` and ``filter_pole_band`` (at most 5 % at the trim found): 2.10 and 1.10 % at tt (trim 5), 1.48 and 2.10 % at ss (trim 1), 1.93 and 2.84 % at ff (trim 12), from ``signoff sim`` of the ``model`` bench at each corner after the output switches were widened and the timer's resistor lengthened. The trim keeps one code of range below the code found at ss and three above it at ff, and no step exceeds 5.8 %. Under mismatch at tt (``make trim_mismatch``, ten samples) both poles are within 3.9 % at the code found, and at the two crossings of R and C against the transistors (``benches/trim_study.py``) within 3.5 % (schematic). With these blocks the 10 m balance at ff sits two codes above the eye optimum (design notes, Balance at ff and 10 m moved by the wider switches).
   * - P3
     - The plan stepped on every decision, so an alternating comparator settled and never timed out.
     - Medium
     - The ±4 vote count, reversals counted in code steps.
     - ``logic`` bench adaptation time-out case.
   * - P4
     - Pad diodes in the drawn front end either corrupt the transient or fail LVS.
     - High
     - The 150 fF pad belongs to the bench, with ``_esd`` diodes.
     - Every bench that drives ``pd`` holds the pad pair. ``rx_frontend`` holds no diode.
   * - N1
     - At 50 m the eye optimum is code 15 at tt, on a top within 0.6 % from code 12, and code 6 at ss, a real peak, while the balance moves only from 13 to 9. No single low-pass gain puts the settled code within one code of the optimum at every corner (2.0 codes at 10 m and 2.6 codes at 50 m remain at the best gain).
     - High
     - None. A search of 216 band paths (pole, second pole, detector tap) with a gain per length leaves at best 2.48 codes at 10 m and 1.32 codes at 50 m, because the balance answers a corner's TIA and CTLE by about the same codes at both lengths and the optimum does not. A balance target that tracks the corner would change the architecture and needs its own review.
     - ``model`` bench rows ``adapt_code_10m`` and ``adapt_code_50m``, ``python3 -m model.gain_search`` and ``python3 -m model.balance_study``.

Review of the corners work
--------------------------

The corners work was reviewed by reading every block, bench, the logic and the model, and by short operating-point and AC decks of the chain at tt, ss and ff. Cases C1 to C7 are its findings on the front end and the blocks around it, C8 to C11 its findings on the logic, whose failing cases come from the logic bench (RTL in Icarus) before each fix, C15 a finding on the adaptation path's low-threshold devices, C17 one on the model's 10 m eye, and C18 one on the DAC's reach at ff. A reading of the changed plan with trial decks added the plan changes P5 to P9. The failing cases give figures of the blocks before each fix, and the benches in the last column hold the fixed blocks. Their figures on this revision are in the README's results, from ``signoff sim`` of each bench at each corner (schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At tt and the 50 m point, 1 V of AC on the one ``vdd`` gave 39 V/V at the slicer input at 625 MHz, because the replica cancels supply ripple only below its 64 MHz output filter. Every bench fed that ``vdd`` from an ideal source, so no run saw the clocked blocks' current in the front end's supply. Through the package model the unfiltered front end gave 46.2 V/V at tt and 68.6 V/V at ss.
     - High
     - ``vdda`` with ``vssa`` for the analog blocks and ``vddd`` with ``vssd`` for the slicer, clock buffer and demultiplexer. Inside ``rx_frontend`` the block's own node runs from 42 Ω of res_high_po segments with 181 pF of MOS and MIM units (a pole at 21 MHz), and the pin has 200 pF behind 3.3 Ω, so the bond wire does not ring with it. The photodiode returns to the die's analog ground.
     - ``supply`` bench through the package model (1 nH and 0.2 Ω a pin), own rows ``supply_ripple_gain`` (at most 2 V/V from 10 MHz to 1.25 GHz) and ``supply_ripple_transient`` (the AC figure against a transient at two time steps). ``make lane_package`` runs the lane at ss with the package model on every pin.
   * - C2
     - With ``en`` low at 10 m, ``pd`` sat at 2.60 V at tt and 2.79 V at ff, ``xdacen`` held 2.60 V from gate to drain and the junctions on ``pd`` were forward-biased into the substrate.
     - High
     - A 4 µm nfet from ``pd`` to ground, gated by ``enb``, sinks the photocurrent in idle and holds ``pd`` at 48 to 93 mV.
     - ``wake`` bench: starts from idle at the one level of both lengths, own row ``idle_pd_margin`` (supply over the highest ``pd`` in idle, at least 0), and every front-end device's idle terminal voltages read by its post script. The wake time row stays at ss.
   * - C3
     - The offset after trim reached 13.6 mV in one sample of 30 at tt. The trim kept the last code read as a one, so a whole step could remain, and the binary carries of 0.53 µm² units stepped by up to 1.6 LSB (1σ). The 10 m code, on the top carry, was never benched.
     - High
     - ``dac[7:5]`` drive seven unary cells of 32 units through a transistor decoder inside the front end, the units are 1.06 by 2 µm with dummies at the array's edges, and the calibration interpolates its crossings (P8).
     - ``offset`` bench: the logic's rule on each sample's DC transfer with the model's PRBS7 levels at 50 and 10 m, 30 samples at tt (row ``slicer_offset``). ``dac`` bench rows ``dac_top`` and ``dac_glitch`` (a code step moves the DAC by at most one cell beyond its two codes). Logic bench cases ``calibration_graded_nearer_above`` and ``calibration_graded_nearer_below``.
   * - C4
     - ``rep_out`` sat 11.3, 15.3 and 30.2 mV above ``tia_out`` in the dark at tt, ss and ff, because the replica's 3 and 15 µm devices fell into other model width bins than the main TIA's 24 and 120 µm stripes.
     - Low
     - The main amplifier is now built of eight copies of the replica's cell, finger for finger, so both fall into the same bins (see P6).
     - ``tia`` bench prints ``rep_offset_mv`` at every corner. The DAC's range budget with that offset at both lengths is in the design notes.
   * - C5
     - Devices were single stripes up to 156 µm wide with single-stripe junction areas, each replica shunt one 208 µm resistor, and the MIMs 19.8 and 22 µm square, beyond the recipe that was tried. Written as drawn, the TIA widened by 21 % at tt and the tt codes moved by two.
     - Medium
     - Every device is written as its fingers with shared-diffusion junctions, the shunts as 25 µm segments, the MIMs as 5 by 5 µm units, the DAC as unit cells with dummies, and the diode loads are retuned to 0.315 of the inverter.
     - ``tia`` at tt, ss, ff and the four crossings (``make crossed``). The figures that moved are in the design notes.
   * - C6
     - Switch comments understated their drops three- to five-fold: 218 mV at the DAC's enable at ss against "under 60 mV", 137 mV at the top bit against "under 80 mV", and 46 to 50 mV at the postamplifier's enable, which left the first-stage tail 33 mV above saturation at ss.
     - Medium
     - Every switch comment is taken from the operating point at its worst corner. The DAC's switches are about 1 µm per 16 µA, and the postamplifier's enable switches sit under the tails (40 and 60 µm), with an always-on copy in the reference leg.
     - ``dac`` bench prints the switch drops. ``swing`` bench, row ``postamp_compression_10m``.
   * - C7
     - ``pfet_01v8_lvt`` stood in the bias block, the pedestal, the detector's output mirror and the comparator's reset switch and common-mode mirror, and ``nfet_01v8_lvt`` in the CTLE's reference and tails for headroom and in the slicer's input pair, where the specification allows low-threshold NMOS only where speed needs it.
     - Medium
     - ``bias``, ``rx_frontend``, ``ctle``, ``postamp``, ``slicer``, ``clock_buffer`` and ``demux`` hold regular devices, apart from the CTLE's input pair and both postamplifier pairs, whose speed reason stands beside them. ``power_detector`` and ``adapt_comparator`` hold regular PMOS, with the detector's mirror gate shifted below its reference drain by a follower. The filter's common-mode mirror is on regular PMOS too, so no block holds ``pfet_01v8_lvt``. The adaptation path still held low-threshold NMOS where its comments gave headroom rather than speed as the reason, which C15 takes up.
     - ``bias``, ``dac``, ``ctle`` and ``swing`` benches at tt, ss and ff, and ``bias`` and ``dac`` at ss and −20 °C (``make crossed``). ``grep pfet_01v8_lvt ip/*.spice`` finds nothing. ``detector`` at tt, ss, ff and the six crossings, and ``review_s3`` at tt, ss, ff, ss and −20 °C, and ss with low R and C.
   * - C8
     - ``rc_trim`` and ``dc_calibration`` report done with a pulse one word long, and the sequencer skipped its state logic while idle or in manual mode. The ``idle`` pin, the CTRL idle bit or the CTRL manual bit raised for 40 words so that the sequencer first sees it on the trim's done word, or on either calibration's done word, left the sequencer in that state with ``en`` high, ``locked`` low and no flag, 8192 words after the release. The trim and calibration states had no time-out, and only toggling CTRL enable or the rate recovered them.
     - High
     - The sequencer keeps each done until it leaves the step. A trim that runs 8192 words, or a calibration that runs 2048 words, is started again and raises its time-out flag (``STATUS`` bits 11 and 12), which the next step that finishes in time clears.
     - Logic bench directed cases: the nine pauses on a trim or calibration done word (``pause_pin_trim_done`` to ``pause_manual_second_calibration_done``), which failed before the fix, the three pauses on the settle word, the 24 pauses in every state, and ``trim_timeout`` and ``calibration_timeout``.
   * - C9
     - The PRBS checker seeded from any seven bits, including seven zeros, which PRBS7 never holds and from which it predicts only zeros, and it compared words while ``en`` was low. Locked at 50 m with the checker on and the DAC forced to 255 in manual mode, 3000 words gave 3006 compared words with no bit error, and about 1000 words of idle gave 1008 compared words with 11 bit errors.
     - Medium
     - Seven zeros seed nothing, the checker pauses while ``en`` is low and seeds again after, and ``STATUS`` bit 13 shows whether it is in step. A dark or dead slicer reads as out of step, a stuck-at-one slicer as errors on every word.
     - Logic bench directed cases ``prbs_clean``, ``prbs_dark_slicer``, ``prbs_enabled_dark``, ``prbs_idle`` and ``prbs_after_idle``, and the existing ``prbs_errors`` and ``prbs_errors_saturate``.
   * - C10
     - Four slips in the logic each passed the logic bench with no failed check: the no-light retry period halved to 512 words, a ``CODE`` read that returned the manual copy one word late, a calibration that ignored idle, and a vote count of ±3 in the adaptation. The stand-in's comparator was noise-free near the balance, idle and manual were entered only during adaptation and after lock, the registers were read only while the codes were steady, and the ``ONES`` check compared the register with the calibration's own count. The reset case saw only unknowns that reached an output.
     - Medium
     - The stand-in's comparator gives the wrong answer on one decision in every three, at a seeded place, and a reference of the vote count in the testbench, fed with the decisions that the stand-in gives, checks every code step and settle in every case. Registers are read on every word while the codes move, against the value one word earlier that the testbench computes itself (``ONES`` from the words of each calibration window, the PRBS counts from the words and the injected errors). Searches that find no light, or one crossing or none, must start exactly 1024 words apart. Idle by pin and by CTRL bit pauses each calibration, whose DAC must hold and whose next probe must follow 22 words after ``en`` rises. Every flop of the synthesised netlist must have a reset, or be listed in the logic's README with its reason.
     - ``logic`` bench checks ``noisy_comparator_10m_steps``, ``noisy_comparator_50m_steps`` and ``adaptation_reference`` (vote count), ``noisy_comparator_10m_registers``, ``noisy_comparator_50m_registers`` and ``registers_prbs_counting`` (reads while moving), ``no_light_retry_period``, ``light_lost_retry_period`` and ``calibration_failed_retry_period`` (retry period), the ``idle_calibration_10m`` and ``idle_calibration_50m`` checks (idle during calibration), and ``flop_resets`` with the figures ``flops`` and ``flop_exceptions``. On the logic before its repair the three retry-period checks failed (searches 1432 words apart). The 8 flops of ``capture.early_byte`` have no reset, and the logic's README lists them with the reason.
   * - C11
     - The 1024-word retry wait began after each calibration of about 400 words, so a dark receiver searched every 1432 words and about 11 searches fit in the 16384-word no-light time-out instead of 16. The logic README said that ``det_swap`` toggles every word (the RTL holds it on three words of each decision), that the stand-in's drift grows four times across a gain change (the stand-in uses eight), and that the first calibration runs at the reset gain (after an enable toggle, a rate change or a loss of light it runs at the last gain).
     - Low
     - A search starts 1024 words after the last one started, and the logic README gives the held ``det_swap`` words, the eightfold drift and the gain of the first calibration.
     - Logic bench directed case ``retry_period`` (six searches exactly 1024 words apart) and case ``no_light_timeout``.
   * - C15
     - Low-threshold devices in the adaptation path. ``nfet_01v8_lvt`` stood for headroom in the detector's cascode bias diodes and pair cascodes, the comparator's common-mode sense and reset switch, and the timer's comparator pair, and the sense pair's comment claimed a tail in saturation that ran at 26 to 46 mV of drain. The StrongARM's comment said that speed was no concern.
     - Medium
     - Those devices are regular. The detector's diodes set the pair drains one regular gate voltage up, the sense devices are short and in weak inversion with short mirror devices and sinks at two thirds of the sense current (65 to 71° of phase margin), the reset switch is a W8 pair, and the timer's resistor segments are 0.6 % shorter to take back the regular pair's delay. The StrongARM input, the detector's pairs and the input swap keep nfet_lvt, each with its speed reason and the run beside it.
     - ``detector`` and ``review_s3`` at tt, ss and ff, ``model`` at tt, ss and ff, the ramp deck of ``trim_measure.rc_ramps`` at the nine corners of ``make crossed``, and the fault ``detector_pair_regular_vt``. The runs and the attempts are in the design notes (Low-threshold nfets in the adaptation path).
   * - C17
     - The model's 10 m eye comes from small-signal responses taken at the 50 m operating point, while at 10 m and ss the CTLE input swings by about ±98 mV and its slope at the one level is 1.46 times the mid-scale slope. No transistor eye at 10 m had been compared with the model's.
     - Low
     - ``make lane10`` runs the transistor lane at 1.25 Gb/s through 10 m with the codes that the logic trained on the model there, and compares its eye with the model's at those codes.
     - ``make lane10`` (``tools/review.toml``, not in CI), revision e5e5d40, extracted front end: 0 errors of 160 bits at tt and ss, eyes of 242.7 and 320.6 mV against the model's 235.7 and 299.3 mV (2.89 and 6.62 %).
   * - C18
     - At ff one of 30 mismatch samples (sample 13) does not calibrate at 50 m. Its offsets put the 50 m average at DAC code 9, and at code 0 the slicer decides 177 ones of 256, under the 75 % crossing, so the calibration flags a failure.
     - High
     - None yet. The 64 µA pedestal leaves about 44 codes under the 50 m average at ff, about 2.7 sigma of the samples' spread. A larger pedestal costs top-code reach, noise and ``pd`` capacitance in the drawn DAC.
     - ``make offset_corners`` on revision 89a9048 (extracted front end, 30 samples at ss and ff), pending ``dac_reach_ff``. The sign-off's ``offset`` bench runs at tt alone.
   * - P5
     - With regular PMOS the bias block's temperature-flat branch stacked a PMOS diode of 1.15 to 1.27 V on 0.67 V of NMOS gate voltage, ``ib_dac`` fell 16 to 29 % and the DAC's top threshold fell to 301 µA at ss and 254 µA cold.
     - High
     - The branch's resistor is fed by a PMOS current source, the loop takes its current from the constant-gm core and is compensated by 1 pF and 5 kΩ, so no regular PMOS diode stacks on an NMOS gate voltage.
     - ``bias`` bench, row ``dac_reference_drift``. ``dac`` bench, row ``dac_top``. ``python3 tools/bias_loop.py`` (phase and gain margin of the loop and its start from ``rstb`` at two time steps, at tt, ss and ff at −20 and 85 °C).
   * - P6
     - A true 1/N replica was expected to need the main TIA built of replica-sized fingers, which a trial deck found to peak by 2.6 dB at tt and 5.9 dB at ss.
     - Low
     - The plan kept the replica and let the calibration trim its offset. Written as drawn with the diode loads retuned, the main TIA built of eight replica cells peaks by 0.96 dB at ss and 1.49 dB at ss and −20 °C, so it is built that way.
     - ``tia`` bench (``peaking_db``, ``rep_offset_mv``) at tt, ss, ff and the crossings.
   * - P7
     - With 12 mV of threshold error the 50 m error-rate estimate missed 1e-12 at tt, ss and ff with the noise of that time.
     - Medium
     - The threshold error stays in the estimate, so the noise must fall. Two MIMs put 40 fF across the postamplifier's first-stage outputs, which cut the noise at the slicer input at ss and CTLE code 15 from 13.6 to 11.3 mV rms.
     - ``model`` bench, row ``error_rate_50m``. The estimate does not carry the threshold error yet. It is added with the adaptation work on transistors, and until then the row is judged with a perfect threshold.
   * - P8
     - A noise-free slicer at DC reads a one at one code and a zero at the next, so the logic cannot see the nearer code, and with whole-code crossings the residual reaches 10.5 to 15 mV with a unary carry's mismatch.
     - High
     - Each crossing is interpolated in eighths of a code from the ones counts of the two codes around it, and the DAC is set halfway between the interpolated crossings, without a divider in the logic.
     - Logic bench graded cases (nearer code above and below) and ``eighths_tb`` against the divided rule over every count. ``offset`` bench with the same rule.
   * - P9
     - The package model added 51 % at tt and 64 % at ss to a lane, and the plan's new runs brought the estimate to about 520 CPU minutes.
     - Medium
     - The package model runs in the ``supply`` bench and one lane at ss (``make lane_package``), the ``offset`` samples run their two lengths side by side, and a fault reruns only a short bench.
     - CPU seconds of every command bench in the sign-off report. ``.ci/run`` on revision 6f2ca4f took 18.8 minutes and 122.4 CPU minutes.

Review of the drawn front end
-----------------------------

The drawn front end, the repaired logic and the stock flow were reviewed by reading the layout script, the front end, the logic, the flow and the model, by short decks on the extracted netlist at tt, ss and ff, by directed logic cases and new slips each run once in a copy, and by a whole ``.ci/run`` in a clean clone with an empty HOME. Cases D1 to D13 are its findings on the sign-off's cost, the supply return, the front end, the logic and the flow. A reading of the changed plan with short decks on the extracted front end added the plan changes P10, P11 and P13. The findings on the adaptation (D14 to D16, P12) stand with the adaptation work.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The sign-off overran: 495 CPU minutes and 84 minutes on 8 cores. ``lane``, ``model`` and ``offset`` each ran up to four (``offset`` two) ngspice processes inside one of the eight bench slots, so a lane took 1449 to 1851 CPU s against 817 to 940 alone. Every DC point of a deck with the bias block needed gmin stepping, the ``dac`` top sweep at ff and −20 °C took 646,584 iterations for 401 points (24 minutes), the offset bisections ran at 5 ps, the model-moving fault reran the whole ``model`` bench at three corners, and the ``frontend`` bench ran two step transients that no row reads.
     - High
     - Every bench runs one ngspice process at a time. The bias loop's second stage (``xctn2``) is degenerated by about 10 kΩ of res_high_po and widened to 12 µm, so the block's operating point converges without gmin stepping at every corner from −20 to 85 °C. The ``dac`` bench brackets each threshold on a coarse sweep and reads it on the same 1 µA or 0.5 µA grid across the bracket. The offset bench bisects the slicer alone at a 10 ps step and takes the chain at DC. The model-moving fault is aimed at a short ``detector`` bench, the front-end step moved to ``make frontend_step``, and ``make check`` runs the unit tests and both configurations side by side. The CTLE, the postamplifier, the front end far from its threshold and the detector sweep still need gmin stepping at some corners, with no cause found yet (design notes, DC points that still need gmin stepping).
     - ``tests/test_lane_runs.py``, ``tests/test_bias_convergence.py`` (seven corner and temperature pairs, and the old loop is caught), ``tools/bias_loop.py``, ``tests/test_dac_bench.py`` (bracketed sweeps against the whole grid), ``tests/test_detector_bench.py``, ``tests/test_frontend_step.py``. ``.ci/run`` on revision 6f2ca4f took 18.8 minutes and 122.4 CPU minutes, so the pending ``cpu_budget`` row is gone.
   * - D2
     - ``benches/supply.sp`` returned the photodiode's 3 pF to the die's ``vssa``, a node that the front end does not give the photodiode. Returned to a positive supply on the board, as its cathode must be, the ripple gain at ss was 52.2 V/V with the ripple on the board's ``vdda``, 47.5 V/V on the die's ``vdda`` pin and 41.3 V/V on the board's ground, against 1.40 V/V in the bench.
     - High
     - ``rx_frontend`` has a filtered photodiode bias output ``vpd``: three res_high_po segments (197 Ω at tt) from ``vdd_pin`` and 320 MOS units under 320 MIM units (about 80 pF, a pole at 10 MHz), drawn as the region ``photodiode_filter``. Every bench returns the photodiode to ``vpd`` through its bond wire, and through the package in ``supply`` and ``frontend``.
     - ``supply`` bench, row ``supply_ripple_gain`` on the ``vpd`` return at tt, ss and ff, with the ``vssa``, board-ground and board-``vdda`` returns printed without a limit and the photodiode's reverse bias at the 10 m one level. ``signoff run signoff/rx_frontend.toml`` (DRC, LVS, row ``frontend_bandwidth``). ``make layout_regions``.
   * - D3
     - The offset bench did not run the logic's calibration. Its levels were taken at CTLE code 8, while the logic calibrates at code 0 (``CAL_CODE``), and it counted 256 bits from bit 0 of the pattern, while the logic counts words 6 to 21 of each 22-word probe, whose phase in PRBS7 moves 98 bits from probe to probe. The row ran at tt alone.
     - Medium
     - The levels are regenerated at code 0 from a ``model`` run at tt. The bench replays the logic's probes, each counting bits 96 to 351 of its own 352-bit probe, keeps each search's counts as the logic's registers do, and takes the worst of the 127 starting phases.
     - ``offset`` bench, row ``slicer_offset`` at tt. ``make offset_corners`` at ss and ff (worst of 30 in the design notes, Calibration windows and code). ``tests/test_offset_bench.py`` (window known answer, per-search counts, a phase that moves a crossing, the worst phase in both orders, garbled levels).
   * - D4
     - ``signoff`` runs no antenna rules on a drawn block. With the one met3 hop of the DAC's switch sources removed, Magic's ``antennacheck`` found three metal2 violations in ``input_dac`` (ratios 521, 701 and 782 against 400), and nothing in CI failed.
     - Medium
     - ``tools/antenna.py`` runs Magic's ``antennacheck`` with the kit's technology file on the drawn front end inside ``make check``, and fails on a violation, on a missing tool or layout, and on output that it cannot read. Pending row ``antenna_rules`` starts with ``tool:``.
     - ``tests/test_antenna.py`` (clean, violating, garbled and missing input). ``make antenna_fault`` applies ``tests/faults/antenna_met3_hop.patch`` to a copy of the layout script and requires the three metal2 violations.
   * - D5
     - The replica's phase margin came from a schematic ``replica_core`` without wiring, 83.4° at tt and 80.4° at ss, while the extracted replica opened at R_F's last segment gives 76.3° and 73.6°.
     - Low
     - ``make extracted`` writes a copy of the merged extracted netlist with the replica loop opened at the last of R_F's four segments (``tools/open_replica.py``, which fails unless it finds exactly four). The ``replica`` bench takes the loop gain of that copy by Tian's voltage and current injections, on its own so that the ``tia`` bench's transients carry one front end.
     - ``replica`` bench, own row ``replica_phase_margin`` (at least 45°) at tt, ss and ff. ``tests/test_open_replica.py``, ``tests/test_tia_bench.py`` (the bench's loop formula on a known loop and at half its gain).
   * - D6
     - ``tools/noise.py``, ``tools/start.py`` and ``tools/size_tia.py`` included the front end's schematic, which lost its wire estimates when the block was drawn, so ``make noise`` left out 50 to 63 fF on each stage output.
     - Low
     - The three tools include the merged extracted netlist and stop when it is missing. The noise tool groups the numbered extracted devices by the nets that they touch.
     - ``tests/test_noise_tool.py``, ``tests/test_size_tia.py``, ``tests/test_start_tool.py``. ``make noise`` at tt (design notes, Noise, start and sizing tools without wiring).
   * - D7
     - With the light turned off 100 words into ADAPT and a comparator that alternates, the sequencer was still in ADAPT 20,480 words later, with the adaptation time-out raised and ``no_light`` low, and it never searched again. The light monitor ran only in LOCKED.
     - Medium
     - The ones-density monitor runs in ADAPT as well as LOCKED. When the light is lost, the CTLE code is parked and the search starts again.
     - Logic bench cases ``adapting_light_lost_detected``, ``adapting_light_lost_flagged``, ``adapting_light_lost_retry_period`` and ``adapting_light_back``.
   * - D8
     - Every case that reached an end stop reached code 15, so a slip in the end-stop rule at code 0 passed the bench.
     - Medium
     - An always-down table (``tests/cases/tables_always_down.txt``) beside the always-up one, with the check ``settle_at_lower_limit``, and the case of D7 with the light lost during the adaptation.
     - Logic bench. Slip ``lower_end_stop_ignored`` in ``tests/slips/`` (caught by ``make slips``).
   * - D9
     - With the reset taken off ``reg_rdata``, Yosys folded the read multiplexer's zero default into a synchronous reset (``$_SDFF_PN0_``), which ``tools/flop_resets.py`` accepted whatever drove its R input, and the Icarus check started after the running clock had loaded a known value.
     - Medium
     - A reset pin counts only when it traces through buffers and inverters to ``rstb`` or the synchronised reset with the right polarity. The unknown-output check runs 1 ps after ``rstb`` falls, before the first clock edge.
     - ``tests/test_flop_resets.py`` with ``tests/cases/flop_read_port.sv``. Slip ``read_data_without_reset`` fails both checks (all 16 ``reg_rdata`` flops, and ``reg_rdata`` unknown at 2 ps).
   * - D10
     - The bench's time-outs allowed ±2 words, so a time-out one word late passed.
     - Low
     - The no-light, adaptation and state time-outs are checked to the exact word. The directed state time-out reads ``reg_rdata`` itself, because the bench's STATUS copy is written on the same edge.
     - Logic bench, row ``logic_bench``.
   * - D11
     - ``flow/final_timing.tcl`` read one SPEF, extracted with the platform's nominal rules, for both corners.
     - Low
     - ``flow/extract.tcl`` extracts the routed logic with the kit's maximum and minimum RC rules, and the slow corner is timed with the maximum and the fast corner with the minimum. The bench fails unless the slow extraction carries more wiring than the fast one.
     - ``flow`` bench, rows ``flow_violations``, ``flow_setup_slack`` and ``flow_hold_slack``. SPEF reading in ``tests/test_flow_bench.py``.
   * - D12
     - ``byte_in`` had equal minimum and maximum input delays (3.2 ns), so the demultiplexer's clock-to-output spread over the corners was not budgeted.
     - Low
     - ``tools/demux_timing.py`` runs ``clock_buffer``, slicer and ``demux`` as wired in the lane, and the SDC takes 3.212 and 3.299 ns from its ss, ff and crossed-corner runs, rounded outward.
     - ``tests/test_demux_timing.py``. ``flow`` bench.
   * - D13
     - 14 of 74 comment lines in ``rtl/*.sv`` were labels, five lines of ``ctle_adaptation.sv`` told design history, and names such as ``cal_pending``, ``CAL_FIRST`` and ``differ`` were abbreviated.
     - Low
     - Labels over the steps, no history, and whole-word names (``calibration_pending``, ``FIRST_CALIBRATION``, ``mismatch_bits``), carried into the bench, the slips and the planted logic fault.
     - ``tests/test_slips.py``, ``make slips``, the ``det_swap_per_decision`` fault in the sign-off.
   * - P10
     - A photodiode filter sized like the TIA's (45 Ω and 120 pF, ideal parts) gave 2.74 V/V at ss at 276 MHz, near the package resonance.
     - Medium
     - The filter is sized by its resistor, which is not in the signal loop. Seven sizes on the kit's parts were run at ss, and the chosen one (three segments, 320 units) at every corner.
     - ``supply`` bench at tt, ss and ff, and at ss and −20 °C (design notes, Photodiode returned to a pin the front end did not have).
   * - P11
     - The budget could not hold 30 minutes with the new benches: offset 122 CPU minutes, lanes 58, model 33, flow 26 to 30, and a separate ``adapt_path`` bench about 54, because it must measure the blocks again.
     - Medium
     - The ``adapt_path`` check is to run inside ``model`` on its own block measurements, the offset bench is cut as in D1, and the wall time is recorded against 30 minutes with the best figure, never over 40.
     - CPU seconds of every bench in the README from ``.ci/run``. ``.ci/run`` on revision 6f2ca4f took 18.8 minutes and 122.4 CPU minutes, so the pending ``cpu_budget`` row is gone. The ``adapt_path`` check is not built yet and comes with the adaptation work.
   * - P13
     - The plan's lane settled for 40 bits, while the references settle about 280 ns after ``rstb`` at ss, and a lane that compared from 103 ns made one error in 160 bits.
     - Medium
     - 400 bits of settling, as the lane does.
     - ``lane`` bench, rows ``prbs_typical``, ``prbs_corners`` and ``prbs_bits`` (575 bits simulated, 160 compared).

Crossed corners
---------------

Every bench was run once outside CI at six crossings of the specification's supply and temperature ranges with the kit's corners (``tools/crossed_corners.toml``): ss at 1.71 V and −20 °C with high R and C, ff at 1.71 V and 85 °C with low R and C, ss at 85 °C with low R and C, ff at 1.89 V and −20 °C with high R and C, fs at 1.71 V and −20 °C, and sf at 1.71 V and 85 °C. Cases X1 to X5 are what failed there, or what the runs showed on the way, and X6 what two of their mends cost. The figures are in the design notes (Corners).

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 24 18

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - X1
     - The ``ctle`` bench drove the CTLE from ideal 0.85 V inputs and ideal 20 µA references. On the front end and the bias block, code 15 gave 6.33 dB at ss with low R and C, where the tails carry 1.44 mA with 173 mV of drain and shunt the degeneration.
     - Medium
     - The bench drives the CTLE from the front end and the bias block. Tails on 60 fingers of 6 µm give 6.78 dB there. Banks 1.1 and 1.3 times larger gave 7.22 and 8.05 dB, but cost the 50 m adaptation at tt (X6) and the ss error-rate estimate.
     - ``ctle`` bench at the nine corners (``make crossed``), rows ``ctle_peaking_low`` and ``ctle_peaking_high``, fault ``ctle_switch_min_width``, pending ``crossed_ctle_peaking``.
   * - X2
     - The band pole read 14.5 % high at fs and −20 °C and 6.6 % at ss and −20 °C, against the own row's 5 %. The comparator's regular swap nfets kept 45 mV of overdrive and cut the detector load off the filter, and the timer's delays followed the corner.
     - Medium
     - Low-threshold swap nfets for that pole, and a timer with short start and comparator delays.
     - ``model`` bench at tt, ss, ff, ss and −20 °C and fs and −20 °C (1.42 and 2.21 % at the two crossings), ``benches/trim_study.py`` at the nine corners.
   * - X3
     - ``byte_in`` changed up to 3.299 ns after the ``word_clk`` edge at ss and −20 °C and at sf and 85 °C, while the SDC took 3.215 to 3.271 ns from ff and ss.
     - Low
     - The SDC takes the window over all eight corners, 3.212 to 3.299 ns.
     - ``tools/demux_timing.py`` at the crossings, ``flow`` bench (0.47 ns of setup and 0.08 ns of hold slack).
   * - X4
     - The extracted TIA gives 502.4 MHz at ss and −20 °C and 502.5 MHz at ff with high R and C, against 550 MHz.
     - Low
     - None yet. Less wiring, narrower loads and stronger shunts each fail one of the crossings or peak at ss. Low-threshold inverters meet every corner but lower ``tia_out`` below the CTLE's input range. The lane carries data at both crossings.
     - Pending ``crossed_tia_bandwidth``, ``tia`` and ``frontend`` benches through ``make crossed``.
   * - X5
     - ``pfet_01v8_lvt`` stood in the filter's common-mode mirror, the detector's output mirror and the comparator's reset switch and common-mode mirror, which the specification does not allow.
     - Medium
     - Regular PMOS in all of them. Low-threshold NMOS kept for headroom in the adaptation path stays open.
     - ``detector`` and ``review_s3`` at tt, ss, ff and the crossings, pending ``adaptation_path_lvt_nmos``.
   * - X6
     - The low-threshold swap and the larger CTLE bank left the 50 m adaptation at tt 2 codes off, never settled.
     - Medium
     - First bank again, G_high 1 % higher, G_low 0.9 % lower: 0 codes, 833 words.
     - Rows ``adapt_code_50m_tt``, ``adapt_words_50m_tt``.
