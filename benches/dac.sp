CITRAL input DAC range at the TIA threshold

* Supply the front end and the bias separately
vsupply vdd 0 {vdd}
vsupply_bias vdd_bias 0 {vdd}
vsupply_ctle vdd_ctle 0 {vdd}

* Enable the reference and the front end
vrstb rstb 0 {vdd}
venable en 0 {vdd}

* Drive the DAC code through the logic's 1 kOhm drivers
.param code=255
vdac0 dac0_drive 0 {vdd*(code-2*floor(code/2))}
vdac1 dac1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
vdac2 dac2_drive 0 {vdd*(floor(code/4)-2*floor(code/8))}
vdac3 dac3_drive 0 {vdd*(floor(code/8)-2*floor(code/16))}
vdac4 dac4_drive 0 {vdd*(floor(code/16)-2*floor(code/32))}
vdac5 dac5_drive 0 {vdd*(floor(code/32)-2*floor(code/64))}
vdac6 dac6_drive 0 {vdd*(floor(code/64)-2*floor(code/128))}
vdac7 dac7_drive 0 {vdd*floor(code/128)}
rdac0 dac0_drive dac0 1k
rdac1 dac1_drive dac1 1k
rdac2 dac2_drive dac2 1k
rdac3 dac3_drive dac3 1k
rdac4 dac4_drive dac4 1k
rdac5 dac5_drive dac5 1k
rdac6 dac6_drive dac6 1k
rdac7 dac7_drive dac7 1k

* Bench photodiode with its bond wire and the pad ESD
iphoto 0 diode dc 0
cphoto diode 0 3p
lbond diode pd 1n
xesdn 0 pd sky130_fd_pr__diode_pw2nd_05v5_esd area=65 perim=32.2
xesdp pd vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=65 perim=32.2

* Front end and reference
xbias rstb ib_dac ib_ctle ib_post ib_filt ib_det1 ib_det2 ib_timer vdd_bias 0 bias
xdut pd tia_out rep_out dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en ib_dac vdd 0 rx_frontend

* Load the unused references
xload_post ib_post ib_post 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_filt ib_filt ib_filt 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_det1 ib_det1 ib_det1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_det2 ib_det2 ib_det2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Load both outputs with the CTLE at code 0, as during calibration
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
xctle tia_out rep_out ctle_outp ctle_outm code0 code1 code2 code3 en ib_ctle vdd_ctle 0 ctle

.control
set num_threads=1

* Find the threshold at the top code
* The threshold is the photocurrent at which tia_out meets rep_out, which is
* what the DC calibration balances.
dc iphoto 200u 600u 1u
let difference = v(tia_out) - v(rep_out)
let top = -1
meas dc top when difference=0 cross=1
if top > 0
  let top_ua = top*1e6
  echo dac_top_ua = $&top_ua
else
  echo error: no threshold between 200 and 600 uA at code 255
end

* Find the threshold at code 0
* With no DAC current the pedestal alone sources into pd, so the threshold is
* a negative photocurrent.
alterparam code = 0
reset
dc iphoto -250u -10u 0.5u
let difference = v(tia_out) - v(rep_out)
let bottom = 1
meas dc bottom when difference=0 cross=1
if bottom < 0
  let bottom_ua = bottom*1e6
  echo dac_bottom_ua = $&bottom_ua
  if dc1.top > 0
    let step_ua = (dc1.top - bottom)*1e6/255
    echo dac_step_ua = $&step_ua
  end
else
  echo error: no threshold between -250 and -10 uA at code 0
end
.endc
.end
