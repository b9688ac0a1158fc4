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

* STATIC DRIVE
* Each source feeds two kit inverters, as the PFD's output stage would. They hold the pumps idle, up or
* dn through 1 Ohm for the preset run and the level runs, and are cut off for the locked pulses.
Vusrc usrc 0 dc 0 pulse(0 {vdd * (1 - ramp)} {period} {tedge} {tedge} {width} {period})
Vdsrc dsrc 0 dc 0 pulse(0 {vdd * (1 - ramp)} {period} {tedge} {tedge} {width} {period})
XMu1n iupb usrc 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMu1p iupb usrc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMu2n iup iupb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMu2p iup iupb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMd1n idnb dsrc 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMd1p idnb dsrc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMd2n idn idnb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMd2p idn idnb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
Riup iup up 1
Riupb iupb upb 1
Ridn idn dn 1
Ridnb idnb dnb 1

* PFD DRIVE
* For the locked pulses the PFD drives the pumps, fed as in the top by copies of the reference buffer's
* PFD stage and of the divider's output stage with their routes. Both edges are at 4 ns and every 8 ns
* after, and the fb edge is trimmed in the run so that both cross half the supply together at the PFD.
Vref refsrc 0 dc 0 pulse(0 {vdd * (1 - ramp)} 4n 80p 80p 3.92n 8n)
XMr1n refm refsrc 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMr1p refm refsrc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMr2n ref_pfd refm 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr2p ref_pfd refm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_ref_pfd ref_pfd 0 10f $ route, as in the top
Vfb fbsrc 0 dc 0 pulse(0 {vdd * (1 - ramp)} 4n 80p 80p 3.92n 8n)
XMf1n fbm fbsrc 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMf1p fbm fbsrc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMf2n fb fbm 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMf2p fb fbm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMln fbl fb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ input of the logic
XMlp fbl fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cw_fb fb 0 17f $ route, as in the top, and the divider's own wire
Xpfd vdd 0 ref_pfd fb pup pupb pdn pdnb lobrin_pfd
Rpup pup up 1e12
Rpupb pupb upb 1e12
Rpdn pdn dn 1e12
Rpdnb pdnb dnb 1e12

* PUMPS, FILTER, BIAS AND RING
Xcp vdd_cp 0 up upb dn dnb p1 vbp vbn p2 band0 band1 band2 div0 div1 preset pd lobrin_cp
Xlf vdd vctrl lobrin_lf
Xbias vdd 0 vctrl vbn vbp rep pd lobrin_bias
Xring vdd_ring 0 vbn vbp band0 band1 band2 o1p o1n o2p o2n o3p o3n lobrin_ring
Cd1 o2p 0 10f $ output buffer and divider inputs
Cd2 o2n 0 10f
Cd3 o3p 0 10f
Cd4 o3n 0 10f
Xvmon vdd 0 vctrl vlow vhigh pd lobrin_vmon
Cw_vctrl vctrl 0 15f $ route, as in the top
Cw_vbn vbn 0 20f $ route, as in the top
Cw_vbp vbp 0 20f $ route, as in the top

* OUTPUT ROUTING
* Vam1 and Vam2 read the pump outputs. The 1 Ohm and 1 TOhm resistors are swapped with alter to put
* each output on vctrl (pump 1), on the bias replica's output rep (pump 2, transient only, since the bias cannot take a static I2),
* on the forced vctrl (pump 2 in the level runs) or on the fixed level vheld (reference levels).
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
* with vctrl below ground and the bias saturated. The level runs give Vforce a PWL of their own.
Vforce vforce 0 dc {vhold} pwl(0 {vhold} 1 {vhold})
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
* vbn and vbp with its gates. The pulse sources have no amplitude here, and they are pushed out past
* the end of the run, since their breakpoints alone made the run four times as long.
alterparam ramp = 1
reset
alter rforce 1e12
alter r2a 1e12
alter r2c 1
alter @vref[pulse] = [ 0 0 1 80e-12 80e-12 3.92e-9 8e-9 ]
alter @vfb[pulse] = [ 0 0 1 80e-12 80e-12 3.92e-9 8e-9 ]
alter @vusrc[pulse] = [ 0 0 1 60e-12 60e-12 200e-12 8e-9 ]
alter @vdsrc[pulse] = [ 0 0 1 60e-12 60e-12 200e-12 8e-9 ]
save v(vctrl)
tran 1n 3u 0 1n uic
let level = $preset_level
let outside = abs(v(vctrl) - level) gt 0.01 * level
let preset_settle_us = (vecmax(time * outside) - 200n) * 1e6
let preset_end_mv = (v(vctrl)[length(time) - 1] - level) * 1e3
echo "preset_settle_us = $&preset_settle_us"
echo "preset_end_mv = $&preset_end_mv"

* HELD LEVEL
* The locked pulses and the level runs are taken at the preset level from here on.
alterparam ramp = 0
alterparam vhold = $preset_level
reset
save all

* LOCKED PULSES
* The PFD at zero phase error, as in lock. vctrl starts at vhold through 10 MOhm, which leaks under
* 1 nA over the run, so its drift is the pump's net charge. A short run first reads how far the fb
* edge lags at the PFD, and the fb source is moved by as much. The first reference period settles
* the PFD and is left out.
alter r2a 1e12
alter r2c 1
alter vusrc dc=0
alter rforce 10e6
alter riup 1e12
alter riupb 1e12
alter ridn 1e12
alter ridnb 1e12
alter rpup 1
alter rpupb 1
alter rpdn 1
alter rpdnb 1
let half = $supply / 2
set half = "$&half"
tran 10p 6n 0 10p
meas tran tref when v(ref_pfd)=$half rise=1
meas tran tfb when v(fb)=$half rise=1
let fb_delay = 4e-9 - (tfb - tref)
alter @vfb[pulse] = [ 0 $supply $&fb_delay 80e-12 80e-12 3.92e-9 8e-9 ]
tran 10p 92n 0 10p
meas tran tref2 when v(ref_pfd)=$half rise=6
meas tran tfb2 when v(fb)=$half rise=6
let skew_ps = (tfb2 - tref2) * 1e12
echo "skew_ps = $&skew_ps"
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

* CURRENTS OVER VCTRL
* Both pumps idle, static up, then static dn, first with the outputs on vctrl and then on vheld, so that each
* current can be compared with the one the pump gives at a comfortable output level. Each is a slow
* transient in which vforce rises from just above 0.42 V to the supply in 20 mV levels of 10 ms, and the
* post takes the end of each level. A DC sweep here solves almost every point cold and costs ten times
* as long. The pump mirror gates settle with time constants up to about 1.5 ms below the low edge, and
* the post fails a level that has not settled. Gear integration keeps the long steps free of ringing.
* The ring stays at its balanced point, as in a DC sweep, so i(vring) still reads the static tail
* current, and the post checks that it has settled too. The reference, fb and static drive pulses are pushed out past the end of the
* run, since their edges would pace it, and the static drive's DC value follows its pulse, since the
* operating point takes the DC value. The ladder tap goes into each file, so that the post can reject
* a sample where the pump's idle ladder has left the supply.
reset
delete all
save v(vforce) i(vring) i(vam1) i(vam2) v(xcp.tap)
set wr_singlescale
option method=gear
alter @vref[pulse] = [ 0 0 1 80e-12 80e-12 3.92e-9 8e-9 ]
alter @vfb[pulse] = [ 0 0 1 80e-12 80e-12 3.92e-9 8e-9 ]
alter @vusrc[pulse] = [ 0 0 1 60e-12 60e-12 200e-12 8e-9 ]
alter @vdsrc[pulse] = [ 0 0 1 60e-12 60e-12 200e-12 8e-9 ]

* vforce starts at the preset level, where the initial condition holds vctrl for the operating point
let count = floor(($supply - 0.42)/0.02 + 1e-6) + 1
let base = $supply - 0.02*(count - 1)
set count = $&count
set levels = ( 0 $preset_level )
let k = 0
while k < $count
  let level = base + 0.02*k
  let t0 = k*10m + 100u
  let t1 = (k + 1)*10m
  set levels = ( $levels $&t0 $&level $&t1 $&level )
  let k = k + 1
end
let stop = k*10m
set window_stop = $&stop
alter @vforce[pwl] = [ $levels ]

tran 100u $window_stop 0 2m
wrdata cp_off.txt v(vforce) i(vring) i(vam1) i(vam2) v(xcp.tap)
alter vusrc dc=$supply
alter @vusrc[pulse] = [ $supply $supply 1 60e-12 60e-12 200e-12 8e-9 ]
tran 100u $window_stop 0 2m
wrdata cp_up.txt v(vforce) i(vring) i(vam1) i(vam2) v(xcp.tap)
alter vusrc dc=0
alter @vusrc[pulse] = [ 0 0 1 60e-12 60e-12 200e-12 8e-9 ]
alter vdsrc dc=$supply
alter @vdsrc[pulse] = [ $supply $supply 1 60e-12 60e-12 200e-12 8e-9 ]
tran 100u $window_stop 0 2m
wrdata cp_dn.txt v(vforce) i(vring) i(vam1) i(vam2) v(xcp.tap)
alter r1a 1e12
alter r1b 1
alter r2a 1e12
alter r2b 1
tran 100u $window_stop 0 2m
wrdata cp_dn_held.txt v(vforce) i(vring) i(vam1) i(vam2) v(xcp.tap)
alter vdsrc dc=0
alter @vdsrc[pulse] = [ 0 0 1 60e-12 60e-12 200e-12 8e-9 ]
tran 100u $window_stop 0 2m
wrdata cp_off_held.txt v(vforce) i(vring) i(vam1) i(vam2) v(xcp.tap)
alter vusrc dc=$supply
alter @vusrc[pulse] = [ $supply $supply 1 60e-12 60e-12 200e-12 8e-9 ]
tran 100u $window_stop 0 2m
wrdata cp_up_held.txt v(vforce) i(vring) i(vam1) i(vam2) v(xcp.tap)
.endc
.end
