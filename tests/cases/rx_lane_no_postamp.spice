* lane top level without a postamplifier
.subckt rx_lane pd clk_in rstb en vdda vssa vddd vssd
xbias rstb ib_dac ib_ctle ib_post ib_filt ib_det1 ib_det2 vdda vssa bias
xfilter ctle_outp ctle_outm lpp lpm bandp bandm rc_trim0 rc_trim1 rc_trim2 rc_trim3 half gain en ib_filt vdda vssa adapt_filter
.ends rx_lane
