CITRAL supply ripple from the board to the slicer input

* Board supplies
* Ripple enters in series with the analog supply, so the DC source keeps the bench's name.
vsupa vdda_source 0 {vdd}
vripple vdda_board vdda_source dc 0 ac 1 sin(0 0 100meg)
vsupd vddd_board 0 {vdd}

* Package, 1 nH and 0.2 Ohm to every pin
rpkg_vdda vdda_board vdda_bond 0.2
lpkg_vdda vdda_bond vdda 1n
rpkg_vssa 0 vssa_bond 0.2
lpkg_vssa vssa_bond vssa 1n
rpkg_vddd vddd_board vddd_bond 0.2
lpkg_vddd vddd_bond vddd 1n
rpkg_vssd 0 vssd_bond 0.2
lpkg_vssd vssd_bond vssd 1n

* Enable and the 50 m codes
* DAC 53 removes the 41.7 uA average, code 8 is the trained 50 m code and gain is high.
vrstb rstb_drive 0 {vdd}
rrstb rstb_drive rstb 1k
ven en_drive 0 {vdd}
ren en_drive en 1k
vgain gain_drive 0 {vdd}
rgain gain_drive gain 1k
vdac0 dac0 0 {vdd}
vdac1 dac1 0 0
vdac2 dac2 0 {vdd}
vdac3 dac3 0 0
vdac4 dac4 0 {vdd}
vdac5 dac5 0 {vdd}
vdac6 dac6 0 0
vdac7 dac7 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 {vdd}

* Bench photodiode with its bond wires and the pad ESD
* The photodiode's cathode returns through the package to the filtered bias pin vpd, as on
* the board. Three more sweeps return it to the die's vssa, the board ground and the board's
* vdda, each through a resistor that the control block switches from 1 GOhm to 1 mOhm.
iphoto pd_return pd_die dc 41.7u
cphotodiode pd_die pd_return 3p
lbond pd_die pd 1n
xesdn vssa pd sky130_fd_pr__diode_pw2nd_05v5_esd area=65 perim=32.2
xesdp pd vdda sky130_fd_pr__diode_pd2nw_05v5_esd area=65 perim=32.2
rreturn_vpd pd_return vpd_board 1m
rpkg_vpd vpd_board vpd_bond 0.2
lpkg_vpd vpd_bond vpd 1n
xesdn_vpd vssa vpd sky130_fd_pr__diode_pw2nd_05v5_esd area=65 perim=32.2
xesdp_vpd vpd vdda sky130_fd_pr__diode_pd2nw_05v5_esd area=65 perim=32.2
rreturn_die pd_return vssa 1g
rreturn_board pd_return 0 1g
rreturn_vdda pd_return vdda_board 1g

* Chain from the pad to the slicer
xbias rstb ib_dac ib_ctle ib_post ib_filt ib_det1 ib_det2 ib_timer vdda vssa bias
xfrontend pd vpd tia_out rep_out dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en ib_dac vdda vssa rx_frontend
xctle tia_out rep_out ctle_outp ctle_outm code0 code1 code2 code3 en ib_ctle vdda vssa ctle
xpostamp ctle_outp ctle_outm post_outp post_outm gain en ib_post vdda vssa postamp

* Slicer and clock buffer as loads
* The bench clock is held low, so the slicer's kickback stays out of the ripple figure.
vclock clock_drive 0 0
rclock clock_drive clk_in 50
xclock clk_in clk_bit rstb vddd vssd clock_buffer
xslicer post_outp post_outm clk_bit q qb vddd vssd slicer

* Filter input pair and the unused references
cfilter_p post_outp vssa 15f
cfilter_m post_outm vssa 15f
xload_filt ib_filt ib_filt vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_det1 ib_det1 ib_det1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_det2 ib_det2 ib_det2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Estimated wire loads between blocks
cwire_tia tia_out vssa 8f
cwire_rep rep_out vssa 8f
cwire_ctlep ctle_outp vssa 6f
cwire_ctlem ctle_outm vssa 6f
cwire_postp post_outp vssa 12f
cwire_postm post_outm vssa 12f
cwire_q q vssd 6f
cwire_clk clk_bit vssd 25f

.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Report the supplies at the operating point
op
let frontend_supply_v = v(xfrontend.vdd) - v(vssa)
let filter_drop_mv = (v(vdda) - v(xfrontend.vdd)) * 1e3
let analog_current_ma = -i(vsupa) * 1e3
let tia_out_v = v(tia_out) - v(vssa)
let pd_v = v(pd) - v(vssa)
echo frontend_supply_v = $&frontend_supply_v
echo filter_drop_mv = $&filter_drop_mv
echo analog_current_ma = $&analog_current_ma
echo tia_out_v = $&tia_out_v
echo pd_v = $&pd_v
let bias_drop_mv = (v(vdda) - v(vpd)) * 1e3
let pd_reverse_v = v(vpd) - v(pd)
echo bias_drop_mv = $&bias_drop_mv
echo pd_reverse_v = $&pd_reverse_v

* Report the photodiode's reverse bias at the 10 m one level
* DAC code 132 removes the 200 uA average of the 10 m light, and 320 uA is its one level.
let logic_high = v(vdda_source)
alter iphoto dc = 320u
alter vdac0 dc = 0
alter vdac4 dc = 0
alter vdac5 dc = 0
alter vdac7 dc = $&logic_high
op
let bias_drop_10m_mv = (v(vdda) - v(vpd)) * 1e3
let pd_reverse_10m_v = v(vpd) - v(pd)
echo bias_drop_10m_mv = $&bias_drop_10m_mv
echo pd_reverse_10m_v = $&pd_reverse_10m_v
let logic_high = v(vdda_source)
alter iphoto dc = 41.7u
alter vdac0 dc = $&logic_high
alter vdac4 dc = $&logic_high
alter vdac5 dc = $&logic_high
alter vdac7 dc = 0
op

* Sweep the ripple gain
ac dec 100 8meg 1.4g
let ripple_gain = mag(v(post_outp) - v(post_outm))
wrdata supply_ac.txt ripple_gain
set vpd_plot = $curplot

* Sweep the other returns, each in its own plot
alter rreturn_vpd = 1g
alter rreturn_die = 1m
ac dec 100 8meg 1.4g
let die_gain = mag(v(post_outp) - v(post_outm))
meas ac ripple_gain_die_return_vv max die_gain from=10e6 to=1.25e9
alter rreturn_die = 1g
alter rreturn_board = 1m
ac dec 100 8meg 1.4g
let board_gain = mag(v(post_outp) - v(post_outm))
meas ac ripple_gain_board_return_vv max board_gain from=10e6 to=1.25e9
alter rreturn_board = 1g
alter rreturn_vdda = 1m
ac dec 100 8meg 1.4g
let vdda_gain = mag(v(post_outp) - v(post_outm))
meas ac ripple_gain_vdda_return_vv max vdda_gain from=10e6 to=1.25e9
alter rreturn_vdda = 1g
alter rreturn_vpd = 1m
setplot $vpd_plot

* Find the worst frequency from 10 MHz to 1.25 GHz
let worst = 0
let worst_hz = 0
let index = 0
let points = length(frequency)
while index < points
  let hz = real(frequency[index])
  if hz >= 10e6
    if hz <= 1.25e9
      if ripple_gain[index] > worst
        let worst = ripple_gain[index]
        let worst_hz = hz
      end
    end
  end
  let index = index + 1
end

* Apply a 10 mV tone there and settle for 30 ns
* The window holds whole periods, at least 20 ns of them.
let period = 1 / worst_hz
let cycles = ceil(20e-9 / period)
let stop = 30e-9 + cycles * period
set tran_stop = $&stop
alter @vripple[sin] = [ 0 0.01 $&worst_hz ]

* Run the tone at the lane's 20 ps step and at 5 ps
tran 1p $tran_stop 0 20p
let ripple_in = v(vdda_board)
let ripple_out = v(post_outp) - v(post_outm)
wrdata supply_tran_20ps.txt ripple_in ripple_out
tran 1p $tran_stop 0 5p
let ripple_in = v(vdda_board)
let ripple_out = v(post_outp) - v(post_outm)
wrdata supply_tran_5ps.txt ripple_in ripple_out
.endc
.end
