* CITRAL CTLE
.subckt ctle inp inm outp outm code0 code1 code2 code3 en ib vdd vss

* Load the drains
* 531 Ohm with heads sets the output common mode near 1.27 V at 1 mA
xloadp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=3.4
xloadm vdd outm vss sky130_fd_pr__res_high_po w=2.85 l=3.4

* Take the TIA and replica outputs
* gm/ID 18 at 1 mA, nfet_lvt L0.15 table (5 uA/um), low Vgs leaves the tails their headroom
* lvt for speed: a regular pair needs 600 to 800 um for the same tail headroom at ss, and its
* capacitance then cuts code 15 peaking at ss from 9.9 to 7.3 and 6.4 dB
xinp outp inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58
xinm outm inm srcm vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58

* Degenerate the pair
* 1.6 kOhm with heads sets the DC gain near 0.7
xdegen srcp srcm vss sky130_fd_pr__res_high_po w=1.41 l=5.8

* Mirror the reference
* one 6 um finger of the tails, 20 uA at 3.3 uA/um
xref ib ib refs vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
* always on, matches the drop of the tail enable switches (9 mV at ss)
xrefen refs vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Sink the tail currents
* 1 mA each on 60 fingers, ratio 60 because the tails sit at 0.2 V of drain against the diode's 0.72 V
* gm/ID 16 at 2.8 uA/um, nfet L0.25 table, keeps 0.7 kOhm of drain resistance at ss with low R and C,
* where the bias gives 1.4 mA and the tails get 0.17 V
* The fingers share their drains, so the drain junction that sets code 0 peaking stays near a 270 um stripe's.
xtailp srcp ib tailp vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=0.87 as=0.899 pd=6.29 ps=6.5 m=60 mult=60
xtailm srcm ib tailm vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=0.87 as=0.899 pd=6.29 ps=6.5 m=60 mult=60

* Cut the tails when idle
* 9 mV drop at 1 mA at ss
xenp tailp en vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xenm tailm en vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58

* Switch the peaking bank
* Each bit is two mirrored branches, a MIM from one source to a switch that closes on the other source.
* The branches give the bit twice the MIM value between the sources and keep both sides equally loaded.
* MIM sides give binary areas with the 0.15 um edge growth of the model (9.9, 19.8, 39.7, 79.4 um2)
* Low R and C put the bank's zero highest, and code 15 gives 6.8 dB at ss, 85 C, low R and C. A bank
* 1.1 times larger gave 7.2 dB there, but its larger step moved the 50 m eye optimum a code down at tt
* and ss, away from the codes where the adaptation settles.
* switches keep Ron*C above 6 GHz at ss (159 Ohm on bit 3 at ss), and narrower ones lose the top codes
xcap0p srcp bank0p sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsw0p bank0p code0 srcm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcap0m srcm bank0m sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsw0m bank0m code0 srcp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xcap1p srcp bank1p sky130_fd_pr__cap_mim_m3_1 w=4.305 l=4.305
xsw1p bank1p code1 srcm vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcap1m srcm bank1m sky130_fd_pr__cap_mim_m3_1 w=4.305 l=4.305
xsw1m bank1m code1 srcp vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

xcap2p srcp bank2p sky130_fd_pr__cap_mim_m3_1 w=6.15 l=6.15
xsw2p bank2p code2 srcm vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xcap2m srcm bank2m sky130_fd_pr__cap_mim_m3_1 w=6.15 l=6.15
xsw2m bank2m code2 srcp vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

xcap3p srcp bank3p sky130_fd_pr__cap_mim_m3_1 w=8.76 l=8.76
xsw3p bank3p code3 srcm vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xcap3m srcm bank3m sky130_fd_pr__cap_mim_m3_1 w=8.76 l=8.76
xsw3m bank3m code3 srcp vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02

* Add the wire loads
cwire_outp outp vss 10f
cwire_outm outm vss 10f
cwire_srcp srcp vss 8f
cwire_srcm srcm vss 8f
.ends ctle
