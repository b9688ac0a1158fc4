Lobrin loop on behavioural blocks, 1 GHz, N = 8

* LOOP PARAMETERS
* Type II loop, cp1 current i1 into c1, cp2 proportional path as an equivalent resistor req.
* with kvco in Hz/V: wn = sqrt(i1*kvco/(n*c1)), zeta = req/2*sqrt(i1*c1*kvco/n)
* kvco 1 GHz/V, c1 15 pF, i1 19 uA, req 10.5 kOhm: fn 2.0 MHz, zeta 1.0, f3db about 5 MHz
.param fref=125e6 n=8 f0=1e9 kvco=1e9 v0=0.9
.param c1=15p i1=19u req=10.5k
.param tphase=1n

* SUPPLY AND REFERENCE
Vdd vdd 0 1.8
Vref ref_src 0 pulse(0 1.8 {4n+tphase} 60p 60p {0.5/fref-60p} {1/fref})
Rref ref_src ref 100
Cref ref 0 20f

* PFD
Aadc [ref fb] [ref_d fb_d] bridge_in
.model bridge_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
Aone one pullup
.model pullup d_pullup
Aupff one ref_d zero rst up_d upb_d dff
Adnff one fb_d zero rst dn_d dnb_d dff
Azero zero pulldown
.model pulldown d_pulldown
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
Arst [up_d dn_d] rst reset_and
* reset delay of 150 ps leaves both outputs a full pulse, so no dead zone
.model reset_and d_and(rise_delay=150p fall_delay=10p)
Adac [up_d dn_d] [up dn] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)

* PUMP AND FILTER
* up pulls vctrl down, which speeds the ring up
Bcp1 vctrl 0 I = {i1}*(v(up)-v(dn))/1.8
C1 vctrl vdd {c1} ic={v0-1.8}
Bprop vbp 0 V = v(vctrl) - {req*i1}*(v(up)-v(dn))/1.8

* RING
* phase deviation in cycles, integrated apart from the f0*time ramp to keep precision
Bfreq 0 dph I = -{kvco}*(v(vbp)-{v0})
Cph dph 0 1 ic=0
Rph dph 0 1e12
Bout out 0 V = 0.9*(1+tanh(8*sin(2*pi*({f0}*time + v(dph)))))

* DIVIDER
* starts falling, so its first rising edge is at 4 ns, 1 ns ahead of the reference
Bfb fb 0 V = 0.9*(1+tanh(8*sin(2*pi*({f0}*time + v(dph))/{n} + pi)))


.options method=trap reltol=1e-5 abstol=1e-12 vntol=1e-7

.control
set num_threads=1
tran 5p 2u 0 5p uic
* reference-to-feedback offset, last 16 reference cycles
let tend = 2u
let worst = 0
let k = 0
while k < 16
  let tref = tend - (k+1)/125e6
  let tlo = tref - 8n
  meas tran tr when v(ref)=0.9 rise=1 from=$&tlo to=$&tref
  meas tran tf when v(fb)=0.9 rise=1 from=$&tlo to=$&tref
  let off = abs(tr - tf)
  if off > worst
    let worst = off
  end
  let k = k + 1
end
let lock_error_ps = worst*1e12
echo "lock_error_ps = $&lock_error_ps"
meas tran vctrl_final avg v(vctrl) from=1.8u to=2u
.endc
.end
