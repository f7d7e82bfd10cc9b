CITRAL slicer offset after the DAC trim

* Supply the chain
vsupply vdd 0 {vdd}
vrstb rstb 0 {vdd}

* Bench photodiode at the 50 m average
iphoto 0 pd_die dc 41.7u
cphotodiode pd_die 0 3p
lbond pd_die pd 1n
xesdn 0 pd sky130_fd_pr__diode_pw2nd_05v5_esd area=65 perim=32.2
xesdp pd vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=65 perim=32.2

* Drive the codes as the logic does
* Every control comes through the 1 kOhm of a logic driver. The CTLE sits at code 8 and the
* postamplifier at high gain, as at 50 m.
v_en en_drive 0 dc {vdd}
r_en en_drive en 1k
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
v_dac0 dac0_drive 0 dc 0
r_dac0 dac0_drive dac0 1k
v_dac1 dac1_drive 0 dc 0
r_dac1 dac1_drive dac1 1k
v_dac2 dac2_drive 0 dc 0
r_dac2 dac2_drive dac2 1k
v_dac3 dac3_drive 0 dc 0
r_dac3 dac3_drive dac3 1k
v_dac4 dac4_drive 0 dc 0
r_dac4 dac4_drive dac4 1k
v_dac5 dac5_drive 0 dc 0
r_dac5 dac5_drive dac5 1k
v_dac6 dac6_drive 0 dc 0
r_dac6 dac6_drive dac6 1k
v_dac7 dac7_drive 0 dc 0
r_dac7 dac7_drive dac7 1k

* Clock the slicer from the bench clock pin
* Three decisions at 1.25 GHz, edges of 50 ps through 50 Ohm.
vclock clock_drive 0 pulse(0 {vdd} 0.4n 50p 50p 350p 800p)
rclock clock_drive clk_in 50

* Data path of the lane
xbias rstb ib_dac ib_ctle ib_post ib_filt ib_det1 ib_det2 ib_timer vdd 0 bias
xfrontend pd tia_out rep_out dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en ib_dac vdd 0 rx_frontend
xctle tia_out rep_out ctle_outp ctle_outm code0 code1 code2 code3 en ib_ctle vdd 0 ctle
xpostamp ctle_outp ctle_outm post_outp post_outm gain en ib_post vdd 0 postamp
xclock clk_in clk_bit rstb vdd 0 clock_buffer
xslicer post_outp post_outm clk_bit q qb vdd 0 slicer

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

* Read the supply and the bias point
* Vectors live in the plot of the run that made them, so the search keeps its state in op1
* and carries each run's result back in a shell variable before it drops that run.
op
let supply = v(vdd)
let average = 41.7e-6
let tia_v = v(tia_out)
let rep_v = v(rep_out)
echo tia_out_v = $&tia_v
echo rep_out_v = $&rep_v

* Keep the vectors that the search reads
save v(q) v(post_outp) v(post_outm)

* Search the DAC code as the logic does
* Successive approximation from the top bit keeps the largest code that the slicer still
* calls a one, which is where the logic's 25 % and 75 % searches both land on a DC input.
let result = 0
let weight = 128
while weight ge 1
  let code = result + weight
  let rest = code
  let bit_weight = 128
  foreach bit 7 6 5 4 3 2 1 0
    if rest ge bit_weight
      alter v_dac{$bit} dc = $&supply
      let rest = rest - bit_weight
    else
      alter v_dac{$bit} dc = 0
    end
    let bit_weight = bit_weight / 2
  end
  tran 5p 2.76n
  let decision = -10
  meas tran decision find v(q) at=2.75n
  set decision_text = "$&decision"
  destroy
  setplot op1
  if $decision_text lt -1
    echo error: no decision at code $&code
    quit 1
  end
  if $decision_text gt supply / 2
    let result = code
    echo probe code $&code decides one
  else
    echo probe code $&code decides zero
  end
  let weight = floor(weight / 2)
end
echo trim_code = $&result

* Set the trimmed code
let rest = result
let bit_weight = 128
foreach bit 7 6 5 4 3 2 1 0
  if rest ge bit_weight
    alter v_dac{$bit} dc = $&supply
    let rest = rest - bit_weight
  else
    alter v_dac{$bit} dc = 0
  end
  let bit_weight = bit_weight / 2
end

* Bisect the photocurrent for the slicer's threshold
* The photocurrent moves the slicer input in finer steps than the DAC. The top of the bracket
* is the average that the trim saw, which must decide one, and 16 uA below it is eight DAC steps.
let upper = average
let lower = average - 16e-6
let upper_vdiff = 0
let lower_vdiff = 0
let probe = 0
while probe lt 15
  let current = (upper + lower) / 2
  if probe eq 0
    let current = upper
  end
  if probe eq 1
    let current = lower
  end
  alter iphoto dc = $&current
  tran 5p 2.76n
  let decision = -10
  meas tran decision find v(q) at=2.75n
  let vdiff = v(post_outp)[0] - v(post_outm)[0]
  set decision_text = "$&decision"
  set vdiff_text = "$&vdiff"
  destroy
  setplot op1
  if $decision_text lt -1
    echo error: no decision at $&current A
    quit 1
  end
  let one = $decision_text gt supply / 2
  if probe eq 0
    if one eq 0
      echo error: the trimmed code does not decide one at the average photocurrent
      quit 1
    end
  end
  if probe eq 1
    if one eq 1
      echo error: the slicer still decides one 16 uA below the average
      quit 1
    end
  end
  if one eq 1
    let upper = current
    let upper_vdiff = $vdiff_text
  else
    let lower = current
    let lower_vdiff = $vdiff_text
  end
  let probe = probe + 1
end

* Read the slicer input at the trim
alter iphoto dc = $&average
op
let vdiff = v(post_outp) - v(post_outm)
set vdiff_text = "$&vdiff"
destroy
setplot op1
let trimmed_vdiff = $vdiff_text

* Step the DAC once past the trim
let rest = result + 1
let bit_weight = 128
foreach bit 7 6 5 4 3 2 1 0
  if rest ge bit_weight
    alter v_dac{$bit} dc = $&supply
    let rest = rest - bit_weight
  else
    alter v_dac{$bit} dc = 0
  end
  let bit_weight = bit_weight / 2
end
op
let vdiff = v(post_outp) - v(post_outm)
set vdiff_text = "$&vdiff"
destroy
setplot op1
let step_mv = (trimmed_vdiff - $vdiff_text) * 1e3

* Report the residual
let threshold = (upper_vdiff + lower_vdiff) / 2
let threshold_mv = threshold * 1e3
let trimmed_mv = trimmed_vdiff * 1e3
let resolution_mv = (upper_vdiff - lower_vdiff) * 1e3
let residual_mv = (trimmed_vdiff - threshold) * 1e3
let offset_mv = abs(residual_mv)
echo trimmed_input_mv = $&trimmed_mv
echo slicer_threshold_mv = $&threshold_mv
echo dac_step_mv = $&step_mv
echo bisection_mv = $&resolution_mv
echo residual_mv = $&residual_mv
echo offset_mv = $&offset_mv
.endc
.end
