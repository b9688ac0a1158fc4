.subckt lobrin_rail vdd vss vdd_inj

* SERIES RESISTOR
XR1 vdd vdd_inj vss sky130_fd_pr__res_high_po w=5.73 l=4.0 $ 300 ohm at tt with its head, 105 mV drop at 0.35 mA
Cw1 vdd_inj vss 20f $ wire, estimate

* FILTER CAPACITOR
XC1 vdd_inj vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=256 $ 465 pF on 0.23 mm2, corner 1.6 MHz at ff with low res and cap

.ends lobrin_rail
