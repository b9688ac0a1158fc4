.subckt lobrin_lf vdd vctrl

* LOOP CAPACITOR
* Eleven plates of 30 x 30 um give 20 pF. The top plate is on vctrl and the bottom plate on vdd, so its parasitic sits on the supply.
XC1 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
Cw1 vctrl vdd 10f $ wire, estimate
.ends lobrin_lf
