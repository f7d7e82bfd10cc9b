CITRAL front-end bandwidth through the package

* Board supply and package
* Each supply and ground pin sees 1 nH and 0.2 Ohm from the board.
vsupa vdda_board 0 {vdd}
rpkg_vdda vdda_board vdda_bond 0.2
lpkg_vdda vdda_bond vdda 1n
rpkg_vssa 0 vssa_bond 0.2
lpkg_vssa vssa_bond vssa 1n

* Enable and the 50 m point through the logic's 1 kOhm drivers
* DAC code 53 removes the 41.7 uA average of the 50 m light.
vrstb rstb_drive 0 {vdd}
rrstb rstb_drive rstb 1k
ven en_drive 0 {vdd}
ren en_drive en 1k
vdac0 dac0_drive 0 {vdd}
rdac0 dac0_drive dac0 1k
vdac1 dac1_drive 0 0
rdac1 dac1_drive dac1 1k
vdac2 dac2_drive 0 {vdd}
rdac2 dac2_drive dac2 1k
vdac3 dac3_drive 0 0
rdac3 dac3_drive dac3 1k
vdac4 dac4_drive 0 {vdd}
rdac4 dac4_drive dac4 1k
vdac5 dac5_drive 0 {vdd}
rdac5 dac5_drive dac5 1k
vdac6 dac6_drive 0 0
rdac6 dac6_drive dac6 1k
vdac7 dac7_drive 0 0
rdac7 dac7_drive dac7 1k

* Bench photodiode, bond wire and pad ESD, 3.15 pF in all
* Its cathode returns through the package to the filtered bias pin vpd.
iphoto pd_return pd_die dc 41.7u ac 1
istep pd_return pd_die dc 0 pwl(0 0 150n 0 150.1n 25u)
cphotodiode pd_die pd_return 3p
lbond pd_die pd 1n
rpkg_vpd pd_return vpd_bond 0.2
lpkg_vpd vpd_bond vpd 1n
xesdn vssa pd sky130_fd_pr__diode_pw2nd_05v5_esd area=65 perim=32.2
xesdp pd vdda sky130_fd_pr__diode_pd2nw_05v5_esd area=65 perim=32.2

* Front end
xfe pd vpd tia_out rep_out dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en ib_dac vdda vssa rx_frontend

* Reference and load blocks
* They are not drawn, so their schematics are included here. The bias block feeds ib_dac as
* on the chip, and the CTLE at a middle code loads both outputs.
.include $ROOT/ip/bias.spice
.include $ROOT/ip/ctle.spice
xbias rstb ib_dac ib_ctle ib_post ib_filt ib_det1 ib_det2 ib_timer vdda vssa bias
vcode0 code0 vssa 0
vcode1 code1 vssa 0
vcode2 code2 vssa 0
vcode3 code3 vssa {vdd}
xctle tia_out rep_out ctle_outp ctle_outm code0 code1 code2 code3 en ib_ctle vdda vssa ctle
cpost_p ctle_outp vssa 30f
cpost_m ctle_outm vssa 30f
cwire_tia tia_out vssa 8f
cwire_rep rep_out vssa 8f

* Load the unused references
xload_post ib_post ib_post vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_filt ib_filt ib_filt vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_det1 ib_det1 ib_det1 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_det2 ib_det2 ib_det2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1

* Report the operating point on the die
op
let tia_out_v = v(tia_out) - v(vssa)
let rep_out_v = v(rep_out) - v(vssa)
let pd_v = v(pd) - v(vssa)
let supply_v = v(vdda) - v(vssa)
echo tia_out_v = $&tia_out_v
echo rep_out_v = $&rep_out_v
echo pd_v = $&pd_v
echo die_supply_v = $&supply_v

* Sweep the transimpedance
* The CTLE takes tia_out against rep_out, so the output is their difference.
ac dec 100 1meg 20g
let zt = db(v(tia_out) - v(rep_out))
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

* List the idle front end under the one level of each length
* The post script reads every front-end device's voltages and every node against the supply.
alter ven dc=0
foreach length 50 10
  if $length eq 50
    alter iphoto dc=66.7u
  else
    alter iphoto dc=320u
  end
  op
  show m : vgs vds vbs > idle_devices_{$length}m.txt
  print all > idle_nodes_{$length}m.txt
  destroy
end
.endc
.end
