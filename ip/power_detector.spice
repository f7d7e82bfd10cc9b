* CITRAL power detector
.subckt power_detector inp inm out en ib vdd vss

* Bias reference
* 20 uA at gm/ID 11, nfet L0.5 table
XMref ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cascode bias current
* 5 uA into a narrow pfet diode, mirrored once into the pair cascode bias
XMcm pcas ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPcd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Square-law pair
* nfet_lvt at the filter's detector bias (0.62 to 0.67 V) runs in strong inversion, Vov about
* 0.18 V and 9 uA each at tt, so both devices stay on for 150 mV of differential input and the
* common-source current is square-law within 0.25 dB from 20 to 150 mV at every corner. L2 keeps
* velocity saturation out of the square law and sets 8 um2 of gate for matching.
* The bias stays that low for the comparator's input swap, whose nfets set a pole in the band
* path. A regular pair needs 0.11 V more at fs and -20 C, which takes the swap from 2.6 to
* 7.6 kOhm there, the state in which the regular swap read the band pole 10 % high.
XM1 nsig inp tsig vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 nsig inm tsig vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMe1 tsig en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Reference pair
* gates at the common mode of inp and inm, so both pairs see the same bias and the same common-mode ripple
* The divider's current crosses the comparator's input switches. As regular nfets at fs, -20 C
* and 1.71 V they sat at their threshold, and with L200 alone their drop compressed the square
* law by 0.6 dB. On the present low-threshold switches L200 alone gives 0.16 dB there, and the
* L600 segment on the mid side, which takes three quarters of that current away, gives 0.10 dB.
* The input side keeps the L200 segment, because the resistor's parasitic capacitance at the
* input loads the filter poles, which one L800 device pulled down by 5 %.
XRm1 inp mp vss sky130_fd_pr__res_high_po w=0.35 l=200
XRm1b mp mid vss sky130_fd_pr__res_high_po w=0.35 l=600
XRm2 inm mm vss sky130_fd_pr__res_high_po w=0.35 l=200
XRm2b mm mid vss sky130_fd_pr__res_high_po w=0.35 l=600
XM3 nref mid tref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 nref mid tref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMe2 tref en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Pair cascode bias
* Two regular diodes at 2 to 5 uA hold ncas near 1.4 V. XMd1 runs at the cascodes' current density,
* so the pair drains sit one XMd2 gate voltage up, 0.60 to 0.66 V over the corners.
XPk ncas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd1 ncas ncas nstack vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd2 nstack nstack vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Pair cascodes
* at least 0.3 V above saturation at ss and -20 C and at ff and 85 C
XMk1 out ncas nsig vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMk2 refd ncas nref vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58

* Standing current source
* The copy of the reference pair's current is 1.3 times as large and feeds the output directly, so
* the output sources 30 % of the pair current at zero input and its current falls by the
* square-law current. A mirror between the pair and the output left no headroom against the
* comparator's cascode source (1.14 to 1.37 V) and, large enough to keep that headroom, lagged
* the swap by several ns.
* XPs is 1.275 times XPr. With XPr's drain near XPs's, that gives the standing current of the
* earlier lvt mirror, whose diode drain sat 0.5 V lower. A larger copy lifts the plates and takes
* plate cascode margin.
* gm/ID 6 at L2 leaves XPs 0.1 V above its saturation voltage at ss, -20 C and 1.71 V
XPr refd pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPs out pg vdd vdd sky130_fd_pr__pfet_01v8 w=10.2 l=2 ad=2.958 as=2.958 pd=20.98 ps=20.98

* Mirror gate shift
* A regular pfet diode on refd takes 1.44 V at ss and -20 C, which would put refd below the
* reference cascode's source. The follower holds the mirror gate one nfet gate voltage below refd,
* so XMk2 and XPr keep at least 0.2 V above their saturation voltages at every corner.
* gm/ID 20 at ss and -20 C keeps the follower's drop low for XPr at ff and 85 C
XMf vdd refd pg vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* a quarter of the bias reference
XMfs pg ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The follower adds a pole inside the mirror loop, which left 2 degrees of phase margin. The
* capacitor bypasses it above that pole and leaves 62 degrees or more at every corner.
XCc refd pg sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* Wire estimates
cwire_inp inp vss 3f
cwire_inm inm vss 3f
cwire_refd refd vss 4f
cwire_pg pg vss 3f
cwire_out out vss 3f

.ends power_detector
