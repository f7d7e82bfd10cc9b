* CITRAL slicer
.subckt slicer inp inm clk q qb vdd vss

* Clocked tail
* same width as one input device
XMtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input pair
* 4 um keeps the differential kickback near 3 % of the 50 m signal behind the postamp's 833 Ohm
* regular: 5 mV resolves to q in 374 ps at ss and 390 ps at ss and -20 C (363 and 379 ps with lvt)
XMinp drain_p inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinm drain_m inm tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Regenerative latch
* half the input width
XMlnp sense_p sense_m drain_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnm sense_m sense_p drain_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpp sense_p sense_m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpm sense_m sense_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Precharge
* A residue of 20 mV on the sense nodes at the end of precharge acted as a memory of the
* last decision, so the precharge devices are wide and an equalizer shorts the sense nodes.
XMrsp sense_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMrsm sense_m clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMrdp drain_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMrdm drain_m clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMeq sense_p clk sense_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sense buffers
* Switching near 0.8 V, below the common-mode dip of the sense nodes, so that both sides never
* trip together. The buffers also load the sense nodes equally whatever state the latch holds.
XMsp1 set sense_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsn1 set sense_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsp2 reset sense_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsn2 reset sense_m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output latch
* Set and reset pull one side down against the 2 um latch PMOS, two gate delays after the
* sense node. A NAND latch took four gate delays for a falling q and missed 400 ps at ss.
XMset qb set vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMreset q reset vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqn q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbn qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads
Cwire_sense_p sense_p vss 1f
Cwire_sense_m sense_m vss 1f
Cwire_q q vss 3f
Cwire_qb qb vss 3f
.ends slicer
