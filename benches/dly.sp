Lobrin injection delay and pulse generator

* BAND FOR 1 GHZ
* Corners are told apart by their supply. Each band is the one whose frequency at the middle of
* the tuning window is nearest 1 GHz at that corner, as the band search picks it. The table
* follows the ring and must be redone when the ring changes.
.param band = {vdd < 1.75 ? 7 : (vdd > 1.85 ? 2 : 6)}
.param vc = 0.8
.param tone = 0
.param ring = 1
.param c0 = 0 c1 = 0 c2 = 0 c3 = 0 c4 = 0 c5 = 0 c6 = 0 c7 = 0

* SUPPLY
* The tone starts 3.25 degrees early, so the rail filter starts on its steady state at 20 MHz.
Vdd vdd 0 dc {vdd} sin({vdd} {tone} 20meg 0 0 -3.25)
Vc vdd vctrl {vdd - vc}
Vpd pd 0 0
Vinj inj_en 0 0
Vb0 band0 0 {vdd * (band - 2 * floor(band / 2))}
Vb1 band1 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
Vb2 band2 0 {vdd * floor(band / 4)}

* DELAY CODE
Vd0 dly0 0 {c0 * vdd}
Vd1 dly1 0 {c1 * vdd}
Vd2 dly2 0 {c2 * vdd}
Vd3 dly3 0 {c3 * vdd}
Vd4 dly4 0 {c4 * vdd}
Vd5 dly5 0 {c5 * vdd}
Vd6 dly6 0 {c6 * vdd}
Vd7 dly7 0 {c7 * vdd}

* REFERENCE
* 80 ps edges through an inverter of kit devices, first rising edge at 1.1 ns. The driver has its
* own quiet supply, as the reference comes from outside the macro.
Vrs vdd_ref 0 {vdd}
Vref refs 0 pulse({vdd} 0 1n 80p 80p 3.92n 8n)
XMrp ref refs vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMrn ref refs 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
Cwr ref 0 10f $ wire, estimate

* BIAS, RING AND ITS LOADS
* The ring sets vctrl and is then stopped for the timing runs, which saves most of the run time.
* It reaches the delay path only through vbn, which both blocks filter, and through the gates of
* the injection pair, and a trial with it running moved the figures by under 0.3 ps.
Vring vdd_ring 0 {ring * vdd}
Xbias vdd 0 vctrl vbn vbp pd lobrin_bias
Xring vdd_ring 0 vbn vbp band0 band1 band2 o1p o1n o2p o2n o3p o3n lobrin_ring
Xinj vdd 0 o1p o1n pulse pulseb vbn inj_en lobrin_inj
Xd2c1 vdd_ring 0 o2p o2n clk_out 0 lobrin_d2c
Xd2c2 vdd_ring 0 o3p o3n div_clk 0 lobrin_d2c
Cclk clk_out 0 100f
Cdiv div_clk 0 10f $ divider input, estimate

* INJECTION TIMING PATH
* Zero-volt sources are current probes for the power figures.
Xrail vdd 0 vdd_inj lobrin_rail
Xrefbuf vdd_inj 0 ref ref_pfd ref_dly lobrin_refbuf
Xpfd vdd 0 ref_pfd 0 up upb dn dnb lobrin_pfd
Vmd vdd_inj vinj_dly 0
Xdly vinj_dly 0 ref_dly dly_out vbn dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 pd lobrin_dly
Vmp vdd vdd_pgen 0
Vmpi vdd_inj vinj_pgen 0
Xpgen vdd_pgen vinj_pgen 0 dly_out pulse pulseb vbn vbp band0 band1 band2 pd lobrin_pgen

* WIRES BETWEEN BLOCKS
Cw_vctrl vctrl 0 15f $ wire, estimate
Cw_vbn vbn 0 20f $ wire, estimate
Cw_vbp vbp 0 20f $ wire, estimate
Cw_ref_pfd ref_pfd 0 10f $ wire, estimate
Cw_ref_dly ref_dly 0 10f $ wire, estimate
Cw_dly_out dly_out 0 5f $ wire, estimate
Cw_pulse pulse 0 8f $ wire, estimate
Cw_pulseb pulseb 0 8f $ wire, estimate

.ic v(o1p)={vdd - 0.2} v(o1n)={vdd - 0.6}
.options method=trap

.control
set num_threads=1

* Vectors made after a run belong to that run's plot, so every one kept across runs is made here
let half = 0.9
let vca = 0
let vcb = 0
let vnow = 0
let fa = 0
let fb = 0
let fnow = 0
let n = 0
let k = 0
let j = 0
let b = 0
let bit = 0
let edge = 0
let width_ps = 0
compose codes values 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 254 255
let delays = codes * 0
let centres = vector(13)
let quiet = vector(13)
let pp_code0_ps = 0
let pp_code255_ps = 0
let dly_mw_0 = 0
let dly_mw_255 = 0
let pgen_mw_0 = 0
let pgen_mw_255 = 0

* CONTROL VOLTAGE FOR 1 GHZ
* Secant search on the ring's own frequency, three steps from two guesses
op
let vca = 0.86
let vcb = 0.92
while n < 5
  if n = 0
    let vnow = vca
  end
  if n = 1
    let vnow = vcb
  end
  if n gt 1
    let vnow = vcb + (1e9 - fb) * (vcb - vca) / (fb - fa)
    let vnow = vnow * (vnow lt 1.2) + 1.2 * (vnow ge 1.2)
    let vca = vcb
    let fa = fb
    let vcb = vnow
  end
  alterparam vc = $&vnow
  reset
  tran 10p 9n 0 10p
  meas tran ta_$&n when v(o1p)=v(o1n) rise=3 > /dev/null
  meas tran tb_$&n when v(o1p)=v(o1n) rise=7 > /dev/null
  let fnow = 4 / (tb_$&n - ta_$&n)
  let half = v(vdd)[0] / 2
  if n = 0
    let fa = fnow
  else
    let fb = fnow
  end
  let n = n + 1
end
alterparam ring = 0
let ring_mhz = fb / 1e6
let vctrl_v = vcb
echo "ring_mhz = $&ring_mhz"
echo "vctrl_v = $&vctrl_v"

* CODE SWEEP
* Every carry of the binary code and both ends, each from its own operating point
let k = 0
while k < length(codes)
  let b = codes[$&k]
  let j = 0
  while j < 8
    let bit = b - 2 * floor(b / 2)
    alterparam c$&j = $&bit
    let b = floor(b / 2)
    let j = j + 1
  end
  reset
  tran 5p 7.5n 0 10p
  meas tran tr_$&k when v(ref)=$&half rise=1 > /dev/null
  meas tran pr_$&k when v(pulse)=$&half rise=1 > /dev/null
  meas tran pf_$&k when v(pulse)=$&half fall=1 > /dev/null
  let delays[$&k] = (pr_$&k + pf_$&k) / 2 - tr_$&k
  if k = 0
    let width_ps = (pf_0 - pr_0) * 1e12
  end
  let k = k + 1
end
let span_ps = (delays[length(codes) - 1] - delays[0]) * 1e12
let full_ps = delays[length(codes) - 1] * 1e12
let steps = (delays[1,length(codes) - 1] - delays[0,length(codes) - 2]) * 1e12
let pairs = codes[1,length(codes) - 1] - codes[0,length(codes) - 2]
let unit = pairs eq 1
let max_step_ps = vecmax(steps * unit)
let monotonic = vecmin(steps) gt 0
echo "span_ps = $&span_ps"
echo "full_ps = $&full_ps"
echo "max_step_ps = $&max_step_ps"
echo "monotonic = $&monotonic"
echo "width_ps = $&width_ps"

* TONE ON THE SUPPLY
* 20 mV pp at 20 MHz, taken as the difference from the same run without the tone, because the
* rail is still settling to its switching load
foreach code 0 255
  let b = $code
  let j = 0
  while j < 8
    let bit = b - 2 * floor(b / 2)
    alterparam c$&j = $&bit
    let b = floor(b / 2)
    let j = j + 1
  end
  foreach amp 0 0.01
    alterparam tone = $amp
    reset
    tran 5p 115n 0 20p
    let edge = 2
    while edge < 15
      meas tran sr_$&edge when v(ref)=$&half rise=$&edge > /dev/null
      meas tran sp_$&edge when v(pulse)=$&half rise=$&edge > /dev/null
      meas tran sf_$&edge when v(pulse)=$&half fall=$&edge > /dev/null
      let centres[edge - 2] = (sp_$&edge + sf_$&edge) / 2 - sr_$&edge
      unlet sr_$&edge sp_$&edge sf_$&edge
      let edge = edge + 1
    end
    if $amp = 0
      let quiet = centres
      meas tran ed avg i(vmd) from=9.1n to=105.1n > /dev/null
      meas tran ep avg i(vmp) from=9.1n to=105.1n > /dev/null
      meas tran epi avg i(vmpi) from=9.1n to=105.1n > /dev/null
      meas tran vi avg v(vdd_inj) from=9.1n to=105.1n > /dev/null
      meas tran vs avg v(vdd) from=9.1n to=105.1n > /dev/null
      let dly_mw_{$code} = ed * vi * 1e3
      let pgen_mw_{$code} = (ep * vs + epi * vi) * 1e3
      unlet ed ep epi vi vs
    else
      let moved = (centres - quiet) * 1e12
      let pp_code{$code}_ps = vecmax(moved) - vecmin(moved)
    end
  end
end
echo "pp_code0_ps = $&pp_code0_ps"
echo "pp_code255_ps = $&pp_code255_ps"
let power_mw = dly_mw_255 + pgen_mw_255
let dly_mw = dly_mw_255
let pgen_mw = pgen_mw_255
echo "power_mw = $&power_mw"
echo "dly_mw = $&dly_mw"
echo "pgen_mw = $&pgen_mw"
.endc
.end
