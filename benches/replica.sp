CITRAL replica loop gain on the extracted front end

* Supply and enable
vsupa vdda 0 {vdd}
vrstb rstb 0 {vdd}
venable en 0 {vdd}

* Set the DAC to code 53 for the 50 m average of 41.7 uA
vdac0 dac0 0 {vdd}
vdac1 dac1 0 0
vdac2 dac2 0 {vdd}
vdac3 dac3 0 0
vdac4 dac4 0 {vdd}
vdac5 dac5 0 {vdd}
vdac6 dac6 0 0
vdac7 dac7 0 0

* Bench photodiode with its bond wires and pad ESD
* Its cathode returns to the filtered bias pin vpd, as in the tia bench.
iphoto pd_return diode dc 41.7u
cphoto diode pd_return 3p
lbond diode pd 1n
lbond_vpd pd_return vpd 1n
xesdn 0 pd sky130_fd_pr__diode_pw2nd_05v5_esd area=65 perim=32.2
xesdp pd vdda sky130_fd_pr__diode_pd2nw_05v5_esd area=65 perim=32.2

* Front end with its replica loop opened
* tools/open_replica.py copies the extracted front end and ends the last segment of the
* replica's R_F on loop_fb instead of the replica amplifier's output, which it brings out.
.include $ROOT/build/extracted/rx_frontend_open_replica.spice
xbias rstb ib_dac ib_ctle ib_post ib_filt ib_det1 ib_det2 ib_timer vdda 0 bias
xopen pd vpd tia_out rep_out dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en ib_dac vdda 0 open_fb open_amp rx_frontend_open_replica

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
xctle tia_out rep_out ctle_outp ctle_outm code0 code1 code2 code3 en ib_ctle vdda 0 ctle
cpost_p ctle_outp 0 30f
cpost_m ctle_outm 0 30f

* Break the loop for the two injections
vprobe open_fb open_amp dc 0 ac 1
iprobe 0 open_fb dc 0 ac 0

.control
set num_threads=1

* Report the bias point
op
let rep_out_v = v(rep_out)
echo rep_out_v = $&rep_out_v

* Inject a voltage into the open replica loop
* The plots are op1, ac1 and ac2 in this order, and the loop gain follows Tian.
ac dec 100 1meg 20g
let open_v1 = v(open_fb)
let open_i1 = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1

* Inject a current into the open replica loop
ac dec 100 1meg 20g
let open_v2 = v(open_fb)
let open_i2 = i(vprobe)
let loop = -1/(1-1/(2*(ac1.open_i1*open_v2-ac1.open_v1*open_i2)+ac1.open_v1+open_i2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let loop_dc = -1000
meas ac loop_dc find loop_db at=1meg
let crossing_deg = -1000
meas ac crossing_deg find loop_deg when loop_db=0 fall=1
if loop_dc > 0
  if crossing_deg > -1000
    let margin = 180 + crossing_deg
    echo replica_loop_gain_db = $&loop_dc
    echo replica_pm_deg = $&margin
  else
    echo error: replica loop gain never crosses 0 dB
  end
else
  echo error: replica loop gain under 0 dB at 1 MHz
end
.endc
.end
