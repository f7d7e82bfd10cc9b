CITRAL bias temperature drift

* Supply the analog side and enable
vsupa vdda 0 {vdd}
vrstb rstb 0 {vdd}

* Load the references with the blocks' own diodes
xbias rstb dac_out ctle_out post_out filt_out det1_out det2_out timer_out vdda 0 bias
vdac dac_out dac_load 0
xdac dac_load dac_load 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10 mult=10
vctle ctle_out ctle_load 0
xctle ctle_load ctle_load ctle_switch 0 sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xctle_switch ctle_switch vdda 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpost post_out post_load 0
xpost post_load post_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vfilt filt_out filt_load 0
xfilt filt_load filt_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdet1 det1_out det1_load 0
xdet1 det1_load det1_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdet2 det2_out det2_load 0
xdet2 det2_load det2_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtimer timer_out timer_load 0
xtimer timer_load timer_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* Sweep the junction range
option temp=-20
op
let cold = i(vdac)
let ctle_cold = i(vctle)
option temp=85
op
let hot = i(vdac)
let ctle_hot = i(vctle)
option temp=27
op
let room = i(vdac)

* Report the held code's error
let drift = 100 * abs(op2.hot - op1.cold) / room
let ctle_drift = 100 * abs(op2.ctle_hot - op1.ctle_cold) / op1.ctle_cold
let room_ua = room * 1e6
echo "ib_dac_ua = $&room_ua"
echo "ib_dac_drift_pct = $&drift"
echo "ib_ctle_drift_pct = $&ctle_drift"

* Report every output at the three temperatures
foreach plot op1 op2 op3
  setplot $plot
  let dac_ua = i(vdac) * 1e6
  let ctle_ua = i(vctle) * 1e6
  let post_ua = i(vpost) * 1e6
  let filt_ua = i(vfilt) * 1e6
  let det1_ua = i(vdet1) * 1e6
  let det2_ua = i(vdet2) * 1e6
  let timer_ua = i(vtimer) * 1e6
  echo "$plot: dac $&dac_ua ctle $&ctle_ua post $&post_ua filt $&filt_ua det1 $&det1_ua det2 $&det2_ua timer $&timer_ua uA"
end
.endc
.end
