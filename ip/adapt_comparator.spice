* CITRAL adaptation comparator
.subckt adapt_comparator lpp lpm bandp bandm d1p d1m d2p d2m i1 i2 det_swap int_rst strobe out vdd vss

* Local bias
* about 7 uA from a res_high_po, because this block has no ib pin
XRb vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=20
XMb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Integrator reference
* 0.45 vdd, low enough for the plate cascodes at ff
XRr1 vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=110
XRr2 vref vss vss sky130_fd_pr__res_high_po w=0.35 l=90
XCr vref vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Sink cascode bias
* about 1.7 uA into a narrow diode gives ncas about 1.03 V, enough for the sinks under 0.75 V plates
XRn vdd ncas vss sky130_fd_pr__res_high_po w=0.35 l=80
XMn ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Swap phases
* non-overlapping, so that i1 never bridges the two plates while the switches change
* Each phase must end the same time after its det_swap edge, because the detectors' mismatch
* current goes to the plate of the longer phase. The straight phase once ended 50 ps sooner (no
* inverter before its gate), which left 17 mV at ss after a decision with 3-sigma mismatch.
* Both gates now take a phase-aligned pair (one inverter against two, with a weak cross-coupled
* pair between the outputs), which leaves at most 7 ps over the corners.
* The strobe turns both phases off, which holds the plates while the StrongARM decides. Its
* input pair pulls the plates down by about 250 mV and takes 6 ns at ss, in which the detectors'
* mismatch would move them by 30 mV.
XNa1 swb det_swap vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNa2 swb det_swap vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNt1 swm det_swap vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNt2 swm det_swap vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNt3 swt swm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNt4 swt swm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* weak cross-coupled pair aligns the edges of swt and swb
XNx1 swt swb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNx2 swt swb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNx3 swb swt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNx4 swb swt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa0 na0 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGa1 na1 swt na0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGa2 pa pbd na1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGa3 pa swt vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGa4 pa pbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGa5 pa strobe vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGb0 nb0 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGb1 nb1 swb nb0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGb2 pb pad nb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGb3 pb swb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGb4 pb pad vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGb5 pb strobe vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* inverter pairs give the non-overlap delay and both polarities
XIa1 pab pa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIa2 pab pa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIa3 pad pab vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIa4 pad pab vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIb1 pbb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIb2 pbb pb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIb3 pbd pbb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIb4 pbd pbb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Input swap, straight phase
* At the 0.64 V input common mode only the nfet conducts, and with the detector input it forms a
* pole near 1.2 GHz at tt and 0.9 GHz at ss. The model takes both paths at the detector inputs,
* so the power that this pole takes (6 to 9 % at tt, more of the band path's) is in the balance.
* W4 nfets moved the pole above 3.5 GHz but parted the two paths' common modes by 0.8 mV in the
* lane, which the detectors turned into a larger error than the pole.
* The nfets are low-threshold for that pole. As regular devices at fs, 1.71 V and -20 C they kept
* 45 mV of overdrive at 7 kOhm, cut the detector load off the filter and read the band pole 10 % high.
XTa1n lpp pad d1p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTa1p lpp pab d1p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTa2n lpm pad d1m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTa2p lpm pab d1m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTa3n bandp pad d2p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTa3p bandp pab d2p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTa4n bandm pad d2m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTa4p bandm pab d2m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Input swap, crossed phase
XTb1n bandp pbd d1p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTb1p bandp pbb d1p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTb2n bandm pbd d1m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTb2p bandm pbb d1m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTb3n lpp pbd d2p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTb3p lpp pbb d2p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTb4n lpm pbd d2m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTb4p lpm pbb d2m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output swap
* Plate lp always collects the low-pass power and plate band the band power, whichever
* detector measured them, so detector mismatch cancels over each pair of words.
XUa1n i1 pad clp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUa1p i1 pab clp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUa2n i2 pad cband vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUa2p i2 pab cband vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUb1n i1 pbd cband vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUb1p i1 pbb cband vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUb2n i2 pbd clp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUb2p i2 pbb clp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Plate cascodes
* The swap works on the cascode sources, which stay near 1.2 V whatever the plates do.
* Swapping at the plates themselves would share the switched node's charge between the
* plates every word, a switched-capacitor leak with a time constant of about 20 ns.
* Gate at vss, W/L 20 in weak inversion, so the source moves only 70 mV over the detector's
* current range and the detector's output conductance does not bend its square law. L0.35
* keeps the source capacitance small, because each swap moves that node by the detectors'
* current mismatch, and a W20 L1 device left 14 mV of 3-sigma mismatch after a decision.
XKlp plp vss clp vdd sky130_fd_pr__pfet_01v8 w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
XKband pband vss cband vdd sky130_fd_pr__pfet_01v8 w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Integrating capacitors
* About 160 fF a plate with the StrongARM gate. Detector mismatch of 1 uA a side (3 sigma) then
* moves each plate 70 to 85 mV in one word, which the chopping takes back in the next, against
* 250 mV or more to the edge of saturation of either plate cascode at every corner.
XCip plp vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCib pband vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* Integrator reset
* The reset only shorts the plates, and the common-mode loop holds them at vref. Resetting
* them to vref as well sank the detectors' standing current into the divider, which pulled
* vref 60 to 120 mV high and let it drift back through the first 100 ns of the decision.
XIr1 rstb int_rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIr2 rstb int_rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The detectors' mismatch current crosses this switch through the reset word and leaves its
* drop on the plates as the start of the decision. Minimum devices left 40 mV at ss with 3-sigma
* mismatch, so the switch is a W8 nfet of 0.13 to 1.23 kOhm over the corners.
* The pfet stays off at the plates' level. It is as wide as the nfet for its gate overlap, which
* takes back the nfet's gate feedthrough onto the plates when the reset opens.
XRscn plp int_rst pband vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRscp plp rstb pband vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Common-mode sense
* Weak inversion with the tail in triode at every corner, so the plates settle where the sense
* side carries the sinks' current (0.73 to 0.80 V), not on vref. Short devices keep each plate's
* gate load at 2.5 fF. W4 L1 devices added 18 fF a plate and cut the integrated voltage by 10 %.
XMcp ccm plp scm vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcb ccm pband scm vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcr vdd vref scm vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 14 uA, twice the local bias, so that either side of the sense pair can carry one
* detector's standing current (3.9 to 6.7 uA), which each sink must take
XMct scm nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Short mirror devices keep the ccm pole above the loop crossover (40 to 90 MHz, 65 degrees or
* more). ccm sits at 0.45 V at ss and -20 C, 0.36 V above the sense pair's saturation edge.
XPcd ccm ccm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPcm nctl ccm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the sinks take two thirds of the sense current, which holds the crossover under the ccm pole
XMcd nctl nctl vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Common-mode sinks
* Each sink is swapped between the plates with the detectors, so sink mismatch is chopped too.
XMs1 s1 nctl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs2 s2 nctl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVa1 s1 pad nlp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVa2 s2 pad nband vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVb1 s1 pbd nband vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVb2 s2 pbd nlp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMklp plp ncas nlp vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMkband pband ncas nband vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* StrongARM
* W20 L2 input pair, 40 um2 a side for about 2 mV of offset (1 sigma), because one code
* integrates to only a few mV. It is nfet_lvt to decide within the strobe word. A regular pair,
* which the strobe leaves at about 0.6 V of gate, stayed undecided through the 12.8 ns word at ss
* and -20 C, where this one decides in 9 ns.
XSi1 x1 pband sa vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSi2 x2 plp sa vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSt sa strobe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSn1 o1 o2 x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn2 o2 o1 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp1 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSp2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSr1 o1 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSr2 o2 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSr3 x1 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSr4 x2 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Precharge the tail node to vdd, which keeps the input pair off while the plates integrate.
* Left floating, the tail node crept back up through the input pair for hundreds of ns after
* each strobe, and the pair's gate charge that followed it took 20 % of the next decision.
XSr5 sa strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* equalizers clear what the last decision left on the sense nodes
XSe1 x1 strobe x2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSe2 o1 strobe o2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sense buffers
* Two equal inverters on each side keep the latch's state-dependent gate load off o1 and o2,
* which gave the StrongARM 3 mV of hysteresis at tt.
XB1 o1b o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2 o1b o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3 latch_set o1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB4 latch_set o1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB5 o2b o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB6 o2b o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB7 latch_reset o2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB8 latch_reset o2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Decision latch
* A detector's current falls as its input power rises, so plate lp ends below plate band when
* P_LPF > P_band. o1 then falls and sets q, so out high means the high frequencies are
* under-compensated and the CTLE code must rise.
XL1 q latch_set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL3 q latch_set l1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL4 l1 qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL5 qb latch_reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL6 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL7 qb latch_reset l2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL8 l2 q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output buffer
XO1 ob q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO2 ob q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO3 out ob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO4 out ob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire estimates
cwire_plp plp vss 3f
cwire_pband pband vss 3f
cwire_i1 i1 vss 3f
cwire_i2 i2 vss 3f
cwire_clp clp vss 2f
cwire_cband cband vss 2f
cwire_d1p d1p vss 3f
cwire_d1m d1m vss 3f
cwire_d2p d2p vss 3f
cwire_d2m d2m vss 3f
cwire_out out vss 5f

.ends adapt_comparator
