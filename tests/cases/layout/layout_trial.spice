* trial
.subckt layout_trial d g vss vdd gp ls ld lg ra rb pa pb ct cb dg bt
xn d g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4
xp d gp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=2
xl ld lg ls vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=2
xr1 ra r1 vss sky130_fd_pr__res_high_po w=1 l=3
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=1 l=3
xr3 r2 rb vss sky130_fd_pr__res_high_po w=1 l=3
xrp pa pb vss sky130_fd_pr__res_high_po w=2 l=2.4 m=2
xc ct cb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4
xd vss dg vss vss sky130_fd_pr__nfet_01v8 w=20 l=5
xb bt vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends
