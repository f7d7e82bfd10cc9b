* CITRAL adaptation filter
.subckt adapt_filter inp inm lpp lpm bandp bandm rc_trim0 rc_trim1 rc_trim2 rc_trim3 half gain en ib vdd vss

* Bias reference
* 20 uA at gm/ID 11, nfet L0.5 table
XMref ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Low-pass tails
* 120 uA each, ratio 6.5 for the lower drain voltage of the tails
XMtla tla ib vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMtlb tlb ib vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58
* 10 mV drop at 120 uA with en at vdd
XMela sla en tla vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMelb slb en tlb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Band tails
* three times the low-pass tails, 360 uA each
XMtba tba ib vss vss sky130_fd_pr__nfet_01v8 w=39 l=0.5 ad=11.31 as=11.31 pd=78.58 ps=78.58
XMtbb tbb ib vss vss sky130_fd_pr__nfet_01v8 w=39 l=0.5 ad=11.31 as=11.31 pd=78.58 ps=78.58
XMeba sba en tba vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMebb sbb en tbb vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Low-pass pair
* gm/ID 10 at 120 uA, nfet_lvt L0.15 table (30 uA/um), about 6 fF of gate each
XMla clm inp sla vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlb clp inm slb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Band pair
* Three low-pass pairs in parallel at the same density and degeneration voltage, so both paths
* compress alike at 10 m. The detector and comparator load on the filter outputs is about the
* same on both paths, and at three times the width the band node needs enough MIM capacitance
* that this load is a similar share of both poles, which then follow the trim alike.
XMba cbm inp sba vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMbb cbp inm sbb vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Cascodes
* Gates at vdd. Without them the pairs' output resistance (9 to 23 kOhm on the low-pass
* drains from ff to ss) sat across the loads and widened the poles' spread over the corners.
XKla dlm vdd clm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKlb dlp vdd clp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKba dbm vdd cbm vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XKbb dbp vdd cbp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Degeneration
* halves gm for +-150 mV of input at 10 m, a third of the resistance in the band pair
XRsl sla slb vss sky130_fd_pr__res_high_po w=1 l=1.5
XRsb sba sbb vss sky130_fd_pr__res_high_po w=3 l=1.5

* Band loads
* unity gain, the reference of the balance, in the narrow unit of the low-pass loads
XRbl vdd dbm vss sky130_fd_pr__res_high_po w=0.35 l=2.51 m=8
XRbr vdd dbp vss sky130_fd_pr__res_high_po w=0.35 l=2.51 m=8

* Low-pass loads
* Two equal strings in parallel set the pole and a drain gain of about 1.55. Each string is
* tapped for one gain setting, and the tap carries the drain signal times its share of the
* string at every frequency. To change G_high or G_low, move resistance between the upper and
* lower resistor of its own string and keep their sum, so the pole stays put.
* The upper resistors and the band loads are 0.35 um wide. The kit widens the poly by 11 nm at
* ss and narrows it at ff, which offsets part of the sheet resistance's spread, so these spread
* 1.30 times from ff to ss against 1.37 at 1 um.
* The sinc2 gain over the band path times 1.03 is 1.310. The swap switches and the detector gates
* take part of the path powers, more of the band path's, so each gain is set on the logic's
* training at tt at its own length (python3 tools/gain_scan.py); the model bench reads them at the
* detector inputs as 1.301 and 1.277 at tt.
* G_high (gain=1, 50 m)
* puts the 50 m balance at tt on the eye optimum, code 15; 1 % lower trained tt two codes low
XRhup vdd thp vss sky130_fd_pr__res_high_po w=0.35 l=2.621
XRhlp thp dlp vss sky130_fd_pr__res_high_po w=1 l=0.655
XRhum vdd thm vss sky130_fd_pr__res_high_po w=0.35 l=2.621
XRhlm thm dlm vss sky130_fd_pr__res_high_po w=1 l=0.655
* G_low (gain=0, 10 m)
* 1.9 % under G_high: trains ff at 10 m within one code and tt two codes high; 0.35 % lower
* trained ff two codes low, and 0.4 % higher trained tt three codes high
XRlup vdd tlp vss sky130_fd_pr__res_high_po w=0.35 l=2.553
XRllp tlp dlp vss sky130_fd_pr__res_high_po w=1 l=0.861
XRlum vdd tlm vss sky130_fd_pr__res_high_po w=0.35 l=2.553
XRllm tlm dlm vss sky130_fd_pr__res_high_po w=1 l=0.861

* Gain select
XPgi gainb gain vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNgi gainb gain vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The switches and the load behind them set part of both poles, and that part moves with the
* transistor corner, which the timer does not copy. At 4 um the low-pass pole sat 7.8 % higher at
* ff than at ss for the same R and C, at 12 um 4.4 %. Wider switches add junctions that move with
* the corner too (3.7 % at 24 um) and pull the pole down.
Xshp thp gainb olp vdd filter_pswitch w=12
Xshm thm gainb olm vdd filter_pswitch w=12
Xslp tlp gain olp vdd filter_pswitch w=12
Xslm tlm gain olm vdd filter_pswitch w=12
* Always on, so the band path sees the same switch as the low-pass path. At 18 um the band pole
* moves by 0.4 % between ss and ff at the same R and C, against 5.7 % at 6 um.
Xsbp dbp vss obp vdd filter_pswitch w=18
Xsbm dbm vss obm vdd filter_pswitch w=18

* Low-pass fixed capacitors
* Sized with the timer so that the codes it finds hold the pole at every corner (1 at ss, 5 at tt,
* 12 at ff), with a first step under 6 %.
XClfa dlp vss sky130_fd_pr__cap_mim_m3_1 w=7.715 l=7.715
XClfb dlm vss sky130_fd_pr__cap_mim_m3_1 w=7.715 l=7.715

* Low-pass trim bank
* Bit 0 is the unit and each higher bit one square plate of a little over twice the area below
* it, which widens the range without a larger first step. Bits above the unit are single
* plates, because small plates spread more over the corners with the MIM edge bias.
Xlt0 dlp dlm rc_trim0 vss filter_trim_bit side=2.332 w=0.42
Xlt1 dlp dlm rc_trim1 vss filter_trim_bit side=3.436 w=0.42
Xlt2 dlp dlm rc_trim2 vss filter_trim_bit side=4.945 w=0.5
Xlt3 dlp dlm rc_trim3 vss filter_trim_bit side=7.181 w=1

* Low-pass half-rate bank
* Copies of the trim bits behind half, and one plate for the fixed part and the node parasitics.
* Behind two series switches a copy adds less than its trim plate, so the copies are larger by
* 17 to 33 % (most on the small bits), sized on the half-rate poles at the codes found at ss,
* tt and ff.
Xlhf dlp dlm half vss filter_trim_bit side=10.461 w=2
Xlh0 dlp dlm half rc_trim0 vss filter_half_bit side=2.715 w=0.84
Xlh1 dlp dlm half rc_trim1 vss filter_half_bit side=3.816 w=0.84
Xlh2 dlp dlm half rc_trim2 vss filter_half_bit side=5.383 w=1
Xlh3 dlp dlm half rc_trim3 vss filter_half_bit side=7.779 w=2

* Band fixed capacitors
* Centred on the low-pass pole at the codes found, with the 18 um output switch. The band pole
* once sat 2 % below the low-pass pole at tt, so a ramp one code high took it out of the 5 % first.
XCbfa dbp vss sky130_fd_pr__cap_mim_m3_1 w=12.171 l=12.171
XCbfb dbm vss sky130_fd_pr__cap_mim_m3_1 w=12.171 l=12.171

* Band trim bank
Xbt0 dbp dbm rc_trim0 vss filter_trim_bit side=2.978 w=0.5
Xbt1 dbp dbm rc_trim1 vss filter_trim_bit side=4.39 w=0.75
Xbt2 dbp dbm rc_trim2 vss filter_trim_bit side=6.465 w=1.5
Xbt3 dbp dbm rc_trim3 vss filter_trim_bit side=9.226 w=3

* Band half-rate bank
* The output switch and the detector load take a larger share off the band pole at full rate
* than at half rate, so these copies are larger than the low-pass ones, by 50 to 73 %.
Xbhf dbp dbm half vss filter_trim_bit side=13.801 w=3
Xbh0 dbp dbm half rc_trim0 vss filter_half_bit side=3.963 w=1
Xbh1 dbp dbm half rc_trim1 vss filter_half_bit side=5.532 w=1.5
Xbh2 dbp dbm half rc_trim2 vss filter_half_bit side=7.957 w=3
Xbh3 dbp dbm half rc_trim3 vss filter_half_bit side=11.342 w=6

* Detector bias
* 10 uA into a copy of the detector device at its own density (nfet L0.5, 1 uA/um), so the
* detector pairs sit at the inversion level where their square law is flattest
XMvm pbn ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Regular pfets at 0.5 uA/um, gm/ID 11 to 15 (pfet L1 table), need about 1.18 V at ss and
* -20 C and leave XMvm 0.53 V of drain. XMvm then has less drain than the reference diode and
* gives 6 to 10 % less current, so the output pfet is 17 um against the diode's 16 um.
XPvd pbn pbn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPvm vbias pbn vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 ad=4.93 as=4.93 pd=34.58 ps=34.58
XMvd vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCvb vbias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Output coupling
* 1 pF and 160 kOhm put the high-pass corner at 1 MHz, under the 4.9 MHz first line of PRBS7 at half rate
XCol olp lpp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCom olm lpm sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCob obp bandp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCoc obm bandm sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRol lpp vbias vss sky130_fd_pr__res_high_po w=0.35 l=160
XRom lpm vbias vss sky130_fd_pr__res_high_po w=0.35 l=160
XRob bandp vbias vss sky130_fd_pr__res_high_po w=0.35 l=160
XRoc bandm vbias vss sky130_fd_pr__res_high_po w=0.35 l=160

* Wire estimates
cwire_dlp dlp vss 4f
cwire_dlm dlm vss 4f
cwire_dbp dbp vss 4f
cwire_dbm dbm vss 4f
cwire_lpp lpp vss 3f
cwire_lpm lpm vss 3f
cwire_bandp bandp vss 3f
cwire_bandm bandm vss 3f
cwire_inp inp vss 5f
cwire_inm inm vss 5f

.ends adapt_filter

* Switched capacitor between the two sides
* The switch sits at the virtual ground between two equal capacitors, so each side sees one
* of them for differential signals, and one switch serves both sides.
.subckt filter_trim_bit p m g vss side=2 w=0.42
XCp p pp sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XCm m mm sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XS pp g mm vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends filter_trim_bit

* Half-rate copy of a trim capacitor
.subckt filter_half_bit p m half trim vss side=2 w=0.84
XCp p pp sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XCm m mm sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XSh pp half mid vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
XSt mid trim mm vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends filter_half_bit

* Output select switch
.subckt filter_pswitch a g b vdd w=2
XP a g b vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends filter_pswitch
