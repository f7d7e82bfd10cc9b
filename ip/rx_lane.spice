* CITRAL lane top level
.subckt rx_lane pd vpd clk_in rstb en dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 code0 code1 code2 code3
+ gain rc_trim0 rc_trim1 rc_trim2 rc_trim3 rc_start rc_done half det_swap int_rst strobe adapt_cmp
+ byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 word_clk vdda vssa vddd vssd

* references
xbias rstb ib_dac ib_ctle ib_post ib_filt ib_det1 ib_det2 ib_timer vdda vssa bias

* data path
xfrontend pd vpd tia_out rep_out dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en ib_dac vdda vssa rx_frontend
xctle tia_out rep_out ctle_outp ctle_outm code0 code1 code2 code3 en ib_ctle vdda vssa ctle
xpostamp ctle_outp ctle_outm post_outp post_outm gain en ib_post vdda vssa postamp
xslicer post_outp post_outm clk_bit q qb vddd vssd slicer

* clock and demultiplexer
xclock clk_in clk_bit rstb vddd vssd clock_buffer
xdemux q clk_bit rstb byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 word_clk vddd vssd demux

* adaptation path
xfilter post_outp post_outm lpp lpm bandp bandm rc_trim0 rc_trim1 rc_trim2 rc_trim3 half gain en ib_filt vdda vssa adapt_filter
* The timer draws its reference only while rc_start is high.
xtimer rc_start rc_done rc_trim0 rc_trim1 rc_trim2 rc_trim3 ib_timer vdda vssa rc_timer
xcompare lpp lpm bandp bandm d1p d1m d2p d2m i1 i2 det_swap int_rst strobe adapt_cmp vdda vssa adapt_comparator
xdetector1 d1p d1m i1 en ib_det1 vdda vssa power_detector
xdetector2 d2p d2m i2 en ib_det2 vdda vssa power_detector

* estimated wire loads between blocks
cwire_tia tia_out vssa 8f
cwire_rep rep_out vssa 8f
cwire_ctlep ctle_outp vssa 6f
cwire_ctlem ctle_outm vssa 6f
cwire_postp post_outp vssa 12f
cwire_postm post_outm vssa 12f
cwire_q q vssd 6f
cwire_clk clk_bit vssd 25f
.ends rx_lane
