Lobrin charge pumps on the bias and ring, currents over vctrl, preset level, offset and power
.param tedge=60p period=8n width=200p vhold=0.77
.param b0=1 b1=1 b2=0 d0=1 d1=0

* SUPPLIES
* The pumps and the ring have their own sources to give pump power and ring tail current.
Vdd vdd 0 {vdd}
Vcp vdd_cp 0 {vdd}
Vring vdd_ring 0 {vdd}

* CONTROLS
* Band 3 and N = 7 unless altered
Vpd pd 0 0
Vpre preset 0 0
Vb0 band0 0 {b0*vdd}
Vb1 band1 0 {b1*vdd}
Vb2 band2 0 {b2*vdd}
Vd0 div0 0 {d0*vdd}
Vd1 div1 0 {d1*vdd}

* PFD-LIKE DRIVE
* Each source feeds two kit inverters, as the PFD's output stage would.
Vusrc usrc 0 dc 0 pulse(0 {vdd} {period} {tedge} {tedge} {width} {period})
Vdsrc dsrc 0 dc 0 pulse(0 {vdd} {period} {tedge} {tedge} {width} {period})
XMu1n upb usrc 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMu1p upb usrc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMu2n up upb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMu2p up upb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMd1n dnb dsrc 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMd1p dnb dsrc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMd2n dn dnb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMd2p dn dnb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* PUMPS, FILTER, BIAS AND RING
Xcp vdd_cp 0 up upb dn dnb p1 p2 vbn band0 band1 band2 div0 div1 preset pd lobrin_cp
Xlf vdd vctrl lobrin_lf
Xbias vdd 0 vctrl vbn vbp pd lobrin_bias
Xring vdd_ring 0 vbn vbp band0 band1 band2 o1p o1n o2p o2n o3p o3n lobrin_ring
Cd1 o2p 0 10f $ output buffer and divider inputs
Cd2 o2n 0 10f
Cd3 o3p 0 10f
Cd4 o3n 0 10f

* OUTPUT ROUTING
* Vam1 and Vam2 read the pump outputs. The 1 Ohm and 1 TOhm resistors are swapped with alter to put
* each output on vctrl (pump 1), on vbp (pump 2, transient only, since the bias cannot take a static I2),
* on the forced vctrl (pump 2 in the sweeps) or on the fixed level vheld (reference sweeps).
Vam1 p1 q1 0
Vam2 p2 q2 0
R1a q1 vctrl 1
R1b q1 vheld 1e12
R2a q2 vforce 1
R2b q2 vheld 1e12
R2c q2 vbp 1e12
Vheld vheld 0 {vhold}

* VCTRL FORCING
* The initial condition and node set keep the preset operating point and the transient on the
* right solution. Without them the solver can find one with vctrl below ground and the bias
* saturated, and at ss the ladder model overflows on the way.
Vforce vforce 0 {vhold}
Rforce vforce vctrl 1
.ic v(vctrl)={vhold}
.nodeset v(vctrl)={vhold}

.control
set num_threads=1
option method=trap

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

* PRESET LEVEL
alter vusrc dc=0
alter vpre dc=1.8
alter rforce 1e12
op
let preset_v = v(vctrl)
echo "preset_v = $&preset_v"
wrdata cp_preset.txt v(vctrl)
wrdata cp_held.txt v(vheld)

* LOCKED PULSES
* Equal 200 ps up and dn pulses each reference period, as in lock. vctrl starts at
* vhold through 10 MOhm, which leaks under 1 nA over the run, so its drift is the pump's net charge.
alter vpre dc=0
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
.endc
.end
