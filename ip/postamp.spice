* CITRAL postamplifier
.subckt postamp inp inm outp outm gain en ib vdd vss

* Bias reference
* 20 uA at gm/ID 11, nfet L0.5 table
XMref ib ib refs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* always on, matches the drop of the tail switches (10 mV at ss)
XMrefen refs vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Stage 1 tails
* 0.4 mA each, width ratio 18 because the tails run at lower drain voltage than the reference
XMt1a s1a ib t1a vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMt1b s1b ib t1b vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
* The enable switches sit under the tails, so their junctions stay off the sources
* that set the low-gain response. 9 mV drop at ss leaves the tails 69 mV above Vdsat.
XMe1a t1a en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMe1b t1b en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Stage 1 pair
* gm/ID 12 at 0.4 mA, nfet_lvt L0.15 table (25 uA/um)
* lvt for speed: a regular pair needs 48 um to keep the tails in saturation at ss, and its
* gate capacitance on the CTLE outputs cuts the bandwidth there from 3.4 to 2.3 GHz
XM1a mid1m inp s1a vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1b mid1p inm s1b vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Stage 1 loads
* 1 kOhm keeps the second pair at 1.4 V input common mode for tail headroom at ss
XR1a vdd mid1m vss sky130_fd_pr__res_high_po w=1.41 l=3.13
XR1b vdd mid1p vss sky130_fd_pr__res_high_po w=1.41 l=3.13

* Stage 1 degeneration and gain step
* 1.95 kOhm alone gives the low gain, 6.7 dB at tt, so the 10 m swing at ss stays inside the second stage's range
* no larger, because the source capacitance then lifts the low-gain response and moves the 10 m balance down a code
XRs1 s1a s1b vss sky130_fd_pr__res_high_po w=1.41 l=7
* the switched branch brings the total to about 0.3 kOhm for the high gain
* switch no wider, because its junctions are part of that source capacitance
XRg1a s1a g1a vss sky130_fd_pr__res_high_po w=5.73 l=0.92
XRg1b g1b s1b vss sky130_fd_pr__res_high_po w=5.73 l=0.92
XMg1 g1a gain g1b vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Stage 2 tails
* 0.6 mA each, width ratio 26
XMt2a s2a ib t2a vss sky130_fd_pr__nfet_01v8 w=52 l=0.5 ad=15.08 as=15.08 pd=104.58 ps=104.58
XMt2b s2b ib t2b vss sky130_fd_pr__nfet_01v8 w=52 l=0.5 ad=15.08 as=15.08 pd=104.58 ps=104.58
* enable switches, 9 mV drop at ss
XMe2a t2a en vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMe2b t2b en vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

* Stage 2 pair
* gm/ID 10 at 0.6 mA, nfet_lvt L0.15 table (27 uA/um)
* lvt for speed: a regular pair needs 28 um for the same gain, and its gate capacitance
* on the first-stage loads cuts the bandwidth at ss from 3.4 to 2.9 GHz
XM2a outm mid1p s2a vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM2b outp mid1m s2b vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58

* Stage 2 loads and degeneration
* 833 Ohm sets 0.5 V drop at 0.6 mA, 1.3 V output common mode
XR2a vdd outm vss sky130_fd_pr__res_high_po w=1.41 l=2.41
XR2b vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=2.41
* 160 Ohm with heads trims the total to 16 dB
XRs2 s2a s2b vss sky130_fd_pr__res_high_po w=5.73 l=1.45

* Stage 1 band limit
* Half the noise power at the slicer lay above 1 GHz, where the CTLE peaking passes the
* TIA's rising noise. 40 fF across the stage 1 outputs sets a pole near 2 GHz, and the two
* MIMs face opposite ways so that both outputs see one bottom plate.
XCb1a mid1p mid1m sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCb1b mid1m mid1p sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Wire loads
Cwire_mid1p mid1p vss 5f
Cwire_mid1m mid1m vss 5f
Cwire_outp outp vss 10f
Cwire_outm outm vss 10f
.ends postamp
