Lobrin vctrl monitor, trip points against the pump tuning window
.param b0=1 b1=1 b2=0 d0=1 d1=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vvm vdd_vm 0 {vdd}

* CONTROLS
* Band 3 and N = 7, preset held for the first operating point
Vpd pd 0 0
Vpdvm pdvm 0 0
Vpre preset 0 {vdd}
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
* with alter to put the outputs on the forced vctrl, on the fixed level vheld or, for pump 2 while
* the preset level is read, on the bias replica's output rep. Rsource opens the forcing for that read.
Vam1 p1 q1 0
Vam2 p2 q2 0
R1a q1 vforce 1
R1b q1 vheld 1e12
R2a q2 vforce 1
R2b q2 vheld 1e12
R2c q2 rep 1e12
Vheld vheld 0 {vdd/2}
Vforce vsource 0 dc {vdd/2} pwl(0 {vdd/2} 1 {vdd/2})
Rsource vsource vforce 1
Rforce vforce vctrl 1

* IDLE PRESET LADDER
* Every operating point here is solved from a cold start, and the kit's poly resistor model lets the
* idle ladder converge far outside the rails, which drives mA into vctrl through the off preset switch.
* Each solve therefore starts with the ladder at the supply, where it sits while preset is low.
.nodeset v(xcp.l1)={vdd} v(xcp.l2)={vdd} v(xcp.tap)={vdd} v(xcp.l4)={vdd} v(xcp.l5)={vdd} v(xcp.lb)={vdd}

.control
set num_threads=1

* PRESET LEVEL
* vctrl is left to the pump's preset switch, with pump 2 on rep as in the top. The held level and the
* forced vctrl start from it.
alter rsource 1e12
alter r2a 1e12
alter r2c 1
op
let preset_level = v(vctrl)
echo "preset_level = $&preset_level"
wrdata vmon_preset.txt v(vctrl)
set preset = $&preset_level
let vsupply = v(vdd)
set supply = $&vsupply
let count = floor((vsupply - 0.42)/0.02 + 1e-6) + 1
let base = vsupply - 0.02*(count - 1)
set count = $&count
set base = $&base
alter vpre dc=0
alter r2c 1e12
alter r2a 1
alter rsource 1
alter vheld dc=$preset
alter vforce dc=$preset

* MONITOR POWER
* Taken at the preset level with the pumps idle, then with pd high
op
let power_mw = -i(vvm) * v(vdd_vm) * 1e3
echo "power_mw = $&power_mw"
alter vpdvm dc=$supply
op
let pd_ua = -i(vvm) * 1e6
echo "pd_ua = $&pd_ua"
alter vpdvm dc=0

* TRIP POINTS
* vctrl ramps from 0.46 V to 1.70 V over 41.33 ms, slow enough to stand for a DC sweep, in steps of at
* most 1.5 mV, so that each trip falls between close samples. The top lies under the supply at ss and
* above vhigh's trip at ff. The comparators have no positive
* feedback, so a falling ramp would give the same points. The pump outputs sit on the forced vctrl
* here too, so the ladder tap is written for the same check as in the window sweeps.
set wr_singlescale
option method=gear
alter @vforce[pwl] = [ 0 0.46 41.33m 1.70 ]
save v(vsource) v(vlow) v(vhigh) v(xcp.tap) i(vdd) i(vam1) i(vam2)
tran 10u 41.33m 0 50u
wrdata vmon_ramp.txt v(vsource) v(vlow) v(vhigh) v(xcp.tap)

* TUNING WINDOW
* The sweeps of the cp bench as a slow transient. vctrl rises from just above 0.42 V to the supply in
* 20 mV levels of 10 ms, and the post takes the end of each level. Every DC point here would
* be a cold operating point, which costs ten times as long. The pump mirror gates settle with time
* constants up to about 1.5 ms below the low edge, and the post fails a level that has not settled.
* Gear integration keeps the long steps free of ringing. The monitor stays on, as the window does not
* depend on it. The ladder tap goes into each file, so that the post can reject a sample where the
* pump's idle ladder has left the supply.
set levels = ( )
let k = 0
while k < $count
  let level = $base + 0.02*k
  let t0 = k*10m
  let t1 = t0 + 9.9m
  set levels = ( $levels $&t0 $&level $&t1 $&level )
  let k = k + 1
end
let stop = k*10m
set window_stop = $&stop
alter @vforce[pwl] = [ $levels ]
tran 100u $window_stop 0 2m
wrdata cp_off.txt v(vsource) i(vdd) i(vam1) i(vam2) v(xcp.tap)
alter vusrc dc=$supply
tran 100u $window_stop 0 2m
wrdata cp_up.txt v(vsource) i(vdd) i(vam1) i(vam2) v(xcp.tap)
alter vusrc dc=0
alter vdsrc dc=$supply
tran 100u $window_stop 0 2m
wrdata cp_dn.txt v(vsource) i(vdd) i(vam1) i(vam2) v(xcp.tap)
alter r1a 1e12
alter r1b 1
alter r2a 1e12
alter r2b 1
tran 100u $window_stop 0 2m
wrdata cp_dn_held.txt v(vsource) i(vdd) i(vam1) i(vam2) v(xcp.tap)
alter vdsrc dc=0
tran 100u $window_stop 0 2m
wrdata cp_off_held.txt v(vsource) i(vdd) i(vam1) i(vam2) v(xcp.tap)
alter vusrc dc=$supply
tran 100u $window_stop 0 2m
wrdata cp_up_held.txt v(vsource) i(vdd) i(vam1) i(vam2) v(xcp.tap)
.endc
.end
