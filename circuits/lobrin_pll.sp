.subckt lobrin_pll vdd vss ref clk_out fb det vlow vhigh band0 band1 band2 dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 inj_en div0 div1 preset pd

* RAIL AND REFERENCE
Xrail vdd vss vdd_inj lobrin_rail
Xrefbuf vdd_inj vss ref ref_pfd ref_dly lobrin_refbuf

* PHASE DETECTOR AND PUMPS
Xpfd vdd vss ref_pfd fb up upb dn dnb lobrin_pfd
Xcp vdd vss up upb dn dnb vctrl vbp vbn rep band0 band1 band2 div0 div1 preset pd lobrin_cp
Xlf vdd vctrl lobrin_lf

* BIAS AND MONITOR
Xbias vdd vss vctrl vbn vbp rep pd lobrin_bias
Xvmon vdd vss vctrl vlow vhigh pd lobrin_vmon

* RING AND INJECTION
Xring vdd vss vbn vbp band0 band1 band2 o1p o1n o2p o2n o3p o3n lobrin_ring
Xinj vdd vss o1p o1n pulse pulseb vbn inj_en lobrin_inj

* INJECTION TIMING
Xdly vdd_inj vss ref_dly dly_out vbn dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 pd lobrin_dly
Xpgen vdd vdd_inj vss dly_out pulse pulseb vbn vbp band0 band1 band2 pd lobrin_pgen
Xdet vdd vss o2p o2n o3p o3n pulse pulseb det pd lobrin_det

* OUTPUT BUFFERS AND DIVIDER
Xd2c_clk vdd vss o2p o2n clk_out pd lobrin_d2c
Xd2c_div vdd vss o3p o3n div_clk pd lobrin_d2c
Xdiv vdd vss div_clk div0 div1 fb pd lobrin_div

* WIRES BETWEEN BLOCKS
* Routes across the macro, about 100 to 200 um each on metal 2 or 3.
Cw_vctrl vctrl vss 15f $ wire, estimate
Cw_vbn vbn vss 20f $ wire, estimate
Cw_vbp vbp vss 20f $ wire, estimate
Cw_ref_pfd ref_pfd vss 10f $ wire, estimate
Cw_ref_dly ref_dly vss 10f $ wire, estimate
Cw_fb fb vss 15f $ wire, estimate
Cw_pulse pulse vss 8f $ wire, estimate
Cw_pulseb pulseb vss 8f $ wire, estimate
Cw_div_clk div_clk vss 8f $ wire, estimate
.ends lobrin_pll
