* CITRAL bias reference
.subckt bias rstb ib_dac ib_ctle ib_post ib_filt ib_det1 ib_det2 ib_timer vdd vss

* enable inverter
xrstn rstbb rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size, drives only switch gates
xrstp rstbb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 3x weaker pfet per um at the trip point, pfet L0.15 table

* constant-gm core
xcgp1 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2.5 uA/um for 20 uA, Vsg 1.27 V at tt, pfet L1.0 table
xcgp2 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matches xcgp1
xcgn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* 2.9 uA/um, gm/ID 13 in moderate inversion, nfet L1.0 table
xcgn2 pg ng rs vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
* 4x xcgn1, sets gm1 = 1/Rs
xcgr rs vss vss sky130_fd_pr__res_high_po w=1 l=10
* 3.6 kOhm with heads, 20 uA at tt 27 C

* start-up of the core
* The sense node is pulled up by a long pfet only while rstb is high, so the
* reference draws no current in reset.
xsup sense rstbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long weak pull-up, about 1 uA
xsdn sense ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sinks well over the pull-up once ng reaches 0.6 V
xsrs sense rstbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds sense low in reset
xkick pg sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pulls pg down until the core runs

* threshold-referenced loop
* The resistor is fed by a pfet current source, and the pfet diode sits on a grounded nfet drain,
* so no regular pfet diode stacks on the nfet gate voltage at vr.
xctp1 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matches the core diode, Vsg 1.33 V at ss and -20 C leaves pc at 0.38 V
xctn2 pc gf sn2 vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* long and wide, Vds 0.17 V against Vdsat 0.13 V at ss and -20 C with its source raised by xctrs
xctrs sn2 vss vss sky130_fd_pr__res_high_po w=1 l=30
* About 10 kOhm of degeneration, so the gm of xctn2 stays near 1/R, below the Miller zero.
* Undegenerated, the two gain stages of this loop left Newton's DC iteration without convergence
* from its initial guess at every corner, so each operating point needed gmin stepping.
xctp3 vr pc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* copy of xctp1 into the resistor, 0.97 V of drain at ss and -20 C
xctr vr vss vss sky130_fd_pr__res_high_po w=1 l=110
* 36 kOhm, Vgs/R near 20 uA
xctn1 gf vr vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* Vgs 0.72 V at 20 uA at tt, nfet L1.0 table
xctp2 gf pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The core current biases xctn1, so the loop has no zero-current state and needs no start-up of its own.

* Compensate the loop
xctc vr cz sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 1 pF across xctn1 splits the poles at gf and vr
xctz cz gf vss sky130_fd_pr__res_high_po w=1 l=15
* about 5 kOhm with heads, near 1/gm of xctn1, moves the Miller zero into the left half-plane

* reset clamps
xclp pg rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switch only
xclc pc rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switch only
xcln ng rstbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* switch only
xclf gf rstbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* switch only

* block outputs
xoctle ib_ctle pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1:1 copy of the core
xopost ib_post pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1:1 copy of the core
xofilt ib_filt pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1:1 copy of the core
xodet1 ib_det1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1:1 copy of the core
xodet2 ib_det2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1:1 copy of the core
xotimer ib_timer pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1:1 copy of the core, drawn only while rc_start is high

* temperature-flat DAC reference
* The rising constant-gm current and the falling Vgs/R current are summed at a
* weight that cancels their slopes over -20 to 85 C at tt.
xodacp ib_dac pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.92 l=1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
* 0.30 of the core current, 5.9 uA at tt
xodacc ib_dac pc vdd vdd sky130_fd_pr__pfet_01v8 w=5.21 l=1 ad=1.5109 as=1.5109 pd=11.0 ps=11.0
* 0.69 of the Vgs/R current, 13.9 uA at tt

* wire estimates
cwire_pg pg vss 20f
cwire_ng ng vss 5f
cwire_pc pc vss 5f
cwire_gf gf vss 5f
cwire_out1 ib_dac vss 10f
cwire_out2 ib_ctle vss 10f
cwire_out3 ib_post vss 10f
cwire_out4 ib_filt vss 10f
cwire_out5 ib_det1 vss 10f
cwire_out6 ib_det2 vss 10f
cwire_out7 ib_timer vss 10f
.ends bias
