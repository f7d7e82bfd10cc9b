* CITRAL receiver front end
.subckt rx_frontend pd tia_out rep_out dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en ib_dac vdd_pin vss

* supply filter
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

* input DAC bias
xdacref ib_dac ib_dac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10 mult=10
* ten units of 2 uA, 4 uA/um and gm/ID 10.9, nfet L1.0 table
xpedn pedg ib_dac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10 mult=10
* 20 uA into the pedestal mirror
xpedd pedg pedg pedds vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
* 3.1 uA/um, pfet_lvt L1.0 table, lvt for headroom at 1.71 V
xpedr pedds vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* The always-on dummy copies the drop of the enable switch at 1/3.2 scale. Without
* it the pedestal came out at 47 uA.
xpeds peds enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* series enable, under 20 mV at 64 uA
xpedm pd pedg peds vdd sky130_fd_pr__pfet_01v8_lvt w=20.48 l=1 ad=5.939 as=5.939 pd=41.54 ps=41.54
* 3.2x the diode, 64 uA pedestal

* input DAC switches
xdacen pd en dsum vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* series enable, under 60 mV at 510 uA at ss
xdacs0 dsum dac0 dm0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width
xdacs1 dsum dac1 dm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width
xdacs2 dsum dac2 dm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width
xdacs3 dsum dac3 dm3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width
xdacs4 dsum dac4 dm4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 4 um per 256 uA, scaled
xdacs5 dsum dac5 dm5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4 um per 256 uA, scaled
xdacs6 dsum dac6 dm6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um per 256 uA, scaled
xdacs7 dsum dac7 dm7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* under 80 mV at 256 uA

* input DAC binary mirrors
* Every bit is a number of equal unit devices. One device of its own width a bit
* fell into other model width bins, and the major carries stepped by up to 3.7 codes.
* The units are 0.53 um against the reference's 0.5 um, so the top code still clears
* 350 uA at ss where ib_dac runs 16 % low. mult gives the kit's mismatch of the array.
xdacm0 dm0 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=1 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 m=1 mult=1
xdacm1 dm1 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=1 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 m=2 mult=2
xdacm2 dm2 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=1 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 m=4 mult=4
xdacm3 dm3 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=1 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 m=8 mult=8
xdacm4 dm4 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=1 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 m=16 mult=16
xdacm5 dm5 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=1 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 m=32 mult=32
xdacm6 dm6 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=1 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 m=64 mult=64
xdacm7 dm7 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=1 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 m=128 mult=128

* wire estimates
cwire_pd pd vss 15f
cwire_tia_out tia_out vss 10f
* stage 3 drain straps (62 um) and 40 um of route to R_F and the CTLE, at 0.1 fF/um
cwire_rep_in rep_in vss 5f
cwire_rep_out rep_out vss 5f
cwire_dsum dsum vss 5f
cwire_ib_dac ib_dac vss 10f
cwire_enb enb vss 20f
.ends rx_frontend

* CITRAL front-end inverter stage
.subckt tia_stage in out en enb vdd vss wn=3 wp=15 load=0.315 fingers=1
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
* loop gain where the stages are slow and hardly where they are fast. The diode loads
* are 0.315 of the inverter, not 0.34, to restore the loop gain at tt. Stronger
* shunts cut the peaking at ss further but moved trained CTLE codes by one.
xsh2 n1 n2 vss sky130_fd_pr__res_high_po w=1 l={shunt}
* one straight segment, 8.50 kOhm at tt with its heads
xsh3 n2 out vss sky130_fd_pr__res_high_po w=1 l={shunt}

* wire estimates
* Each node gets a met1 strap over every drain strip and 20 um of route, at 0.1 fF/um.
cwire_n1 n1 vss {1e-16*(floor((fingers+1)/2)*23.7+20)}
cwire_n2 n2 vss {1e-16*(floor((fingers+1)/2)*15.8+20)}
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

* wire estimates
cwire_n1 n1 vss 3.4f
cwire_n2 n2 vss 2.6f
cwire_rep_amp rep_amp vss 2.6f
* one strap over each drain strip and 10 um of route, at 0.1 fF/um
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
