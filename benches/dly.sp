Lobrin injection delay and pulse generator

* SUPPLY
* The tone starts 3.25 degrees early, so the rail filter starts on its steady state at 20 MHz.
Vdd vdd 0 dc {vdd} sin({vdd} 0 20meg 0 0 -3.25)
Vpd pd 0 0
Vinj inj_en 0 0
Vb0 band0 0 0
Vb1 band1 0 0
Vb2 band2 0 0

* CONTROL VOLTAGE
* The first operating point leaves vctrl to the pump's preset ladder, with the pumps off. Rc then
* closes and Vc holds vctrl, referred to vdd as C1 holds it. Preset stays high, because the idle
* ladder has no DC path and its resistor model overflows on the way to each operating point.
Vc vdd vcs 0
Rc vcs vctrl 1e12
Vpre preset 0 {vdd}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vdiv div 0 0
Xcp vdd 0 up upb dn dnb vctrl vbp vbn rep band0 band1 band2 div div preset pd lobrin_cp
* The kit's poly resistor model lets the idle preset ladder converge far outside the rails, which drives
* mA into vctrl through the off preset switch, so every solve starts with the ladder at the supply.
.nodeset v(xcp.l1)={vdd} v(xcp.l2)={vdd} v(xcp.tap)={vdd} v(xcp.l4)={vdd} v(xcp.l5)={vdd} v(xcp.lb)={vdd}

* DELAY CODE
Vd0 dly0 0 0
Vd1 dly1 0 0
Vd2 dly2 0 0
Vd3 dly3 0 0
Vd4 dly4 0 0
Vd5 dly5 0 0
Vd6 dly6 0 0
Vd7 dly7 0 0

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
Vring vdd_ring 0 {vdd}
Xbias vdd 0 vctrl vbn vbp rep pd lobrin_bias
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
Xpfd vdd 0 ref_pfd 0 pfd_up pfd_upb pfd_dn pfd_dnb lobrin_pfd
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
* No rshunt. The pulse generator's bias filter reaches DC only through a kit poly resistor, whose
* model turns negative at a few hundred volts across it, so a shunt lets an operating point settle
* with the filter node near 5e8 V, and the run then stops at its first time step.
.options klu method=trap noinit
.save v(vctrl) v(vdd) v(o1p) v(o1n) v(ref) v(pulse) v(vdd_inj) i(vmd) i(vmp) i(vmpi)

.control
set num_threads=1

* Vectors made after a run belong to that run's plot, so every one kept across runs is made here
let supply = 1.8
let half = 0.9
let level = 0
let target = 0
let band1g = 6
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
let pick = 0
let width_ps = 0
let at_preset = vector(8)
let vctrl_for = vector(2)
let mhz_at = vector(2)
let band_for = vector(2)
compose codes values 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 254 255
let delays = codes * 0
compose span_codes values 8 247
let span_delays = span_codes * 0
let centres = vector(13)
let quiet = vector(13)
let pp_code0_ps = 0
let pp_code255_ps = 0
let dly_mw_0 = 0
let dly_mw_255 = 0
let pgen_mw_0 = 0
let pgen_mw_255 = 0

* Every change below is an alter of a source or resistor, so the circuit is read only once.

* PRESET LEVEL
op
let supply = v(vdd)
let level = v(vctrl)
let half = supply / 2
echo "preset_level = $&level"
alter rc = 1
let vnow = supply - level
alter vc dc=$&vnow

* BAND FOR 1 GHZ
* Corners are told apart by their supply. Each band is the one whose frequency at the middle of
* the tuning window was nearest 1 GHz at that corner. The table follows the ring and must be
* redone when the ring changes.
if half lt 0.875
  let band1g = 7
end
if half gt 0.925
  let band1g = 2
end

* BAND SEARCH
* Each band runs at the preset level. The frequency counts the rising crossings after the first
* 3 ns, and a ring that has stopped or swings under 50 mV reads as 0.
let k = 0
while k < 8
  let b = k
  let j = 0
  while j < 3
    let bit = supply * (b - 2 * floor(b / 2))
    alter vb$&j dc=$&bit
    let b = floor(b / 2)
    let j = j + 1
  end
  tran 20p 12n 0 20p
  let a = v(o1p) - v(o1n)
  let m = length(a)
  let a0 = a[0,m - 2]
  let a1 = a[1,m - 1]
  let t0 = time[0,m - 2]
  let t1 = time[1,m - 1]
  let rises = (a0 lt 0) * (a1 ge 0) * (t0 gt 3n)
  let cross = t0 - a0 * (t1 - t0) / (a1 - a0 + (a1 eq a0))
  let count = mean(rises) * length(rises)
  let swing = vecmax(abs(a) * (time gt 10n))
  let fnow = 0
  if (count gt 2.5) and (swing gt 0.025)
    let fnow = (count - 1) / (vecmax(cross * rises) - vecmin(cross * rises + (1 - rises)))
  end
  let at_preset[k] = fnow
  echo "band $&k at the preset level: $&fnow Hz"
  let k = k + 1
end

* CONTROL VOLTAGE FOR EACH TARGET
* 1 GHz in the band of the table, 750 MHz in the band whose preset frequency is nearest. Secant
* steps on the ring's own frequency start from the band's preset point and a second point 50 mV
* toward the target, since the ring slows as vctrl rises.
let pick = 0
let k = 1
while k < 8
  if abs(at_preset[k] - 750e6) < abs(at_preset[pick] - 750e6)
    let pick = k
  end
  let k = k + 1
end
let band_for[0] = band1g
let band_for[1] = pick
let j = 0
while j < 2
  let target = 1e9 - 250e6 * j
  let b = band_for[j]
  let k = 0
  while k < 3
    let bit = supply * (b - 2 * floor(b / 2))
    alter vb$&k dc=$&bit
    let b = floor(b / 2)
    let k = k + 1
  end
  let b = band_for[j]
  let vca = level
  let fa = at_preset[b]
  let vcb = level + 0.05 * (2 * (fa gt target) - 1)
  let n = 0
  while n < 4
    if n gt 0
      let vnow = vcb + (target - fb) * (vcb - vca) / (fb - fa + (fb eq fa))
      let vnow = vnow * (vnow lt 1.2) + 1.2 * (vnow ge 1.2)
      let vnow = vnow * (vnow gt 0.3) + 0.3 * (vnow le 0.3)
      let vca = vcb
      let fa = fb
      let vcb = vnow
    end
    let vnow = supply - vcb
    alter vc dc=$&vnow
    tran 20p 10n 0 20p
    let a = v(o1p) - v(o1n)
    let m = length(a)
    let a0 = a[0,m - 2]
    let a1 = a[1,m - 1]
    let t0 = time[0,m - 2]
    let t1 = time[1,m - 1]
    let rises = (a0 lt 0) * (a1 ge 0) * (t0 gt 3n)
    let cross = t0 - a0 * (t1 - t0) / (a1 - a0 + (a1 eq a0))
    let count = mean(rises) * length(rises)
    let fb = (count - 1) / (vecmax(cross * rises) - vecmin(cross * rises + (1 - rises)))
    let n = n + 1
    if abs(fb - target) lt 2e-4 * target
      break
    end
  end
  let vctrl_for[j] = vcb
  let mhz_at[j] = fb / 1e6
  let j = j + 1
end
let ring_mhz = mhz_at[0]
let vctrl_v = vctrl_for[0]
let band_750 = pick
let ring750_mhz = mhz_at[1]
let vctrl750_v = vctrl_for[1]
echo "ring_mhz = $&ring_mhz"
echo "vctrl_v = $&vctrl_v"
echo "band_750 = $&band_750"
echo "ring750_mhz = $&ring750_mhz"
echo "vctrl750_v = $&vctrl750_v"

* The ring sets vctrl and is then stopped for the timing runs.
alter vring dc=0

* CODE SWEEP AT 1 GHZ
* Every carry of the binary code and both ends, each from its own operating point
let b = band1g
let k = 0
while k < 3
  let bit = supply * (b - 2 * floor(b / 2))
  alter vb$&k dc=$&bit
  let b = floor(b / 2)
  let k = k + 1
end
let vnow = supply - vctrl_for[0]
alter vc dc=$&vnow
let k = 0
while k < length(codes)
  let b = codes[$&k]
  let j = 0
  while j < 8
    let bit = supply * (b - 2 * floor(b / 2))
    alter vd$&j dc=$&bit
    let b = floor(b / 2)
    let j = j + 1
  end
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
let full_ps = delays[length(codes) - 1] * 1e12
let steps = (delays[1,length(codes) - 1] - delays[0,length(codes) - 2]) * 1e12
let pairs = codes[1,length(codes) - 1] - codes[0,length(codes) - 2]
let unit = pairs eq 1
let max_step_ps = vecmax(steps * unit)
let monotonic = vecmin(steps) gt 0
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
    let bit = supply * (b - 2 * floor(b / 2))
    alter vd$&j dc=$&bit
    let b = floor(b / 2)
    let j = j + 1
  end
  foreach amp 0 0.01
    alter @vdd[sin] = [ $&supply $amp 20meg 0 0 -3.25 ]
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

* SPAN AT 750 MHZ
* Codes 8 and 247, the ends that calibration uses, in the band picked for N = 6
alter @vdd[sin] = [ $&supply 0 20meg 0 0 -3.25 ]
let b = pick
let k = 0
while k < 3
  let bit = supply * (b - 2 * floor(b / 2))
  alter vb$&k dc=$&bit
  let b = floor(b / 2)
  let k = k + 1
end
let vnow = supply - vctrl_for[1]
alter vc dc=$&vnow
let k = 0
while k < 2
  let b = span_codes[$&k]
  let j = 0
  while j < 8
    let bit = supply * (b - 2 * floor(b / 2))
    alter vd$&j dc=$&bit
    let b = floor(b / 2)
    let j = j + 1
  end
  tran 5p 7.5n 0 10p
  meas tran lr_$&k when v(ref)=$&half rise=1 > /dev/null
  meas tran lp_$&k when v(pulse)=$&half rise=1 > /dev/null
  meas tran lf_$&k when v(pulse)=$&half fall=1 > /dev/null
  let span_delays[$&k] = (lp_$&k + lf_$&k) / 2 - lr_$&k
  let k = k + 1
end
let span_ps = (span_delays[1] - span_delays[0]) * 1e12
echo "span_ps = $&span_ps"
.endc
.end
