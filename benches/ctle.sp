CITRAL CTLE peaking over codes

* Supply the analog side, and sense the CTLE's own current
vsupa vdda 0 {vdd}
vsense_ctle vdda vdd_ctle 0

* Enable the reference and the front end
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

* Bench photodiode with its bond wires
* Its cathode returns to the filtered bias pin vpd. The AC signal is photocurrent.
iphoto pd_return diode dc 41.7u ac 1
cphoto diode pd_return 3p
lbond diode pd 1n
lbond_vpd pd_return vpd 1n

* Pad ESD of the bench, 150 fF at the pad bias
xesdn 0 pd sky130_fd_pr__diode_pw2nd_05v5_esd area=65 perim=32.2
xesdp pd vdda sky130_fd_pr__diode_pd2nw_05v5_esd area=65 perim=32.2

* Front end and reference
xbias rstb ib_dac ib_ctle ib_post ib_filt ib_det1 ib_det2 ib_timer vdda 0 bias
xfe pd vpd tia_out rep_out dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en ib_dac vdda 0 rx_frontend

* Load the unused references
xload_filt ib_filt ib_filt 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_det1 ib_det1 ib_det1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_det2 ib_det2 ib_det2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Drive the controls
* The codes start at 0 and are set again for each code of the sweep.
vgain gain 0 {vdd}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0

* Load with the postamplifier at high gain
xctle tia_out rep_out outp outm code0 code1 code2 code3 en ib_ctle vdd_ctle 0 ctle
xpostamp outp outm post_outp post_outm gain en ib_post vdda 0 postamp
cslicer_p post_outp 0 40f
cslicer_m post_outm 0 40f

.control
set num_threads=1

* Report the bias point
op
let supply = v(vdda)
set supply = "$&supply"
let input_cm = (v(tia_out)+v(rep_out))/2
let tia_out_v = v(tia_out)
let rep_out_v = v(rep_out)
let output_cm = (v(outp)+v(outm))/2
let output_offset = abs(v(outp)-v(outm))
let power = i(vsense_ctle)*v(vdda)*1e3
echo tia_out_v = $&tia_out_v
echo rep_out_v = $&rep_out_v
echo input_cm_v = $&input_cm
echo output_cm_v = $&output_cm
echo output_offset_v = $&output_offset
echo power_mw = $&power

* Sweep the codes at 10 MHz and 625 MHz
* A linear sweep of three points lands exactly on both frequencies, so no meas is needed.
* The gain is taken from the CTLE's own input, rep_out - tia_out, which a rising
* photocurrent makes positive, so the TIA's response stays out of the figures.
set monotonic = 1
set previous = -1000
set gain_low = 1000
set gain_high = -1000
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = ($code - 2*floor($code/2))*$supply
  let level1 = (floor($code/2) - 2*floor($code/4))*$supply
  let level2 = (floor($code/4) - 2*floor($code/8))*$supply
  let level3 = floor($code/8)*$supply
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  ac lin 3 10meg 625meg
  let response = (v(outp)-v(outm))/(v(rep_out)-v(tia_out))
  let gain = real(response[0])
  let peak = db(mag(response[2])/mag(response[0]))
  echo peak_code_{$code}_db = $&peak
  let step = peak - $previous
  if step le 0
    set monotonic = 0
  end
  set previous = "$&peak"
  if gain lt $gain_low
    set gain_low = "$&gain"
  end
  if gain gt $gain_high
    set gain_high = "$&gain"
  end
  if $code eq 0
    echo peak_low_db = $&peak
    echo dc_gain = $&gain
    let gain_db = db(abs(gain))
    echo dc_gain_db = $&gain_db
  end
  if $code eq 15
    echo peak_high_db = $&peak
  end
end

* Report the code independence of the DC gain
* dc_gain keeps the sign of the real part, so swapped outputs print a negative gain.
let spread = abs(db($gain_high/$gain_low))
echo dc_gain_spread_db = $&spread
echo monotonic = $monotonic
.endc
.end
