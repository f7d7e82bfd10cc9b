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
     - Logic bench cases at 10 and 50 m with ±40 µA offsets and a one-sided table. The DAC sweep at ss that sinks 350 µA is not a bench yet (pending ``review_r2``); a design run sank 366 µA at code 207.
   * - R3
     - With G = 1.524, the low-pass power exceeds the band power at every code at 50 m, so the code ran to its end stop and the no-light time-out fired with light present.
     - High
     - The sinc² condition is taken over a band path with a 0.5 Rb pole (G = 1.271). An end stop with a steady sign is settled at its limit, apart from the time-out.
     - ``model`` bench: balance ratio, balance code and eye optimum at 10 and 50 m at every corner. Logic bench case with an always-up table.
   * - R4
     - One code at 50 m moves the detector difference by about 1e-5 of the standing current, far below detector mismatch and comparator offset, so single one-bit decisions never moved the code.
     - High
     - Detector inputs and outputs are swapped together every word into an integrating capacitor, with one decision every 32 words and the standing current cancelled.
     - Integrated difference against the residual at tt in the adaptation block's design runs (3.3× at the lowest 50 m amplitude). The 30-sample mismatch run is not built yet (pending ``review_r4_r5``).
   * - R5
     - A DC level at the detector inputs adds (G² − 1)·V² to the difference, so 6 mV of offset moved the balance by about 4 codes at 50 m.
     - Medium
     - Both filter outputs are AC-coupled at 1 MHz to one bias.
     - The mismatch run with ±20 mV of DC at the postamplifier output is not built yet (pending ``review_r4_r5``).
   * - R6
     - The low-pass pole follows R·C of res_high_po and MIM, which spreads from 0.76× to 1.29×, so the balance moved by 5 to 6 codes.
     - High
     - ``rc_timer`` measures R·C in ``word_clk`` periods and sets a 3-bit ``rc_trim`` on both poles.
     - Not built yet (pending ``rc_timer``). Design runs of the filter found the trims that bring both poles within 5 %: 4 at tt, 2 at ss, 7 at ff.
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
     - R_F is sized at ss. The postamplifier's 6 dB step, set from the calibration spread, keeps 10 m linear.
     - ``tia`` bench at ss. The postamplifier large-signal bench with the 10 m waveform is not built yet (pending ``review_r9``).
   * - R10
     - A sign table on transistors for every code and length cost about 2.4 CPU hours a corner.
     - Medium
     - The model computes the sign from short detector sweeps and block responses.
     - CPU seconds printed by ``model`` and ``lane``. The transistor check at the balance code and its neighbours is not built yet (pending ``review_r10``).
   * - S1
     - The DAC reference was constant-gm, which rises with absolute temperature. A code trained at −20 °C gives 59 µA instead of 41.7 µA at 85 °C (43 mV at the slicer).
     - High
     - ``ib_dac`` comes from a sum of a PTAT and a CTAT current with a small temperature slope, so a held code keeps its threshold.
     - ``bias`` bench, row ``dac_reference_drift`` (at most 5 % from −20 to 85 °C) at tt, ss and ff: 1.8, 0.2 and 2.0 %, where the constant-gm outputs change by about 26 %. A lane run that trains cold and runs hot is not built yet (pending ``review_s1``).
   * - S2
     - On random data one decision covers 512 bits, so one code from balance the sign is wrong about 30 % of the time, and the four-reversal rule could freeze the code two codes away.
     - Medium
     - The code starts at mid-range and steps only when an up/down count of decisions reaches ±4. Reversals are counted in code steps.
     - Logic bench adaptation cases on PRBS7 and on random data at 10 and 50 m.
   * - S3
     - No signal was defined to fire the adaptation comparator, so with ``word_clk`` on its clock the logic read the same value every time.
     - High
     - The logic drives ``cmp_strobe`` at the end of word 32, the comparator latches its result, and the logic reads it before the next ``int_rst``.
     - Logic bench (strobe and read order). One decision with the logic's waveforms on the transistor comparator is not built yet (pending ``review_s3``).
   * - S4
     - A bring-up at half speed trims the filter for 625 Mb/s and keeps that trim after a change to full speed, so the code settles about four codes low at 50 m.
     - Medium
     - The rate is selected before the trim starts, the expected count scales with it, and the trim repeats at every rate change.
     - Not built yet (pending ``rc_timer`` and ``half_rate``): the trim, half-rate mode and a logic test that starts at half speed and changes to full.
