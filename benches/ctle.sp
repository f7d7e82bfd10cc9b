CITRAL CTLE peaking over codes

* Decode the equalizer code
.param code=0
.param bit3={floor(code/8)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

* Supply the analog side, and sense the CTLE's own current
vsupa vdda 0 {vdd}
vsense_ctle vdda vdd_ctle 0

* Feed the bias references
iref vdda ib 20u
iref_post vdda ib_post 20u

* Drive the controls
venable en 0 {vdd}
vgain gain 0 {vdd}
vcode0 code0 0 {bit0*vdd}
vcode1 code1 0 {bit1*vdd}
vcode2 code2 0 {bit2*vdd}
vcode3 code3 0 {bit3*vdd}

* Drive the inputs from the TIA and replica levels
* The 0.5 V halves are in antiphase, so inm - inp carries the unit signal.
vtia tia_drive 0 dc 0.85 ac 0.5 180
vreplica replica_drive 0 dc 0.85 ac 0.5
rtia tia_drive inp 50
rreplica replica_drive inm 50

* Load with the postamplifier at high gain
xctle inp inm outp outm code0 code1 code2 code3 en ib vdd_ctle 0 ctle
xpostamp outp outm post_outp post_outm gain en ib_post vdda 0 postamp
cslicer_p post_outp 0 40f
cslicer_m post_outm 0 40f

.control
set num_threads=1

* Report the bias point
op
let output_cm = (v(outp)+v(outm))/2
let output_offset = abs(v(outp)-v(outm))
let power = i(vsense_ctle)*v(vdda)*1e3
echo output_cm_v = $&output_cm
echo output_offset_v = $&output_offset
echo power_mw = $&power

* Sweep the codes at 10 MHz and 625 MHz
* A linear sweep of three points lands exactly on both frequencies, so no meas is needed.
set monotonic = 1
set previous = -1000
set gain_low = 1000
set gain_high = -1000
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  ac lin 3 10meg 625meg
  let response = v(outp)-v(outm)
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
