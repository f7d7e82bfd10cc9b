* CITRAL adaptation filter
.subckt adapt_filter inp inm lpp lpm bandp bandm rc_trim0 rc_trim1 rc_trim2 half en ib vdd vss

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
XMtba tba ib vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMtbb tbb ib vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMeba sba en tba vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMebb sbb en tbb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Low-pass pair
* gm/ID 10 at 120 uA, nfet_lvt L0.15 table (30 uA/um), about 6 fF of gate each
XMla dlm inp sla vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlb dlp inm slb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Band pair
* same devices and current as the low-pass pair, so both paths compress alike at 10 m
XMba dbm inp sba vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbb dbp inm sbb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Degeneration
* halves gm for +-150 mV of input at 10 m, same resistor in both pairs
XRsl sla slb vss sky130_fd_pr__res_high_po w=1 l=1.5
XRsb sba sbb vss sky130_fd_pr__res_high_po w=1 l=1.5

* Loads
* gain 1.271 and 1, set by the load ratio alone because the pairs match
XRll vdd dlm vss sky130_fd_pr__res_high_po w=1 l=4.49
XRlr vdd dlp vss sky130_fd_pr__res_high_po w=1 l=4.49
XRbl vdd dbm vss sky130_fd_pr__res_high_po w=1 l=3.16
XRbr vdd dbp vss sky130_fd_pr__res_high_po w=1 l=3.16

* Low-pass fixed capacitors
XClfa dlp vss sky130_fd_pr__cap_mim_m3_1 w=7.33 l=7.33
XClfb dlm vss sky130_fd_pr__cap_mim_m3_1 w=7.33 l=7.33

* Low-pass trim bank
* units of 12 % of the nominal pole capacitance, code 4 at tt, so codes 2 and 7 reach ss and ff
XCl0a dlp cl0a sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75
XCl0b dlm cl0b sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75
XCl1a dlp cl1a sky130_fd_pr__cap_mim_m3_1 w=6.78 l=6.78
XCl1b dlm cl1b sky130_fd_pr__cap_mim_m3_1 w=6.78 l=6.78
XCl2a dlp cl2a sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCl2b dlm cl2b sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
* switch R*C under 10 ps against the 640 ps pole
XSl0a cl0a rc_trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSl0b cl0b rc_trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSl1a cl1a rc_trim1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSl1b cl1b rc_trim1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSl2a cl2a rc_trim2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSl2b cl2b rc_trim2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Low-pass half-rate bank
* a copy of the fixed and trim capacitors behind a second switch, larger by the node parasitics
XChla dlp chla sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
XChlb dlm chlb sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
XShla chla half vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XShlb chlb half vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCh0a dlp ch0a sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75
XCh0b dlm ch0b sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75
XCh1a dlp ch1a sky130_fd_pr__cap_mim_m3_1 w=6.78 l=6.78
XCh1b dlm ch1b sky130_fd_pr__cap_mim_m3_1 w=6.78 l=6.78
XCh2a dlp ch2a sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCh2b dlm ch2b sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XSh0a ch0a half hs0a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSh0b ch0b half hs0b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTh0a hs0a rc_trim0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTh0b hs0b rc_trim0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSh1a ch1a half hs1a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSh1b ch1b half hs1b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTh1a hs1a rc_trim1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTh1b hs1b rc_trim1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSh2a ch2a half hs2a vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSh2b ch2b half hs2b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTh2a hs2a rc_trim2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTh2b hs2b rc_trim2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Band fixed capacitors
XCbfa dbp vss sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCbfb dbm vss sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68

* Band trim bank
XCb0a dbp cb0a sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCb0b dbm cb0b sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCb1a dbp cb1a sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCb1b dbm cb1b sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCb2a dbp cb2a sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85
XCb2b dbm cb2b sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85
XSb0a cb0a rc_trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb0b cb0b rc_trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb1a cb1a rc_trim1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSb1b cb1b rc_trim1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSb2a cb2a rc_trim2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSb2b cb2b rc_trim2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Band half-rate bank
XChba dbp chba sky130_fd_pr__cap_mim_m3_1 w=6.89 l=6.89
XChbb dbm chbb sky130_fd_pr__cap_mim_m3_1 w=6.89 l=6.89
XShba chba half vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XShbb chbb half vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCg0a dbp cg0a sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCg0b dbm cg0b sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCg1a dbp cg1a sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCg1b dbm cg1b sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCg2a dbp cg2a sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85
XCg2b dbm cg2b sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85
XSg0a cg0a half gs0a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSg0b cg0b half gs0b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTg0a gs0a rc_trim0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTg0b gs0b rc_trim0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSg1a cg1a half gs1a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSg1b cg1b half gs1b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTg1a gs1a rc_trim1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTg1b gs1b rc_trim1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSg2a cg2a half gs2a vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSg2b cg2b half gs2b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTg2a gs2a rc_trim2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTg2b gs2b rc_trim2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Detector bias
* 10 uA into a copy of the detector device at its own density (nfet L0.5, 1 uA/um), so the
* detector pairs sit at the inversion level where their square law is flattest
XMvm pbn ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2.5 uA/um at Vsg 0.75 V, pfet_lvt L1 table
XPvd pbn pbn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPvm vbias pbn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMvd vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCvb vbias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Output coupling
* 1 pF and 160 kOhm put the high-pass corner at 1 MHz, under the 4.9 MHz first line of PRBS7 at half rate
XCol dlp lpp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCom dlm lpm sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCob dbp bandp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCoc dbm bandm sky130_fd_pr__cap_mim_m3_1 w=22 l=22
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
