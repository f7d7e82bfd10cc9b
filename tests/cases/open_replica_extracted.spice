* extracted front end cut down to the replica's R_F, one shunt string and the main R_F
.subckt rx_frontend pd tia_out rep_out dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en ib_dac vdd_pin vss
X382 pd tia_out vss sky130_fd_pr__res_high_po w=2 l=3.6
X2624 net_71_56_216_09 xtia_rep_in vss sky130_fd_pr__res_high_po w=2 l=2.4
X2049 net_67_16_218_69 net_71_56_216_09 vss sky130_fd_pr__res_high_po w=2 l=2.4
X1672 net_67_16_218_69 net_71_56_221_29 vss sky130_fd_pr__res_high_po w=2 l=2.4
X1112 net_71_56_221_29 xtia_rep_amp vss sky130_fd_pr__res_high_po w=2 l=2.4
X1521 net_94_16_228_09 xtia_rep_amp vss sky130_fd_pr__res_high_po w=1 l=25
X3294 net_94_16_228_09 xtia_xreplica_n2 vss sky130_fd_pr__res_high_po w=1 l=25
X127 xtia_rep_amp xtia_xreplica_n2 xtia_xreplica_xs3_sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
C12 xtia_rep_amp vss 19.1f
.ends
