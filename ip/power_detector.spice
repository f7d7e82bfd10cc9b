* CITRAL power detector
.subckt power_detector inp inm out en ib vdd vss

* Bias reference
* 20 uA at gm/ID 11, nfet L0.5 table
XMref ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output cascode bias
* 5 uA into a narrow pfet diode puts pcas about 1.5 V under vdd, which leaves the output
* mirror 0.5 V of drain headroom as the square-law current grows
XMcm pcas ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPcd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Square-law pair
* nfet L0.5 at 1 uA/um (11 uA each), where the v^4 terms of moderate inversion and
* mobility loss roughly cancel, which keeps the square law flattest over 20 to 100 mV peak
XM1 nsig inp tsig vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58
XM2 nsig inm tsig vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMe1 tsig en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Reference pair
* gates at the common mode of inp and inm, so both pairs see the same bias and the same common-mode ripple
XRm1 inp mid vss sky130_fd_pr__res_high_po w=0.35 l=200
XRm2 inm mid vss sky130_fd_pr__res_high_po w=0.35 l=200
XM3 nref mid tref vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58
XM4 nref mid tref vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMe2 tref en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Pair cascodes
* gates on the ib diode hold both pair drains near 0.35 V whatever the sum node does
XMk1 sum ib nsig vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMk2 refd ib nref vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58

* Standing current subtraction
* 2.75 uA/um at Vsg 0.76 V, pfet_lvt L1 table
XPr refd refd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The copy is 15 % short on purpose. The spare 15 % of the pair current keeps the output
* mirror on through the pair mismatch, and the integrator removes it as common mode.
XPs sum refd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.8 l=1 ad=1.972 as=1.972 pd=14.18 ps=14.18

* Output mirror
* 3.3 uA plus the square-law current, same density as the reference diode
XPq sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPo po1 sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode for tens of MOhm at out, which the integrator needs
XPc out pcas po1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire estimates
cwire_inp inp vss 3f
cwire_inm inm vss 3f
cwire_sum sum vss 4f
cwire_refd refd vss 4f
cwire_out out vss 3f

.ends power_detector
