Lobrin charge pumps on the bias and ring, preset level and settling, currents over vctrl, offset and power
.param tedge=60p period=8n width=200p vhold=0 ramp=0
.param b0=1 b1=1 b2=0 d0=1 d1=0

* SUPPLIES
* The pumps and the ring have their own sources to give pump power and ring tail current. With
* ramp = 1 the supplies rise over the first 100 ns, as at power-up, and the ring's stays off.
Vdd vdd 0 dc {vdd} pwl(0 {vdd * (1 - ramp)} 100n {vdd})
Vcp vdd_cp 0 dc {vdd} pwl(0 {vdd * (1 - ramp)} 100n {vdd})
Vring vdd_ring 0 {vdd * (1 - ramp)}

* CONTROLS
* Band 3 and N = 7 unless altered. At power-up pd and preset rise with the supply, and pd falls at 200 ns.
Vpd pd 0 dc 0 pwl(0 0 100n {vdd * ramp} 200n {vdd * ramp} 200.1n 0)
Vpre preset 0 dc 0 pwl(0 0 100n {vdd * ramp})
Vb0 band0 0 {b0*vdd}
Vb1 band1 0 {b1*vdd}
Vb2 band2 0 {b2*vdd}
Vd0 div0 0 {d0*vdd}
Vd1 div1 0 {d1*vdd}

* PFD-LIKE DRIVE
* Each source feeds two kit inverters, as the PFD's output stage would.
Vusrc usrc 0 dc 0 pulse(0 {vdd * (1 - ramp)} {period} {tedge} {tedge} {width} {period})
Vdsrc dsrc 0 dc 0 pulse(0 {vdd * (1 - ramp)} {period} {tedge} {tedge} {width} {period})
XMu1n upb usrc 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMu1p upb usrc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMu2n up upb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMu2p up upb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMd1n dnb dsrc 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMd1p dnb dsrc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMd2n dn dnb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMd2p dn dnb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* PUMPS, FILTER, BIAS AND RING
Xcp vdd_cp 0 up upb dn dnb p1 vbp vbn p2 band0 band1 band2 div0 div1 preset pd lobrin_cp
Xlf vdd vctrl lobrin_lf
Xbias vdd 0 vctrl vbn vbp rep pd lobrin_bias
Xring vdd_ring 0 vbn vbp band0 band1 band2 o1p o1n o2p o2n o3p o3n lobrin_ring
Cd1 o2p 0 10f $ output buffer and divider inputs
Cd2 o2n 0 10f
Cd3 o3p 0 10f
Cd4 o3n 0 10f

* OUTPUT ROUTING
* Vam1 and Vam2 read the pump outputs. The 1 Ohm and 1 TOhm resistors are swapped with alter to put
* each output on vctrl (pump 1), on the bias replica's output rep (pump 2, transient only, since the bias cannot take a static I2),
* on the forced vctrl (pump 2 in the sweeps) or on the fixed level vheld (reference sweeps).
Vam1 p1 q1 0
Vam2 p2 q2 0
R1a q1 vctrl 1
R1b q1 vheld 1e12
R2a q2 vforce 1
R2b q2 vheld 1e12
R2c q2 rep 1e12
Vheld vheld 0 {vhold}

* VCTRL FORCING
* vhold is 0 V until the pump's own preset level has been read, so that the power-up run starts with
* vctrl at ground like every other node. From then on the initial condition and node set keep the
* operating points and the locked run on the right solution. Without them the solver can find one
* with vctrl below ground and the bias saturated.
Vforce vforce 0 {vhold}
Rforce vforce vctrl 1
.ic v(vctrl)={vhold}
.nodeset v(vctrl)={vhold}
* The kit's poly resistor model lets the idle preset ladder converge far outside the rails, which drives
* mA into vctrl through the off preset switch, so every solve starts with the ladder at the supply.
.nodeset v(xcp.l1)={vdd} v(xcp.l2)={vdd} v(xcp.tap)={vdd} v(xcp.l4)={vdd} v(xcp.l5)={vdd} v(xcp.lb)={vdd}

.control
set num_threads=1
option method=trap

* PRESET LEVEL
* vctrl on the ladder alone, with C1, the bias and the idle pumps as in the top
op
let supply = v(vdd)
set supply = $&supply
alter rforce 1e12
alter r2a 1e12
alter r2c 1
alter vpre dc=$supply
op
let preset_level = v(vctrl)
let preset_ua = -i(vcp) * 1e6
set preset_level = $&preset_level
echo "preset_level = $&preset_level"
echo "preset_ua = $&preset_ua"
wrdata cp_preset.txt v(vctrl)

* PRESET SETTLING
* Every node starts at 0 V and C1 carries vctrl up with the supply. The run starts from there
* rather than from an operating point with pd high, where the solver finds the idle ladder far
* outside the rails. The ring is off, since its oscillation would pace the run, and it still loads
* vbn and vbp with its gates.
alterparam ramp = 1
reset
alter rforce 1e12
alter r2a 1e12
alter r2c 1
save v(vctrl)
tran 1n 3u 0 1n uic
let level = $preset_level
let outside = abs(v(vctrl) - level) gt 0.01 * level
let preset_settle_us = (vecmax(time * outside) - 200n) * 1e6
let preset_end_mv = (v(vctrl)[length(time) - 1] - level) * 1e3
echo "preset_settle_us = $&preset_settle_us"
echo "preset_end_mv = $&preset_end_mv"

* HELD LEVEL
* The sweeps and the locked pulses are taken at the preset level from here on.
alterparam ramp = 0
alterparam vhold = $preset_level
reset
save all

* CURRENTS OVER VCTRL
* Both pumps idle, static up, then static dn, first with the outputs on vctrl and then on vheld, so that each
* current can be compared with the one the pump gives at a comfortable output level. The sweeps
* run downward and stop at 0.46 V, because below it the bias saturates and the DC solution jumps
* between false branches.
dc vforce 1.2 0.46 -0.02
wrdata cp_off.txt i(vring) i(vam1) i(vam2)
alter vusrc dc=1.8
dc vforce 1.2 0.46 -0.02
wrdata cp_up.txt i(vring) i(vam1) i(vam2)
alter vusrc dc=0
alter vdsrc dc=1.8
dc vforce 1.2 0.46 -0.02
wrdata cp_dn.txt i(vring) i(vam1) i(vam2)
alter r1a 1e12
alter r1b 1
alter r2a 1e12
alter r2b 1
dc vforce 1.2 0.46 -0.02
wrdata cp_dn_held.txt i(vring) i(vam1) i(vam2)
alter vdsrc dc=0
dc vforce 1.2 0.46 -0.02
wrdata cp_off_held.txt i(vring) i(vam1) i(vam2)
alter vusrc dc=1.8
dc vforce 1.2 0.46 -0.02
wrdata cp_up_held.txt i(vring) i(vam1) i(vam2)
alter r1a 1
alter r1b 1e12
alter r2b 1e12
alter r2c 1

* LOCKED PULSES
* Equal 200 ps up and dn pulses each reference period, as in lock. vctrl starts at
* vhold through 10 MOhm, which leaks under 1 nA over the run, so its drift is the pump's net charge.
alter vusrc dc=0
alter rforce 10e6
tran 10p 88n 0 10p
meas tran vstart avg v(vctrl) from=7n to=8n
meas tran vend avg v(vctrl) from=87n to=88n
meas tran icp avg i(vcp) from=8n to=88n
meas tran ipump avg i(vam1) from=8n to=88n
meas tran vsup avg v(vdd) from=8n to=88n
let power_mw = -icp * vsup * 1e3
let charge_fc = ipump * 8n * 1e15
let drift_mv = (vend - vstart) * 1e3
echo "power_mw = $&power_mw"
echo "charge_fc = $&charge_fc"
echo "drift_mv = $&drift_mv"
wrdata cp_charge.txt charge_fc
let held_v = v(vheld)[0]
wrdata cp_held.txt held_v
.endc
.end
