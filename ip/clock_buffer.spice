* CITRAL clock buffer
.subckt clock_buffer clk_in clk_bit rstb vdd vss

* Gate with rstb
* The 50 Ohm clock source drives 40 fF here with a 2 ps time constant, so the chain needs only
* two stages. clk_in sits on the NMOS next to the output because it is the late input.
XMgp1 gated_n clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMgp2 gated_n rstb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMgn1 gated_n clk_in stack vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMgn2 stack rstb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Driver
* Wp/Wn 2 is the FO4 minimum of the inverter delay table at every corner
XMdp clk_bit gated_n vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
XMdn clk_bit gated_n vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* Wire loads
Cwire_clk_in clk_in vss 5f
Cwire_gated_n gated_n vss 5f
Cwire_clk_bit clk_bit vss 20f
.ends clock_buffer
