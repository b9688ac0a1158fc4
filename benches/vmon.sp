Lobrin vctrl monitor, trip points against the pump tuning window
.param vhold=0.77 b0=1 b1=1 b2=0 d0=1 d1=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vvm vdd_vm 0 {vdd}

* CONTROLS
* Band 3 and N = 7, preset off
Vpd pd 0 0
Vpdvm pdvm 0 0
Vpre preset 0 0
Vb0 band0 0 {b0*vdd}
Vb1 band1 0 {b1*vdd}
Vb2 band2 0 {b2*vdd}
Vd0 div0 0 {d0*vdd}
Vd1 div1 0 {d1*vdd}

* STATIC PUMP DRIVE
* Each source feeds two kit inverters, as the PFD's output stage would.
Vusrc usrc 0 0
Vdsrc dsrc 0 0
XMu1n upb usrc 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMu1p upb usrc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMu2n up upb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMu2p up upb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMd1n dnb dsrc 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMd1p dnb dsrc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMd2n dn dnb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMd2p dn dnb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* PUMPS, BIAS AND MONITOR
* The pumps and bias are here to find the tuning window, as in the cp bench. The ring only
* loads vbn and vbp with gates, which a DC sweep does not see, so it is left out.
Xcp vdd 0 up upb dn dnb p1 vbp vbn p2 band0 band1 band2 div0 div1 preset pd lobrin_cp
Xbias vdd 0 vctrl vbn vbp rep pd lobrin_bias
Xvmon vdd_vm 0 vctrl vlow vhigh pdvm lobrin_vmon

* LOGIC LOADS
* A minimum kit inverter on each flag, about 2 fF
XMlln vll vlow 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMllp vll vlow vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMlhn vlh vhigh 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMlhp vlh vhigh vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* OUTPUT ROUTING
* As in the cp bench: Vam1 and Vam2 read the pump outputs, and the resistor pairs are swapped
* with alter to put the outputs on the forced vctrl or on the fixed level vheld.
Vam1 p1 q1 0
Vam2 p2 q2 0
R1a q1 vforce 1
R1b q1 vheld 1e12
R2a q2 vforce 1
R2b q2 vheld 1e12
Vheld vheld 0 {vhold}
Vforce vforce 0 {vhold}
Rforce vforce vctrl 1

.control
set num_threads=1

* MONITOR POWER
* Taken at vhold with the pumps idle, then with pd high
op
let power_mw = -i(vvm) * v(vdd_vm) * 1e3
echo "power_mw = $&power_mw"
let vsupply = v(vdd)
set supply = $&vsupply
alter vpdvm dc=1.8
op
let pd_ua = -i(vvm) * 1e6
echo "pd_ua = $&pd_ua"
alter vpdvm dc=0

* TRIP POINTS
* A DC sweep stands for a slow ramp. The comparators have no positive feedback, so a downward sweep
* would give the same points. A 15 mV sweep finds each trip, and a 3 mV sweep over that interval and a
* step either side places it, on the grid of a 3 mV sweep from 0.46 V.
dc vforce 0.46 1.15 0.015
wrdata vmon_sweep.txt v(vlow) v(vhigh)
let half = $supply/2
meas dc low_coarse when v(vlow)=$&half fall=1
meas dc high_coarse when v(vhigh)=$&half rise=1
let low_start = 0.46 + 0.015*floor((low_coarse - 0.46)/0.015) - 0.003
let low_stop = low_start + 0.022
let high_start = 0.46 + 0.015*floor((high_coarse - 0.46)/0.015) - 0.003
let high_stop = high_start + 0.022
set low_from = $&low_start
set low_to = $&low_stop
set high_from = $&high_start
set high_to = $&high_stop
dc vforce $low_from $low_to 0.003
wrdata vmon_fine_low.txt v(vlow) v(vhigh)
dc vforce $high_from $high_to 0.003
wrdata vmon_fine_high.txt v(vlow) v(vhigh)

* TUNING WINDOW
* The same sweeps as in the cp bench. The monitor is powered down for them, since its
* comparators slow every DC point and the window does not depend on them.
alter vpdvm dc=1.8
dc vforce 1.2 0.46 -0.02
wrdata cp_off.txt i(vdd) i(vam1) i(vam2)
alter vusrc dc=1.8
dc vforce 1.2 0.46 -0.02
wrdata cp_up.txt i(vdd) i(vam1) i(vam2)
alter vusrc dc=0
alter vdsrc dc=1.8
dc vforce 1.2 0.46 -0.02
wrdata cp_dn.txt i(vdd) i(vam1) i(vam2)
alter r1a 1e12
alter r1b 1
alter r2a 1e12
alter r2b 1
dc vforce 1.2 0.46 -0.02
wrdata cp_dn_held.txt i(vdd) i(vam1) i(vam2)
alter vdsrc dc=0
dc vforce 1.2 0.46 -0.02
wrdata cp_off_held.txt i(vdd) i(vam1) i(vam2)
alter vusrc dc=1.8
dc vforce 1.2 0.46 -0.02
wrdata cp_up_held.txt i(vdd) i(vam1) i(vam2)
.endc
.end
