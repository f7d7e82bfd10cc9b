CITRAL input DAC range at the TIA threshold

* Supply the analog blocks
vsupa vdda 0 {vdd}

* Enable the reference and the front end
vrstb rstb 0 {vdd}
venable en 0 {vdd}

* Drive the DAC code through the logic's 1 kOhm drivers
* The DC value sets the code of the sweeps. The transient steps 95 to 96, 127 to 128 and
* 159 to 160 at 8, 24 and 40 ns with 100 ps edges, and moves between them at 16 and 32 ns.
.param code=255
vdac0 dac0_drive 0 dc {vdd*(code-2*floor(code/2))} pwl(0 {vdd} 8n {vdd} 8.1n 0 16n 0 16.1n {vdd} 24n {vdd} 24.1n 0 32n 0 32.1n {vdd} 40n {vdd} 40.1n 0)
vdac1 dac1_drive 0 dc {vdd*(floor(code/2)-2*floor(code/4))} pwl(0 {vdd} 8n {vdd} 8.1n 0 16n 0 16.1n {vdd} 24n {vdd} 24.1n 0 32n 0 32.1n {vdd} 40n {vdd} 40.1n 0)
vdac2 dac2_drive 0 dc {vdd*(floor(code/4)-2*floor(code/8))} pwl(0 {vdd} 8n {vdd} 8.1n 0 16n 0 16.1n {vdd} 24n {vdd} 24.1n 0 32n 0 32.1n {vdd} 40n {vdd} 40.1n 0)
vdac3 dac3_drive 0 dc {vdd*(floor(code/8)-2*floor(code/16))} pwl(0 {vdd} 8n {vdd} 8.1n 0 16n 0 16.1n {vdd} 24n {vdd} 24.1n 0 32n 0 32.1n {vdd} 40n {vdd} 40.1n 0)
vdac4 dac4_drive 0 dc {vdd*(floor(code/16)-2*floor(code/32))} pwl(0 {vdd} 8n {vdd} 8.1n 0 16n 0 16.1n {vdd} 24n {vdd} 24.1n 0 32n 0 32.1n {vdd} 40n {vdd} 40.1n 0)
vdac5 dac5_drive 0 dc {vdd*(floor(code/32)-2*floor(code/64))} pwl(0 0 8n 0 8.1n {vdd} 24n {vdd} 24.1n 0 40n 0 40.1n {vdd})
vdac6 dac6_drive 0 dc {vdd*(floor(code/64)-2*floor(code/128))} pwl(0 {vdd} 24n {vdd} 24.1n 0)
vdac7 dac7_drive 0 dc {vdd*floor(code/128)} pwl(0 0 24n 0 24.1n {vdd})
rdac0 dac0_drive dac0 1k
rdac1 dac1_drive dac1 1k
rdac2 dac2_drive dac2 1k
rdac3 dac3_drive dac3 1k
rdac4 dac4_drive dac4 1k
rdac5 dac5_drive dac5 1k
rdac6 dac6_drive dac6 1k
rdac7 dac7_drive dac7 1k

* Bench photodiode with its bond wires and the pad ESD
* Its cathode returns to the filtered bias pin vpd.
iphoto pd_return diode dc 0
cphoto diode pd_return 3p
lbond diode pd 1n
lbond_vpd pd_return vpd 1n
xesdn 0 pd sky130_fd_pr__diode_pw2nd_05v5_esd area=65 perim=32.2
xesdp pd vdda sky130_fd_pr__diode_pd2nw_05v5_esd area=65 perim=32.2

* Front end and reference
xbias rstb ib_dac ib_ctle ib_post ib_filt ib_det1 ib_det2 ib_timer vdda 0 bias
xdut pd vpd tia_out rep_out dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en ib_dac vdda 0 rx_frontend

* Sense copies of the enable switch and the pedestal source
* Extraction renumbers the front end's devices, so their currents are read from copies in the
* bench. Each copy is the same kit device with the same sizes, and unity-gain sources, which
* draw nothing from the front end, hold its terminals at the front end's own nets.
ecopy_en_d copy_en_d 0 pd 0 1
ecopy_en_g copy_en_g 0 en 0 1
ecopy_en_s copy_en_s 0 xdut.xdac.dsum 0 1
xcopy_en copy_en_d copy_en_g copy_en_s 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8
ecopy_ped_d copy_ped_d 0 pd 0 1
ecopy_ped_g copy_ped_g 0 xdut.xdac.pedg 0 1
ecopy_ped_s copy_ped_s 0 xdut.xdac.peds 0 1
ecopy_ped_b copy_ped_b 0 xdut.vdd 0 1
xcopy_ped copy_ped_d copy_ped_g copy_ped_s copy_ped_b sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16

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
xctle tia_out rep_out ctle_outp ctle_outm code0 code1 code2 code3 en ib_ctle vdda 0 ctle

.control
set num_threads=1

* Find the threshold at the top code
* The threshold is the photocurrent at which tia_out meets rep_out, which is
* what the DC calibration balances. A 20 uA sweep brackets the first crossing, and the
* 1 uA grid from 200 uA is then swept only across that bracket and a step either side,
* so the crossing is interpolated between the same two points as on the whole grid.
* The bracketing sweep starts a step early because meas misses a crossing in its first interval.
dc iphoto 180u 600u 20u
let difference = v(tia_out) - v(rep_out)
let coarse = -1
meas dc coarse when difference=0 cross=1
set top_value = -1
if coarse > 0
  let low = max(200e-6, 180e-6 + 20e-6*floor((coarse - 180e-6)/20e-6) - 2e-6)
  let high = min(600e-6, low + 24e-6)
  dc iphoto $&low $&high 1u
  let difference = v(tia_out) - v(rep_out)
  let top = -1
  meas dc top when difference=0 cross=1
  if top > 0
    set top_value = "$&top"
    let top_ua = top*1e6
    echo dac_top_ua = $&top_ua
  else
    echo error: no threshold in the fine sweep at code 255
  end
else
  echo error: no threshold between 200 and 600 uA at code 255
end

* Read the switch drops at the top code
* At its threshold the photocurrent holds pd where the TIA sets it, so every switch
* carries its full current there.
if $top_value > 0
  alter iphoto dc = $top_value
  op
  let en_drop_mv = (v(pd) - v(xdut.xdac.dsum))*1e3
  let cell_drop_mv = (v(xdut.xdac.dsum) - v(xdut.xdac.du7))*1e3
  let bit4_drop_mv = (v(xdut.xdac.dsum) - v(xdut.xdac.dm4))*1e3
  let bit3_drop_mv = (v(xdut.xdac.dsum) - v(xdut.xdac.dm3))*1e3
  let bit2_drop_mv = (v(xdut.xdac.dsum) - v(xdut.xdac.dm2))*1e3
  let bit1_drop_mv = (v(xdut.xdac.dsum) - v(xdut.xdac.dm1))*1e3
  let bit0_drop_mv = (v(xdut.xdac.dsum) - v(xdut.xdac.dm0))*1e3
  let unit_vds_mv = v(xdut.xdac.du7)*1e3
  let pedestal_drop_mv = (v(vdda) - v(xdut.xdac.peds))*1e3
  let pedestal_vsd_mv = (v(xdut.xdac.peds) - v(pd))*1e3
  let pedestal_diode_vsg_mv = (v(xdut.xdac.pedds) - v(xdut.xdac.pedg))*1e3
  let pedestal_sink_vds_mv = v(xdut.xdac.pedg)*1e3
  let pd_mv = v(pd)*1e3
  echo pd_mv = $&pd_mv

  * Read the pedestal and the DAC currents
  let pedestal_ua = @m.xcopy_ped.msky130_fd_pr__pfet_01v8[id]*1e6
  let enable_current_ua = @m.xcopy_en.msky130_fd_pr__nfet_01v8[id]*1e6
  echo pedestal_ua = $&pedestal_ua
  echo enable_current_ua = $&enable_current_ua

  * Report the drops
  echo en_drop_mv = $&en_drop_mv
  echo cell_drop_mv = $&cell_drop_mv
  echo bit4_drop_mv = $&bit4_drop_mv
  echo bit3_drop_mv = $&bit3_drop_mv
  echo bit2_drop_mv = $&bit2_drop_mv
  echo bit1_drop_mv = $&bit1_drop_mv
  echo bit0_drop_mv = $&bit0_drop_mv
  echo unit_vds_mv = $&unit_vds_mv
  echo pedestal_drop_mv = $&pedestal_drop_mv
  echo pedestal_vsd_mv = $&pedestal_vsd_mv
  echo pedestal_diode_vsg_mv = $&pedestal_diode_vsg_mv
  echo pedestal_sink_vds_mv = $&pedestal_sink_vds_mv
  destroy
  alter iphoto dc = 0
end

* Find the threshold at code 0
* With no DAC current the pedestal alone sources into pd, so the threshold is
* a negative photocurrent.
* It is bracketed on a 10 uA sweep and read on the 0.5 uA grid from -250 uA in the same way.
alterparam code = 0
reset
dc iphoto -260u -10u 10u
let difference = v(tia_out) - v(rep_out)
let coarse = 1
meas dc coarse when difference=0 cross=1
if coarse < 0
  let low = max(-250e-6, -260e-6 + 10e-6*floor((coarse + 260e-6)/10e-6) - 1e-6)
  let high = min(-10e-6, low + 12e-6)
  dc iphoto $&low $&high 0.5u
  let difference = v(tia_out) - v(rep_out)
  let bottom = 1
  meas dc bottom when difference=0 cross=1
  if bottom < 0
    let bottom_ua = bottom*1e6
    echo dac_bottom_ua = $&bottom_ua
    if $top_value > 0
      let step_ua = ($top_value - bottom)*1e6/255
      echo dac_step_ua = $&step_ua
    end
  else
    echo error: no threshold in the fine sweep at code 0
  end
else
  echo error: no threshold between -250 and -10 uA at code 0
end

* Step the code across the three carries
* The photocurrent sits at the threshold of code 128, so the TIA holds pd through the steps.
* ngspice takes the sources' DC values for the operating point of a transient, so the code
* parameter is set to the first code of the steps.
alterparam code = 95
reset
alter iphoto dc = 192u
save vdda @m.xcopy_en.msky130_fd_pr__nfet_01v8[id] xdut.xdac.t1 xdut.xdac.t2 xdut.xdac.t3 xdut.xdac.t4 xdut.xdac.t5 xdut.xdac.t6 xdut.xdac.t7 xdut.xdac.s0 xdut.xdac.s1 xdut.xdac.s2 xdut.xdac.s3 xdut.xdac.s4
tran 10p 48n

* Count the units that the switch gates turn on
let dac_current = @m.xcopy_en.msky130_fd_pr__nfet_01v8[id]
let half = v(vdda)[0] / 2
let cells = (v(xdut.xdac.t1) gt half) + (v(xdut.xdac.t2) gt half) + (v(xdut.xdac.t3) gt half) + (v(xdut.xdac.t4) gt half) + (v(xdut.xdac.t5) gt half) + (v(xdut.xdac.t6) gt half) + (v(xdut.xdac.t7) gt half)
let bits = (v(xdut.xdac.s0) gt half) + 2 * (v(xdut.xdac.s1) gt half) + 4 * (v(xdut.xdac.s2) gt half) + 8 * (v(xdut.xdac.s3) gt half) + 16 * (v(xdut.xdac.s4) gt half)
let switched = 32 * cells + bits

* Read each step against the codes on either side
* The glitch is how far the switched units leave the span of the two codes, in cells of 32.
* The current through the enable switch also carries the charge that an off cell's drain
* takes when its switch closes, so it is reported beside the glitch as a peak and a charge.
let worst = 0
let worst_peak = 0
let worst_charge = 0
foreach start 8 24 40
  let begin = $start * 1e-9
  let finish = begin + 7.9e-9
  let early = begin - 0.1e-9
  let late = begin + 1e-9
  meas tran code_before find switched at=$&early
  meas tran code_after find switched at=$&finish
  meas tran code_high max switched from=$&early to=$&finish
  meas tran code_low min switched from=$&early to=$&finish
  meas tran current_before find dac_current at=$&early
  meas tran current_after find dac_current at=$&finish
  meas tran current_high max dac_current from=$&begin to=$&late
  meas tran charge integ dac_current from=$&begin to=$&late
  let over = (code_high - max(code_before, code_after)) / 32
  let under = (min(code_before, code_after) - code_low) / 32
  let glitch = max(over, under)
  let peak = (current_high - max(current_before, current_after)) * 1e6
  let extra = (charge - current_after * 1e-9) * 1e15
  echo step at $start ns: code $&code_before to $&code_after switched $&code_low to $&code_high glitch $&glitch cells peak $&peak uA charge $&extra fC
  if glitch > worst
    let worst = glitch
  end
  if peak > worst_peak
    let worst_peak = peak
  end
  if abs(extra) > worst_charge
    let worst_charge = abs(extra)
  end
end
echo dac_glitch_cells = $&worst
echo dac_switch_peak_ua = $&worst_peak
echo dac_switch_charge_fc = $&worst_charge
.endc
.end
