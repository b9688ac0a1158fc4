Lobrin reference buffer, delay, edges and power

.param tedge=80p period=8n t0=2n

* SUPPLY AND RAIL
* The kit resistor draws the delay and pulse generator current, so vdd_inj sits at its loaded level
Vdd vdd 0 {vdd}
Xrail vdd 0 vdd_inj lobrin_rail
Xload vdd_inj 0 0 sky130_fd_pr__res_high_po w=0.69 l=11
Vbuf vdd_inj vdd_buf 0

* REFERENCE
Vref ref_src 0 pulse(0 {vdd} {t0} {tedge} {tedge} {period/2-tedge} {period})
Rref ref_src ref 100
Cref ref 0 5f $ pad route, estimate

* BUFFER AND LOADS
* The delay input is a 2 um pfet and a 4 um nfet, so an inverter of that size stands in for it
Xbuf vdd_buf 0 ref ref_pfd ref_dly lobrin_refbuf
Xpfd vdd 0 ref_pfd 0 up upb dn dnb lobrin_pfd
XMdn dly_in ref_dly 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdp dly_in ref_dly vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cdly_in dly_in 0 20f $ delay ramp node, estimate
Cpfd ref_pfd 0 10f $ route to the PFD, estimate
Cdly ref_dly 0 10f $ route to the delay, estimate

.option method=trap
.tran 2p 26n 0 2p

.control
set num_threads=1
run
let vsup = v(vdd)[0]
let vrail = v(vdd_inj)[0]
let in_half = vsup / 2
let out_half = vrail / 2
let out_lo = 0.1 * vrail
let out_hi = 0.9 * vrail

* DELAY
* Taken on the third cycle, after the first edges have settled
let tstart = 17.5n
meas tran ref_rise when v(ref)=$&in_half td=$&tstart rise=1 > /dev/null
meas tran ref_fall when v(ref)=$&in_half td=$&tstart fall=1 > /dev/null
meas tran pfd_rise when v(ref_pfd)=$&out_half td=$&tstart rise=1 > /dev/null
meas tran pfd_fall when v(ref_pfd)=$&out_half td=$&tstart fall=1 > /dev/null
meas tran dly_rise when v(ref_dly)=$&out_half td=$&tstart rise=1 > /dev/null
meas tran dly_fall when v(ref_dly)=$&out_half td=$&tstart fall=1 > /dev/null
let pfd_delay_ps = (pfd_rise - ref_rise) * 1e12
let dly_delay_ps = (dly_rise - ref_rise) * 1e12
let pfd_fall_delay_ps = (pfd_fall - ref_fall) * 1e12
let dly_fall_delay_ps = (dly_fall - ref_fall) * 1e12

* EDGES, 10 TO 90 PERCENT
meas tran pfd_tr trig v(ref_pfd) val=$&out_lo td=$&tstart rise=1 targ v(ref_pfd) val=$&out_hi td=$&tstart rise=1 > /dev/null
meas tran pfd_tf trig v(ref_pfd) val=$&out_hi td=$&tstart fall=1 targ v(ref_pfd) val=$&out_lo td=$&tstart fall=1 > /dev/null
meas tran dly_tr trig v(ref_dly) val=$&out_lo td=$&tstart rise=1 targ v(ref_dly) val=$&out_hi td=$&tstart rise=1 > /dev/null
meas tran dly_tf trig v(ref_dly) val=$&out_hi td=$&tstart fall=1 targ v(ref_dly) val=$&out_lo td=$&tstart fall=1 > /dev/null
let pfd_rise_ps = pfd_tr * 1e12
let pfd_fall_ps = pfd_tf * 1e12
let dly_rise_ps = dly_tr * 1e12
let dly_fall_ps = dly_tf * 1e12

* POWER
* Two whole cycles from the buffer's own supply branch
meas tran buf_charge integ i(vbuf) from=10n to=26n > /dev/null
let power_mw = buf_charge * vrail / 16n * 1e3

echo "pfd_delay_ps = $&pfd_delay_ps"
echo "dly_delay_ps = $&dly_delay_ps"
echo "pfd_fall_delay_ps = $&pfd_fall_delay_ps"
echo "dly_fall_delay_ps = $&dly_fall_delay_ps"
echo "pfd_rise_ps = $&pfd_rise_ps"
echo "pfd_fall_ps = $&pfd_fall_ps"
echo "dly_rise_ps = $&dly_rise_ps"
echo "dly_fall_ps = $&dly_fall_ps"
echo "power_mw = $&power_mw"

* SUPPLY SENSITIVITY
* Static, from a second run with vdd 50 mV higher and ref unchanged. Shell variables carry the first run into the new plot.
set base_delay = $&dly_delay_ps
set base_rail = $&vrail
set start = $&tstart
set in_half = $&in_half
let vdd_step = vsup + 0.05
alter vdd = $&vdd_step
run
let step_out_half = v(vdd_inj)[0] / 2
meas tran ref_rise_step when v(ref)=$in_half td=$start rise=1 > /dev/null
meas tran dly_rise_step when v(ref_dly)=$&step_out_half td=$start rise=1 > /dev/null
let dly_ps_per_mv = ((dly_rise_step - ref_rise_step) * 1e12 - $base_delay) / ((v(vdd_inj)[0] - $base_rail) * 1e3)
echo "dly_ps_per_mv = $&dly_ps_per_mv"
.endc
.end
