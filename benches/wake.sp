CITRAL wake from idle with the codes held

* Supply the analog and clocked blocks
vsupa vdda 0 {vdd}
vsupd vddd 0 {vdd}
vrstb rstb 0 {vdd}

* Bench photodiode, lit through idle
* Its cathode returns to the filtered bias pin vpd.
iphoto pd_return pd_die dc 41.7u
cphotodiode pd_die pd_return 3p
lbond pd_die pd 1n
lbond_vpd pd_return vpd 1n
xesdn 0 pd sky130_fd_pr__diode_pw2nd_05v5_esd area=65 perim=32.2
xesdp pd vdda sky130_fd_pr__diode_pd2nw_05v5_esd area=65 perim=32.2

* Raise en from idle
* The DC value gives the awake operating point. The transient starts from idle and en rises
* at 5 ns with a 100 ps edge behind the 1 kOhm of a logic driver.
v_en en_drive 0 dc {vdd} pwl(0 0 5n 0 5.1n {vdd})
r_en en_drive en 1k

* Hold the codes
* The 50 m set is DAC code 53 (41.7 uA), CTLE code 8 and high gain.
v_gain gain_drive 0 dc {vdd}
r_gain gain_drive gain 1k
v_code0 code0_drive 0 dc 0
r_code0 code0_drive code0 1k
v_code1 code1_drive 0 dc 0
r_code1 code1_drive code1 1k
v_code2 code2_drive 0 dc 0
r_code2 code2_drive code2 1k
v_code3 code3_drive 0 dc {vdd}
r_code3 code3_drive code3 1k
v_dac0 dac0_drive 0 dc {vdd}
r_dac0 dac0_drive dac0 1k
v_dac1 dac1_drive 0 dc 0
r_dac1 dac1_drive dac1 1k
v_dac2 dac2_drive 0 dc {vdd}
r_dac2 dac2_drive dac2 1k
v_dac3 dac3_drive 0 dc 0
r_dac3 dac3_drive dac3 1k
v_dac4 dac4_drive 0 dc {vdd}
r_dac4 dac4_drive dac4 1k
v_dac5 dac5_drive 0 dc {vdd}
r_dac5 dac5_drive dac5 1k
v_dac6 dac6_drive 0 dc 0
r_dac6 dac6_drive dac6 1k
v_dac7 dac7_drive 0 dc 0
r_dac7 dac7_drive dac7 1k

* Run the bench clock through idle
vclock clock_drive 0 pulse(0 {vdd} 0.4n 50p 50p 350p 800p)
rclock clock_drive clk_in 50

* Data path of the lane
xbias rstb ib_dac ib_ctle ib_post ib_filt ib_det1 ib_det2 ib_timer vdda 0 bias
xfe pd vpd tia_out rep_out dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en ib_dac vdda 0 rx_frontend
xctle tia_out rep_out ctle_outp ctle_outm code0 code1 code2 code3 en ib_ctle vdda 0 ctle
xpostamp ctle_outp ctle_outm post_outp post_outm gain en ib_post vdda 0 postamp
xclock clk_in clk_bit rstb vddd 0 clock_buffer
xslicer post_outp post_outm clk_bit q qb vddd 0 slicer

* Wire loads of the lane
cwire_tia tia_out 0 8f
cwire_rep rep_out 0 8f
cwire_ctlep ctle_outp 0 6f
cwire_ctlem ctle_outm 0 6f
cwire_postp post_outp 0 12f
cwire_postm post_outm 0 12f
cwire_q q 0 6f
cwire_clk clk_bit 0 25f

* Stand in for the blocks left out
* The filter's input pair is two 4 um lvt gates a side with 5 fF of wire. The demultiplexer
* takes one flip-flop input on q and three minimum inverters on clk_bit.
cfilter_p post_outp 0 15f
cfilter_m post_outm 0 15f
cdemux_d q 0 3f
cdemux_clk clk_bit 0 5f

* Load the unused references
xload_filt ib_filt ib_filt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_det1 ib_det1 ib_det1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_det2 ib_det2 ib_det2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* Keep the state in op1
* Vectors live in the plot of the run that made them, so each result is carried back to
* op1 in a shell variable before that run is dropped.
op
let supply = v(vdda)
let half = supply / 2
set half_text = "$&half"
let worst = 0
let step_spread = 0
let drift_worst = 0
let idle_pd_worst = -10
let idle_tia_worst = -10
let wake_pd_high = -10
let wake_pd_low = 10

foreach length 50 10

  * Set the held codes and the light of the length
  * The 50 m light averages 41.7 uA between 16.7 and 66.7 uA, and the 10 m light 200 uA
  * between 80 and 320 uA. The 10 m set is DAC code 132, CTLE code 8 and low gain.
  if $length eq 50
    set average = 41.7e-6
    set one_level = 66.7e-6
  else
    set average = 200e-6
    set one_level = 320e-6
    alter v_gain dc = 0
    alter v_dac0 dc = 0
    alter v_dac1 dc = 0
    alter v_dac2 dc = $&supply
    alter v_dac3 dc = 0
    alter v_dac4 dc = 0
    alter v_dac5 dc = 0
    alter v_dac6 dc = 0
    alter v_dac7 dc = $&supply
  end

  * Read idle under a long run of ones
  * Every node is kept in this operating point, because the transients save only the
  * vectors that they measure.
  delete all
  alter v_en dc = 0
  alter iphoto dc = $one_level
  op
  let idle_pd = v(pd)
  let idle_tia = v(tia_out)
  set idle_pd_text = "$&idle_pd"
  set idle_tia_text = "$&idle_tia"
  show m : vgs vds vbs > idle_devices_{$length}m.txt
  print all > idle_nodes_{$length}m.txt
  destroy
  setplot op1
  echo idle_pd_{$length}m_v = $idle_pd_text
  echo idle_tia_out_{$length}m_v = $idle_tia_text
  if $idle_pd_text gt idle_pd_worst
    let idle_pd_worst = $idle_pd_text
  end
  if $idle_tia_text gt idle_tia_worst
    let idle_tia_worst = $idle_tia_text
  end
  alter v_en dc = $&supply
  alter iphoto dc = $average

  * Read the awake operating point
  op
  let final_p = v(ctle_outp)
  let final_m = v(ctle_outm)
  set final_p_text = "$&final_p"
  set final_m_text = "$&final_m"
  destroy
  setplot op1
  echo final_outp_{$length}m_v = $final_p_text
  echo final_outm_{$length}m_v = $final_m_text

  * Keep only the measured vectors
  save v(en) v(pd) v(tia_out) v(ctle_outp) v(ctle_outm)

  foreach step 20 10

    * Wake the chain
    tran {$step}p 150n 0 {$step}p
    let final_p = $final_p_text
    let final_m = $final_m_text
    let en_time = -1
    meas tran en_time when v(en)=$half_text rise=1
    if en_time lt 0
      echo error: en never rose
      quit 1
    end

    * Take the highest pd and tia_out before en rises
    let before = time lt en_time
    let idle_pd = vecmax(before * v(pd) - 10 * (1 - before))
    let idle_tia = vecmax(before * v(tia_out) - 10 * (1 - before))
    let pd_high = vecmax(v(pd))
    let pd_low = vecmin(v(pd))

    * Find the last exit from the 5 mV band
    * Each output and their difference must stay within the band, so the latest exit counts.
    let outside = (abs(v(ctle_outp) - final_p) gt 5e-3) + (abs(v(ctle_outm) - final_m) gt 5e-3)
    let outside = outside + (abs(v(ctle_outp) - v(ctle_outm) - final_p + final_m) gt 5e-3)
    let index = vector(length(outside))
    let last = vecmax(index * (outside gt 0))
    let exit_time = time[last]
    let end = length(outside) - 1
    let drift = 1e3 * abs(v(ctle_outp)[end] - final_p)
    let drift_m = 1e3 * abs(v(ctle_outm)[end] - final_m)
    if drift_m gt drift
      let drift = drift_m
    end
    let settle = (exit_time - en_time) * 1e9
    if outside[end] gt 0
      echo error: the CTLE output is outside the band at the end of the run
      quit 1
    end
    set settle_text = "$&settle"
    set drift_text = "$&drift"
    set idle_pd_text = "$&idle_pd"
    set idle_tia_text = "$&idle_tia"
    set pd_high_text = "$&pd_high"
    set pd_low_text = "$&pd_low"
    destroy
    setplot op1

    * Report the case
    echo settle_{$length}m_{$step}ps_ns = $settle_text
    echo end_drift_{$length}m_{$step}ps_mv = $drift_text
    if $step eq 20
      let coarse = $settle_text
    else
      if $settle_text gt worst
        let worst = $settle_text
      end
      let spread = abs($settle_text - coarse)
      if spread gt step_spread
        let step_spread = spread
      end
    end
    if $drift_text gt drift_worst
      let drift_worst = $drift_text
    end
    if $idle_pd_text gt idle_pd_worst
      let idle_pd_worst = $idle_pd_text
    end
    if $idle_tia_text gt idle_tia_worst
      let idle_tia_worst = $idle_tia_text
    end
    if $pd_high_text gt wake_pd_high
      let wake_pd_high = $pd_high_text
    end
    if $pd_low_text lt wake_pd_low
      let wake_pd_low = $pd_low_text
    end
  end
end

* Report the idle clamp
let margin = (supply - idle_pd_worst) * 1e3
echo idle_pd_v = $&idle_pd_worst
echo idle_tia_out_v = $&idle_tia_worst
echo idle_pd_margin_mv = $&margin
echo wake_pd_high_v = $&wake_pd_high
echo wake_pd_low_v = $&wake_pd_low

* Report the wake time
echo step_spread_ns = $&step_spread
echo end_drift_mv = $&drift_worst
echo settle_ns = $&worst
.endc
.end
