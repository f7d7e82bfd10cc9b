* extracted front end in the form that tools/merge_parallel.py writes, cut down for the noise groups
.subckt rx_frontend pd tia_out rep_out dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en ib_dac vdd_pin vss
X382 pd tia_out vss sky130_fd_pr__res_high_po w=2 l=3.6
X26 tia_out xtia_xmain_n2 xtia_xmain_xs3_sp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=8 mult=8
X0 vss ib_dac xdac_du1 vss sky130_fd_pr__nfet_01v8 w=1.06 l=2 m=32 mult=32
X83 pd xdac_pedg xdac_peds vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=16 mult=16
X2624 net_71_56_216_09 xtia_rep_in vss sky130_fd_pr__res_high_po w=2 l=2.4
X2049 net_67_16_218_69 net_71_56_216_09 vss sky130_fd_pr__res_high_po w=2 l=2.4
X1303 pd enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2
X85 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
X1 vdd vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5 m=720 mult=720
X23 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=2 m=85 mult=85
C1 pd vss 52.5f
.ends
