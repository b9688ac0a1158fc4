Lobrin PFD, pulse width and transfer through zero

.param tedge=80p period=8n t0=2n
.param vhalf={vdd/2}

* SUPPLIES
Vdd vdd 0 {vdd}
Vpfd vdd_pfd 0 {vdd}

* REFERENCE
Vref ref_src 0 pulse(0 {vdd} {t0} {tedge} {tedge} {period/2-tedge} {period})
XMn1 ref_mid ref_src 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMp1 ref_mid ref_src vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMn2 ref ref_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMp2 ref ref_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* FEEDBACK WITH PHASE OFFSETS
* Rising edges lag the reference by 0, 0, +20, -20, +100, -100 ps in cycles 0 to 5
Vfb fb_src 0 pwl(0 0
+ {t0} 0 {t0+tedge} {vdd} {t0+period/2} {vdd} {t0+period/2+tedge} 0
+ {t0+period} 0 {t0+period+tedge} {vdd} {t0+1.5*period} {vdd} {t0+1.5*period+tedge} 0
+ {t0+2*period+20p} 0 {t0+2*period+20p+tedge} {vdd} {t0+2.5*period} {vdd} {t0+2.5*period+tedge} 0
+ {t0+3*period-20p} 0 {t0+3*period-20p+tedge} {vdd} {t0+3.5*period} {vdd} {t0+3.5*period+tedge} 0
+ {t0+4*period+100p} 0 {t0+4*period+100p+tedge} {vdd} {t0+4.5*period} {vdd} {t0+4.5*period+tedge} 0
+ {t0+5*period-100p} 0 {t0+5*period-100p+tedge} {vdd} {t0+5.5*period} {vdd} {t0+5.5*period+tedge} 0)
XMn3 fb_mid fb_src 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMp3 fb_mid fb_src vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMn4 fb fb_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMp4 fb fb_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* PFD
Xpfd vdd_pfd 0 ref fb up upb dn dnb lobrin_pfd

* PUMP AS LOAD
* The pump runs into fixed bias voltages on its own supply, so only the PFD current shows in Vpfd
Vcp vdd_cp 0 {vdd}
Vctrl vctrl 0 0.9
Vvbp vbp 0 0.9
Vvbn vbn 0 0.75
Xcp vdd_cp 0 up upb dn dnb vctrl vbp vbn vbp 0 0 vdd_cp vdd_cp 0 0 0 lobrin_cp

.option method=trap
.tran 2p 50n 0 2p

.control
set num_threads=1
run
let vsup = v(vdd)[0]
let half = vsup / 2

* WIDTHS EACH CYCLE
* A pulse that starts over 2 ns after its window opens belongs to a later cycle, and voids the figures
let late = 0
let k = 0
while k < 6
  let tstart = 2n + k * 8n - 1n
  let tlate = tstart + 2n
  meas tran up_r_$&k when v(up)=$&half td=$&tstart rise=1 > /dev/null
  meas tran dn_r_$&k when v(dn)=$&half td=$&tstart rise=1 > /dev/null
  let late = late + (up_r_$&k gt tlate) + (dn_r_$&k gt tlate)
  meas tran up_w_$&k trig v(up) val=$&half td=$&tstart rise=1 targ v(up) val=$&half td=$&tstart fall=1 > /dev/null
  meas tran dn_w_$&k trig v(dn) val=$&half td=$&tstart rise=1 targ v(dn) val=$&half td=$&tstart fall=1 > /dev/null
  let k = k + 1
end

* PUMP INPUTS AT ZERO OFFSET
* The pump switches from upb and dn, so their widths set its net charge
meas tran upb_w trig v(upb) val=$&half td=9n fall=1 targ v(upb) val=$&half td=9n rise=1 > /dev/null

* SWING AT ZERO OFFSET
meas tran up_peak max v(up) from=9n to=13n > /dev/null
meas tran dn_peak max v(dn) from=9n to=13n > /dev/null
meas tran upb_dip min v(upb) from=9n to=13n > /dev/null
meas tran dnb_dip min v(dnb) from=9n to=13n > /dev/null
let min_swing_pct = 100 * min(min(up_peak, dn_peak), min(vsup - upb_dip, vsup - dnb_dip)) / vsup

* PULSE AND TRANSFER
* Cycle 0 is left out because the latches start from the operating point
let min_pulse_ps = min(up_w_1, dn_w_1) * 1e12
let net_0_ps = (up_w_1 - dn_w_1) * 1e12
let pump_offset_ps = (upb_w - dn_w_1) * 1e12
let net_p20_ps = (up_w_2 - dn_w_2) * 1e12
let net_m20_ps = (up_w_3 - dn_w_3) * 1e12
let net_p100_ps = (up_w_4 - dn_w_4) * 1e12
let net_m100_ps = (up_w_5 - dn_w_5) * 1e12
let slope_20 = (net_p20_ps - net_m20_ps) / 40
let slope_100 = (net_p100_ps - net_m100_ps) / 200
let gain_error_pct = 100 * max(abs(slope_20 - 1), abs(slope_100 - 1))

* POWER
meas tran pfd_charge integ i(vpfd) from=9n to=49n > /dev/null
let power_mw = -pfd_charge * vsup / 40n * 1e3

if late eq 0
echo "min_pulse_ps = $&min_pulse_ps"
echo "min_swing_pct = $&min_swing_pct"
echo "net_0_ps = $&net_0_ps"
echo "pump_offset_ps = $&pump_offset_ps"
echo "net_p20_ps = $&net_p20_ps"
echo "net_m20_ps = $&net_m20_ps"
echo "net_p100_ps = $&net_p100_ps"
echo "net_m100_ps = $&net_m100_ps"
echo "gain_error_pct = $&gain_error_pct"
echo "power_mw = $&power_mw"
else
echo "pulses missing in $&late windows"
end
.endc
.end
