* CITRAL receiver front end
.subckt rx_frontend pd vpd tia_out rep_out dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en ib_dac vdd_pin vss
xsupply vdd_pin vdd vss supply_filter
xphotodiode vdd_pin vpd vss photodiode_filter

* enable inverter
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives about 0.8 pF of header gates within 4 ns
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4x the nfet, pfet L0.15 table gives a third of the current per um

* idle clamp
* With en low nothing else sinks the photocurrent, and 10 m light charged pd past the
* supply until the pad diode and the pfet drains on pd conducted into the substrate.
xclamp pd enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* two 2 um fingers on one shared drain at pd, 93 mV at 320 uA at ss, 2.3 fF on pd awake

* amplifiers
xtia pd tia_out rep_out en enb vdd vss tia_core

* input DAC
xdac pd dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en enb ib_dac vdd vss input_dac
.ends rx_frontend

* CITRAL front-end supply filter
.subckt supply_filter vdd_pin vdd vss
* Every device of the block runs from the filtered node vdd. The replica cancels supply
* ripple only below its own 64 MHz output filter, so a pole near 20 MHz stops the rest.
xsupply_r vdd_pin vdd vss sky130_fd_pr__res_high_po w=2 l=2.4 m=14 mult=14
* 14 segments of 590 Ohm at tt with heads, 42 Ohm and 88 mV at 2.1 mA. Much above 45 Ohm
* the TIA falls under 550 MHz at ss and -20 C.
xdecap_mos vss vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=720 mult=720
* 198 fF a unit in inversion, 143 pF
xdecap_mim vdd vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=720 mult=720
* 53 fF a unit at tt, drawn over the MOS units, 38 pF. With them the pole sits at 21 MHz.

* pin decoupling
* The pad's upper ESD diode, the CTLE and the postamplifier sit on the unfiltered pin, and
* ripple through that diode's 75 fF reached the slicer at 3 V/V at ss. The pin therefore gets
* its own 200 pF behind a damping resistor, so the bond wire does not ring with it near 250 MHz.
xpin_r vdd_pin pin_damp vss sky130_fd_pr__res_high_po w=2 l=2.4 m=180 mult=180
* 180 segments of 590 Ohm at tt, 3.3 Ohm
xpin_mos vss pin_damp vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=800 mult=800
* 158 pF
xpin_mim pin_damp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=800 mult=800
* 42 pF at tt, drawn over the MOS units
.ends supply_filter

* CITRAL photodiode bias filter
.subckt photodiode_filter vdd_pin vpd vss
* The photodiode's cathode returns to vpd, and its 3 pF couple any ripple on vpd straight
* into the TIA input. The filter lies outside the signal loop, so its resistor sets the pole.
xbias_r vdd_pin vpd vss sky130_fd_pr__res_high_po w=2 l=2.4 m=3 mult=3
* three segments of 590 Ohm at tt with heads, 197 Ohm, and 73 mV at ss at the 320 uA of the
* 10 m one level. Two segments gave 109 mV for a ripple gain only 3 % lower.
xbias_mos vss vpd vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=320 mult=320
* 198 fF a unit in inversion, 63 pF
xbias_mim vpd vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=320 mult=320
* 53 fF a unit at tt, drawn over the MOS units, 17 pF. The pole sits at 10 MHz, and 80 pF is
* 27 times the photodiode, so the signal current returns through vpd almost unchanged.
.ends photodiode_filter

* CITRAL transimpedance amplifier and replica
.subckt tia_core pd tia_out rep_out en enb vdd vss
* main TIA
* The amplifier is twice the sized cell, eight replica cells, and R_F is 1.33x the
* first cut. Its voltage noise across the photodiode capacitance dominated the
* chain's noise, and doubling it alone widened the loop so that the slicer saw the
* same noise. The larger R_F brings the bandwidth back and refers the CTLE and
* postamplifier noise lower.
xmain pd tia_out en enb vdd vss tia_amplifier fingers=8
* 8 fingers in every device, the same finger widths and model bins as the replica
xrf pd tia_out vss sky130_fd_pr__res_high_po w=2 l=3.6
* R_F 910 Ohm at ss with heads (785 at tt), one segment of the drawn w 2 recipe

* replica TIA and reference filter
* The replica stays a quarter of the first-cut amplifier with 4x the first-cut R_F.
* It carries no signal current, so only its trip point and its own loop matter.
xreplica rep_in rep_amp rep_amp rep_out en enb vdd vss replica_core
* The feedback end and the amplifier output are separate ports of replica_core,
* so a testbench can open the replica loop between them.
.ends tia_core

* CITRAL input DAC
.subckt input_dac pd dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en enb ib_dac vdd vss
* input DAC bias
xdacref ib_dac ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
* ten units of 2 uA, the DAC unit's length and 1/1.06 of its width
xpedn pedg ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
* 20 uA into the pedestal mirror
xpedd pedg pedg pedds vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 mult=5
* 1 uA/um, so the regular pfet diode needs 1.22 V at ss and -20 C and leaves xpedn 0.48 V
xpedr pedds vss vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The always-on dummy copies the drop of the enable switch at 1/3.2 scale. Without
* it the pedestal came out at 47 uA.
xpeds peds enb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* series enable, 13 mV at 53 uA at ss
xpedm pd pedg peds vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
* 3.2x the diode, 64 uA pedestal (62.6 uA at tt, 0.83 V of drain at ss)

* input DAC decoder
* The three top bits become seven thermometer lines, and the five low bits pass two
* inverters. The low bits still switch about 0.1 ns before the cells, so a carry drops
* at most 31 units for that time.
xdecoder dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 s0 s1 s2 s3 s4 t1 t2 t3 t4 t5 t6 t7 vdd vss dac_decoder

* input DAC switches
* Each switch is about 1 um per 16 uA of its bit, and every unit keeps at least 0.625 V of
* drain at ss and -20 C with code 255 and 200 uA of light.
xdacen pd en dsum vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8
* series enable, 106 mV at the top code (458 uA) at ss and 85 C
xdacs0 dsum s0 dm0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, 53 mV at ss
xdacs1 dsum s1 dm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, 87 mV at ss
xdacs2 dsum s2 dm2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 105 mV at ss
xdacs3 dsum s3 dm3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 89 mV at ss
xdacs4 dsum s4 dm4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 75 mV at ss
xdacu1 dsum t1 du1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 68 mV at 57 uA at ss, every unary cell alike
xdacu2 dsum t2 du2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdacu3 dsum t3 du3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdacu4 dsum t4 du4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdacu5 dsum t5 du5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdacu6 dsum t6 du6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdacu7 dsum t7 du7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input DAC unit array
* Every bit and cell is a number of equal 1.06 by 2 um units, four times the area of the
* first cut, which halves their spread. The units are 1.06 um against the reference's
* 1 um, so the top code still clears 350 uA at ss. mult gives the kit's mismatch of
* the array. The seven unary cells of 32 units take the top three bits, so no code
* step switches more than 31 units against 32.
xdacm0 dm0 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=2 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 m=1 mult=1
xdacm1 dm1 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=2 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 m=2 mult=2
xdacm2 dm2 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=2 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 m=4 mult=4
xdacm3 dm3 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=2 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 m=8 mult=8
xdacm4 dm4 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=2 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 m=16 mult=16
xdacc1 du1 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=2 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 m=32 mult=32
xdacc2 du2 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=2 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 m=32 mult=32
xdacc3 du3 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=2 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 m=32 mult=32
xdacc4 du4 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=2 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 m=32 mult=32
xdacc5 du5 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=2 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 m=32 mult=32
xdacc6 du6 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=2 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 m=32 mult=32
xdacc7 du7 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=2 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 m=32 mult=32
* The 275 units of the DAC, its reference and the pedestal sink sit in a 16 by 18 array.
* Its 13 free places and a ring of 72 around it hold dummy units with every terminal on vss.
xdacdummy vss vss vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=2 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 m=85 mult=85
.ends input_dac

* CITRAL front-end inverter stage
.subckt tia_stage in out en enb vdd vss wn=3 wp=15 load=0.34 fingers=1
* Each device is written as its fingers with m, as extraction returns them. The kit
* scales its corner threshold shift with the instance width, so one nf=8 instance
* tripped 2 mV from the replica at ss and ff.
* The drains take the interior strips, which are shared evenly over the fingers.
* A strip is 0.29 um long, one licon column 0.06 um from each gate.
.param drain_share={floor((fingers+1)/2)/fingers} source_share={(floor(fingers/2)+1)/fingers} strip=0.29

* amplifying inverter
xan out in sn vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={drain_share*wn*strip} as={source_share*wn*strip} pd={drain_share*2*(wn+strip)} ps={source_share*2*(wn+strip)} m={fingers} mult={fingers}
xap out in sp vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={drain_share*wp*strip} as={source_share*wp*strip} pd={drain_share*2*(wp+strip)} ps={source_share*2*(wp+strip)} m={fingers} mult={fingers}
* Contact every pfet gate finger at both ends. A 15 um poly finger fed from one end
* puts a gate pole near 4 GHz, which neither the model nor a capacitance extraction shows.

* diode-connected inverter load
* Its width ratio to the amplifying inverter sets the stage gain near 1/load and
* holds every node at the inverter trip point.
xln out out sn vss sky130_fd_pr__nfet_01v8 w={wn*load} l=0.15 ad={drain_share*wn*load*strip} as={source_share*wn*load*strip} pd={drain_share*2*(wn*load+strip)} ps={source_share*2*(wn*load+strip)} m={fingers} mult={fingers}
xlp out out sp vdd sky130_fd_pr__pfet_01v8 w={wp*load} l=0.15 ad={drain_share*wp*load*strip} as={source_share*wp*load*strip} pd={drain_share*2*(wp*load+strip)} ps={source_share*2*(wp*load+strip)} m={fingers} mult={fingers}

* series enable switches
xsn sn en vss vss sky130_fd_pr__nfet_01v8 w={wn*(1+load)} l=0.15 ad={drain_share*wn*(1+load)*strip} as={source_share*wn*(1+load)*strip} pd={drain_share*2*(wn*(1+load)+strip)} ps={source_share*2*(wn*(1+load)+strip)} m={fingers} mult={fingers}
xsp sp enb vdd vdd sky130_fd_pr__pfet_01v8 w={wp*(1+load)} l=0.15 ad={drain_share*wp*(1+load)*strip} as={source_share*wp*(1+load)*strip} pd={drain_share*2*(wp*(1+load)+strip)} ps={source_share*2*(wp*(1+load)+strip)} m={fingers} mult={fingers}
.ends tia_stage

* CITRAL front-end amplifier
.subckt tia_amplifier in out en enb vdd vss fingers=8 shunt=25
xs1 in n1 en enb vdd vss tia_stage wn=3 wp=15 fingers={fingers}
* 105 uA a finger at tt, 0.84 mA at 8 fingers, gm/ID 8.7 near 0.9 V, L0.15 tables
xs2 n1 n2 en enb vdd vss tia_stage wn=2 wp=10 fingers={fingers}
* two thirds of the first stage
xs3 n2 out en enb vdd vss tia_stage wn=2 wp=10 fingers={fingers}
* drives R_F and the CTLE input

* gain-flattening shunts
* The inverter current changes ninefold from ss at -20 C, where the stages run in
* weak inversion and their poles fall, to ff. A poly resistor across the second and
* third stages adds a conductance that does not follow that current, so it lowers the
* loop gain where the stages are slow and hardly where they are fast. Stronger
* shunts cut the peaking at ss further but moved trained CTLE codes by one.
* The diode loads are 0.34 of the inverter. The drawn stage outputs carry 50 to 60 fF
* of wiring each, and at 0.315 the extracted TIA peaked by 1.9 dB at ss, which sent
* the trained CTLE code to its end stop there.
xsh2 n1 n2 vss sky130_fd_pr__res_high_po w=1 l={shunt}
* one straight segment, 8.50 kOhm at tt with its heads
xsh3 n2 out vss sky130_fd_pr__res_high_po w=1 l={shunt}
.ends tia_amplifier

* CITRAL replica TIA
.subckt replica_core rep_in rep_fb rep_amp rep_out en enb vdd vss shunt=25
xs1 rep_in n1 en enb vdd vss tia_stage wn=3 wp=15 fingers=1
xs2 n1 n2 en enb vdd vss tia_stage wn=2 wp=10 fingers=1
xs3 n2 rep_amp en enb vdd vss tia_stage wn=2 wp=10 fingers=1
* one finger of each main TIA device, an eighth of the main amplifier

* gain-flattening shunts
xsh2 n1 n2 vss replica_shunt length={shunt}
xsh3 n2 rep_amp vss replica_shunt length={shunt}
* eight main shunt segments in series, an eighth of its conductance at every corner

* feedback resistor
xrf1 rep_in rf1 vss sky130_fd_pr__res_high_po w=2 l=2.4
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=2 l=2.4
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=2 l=2.4
xrf4 rf3 rep_fb vss sky130_fd_pr__res_high_po w=2 l=2.4
* four segments of 590 Ohm at tt, the first-cut R_F

* input capacitor
* The MIM gives the replica the input pole of the first-cut main TIA, which keeps
* 75 degrees of phase margin at ss. Without it the replica oscillates near 1 GHz.
xcin rep_in vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=15 mult=15
* 15 units of the drawn 5 by 5 um recipe, 0.80 pF at tt

* output filter
* 2.5 kOhm with its head. A 10 kOhm first cut left rep_out 6 mV short 50 ns after
* power-up, 28 mV at the slicer, so the pole sits near 64 MHz and settles in 25 ns.
xrfilt rep_amp rep_out vss sky130_fd_pr__res_high_po w=1 l=6.6
xcfilt rep_out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=18 mult=18
* 18 units of 5 by 5 um, 0.95 pF at tt
.ends replica_core

* CITRAL replica shunt
.subckt replica_shunt a b vss length=25
xr1 a s1 vss sky130_fd_pr__res_high_po w=1 l={length}
xr2 s1 s2 vss sky130_fd_pr__res_high_po w=1 l={length}
xr3 s2 s3 vss sky130_fd_pr__res_high_po w=1 l={length}
xr4 s3 s4 vss sky130_fd_pr__res_high_po w=1 l={length}
xr5 s4 s5 vss sky130_fd_pr__res_high_po w=1 l={length}
xr6 s5 s6 vss sky130_fd_pr__res_high_po w=1 l={length}
xr7 s6 s7 vss sky130_fd_pr__res_high_po w=1 l={length}
xr8 s7 b vss sky130_fd_pr__res_high_po w=1 l={length}
.ends replica_shunt

* CITRAL input DAC decoder
.subckt dac_decoder b0 b1 b2 b3 b4 b5 b6 b7 s0 s1 s2 s3 s4 t1 t2 t3 t4 t5 t6 t7 vdd vss

* input inverters
* Every bit sees the same one inverter, so the logic's 1 kOhm drivers give all bits
* the same edge.
xi0 b0 n0 vdd vss dac_inverter wn=0.84 wp=1.68
* twice the minimum, since the top bits drive four to seven gates
xi1 b1 n1 vdd vss dac_inverter wn=0.84 wp=1.68
xi2 b2 n2 vdd vss dac_inverter wn=0.84 wp=1.68
xi3 b3 n3 vdd vss dac_inverter wn=0.84 wp=1.68
xi4 b4 n4 vdd vss dac_inverter wn=0.84 wp=1.68
xi5 b5 n5 vdd vss dac_inverter wn=0.84 wp=1.68
xi6 b6 n6 vdd vss dac_inverter wn=0.84 wp=1.68
xi7 b7 n7 vdd vss dac_inverter wn=0.84 wp=1.68

* binary switch drivers
xo0 n0 s0 vdd vss dac_inverter
xo1 n1 s1 vdd vss dac_inverter
xo2 n2 s2 vdd vss dac_inverter
xo3 n3 s3 vdd vss dac_inverter
xo4 n4 s4 vdd vss dac_inverter

* t1 = b7 | b6 | b5, NAND3 of the inverted bits
xt1n1 t1 n7 t1a vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xt1n2 t1a n6 t1b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xt1n3 t1b n5 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* three in series, 3x the inverter's nfet
xt1p1 t1 n7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt1p2 t1 n6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt1p3 t1 n5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* t2 = b7 | b6, NAND2
xt2n1 t2 n7 t2a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt2n2 t2a n6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt2p1 t2 n7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt2p2 t2 n6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* t3 = b7 | (b6 & b5), OAI21 of the inverted bits
xt3n1 t3 n7 t3a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt3n2 t3a n6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt3n3 t3a n5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt3p1 t3 n7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt3p2 t3 n6 t3b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xt3p3 t3b n5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* t4 = b7
xt4 n7 t4 vdd vss dac_inverter

* t5 = b7 & (b6 | b5), AOI21 of the inverted bits
xt5n1 t5 n7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt5n2 t5 n6 t5a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt5n3 t5a n5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt5p1 t5 n7 t5b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xt5p2 t5b n6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xt5p3 t5b n5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* t6 = b7 & b6, NOR2
xt6n1 t6 n7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt6n2 t6 n6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt6p1 t6 n7 t6a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xt6p2 t6a n6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* t7 = b7 & b6 & b5, NOR3
xt7n1 t7 n7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt7n2 t7 n6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt7n3 t7 n5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt7p1 t7 n7 t7a vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xt7p2 t7a n6 t7b vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xt7p3 t7b n5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* three in series, 3x the inverter's pfet
.ends dac_decoder

* CITRAL decoder inverter
.subckt dac_inverter in out vdd vss wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* pfet twice the nfet for even edges
.ends dac_inverter
