* CITRAL 1:8 demultiplexer
.subckt demux d clk_bit rstb byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 word_clk vdd vss

* Buffer the reset
* min inverter, the pin sees 1.3 um of gate
Xreset1 rstb reset_n vdd vss demux_inv wn=0.42 wp=0.84
* fanout 4 into 21 reset gate pairs (18 um)
Xreset2 reset_n reset vdd vss demux_inv wn=1.5 wp=3.0

* Derive the shift clock
* Three inversions make the register sample d on the falling clk_bit edge. Their delay (0.14 to 0.23 ns)
* puts the sampling point near 0.7 UI after the slicer's clock edge, the middle of q's valid time
* for a clock-to-q of 100 to 400 ps, and it tracks the slicer over the corners.
* min inverter, clk_bit load kept small
Xshift1 clk_bit shift_n1 vdd vss demux_inv wn=0.42 wp=0.84
* fanout 4 from the first stage
Xshift2 shift_n1 shift_n2 vdd vss demux_inv wn=0.84 wp=1.68
* fanout 4 into 8 flip-flops (24 um of clock gate)
Xshift3 shift_n2 shift_clk vdd vss demux_inv wn=2.0 wp=4.0

* Derive the count clock
* min inverter, clk_bit load kept small
Xcount1 clk_bit count_n vdd vss demux_inv wn=0.42 wp=0.84
* fanout 3 into 4 flip-flops (12 um of clock gate)
Xcount2 count_n count_clk vdd vss demux_inv wn=1.2 wp=2.4

* Shift in the bits, s0 holds the latest
Xshift_reg0 d shift_clk reset s0 s0_n vdd vss demux_dff
Xshift_reg1 s0 shift_clk reset s1 s1_n vdd vss demux_dff
Xshift_reg2 s1 shift_clk reset s2 s2_n vdd vss demux_dff
Xshift_reg3 s2 shift_clk reset s3 s3_n vdd vss demux_dff
Xshift_reg4 s3 shift_clk reset s4 s4_n vdd vss demux_dff
Xshift_reg5 s4 shift_clk reset s5 s5_n vdd vss demux_dff
Xshift_reg6 s5 shift_clk reset s6 s6_n vdd vss demux_dff
Xshift_reg7 s6 shift_clk reset s7 s7_n vdd vss demux_dff

* Divide by 8
* A four-stage Johnson counter keeps every output one clock-to-q from clk_bit. Reset clears it to 0000,
* because an illegal state (0100) would circulate for ever.
Xjohnson1 johnson4_n count_clk reset johnson1 johnson1_n vdd vss demux_dff
Xjohnson2 johnson1 count_clk reset johnson2 johnson2_n vdd vss demux_dff
Xjohnson3 johnson2 count_clk reset johnson3 johnson3_n vdd vss demux_dff
Xjohnson4 johnson3 count_clk reset byte_clk johnson4_n vdd vss demux_dff

* Derive the load clock
* Three inversions make the parallel register load on the falling byte_clk edge.
* fanout 2 from the counter output
Xload1 byte_clk load_n1 vdd vss demux_inv wn=0.6 wp=1.2
* fanout 2
Xload2 load_n1 load_n2 vdd vss demux_inv wn=1.2 wp=2.4
* fanout 4 into 8 flip-flops (24 um of clock gate)
Xload3 load_n2 load_clk vdd vss demux_inv wn=2.0 wp=4.0

* Load the parallel register, byte0 takes the earliest bit
Xbyte_reg0 s7 load_clk reset byte0 byte0_n vdd vss demux_dff
Xbyte_reg1 s6 load_clk reset byte1 byte1_n vdd vss demux_dff
Xbyte_reg2 s5 load_clk reset byte2 byte2_n vdd vss demux_dff
Xbyte_reg3 s4 load_clk reset byte3 byte3_n vdd vss demux_dff
Xbyte_reg4 s3 load_clk reset byte4 byte4_n vdd vss demux_dff
Xbyte_reg5 s2 load_clk reset byte5 byte5_n vdd vss demux_dff
Xbyte_reg6 s1 load_clk reset byte6 byte6_n vdd vss demux_dff
Xbyte_reg7 s0 load_clk reset byte7 byte7_n vdd vss demux_dff

* Divide by 2
* min inverter on the counter output
Xword1 byte_clk word_n vdd vss demux_inv wn=0.42 wp=0.84
* fanout 2 into one flip-flop
Xword2 word_n word_count_clk vdd vss demux_inv wn=0.6 wp=1.2
Xword_reg word_n_toggle word_count_clk reset word_clk word_n_toggle vdd vss demux_dff

* Add estimated wire loads
cwire_shift_clk shift_clk vss 12f
cwire_count_clk count_clk vss 6f
cwire_load_clk load_clk vss 12f
cwire_byte_clk byte_clk vss 3f
cwire_reset reset vss 15f
cwire_s0 s0 vss 1f
cwire_s1 s1 vss 1f
cwire_s2 s2 vss 1f
cwire_s3 s3 vss 1f
cwire_s4 s4 vss 1f
cwire_s5 s5 vss 1f
cwire_s6 s6 vss 1f
cwire_s7 s7 vss 1f
cwire_byte0 byte0 vss 3f
cwire_byte1 byte1 vss 3f
cwire_byte2 byte2 vss 3f
cwire_byte3 byte3 vss 3f
cwire_byte4 byte4 vss 3f
cwire_byte5 byte5 vss 3f
cwire_byte6 byte6 vss 3f
cwire_byte7 byte7 vss 3f
cwire_word_clk word_clk vss 3f
.ends demux

* TSPC flip-flop with reset
.subckt demux_dff d clk rstb q q_n vdd vss

* Sample d while clk is low
* two in series, charge x within half a bit
Xp1 p1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* two in series, charge x within half a bit
Xp2 x clk p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* min size, one device pulls x down
Xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Evaluate on the rising edge
* precharge y in half a bit
Xp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 2x min, y falls fast to keep the q_n dip small
Xn2 y x n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 2x min, y falls fast to keep the q_n dip small
Xn3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Drive q_n, held high in reset
* 2x min, q_n rises within 80 ps
Xp4 q_n y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Stage three discharges q_n until y has fallen, so its stack is kept narrow to limit that dip.
* min size, limits the q_n dip
Xn4 q_n clk n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min size, limits the q_n dip
Xn5 n3 y n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min size, reset cuts the stack
Xn6 n4 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min size, holds q_n high with no clock
Xp5 q_n rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Buffer q
* drives 10 fF of logic input plus wire in under 100 ps
Xp6 q q_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives 10 fF of logic input plus wire in under 100 ps
Xn7 q q_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends demux_dff

* Inverter
* Stages are sized for a fanout near 4 from an inverter delay run (FO4 74 ps tt, 100 ps ss, 57 ps ff).
.subckt demux_inv a y vdd vss wn=0.42 wp=0.84
* width set by the instance, p twice n for equal edges
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* width set by the instance
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends demux_inv
