# Lobrin blocks

Each analog block is one SPICE subcircuit in `circuits/NAME.sp`, named as in the table. Port order is the SPICE order. Logic inputs are CMOS levels on vdd (1 is vdd, 0 is vss). `pd` high turns every current of the block off.

| Subcircuit | Ports | Notes |
|---|---|---|
| lobrin_rail | vdd vss vdd_inj | poly resistor and MIM capacitor, feeds refbuf, delay and pulse generator |
| lobrin_refbuf | vdd_inj vss ref ref_pfd ref_dly | two inverter chains |
| lobrin_pfd | vdd vss ref fb up upb dn dnb | NAND tri-state PFD, up raises the ring frequency |
| lobrin_cp | vdd vss up upb dn dnb vctrl vbp vbn p2 band0 band1 band2 div0 div1 preset pd | cp1 into vctrl, cp2 into p2 (the bias replica output), vbp sets the mirror drains, preset holds vctrl at the tuning window centre (0.45 of vdd) |
| lobrin_lf | vdd vctrl | C1 from vctrl to vdd |
| lobrin_bias | vdd vss vctrl vbn vbp rep pd | replica bias, vbp buffers vctrl, rep is the replica output that pump 2 drives |
| lobrin_vmon | vdd vss vctrl vlow vhigh pd | comparators at 15% and 85% of the tuning window |
| lobrin_ring | vdd vss vbn vbp band0 band1 band2 o1p o1n o2p o2n o3p o3n | three cells, A is o1p |
| lobrin_inj | vdd vss o1p o1n pulse pulseb vbn inj_en | pulls A (o1p) down while pulse is high |
| lobrin_dly | vdd_inj vss in out vbn dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 pd | delay rises with code |
| lobrin_pgen | vdd vdd_inj vss in pulse pulseb vbn vbp band0 band1 band2 pd | pulse on each rising edge of in |
| lobrin_div | vdd vss clk div0 div1 fb pd | divide by 6, 7 or 8 on rising edges of clk |
| lobrin_d2c | vdd vss inp inn out pd | ring levels in, CMOS out |
| lobrin_det | vdd vss o2p o2n o3p o3n pulse pulseb det pd | latch clocked from the pulse, det is 1 when the pulse centre comes before the zero-push point |
| lobrin_pll | vdd vss ref clk_out fb det vlow vhigh band0 band1 band2 dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 inj_en div0 div1 preset pd | the analog top |

Up pulls vctrl down. The loads of the ring are referred to vdd, so a lower vctrl gives more load overdrive, more tail current and a higher frequency.

The clock buffer for clk_out sits on cell 2 (o2p, o2n) and the divider's buffer on cell 3 (o3p, o3n), so each cell carries one extra load: the injection pair on cell 1 and one buffer on each of the others. The detector's inputs load cells 2 and 3.

The control logic `rtl/lobrin_ctrl.sv` drives band, delay code, inj_en, div, preset and pd, and reads fb, det, vlow and vhigh. Its ports and registers are in [registers.md](registers.md). The real-number model of lobrin_pll, `model/lobrin_pll_model.sv`, has the same logic-level ports and takes its parameters from the model bench's fit at each corner.
