Lobrin pumps alone: charge per reference period against phase error, from the PFD with the top's loads

* SUPPLY
Vdd vdd 0 {vdd}

* CONTROLS
* Band 3 and N = 7, so pump 1 carries 2 units and pump 2 carries 9. preset is held only for the first
* operating point, which reads its level, and vctrl starts from that level with the pumps running.
.param vctrl_start = 0.8
Vpd pd 0 0
Vpre preset 0 {vdd}
Vb0 band0 0 {vdd}
Vb1 band1 0 {vdd}
Vb2 band2 0 0
Vd0 div0 0 {vdd}
Vd1 div1 0 0
Vlow low 0 0
Vhigh high 0 {vdd}

* REFERENCE
* 125 MHz from the reference buffer's output stage, first edge at 2 ns.
Vref refsrc 0 pulse(0 {vdd} 2n 80p 80p 3.92n 8n)
XMr1n refm refsrc 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMr1p refm refsrc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMr2n ref_pfd refm 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the buffer's PFD output
XMr2p ref_pfd refm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_ref_pfd ref_pfd 0 10f $ route, as in the top

* FEEDBACK
* Each fb edge is moved from its reference edge by the phase error of that period, in ps:
* 0 0 0 0 50 0 -50 0 100 0 -100 0 200 0 -200 0. The first three periods settle the PFD and pumps.
* The source leads by 50 ps, which the weaker divider stage takes back at tt. The post reads every
* error at the PFD inputs.
Vfb fbsrc 0 pwl(0 0 1.95n 0 2.03n {vdd} 5.95n {vdd} 6.03n 0 9.95n 0 10.03n {vdd} 13.95n {vdd}
+ 14.03n 0 17.95n 0 18.03n {vdd} 21.95n {vdd} 22.03n 0 25.95n 0 26.03n {vdd} 29.95n {vdd}
+ 30.03n 0 34n 0 34.08n {vdd} 38n {vdd} 38.08n 0 41.95n 0 42.03n {vdd} 45.95n {vdd}
+ 46.03n 0 49.9n 0 49.98n {vdd} 53.9n {vdd} 53.98n 0 57.95n 0 58.03n {vdd} 61.95n {vdd}
+ 62.03n 0 66.05n 0 66.13n {vdd} 70.05n {vdd} 70.13n 0 73.95n 0 74.03n {vdd} 77.95n {vdd}
+ 78.03n 0 81.85n 0 81.93n {vdd} 85.85n {vdd} 85.93n 0 89.95n 0 90.03n {vdd} 93.95n {vdd}
+ 94.03n 0 98.15n 0 98.23n {vdd} 102.15n {vdd} 102.23n 0 105.95n 0 106.03n {vdd} 109.95n {vdd}
+ 110.03n 0 113.75n 0 113.83n {vdd} 117.75n {vdd} 117.83n 0 121.95n 0 122.03n {vdd} 125.95n {vdd}
+ 126.03n 0)
XMf1n fbm fbsrc 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMf1p fbm fbsrc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMf2n fb fbm 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the divider's output
XMf2p fb fbm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMln fbl fb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ input of the logic
XMlp fbl fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cw_fb fb 0 17f $ route, as in the top, and the divider's own wire

* PFD AND PUMPS
* The PFD drives the pumps through 1 Ohm. For the operating points that give the DC currents the
* resistors are swapped, and the static levels below drive the pump inputs instead.
Xpfd vdd 0 ref_pfd fb pup pupb pdn pdnb lobrin_pfd
Rup pup up 1
Rupb pupb upb 1
Rdn pdn dn 1
Rdnb pdnb dnb 1
Rsup sup up 1e12
Rsupb supb upb 1e12
Rsdn sdn dn 1e12
Rsdnb sdnb dnb 1e12
Vsup sup 0 0
Vsupb supb 0 {vdd}
Vsdn sdn 0 0
Vsdnb sdnb 0 {vdd}
Xcp vdd 0 up upb dn dnb p1 vbp vbn p2 band0 band1 band2 div0 div1 preset pd lobrin_cp

* OUTPUT ROUTING
* Vam1 and Vam2 read the pump outputs. For the DC currents vctrl is forced and pump 2 is moved from
* rep to a source at the level rep held in the transient, since the bias cannot take a static I2.
Vam1 p1 vctrl 0
Vam2 p2 q2 0
R2a q2 rep 1
R2b q2 vheld2 1e12
Vheld2 vheld2 0 0
Rforce vforce vctrl 1e12
Vforce vforce 0 0

* FILTER, BIAS, MONITOR AND RING
Xlf vdd vctrl lobrin_lf
Xbias vdd 0 vctrl vbn vbp rep pd lobrin_bias
Xvmon vdd 0 vctrl vlow vhigh pd lobrin_vmon
Xring vdd 0 vbn vbp band0 band1 band2 o1p o1n o2p o2n o3p o3n lobrin_ring

* LOADS OF THE TOP
* The pulse generator is left out. It loads vbn through 260 kOhm and vbp with two small gates, and the
* kit's resistor model in its filter overflowed in the operating points of the DC currents.
Xinj vdd 0 o1p o1n low high vbn low lobrin_inj
Xdly vdd 0 low dout vbn low low low low low low low low pd lobrin_dly
Cd1 o2p 0 10f $ output buffer, divider and detector inputs, estimate
Cd2 o2n 0 10f
Cd3 o3p 0 10f
Cd4 o3n 0 10f
Cw_vctrl vctrl 0 15f $ route, as in the top
Cw_vbn vbn 0 20f $ route, as in the top
Cw_vbp vbp 0 20f $ route, as in the top

.ic v(o1p)=1.6 v(o1n)=1.0 v(vctrl)={vctrl_start}
* The kit's poly resistor model lets the idle preset ladder converge far outside the rails, which drives
* mA into vctrl through the off preset switch, so every solve starts with the ladder at the supply.
.nodeset v(xcp.l1)={vdd} v(xcp.l2)={vdd} v(xcp.tap)={vdd} v(xcp.l4)={vdd} v(xcp.l5)={vdd} v(xcp.lb)={vdd}
.options klu
.save v(vdd) v(ref_pfd) v(fb) i(vam1) i(vam2) v(xcp.pm2) v(xcp.gn2_a) v(xcp.gn2_n) v(vctrl) v(rep) v(xcp.y2)

.control
set num_threads=1
option method=trap

* PRESET LEVEL
op
let supply = v(vdd)
set vsupply = "$&supply"
let level = v(vctrl)
echo "preset_v = $&level"

* PULSES
* Steps of 10 ps, since at 20 ps the slopes moved by up to 4 % against a run at 5 ps.
alterparam vctrl_start = $&level
reset
alter vpre dc=0
tran 10p 130n 0 10p
wrdata pumps_tran.txt v(ref_pfd) v(fb) i(vam1) i(vam2) v(xcp.pm2) v(xcp.gn2_a) v(xcp.gn2_n)
meas tran hold1 avg v(vctrl) from=26n to=130n
meas tran hold2 avg v(rep) from=26n to=130n
meas tran dump2 avg v(xcp.y2) from=26n to=130n
let dump_mv = (dump2 - hold2) * 1e3
echo "y2_from_rep_mv = $&dump_mv"

* DC CURRENTS
* Idle, static up and static dn, with vctrl and rep at their levels in the transient.
alter vforce dc=$&hold1
alter vheld2 dc=$&hold2
alter rforce 1
alter r2a 1e12
alter r2b 1
alter rup 1e12
alter rupb 1e12
alter rdn 1e12
alter rdnb 1e12
alter rsup 1
alter rsupb 1
alter rsdn 1
alter rsdnb 1
op
let off1 = i(vam1)
let off2 = i(vam2)
set off1 = "$&off1"
set off2 = "$&off2"
alter vsup dc=$vsupply
alter vsupb dc=0
op
let up1 = i(vam1)
let up2 = i(vam2)
set up1 = "$&up1"
set up2 = "$&up2"
alter vsup dc=0
alter vsupb dc=$vsupply
alter vsdn dc=$vsupply
alter vsdnb dc=0
op
let dn1 = i(vam1)
let dn2 = i(vam2)
set dn1 = "$&dn1"
set dn2 = "$&dn2"
setplot new
let index = vector(6)
let dc_currents = vector(6)
let dc_currents[0] = $off1
let dc_currents[1] = $up1
let dc_currents[2] = $dn1
let dc_currents[3] = $off2
let dc_currents[4] = $up2
let dc_currents[5] = $dn2
wrdata pumps_dc.txt dc_currents
.endc
.end
