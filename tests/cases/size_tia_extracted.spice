* extracted front end cut down to its header and R_F
.subckt rx_frontend pd vpd tia_out rep_out dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en ib_dac vdd_pin vss
X382 pd tia_out vss sky130_fd_pr__res_high_po w=2 l=3.6
X26 tia_out xtia_xmain_n2 xtia_xmain_xs3_sp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=8 mult=8
.ends
