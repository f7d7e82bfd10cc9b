CITRAL bias temperature drift
* supply and enable
vsupply vdd 0 {vdd}
vrstb rstb 0 {vdd}

* references into diode loads like the blocks' own
xbias rstb dac_out ctle_out post_out filt_out det1_out det2_out timer_out vdd 0 bias
vdac dac_out dac_load 0
xdac dac_load dac_load 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vctle ctle_out ctle_load 0
xctle ctle_load ctle_load 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpost post_out post_out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfilt filt_out filt_out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet1 det1_out det1_out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet2 det2_out det2_out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtimer timer_out timer_out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* sweep the junction range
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

* report the held code's error
let drift = 100 * abs(op2.hot - op1.cold) / room
let ctle_drift = 100 * abs(op2.ctle_hot - op1.ctle_cold) / op1.ctle_cold
let room_ua = room * 1e6
echo "ib_dac_ua = $&room_ua"
echo "ib_dac_drift_pct = $&drift"
echo "ib_ctle_drift_pct = $&ctle_drift"
.endc
.end
