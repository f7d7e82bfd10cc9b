* CITRAL RC timer
.subckt rc_timer start done rc_trim0 rc_trim1 rc_trim2 rc_trim3 ib vdd vss

* Start inverter
XPsi startb start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNsi startb start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Reference, switched by start
* The bias block's own 20 uA output, drawn only while start is high
XNrs ib start ibs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNrd ibs ibs vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNro ibs startb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS reference
* The ramp starts once pg has fallen from vdd to the units' gate voltage, and that delay counts in
* the ramp time. A diode of 20 units at 8 uA took 150 to 260 ns from ff and 85 C to ss and -20 C,
* because it followed the bias current and the pfet threshold. The diode sets no ratio, so it is
* now one short device at twice the reference current, which cuts the delay to 33 to 51 ns.
* Two copies of the reference diode, 40 uA while start is high
XNpm pg ibs vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* 2.2 uA/um at L4 puts pg near the units' own gate voltage
XPpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
XPpo pg start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Threshold
* 10 unit pfets into the resistor and one into the capacitor, so the ramp time is 10 R C.
* The units are 16 um long, because the ratio of one unit to the others sets the ramp time:
* units 1 um long gave 10 % (sigma) of ramp time from mismatch, these about 1.3 %. Ten units
* instead of 20 halve the gate on pg, and the single ramp unit still sets most of the mismatch.
* 57 segments of the filter loads' narrow unit (0.35 um wide, heads a fifth of it), 200 kOhm in
* all, so the resistance follows the loads over the corners. The filter's poles need fewer codes
* from ss to ff than five copies of its node would give, because its wide output switches take
* most of the transistor corner out of them and add junctions that the ramp does not copy. This
* resistor's length and the parasitic copy below set how far the code moves over the corners,
* 1 at ss, 6 at tt, 12 at ff.
XPref vref pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10
XRt1 vref r1 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt7 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt8 r7 r8 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt9 r8 r9 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt10 r9 r10 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt11 r10 r11 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt12 r11 r12 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt13 r12 r13 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt14 r13 r14 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt15 r14 r15 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt16 r15 r16 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt17 r16 r17 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt18 r17 r18 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt19 r18 r19 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt20 r19 r20 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt21 r20 r21 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt22 r21 r22 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt23 r22 r23 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt24 r23 r24 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt25 r24 r25 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt26 r25 r26 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt27 r26 r27 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt28 r27 r28 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt29 r28 r29 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt30 r29 r30 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt31 r30 r31 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt32 r31 r32 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt33 r32 r33 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt34 r33 r34 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt35 r34 r35 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt36 r35 r36 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt37 r36 r37 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt38 r37 r38 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt39 r38 r39 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt40 r39 r40 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt41 r40 r41 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt42 r41 r42 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt43 r42 r43 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt44 r43 r44 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt45 r44 r45 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt46 r45 r46 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt47 r46 r47 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt48 r47 r48 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt49 r48 r49 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt50 r49 r50 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt51 r50 r51 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt52 r51 r52 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt53 r52 r53 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt54 r53 r54 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt55 r54 r55 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt56 r55 r56 vss sky130_fd_pr__res_high_po w=0.35 l=2.560
XRt57 r56 vss vss sky130_fd_pr__res_high_po w=0.35 l=2.560

* Ramp
XPramp ramp pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNrst ramp startb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Ramp capacitor
* Five copies of the low-pass node: its fixed plate, its trim plates in the same MIM geometry,
* and plates for the node's parasitics, five times over less the ramp node's own. The
* parasitics spread less than MIM over the corners, so their copy is built of five large
* plates, where small unit plates would move the ramp away from the codes that the poles need at
* ss and ff. The copy is 4.55 um square to go with the 57 resistor segments above.
XCfix ramp vss sky130_fd_pr__cap_mim_m3_1 w=7.715 l=7.715 m=5
XCpar ramp vss sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55 m=5
Xt0 ramp rc_trim0 vss timer_trim_bit side=2.332 copies=5
Xt1 ramp rc_trim1 vss timer_trim_bit side=3.436 copies=5
Xt2 ramp rc_trim2 vss timer_trim_bit side=4.945 copies=5
Xt3 ramp rc_trim3 vss timer_trim_bit side=7.181 copies=5

* Comparator
* vref follows the bias current down to 0.70 V at ss and -20 C, where the tail runs 40 mV into
* triode. The pair raises done 11 to 21 ns later than an nfet_lvt pair at the codes found, which
* keeps every code, and the resistor segments are 0.6 % shorter to take back the mean.
* 10 uA tail, half the reference diode's current
XNtail tail ibs vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
* W8 L1, whose gate load on the ramp is part of the capacitance that the ramp times
XNc1 c1 ramp tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNc2 c2 vref tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1.25 uA/um, pfet L1 table, which keeps c2 above the pair's saturation edge at ff and 85 C
XPc2 c2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPc1 c1 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Pull c1 up while start is low. Left floating it sits a threshold under vdd, and the second
* stage then leaks about 0.5 uA at ff.
XPc1o c1 start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Second stage
* A copy of the load against half the tail current, so it trips where the pair balances. A short
* pfet here once tripped up to 30 ns before the crossing at ff and 85 C.
XPs2 crossed c1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNs2 crossed ibs vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
XNs2o crossed startb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Done, cleared by start
XPna doneb crossed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPnb doneb start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNna doneb crossed nd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNnb nd start vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPdo done doneb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNdo done doneb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire estimates
cwire_ramp ramp vss 5f
cwire_vref vref vss 5f
cwire_done done vss 5f

.ends rc_timer

* Trim capacitor with its bottom-plate switch
.subckt timer_trim_bit top g vss side=2 copies=5
XC top bottom sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m={copies}
XS bottom g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends timer_trim_bit
