CITRAL TIA transimpedance, bandwidth, step and replica offset

* Supply the analog blocks
* The CTLE draws through its own meter, so power_mw stays the front end and bias alone.
vsupa vdda 0 {vdd}
vmeter_ctle vdda vdda_ctle 0

* Enable the reference and the front end
* en is held high for the operating point and the AC runs, and rises at 5 ns in
* the transient, so the replica starts from its idle state.
vrstb rstb 0 {vdd}
venable en 0 dc {vdd} pulse(0 {vdd} 5n 100p 100p 1 2)

* Set the DAC to code 53 for the 50 m average of 41.7 uA
* The DAC removes 2 uA x 53 - 64 uA = 42 uA.
vdac0 dac0 0 {vdd}
vdac1 dac1 0 0
vdac2 dac2 0 {vdd}
vdac3 dac3 0 0
vdac4 dac4 0 {vdd}
vdac5 dac5 0 {vdd}
vdac6 dac6 0 0
vdac7 dac7 0 0

* Bench photodiode with its bond wires
* Its cathode returns to the filtered bias pin vpd.
iphoto pd_return diode dc 41.7u ac 1
istep pd_return diode dc 0 pwl(0 0 150n 0 150.1n 25u)
cphoto diode pd_return 3p
lbond diode pd 1n
lbond_vpd pd_return vpd 1n

* Pad ESD of the bench, 150 fF at the pad bias
* The kit's _esd diodes scale the area by 1.54 and carry no internal series resistance.
* The plain diodes' tiny resistance leaves pd ill-conditioned in transient.
xesdn 0 pd sky130_fd_pr__diode_pw2nd_05v5_esd area=65 perim=32.2
xesdp pd vdda sky130_fd_pr__diode_pd2nw_05v5_esd area=65 perim=32.2

* Front end and reference
xbias rstb ib_dac ib_ctle ib_post ib_filt ib_det1 ib_det2 ib_timer vdda 0 bias
xdut pd vpd tia_out rep_out dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en ib_dac vdda 0 rx_frontend

* Load the unused references
xload_post ib_post ib_post 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_filt ib_filt ib_filt 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_det1 ib_det1 ib_det1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_det2 ib_det2 ib_det2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Load both outputs with the CTLE at a middle code
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 {vdd}
xctle tia_out rep_out ctle_outp ctle_outm code0 code1 code2 code3 en ib_ctle vdda_ctle 0 ctle
cpost_p ctle_outp 0 30f
cpost_m ctle_outm 0 30f

.control
set num_threads=1

* Report the bias point and power
op
let tia_out_v = v(tia_out)
let rep_out_v = v(rep_out)
let pd_v = v(pd)
let power = -(i(vsupa) + i(vmeter_ctle))*v(vdda)*1e3
echo tia_out_v = $&tia_out_v
echo rep_out_v = $&rep_out_v
echo pd_v = $&pd_v
echo power_mw = $&power

* Sweep the transimpedance
ac dec 100 1meg 20g
let zt = db(v(tia_out))
let zt_10meg = -1000
meas ac zt_10meg find zt at=10meg
if zt_10meg > -1000
  echo zt_dbohm = $&zt_10meg
  let limit = zt_10meg - 3
  let bw_hz = -1
  meas ac bw_hz when zt=limit fall=1
  if bw_hz > 0
    let bw = bw_hz/1e6
    echo bw_mhz = $&bw
  else
    echo error: no -3 dB point below 20 GHz
  end
  let peak = -1000
  meas ac peak max zt
  let peaking = peak - zt_10meg
  echo peaking_db = $&peaking
else
  echo error: transimpedance at 10 MHz not found
end

* Start the front end in the dark and watch rep_out
alter iphoto dc=0
tran 20p 600n
let rep_max = -1
let rep_min = -1
meas tran rep_max max v(rep_out) from=400n to=600n
meas tran rep_min min v(rep_out) from=400n to=600n
if rep_max > 0
  if rep_min > 0
    let ripple = (rep_max - rep_min)*1e3
    echo rep_ripple_mv = $&ripple
  else
    echo error: rep_out minimum not found
  end
else
  echo error: rep_out maximum not found
end

* Step the photocurrent by 25 uA as the lane integrates
* Both runs use the lane's trapezoidal method, at its 20 ps maximum step and at a
* fifth of it, and each level must sit on its operating point.
alter iphoto dc=41.7u
op
let level = v(tia_out)
set op_low = $&level
alter iphoto dc=66.7u
op
let level = v(tia_out)
set op_high = $&level
alter iphoto dc=41.7u
set step_error = 0
option method=trap
foreach max_step 20p 4p
  tran 4p 250n 0 $max_step
  let level_low = -1
  let level_high = -1
  meas tran level_low avg v(tia_out) from=120n to=150n
  meas tran level_high avg v(tia_out) from=220n to=250n
  let op_step = $op_high - $op_low
  let error_low = 100*abs(level_low - $op_low)/abs(op_step)
  let error_high = 100*abs(level_high - $op_high)/abs(op_step)
  let error_swing = 100*abs((level_high - level_low) - op_step)/abs(op_step)
  let worst = max(max(error_low, error_high), max(error_swing, $step_error))
  set step_error = $&worst
  echo step at $max_step: low $&error_low %, high $&error_high %, swing $&error_swing %
end
let op_step_mv = 1e3*($op_high - $op_low)
echo op_step_mv = $&op_step_mv
echo step_error_pct = $step_error

* Read the replica offset in the dark
* Code 32 cancels the nominal pedestal, and whatever the DAC still sinks would
* shift tia_out. Two operating points 5 uA apart place tia_out where no current
* flows in R_F, which is the state of a dark input with a perfect DAC.
alter iphoto dc=0
alter vdac0 dc=0
alter vdac2 dc=0
alter vdac4 dc=0
op
let dark_across = v(tia_out) - v(pd)
let dark_out = v(tia_out)
let dark_rep = v(rep_out)
set dark_across = $&dark_across
set dark_out = $&dark_out
set dark_rep = $&dark_rep
alter iphoto dc=5u
op
let lit_across = v(tia_out) - v(pd)
let lit_out = v(tia_out)
let slope = (lit_out - ($dark_out))/5e-6
let zero_current = -5e-6*($dark_across)/(lit_across - ($dark_across))
let offset = ($dark_rep) - ($dark_out) - slope*zero_current
let rep_offset_mv = 1e3*abs(offset)
let rep_offset_ua = 1e6*abs(offset/slope)
let dark_zt_ohm = abs(slope)
echo dark_zt_ohm = $&dark_zt_ohm
echo rep_offset_mv = $&rep_offset_mv
echo rep_offset_ua = $&rep_offset_ua
if offset > 0
  echo rep_out lies above tia_out in the dark
else
  echo rep_out lies below tia_out in the dark
end
.endc
.end
