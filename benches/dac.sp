CITRAL input DAC reach

* Supply the front end
vsupply vdd 0 {vdd}
vrstb rstb 0 {vdd}

* Bench photodiode, swept in DC
iphoto 0 pd_die dc 0
cphotodiode pd_die 0 3p
lbond pd_die pd 1n
xesdn 0 pd sky130_fd_pr__diode_pw2nd_05v5_esd area=65 perim=32.2
xesdp pd vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=65 perim=32.2

* Drive the DAC at its top code
* Every control comes through the 1 kOhm of a logic driver.
v_en en_drive 0 dc {vdd}
r_en en_drive en 1k
v_dac0 dac0_drive 0 dc {vdd}
r_dac0 dac0_drive dac0 1k
v_dac1 dac1_drive 0 dc {vdd}
r_dac1 dac1_drive dac1 1k
v_dac2 dac2_drive 0 dc {vdd}
r_dac2 dac2_drive dac2 1k
v_dac3 dac3_drive 0 dc {vdd}
r_dac3 dac3_drive dac3 1k
v_dac4 dac4_drive 0 dc {vdd}
r_dac4 dac4_drive dac4 1k
v_dac5 dac5_drive 0 dc {vdd}
r_dac5 dac5_drive dac5 1k
v_dac6 dac6_drive 0 dc {vdd}
r_dac6 dac6_drive dac6 1k
v_dac7 dac7_drive 0 dc {vdd}
r_dac7 dac7_drive dac7 1k
v_code0 code0_drive 0 dc 0
r_code0 code0_drive code0 1k
v_code1 code1_drive 0 dc 0
r_code1 code1_drive code1 1k
v_code2 code2_drive 0 dc 0
r_code2 code2_drive code2 1k
v_code3 code3_drive 0 dc {vdd}
r_code3 code3_drive code3 1k

* Front end with the CTLE as its load
xbias rstb ib_dac ib_ctle ib_post ib_filt ib_det1 ib_det2 vdd 0 bias
xfrontend pd tia_out rep_out dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en ib_dac vdd 0 rx_frontend
xctle tia_out rep_out ctle_outp ctle_outm code0 code1 code2 code3 en ib_ctle vdd 0 ctle
cwire_tia tia_out 0 8f
cwire_rep rep_out 0 8f
cwire_ctlep ctle_outp 0 6f
cwire_ctlem ctle_outm 0 6f

* Load the unused references
xload_post ib_post ib_post 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_filt ib_filt ib_filt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_det1 ib_det1 ib_det1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_det2 ib_det2 ib_det2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* Find the photocurrent that the top code cancels
* No current flows in the feedback resistor when pd and tia_out meet, so the photocurrent
* there equals what the DAC sinks less the pedestal. The sweeps stay near each crossing
* because every point with the TIA saturated needs gmin stepping.
dc iphoto 200u 600u 5u
let feedback = v(tia_out) - v(pd)
let top_a = -1
meas dc top_a when feedback=0 cross=1
let top_ua = top_a * 1e6
let pd_top = -1
meas dc pd_top find v(pd) when feedback=0 cross=1

* Repeat at code 0 for the pedestal
alter v_dac0 dc = 0
alter v_dac1 dc = 0
alter v_dac2 dc = 0
alter v_dac3 dc = 0
alter v_dac4 dc = 0
alter v_dac5 dc = 0
alter v_dac6 dc = 0
alter v_dac7 dc = 0
dc iphoto -150u 50u 5u
let feedback = v(tia_out) - v(pd)
let bottom_a = 1
meas dc bottom_a when feedback=0 cross=1

* Report the reach
let pedestal_ua = -bottom_a * 1e6
let step_ua = (dc1.top_a - bottom_a) * 1e6 / 255
let top_ua = dc1.top_a * 1e6
let pd_top_v = dc1.pd_top
echo dac_pedestal_ua = $&pedestal_ua
echo dac_step_ua = $&step_ua
echo pd_at_top_v = $&pd_top_v
echo max_ua = $&top_ua
.endc
.end
