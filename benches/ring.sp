Lobrin ring tuning curves, tuning window and supply sensitivity

* SUPPLY
* The ring has its own 0 V sense source so that its power can be read apart from the loads.
Vdd vdd 0 dc {vdd} sin({vdd} 0 20meg)
Vring vdd vddr 0

* BAND CODE AND STATIC CONTROLS
Vb0 band0 0 0
Vb1 band1 0 0
Vb2 band2 0 0
Vlow low 0 0
Vpd pd 0 0
Vpre preset 0 {vdd}
* The resistor carries the corner temperature to the control block.
Vtemp tsense 0 1
Rtemp tsense 0 1k

* CONTROL VOLTAGE
* For the ripple run vctrl is set through 100 kohm onto C1, which is 2 us against the 50 ns ripple period, so vctrl
* follows vdd as in the loop. For the sweeps Rc is 1 ohm and the control section steps vctrl through levels.
Vc vcs 0 dc 0.8 pwl(0 0.45 1 0.45)
Rc vcs vctrl 100k
Xlf vdd vctrl lobrin_lf
* lobrin_vmon is replaced by the gate load of its two comparators, because its resistor ladder triples the CPU time
* of this bench while it changes nothing that the bench measures.
Cvmon vctrl 0 60f $ vmon comparator gates and wire, estimate

* PUMPS
* The outputs reach vctrl and the bias replica output rep through 1 ohm. For the window sweep the bench moves them onto the forced
* vctrl or onto vdd/2 by changing these resistors, and reads the currents in the 0 V sources. The first
* operating point is taken with preset high, as the band search holds it in the top.
Vmid mid 0 {vdd/2}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Xcp vdd 0 up upb dn dnb p1 vbp vbn p2 band0 band1 band2 low low preset pd lobrin_cp
Vp1 p1 q1 0
Vp2 p2 q2 0
Rp1a q1 vctrl 1
Rp1m q1 mid 1e9
Rp2a q2 rep 1
Rp2f q2 vcs 1e9
Rp2m q2 mid 1e9

* IDLE PRESET LADDER
* Every operating point here is solved from a cold start, and the kit's poly resistor model lets the
* idle ladder converge far outside the rails, which drives mA into vctrl through the off preset switch.
* Each solve therefore starts with the ladder at the supply, where it sits while preset is low.
.nodeset v(xcp.l1)={vdd} v(xcp.l2)={vdd} v(xcp.tap)={vdd} v(xcp.l4)={vdd} v(xcp.l5)={vdd} v(xcp.lb)={vdd}

* BIAS AND RING
* The ring tail gates hang on vbn through 1 ohm, so the window sweep can switch the ring off and keep the bias running.
Xbias vdd 0 vctrl vbn vbp rep pd lobrin_bias
Rvbn vbn rvbn 1
Rtail rvbn 0 1e12
Xring vddr 0 rvbn vbp band0 band1 band2 o1p o1n o2p o2n o3p o3n lobrin_ring

* LOADS OF THE TOP
* Injection is off during the band search, so the pair is a load here.
Xinj vdd 0 o1p o1n low vdd rvbn low lobrin_inj
Xclk vdd 0 o2p o2n clk_out 0 lobrin_d2c
Xdivb vdd 0 o3p o3n div_clk 0 lobrin_d2c
Cclk clk_out 0 100f
Cdiv div_clk 0 5f $ divider clock input, estimate
* No pulse runs during the band search, so the detector's pulse inputs sit idle as the pair's do.
Xdet vdd 0 o2p o2n o3p o3n low vdd det pd lobrin_det
XMsp detb det vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ input of the logic's synchroniser
XMsn detb det 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_det det 0 15f $ wire, estimate

.ic v(o1p)=1.6 v(o1n)=1.0

* START-UP KICK
* 30 fC into o1p at the start of every step restarts a ring that stopped on the step before. The control
* section sets it with the steps.
Ikick o1p 0 pwl(0 0 1 0)

* The runs below are decks of this circuit that the bench's driver writes, each with the settings
* block, the blocks of the stages before it and its own blocks. The driver sets preset, supply and
* tcorner from the preset run, and the other variables where a block reads them.

.control
* SETTINGS
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
* A failed operating point falls back to a transient, which the default runs for 10 us with the ring
* oscillating. A short one is enough to settle the bias, and it fails fast where it cannot.
optran 1 1 1 20p 20n 0
* Every vctrl level of the band sweeps lasts 12 ns, so that the 10.4 ns after settling hold two periods of a
* 200 MHz ring, the slowest that the post reads. With 6 ns levels a ring near 300 MHz showed one rising
* crossing or two, as its phase fell, and read as stopped in one band while a slower band ran.
set level_time = 12n
.endc

.control
* PRESET LEVEL
* vctrl is left to the pump's preset switch, with C1 and the bias on it as in the top.
alter Rc = 1e12
op
let preset_v = v(vctrl)
echo "preset_v = $&preset_v"
wrdata ring_preset.txt v(vctrl)
let vsupply = v(vdd)
echo "supply = $&vsupply"
let tc = @rtemp[temp]
echo "corner_temp = $&tc"
.endc

.control
* AFTER THE PRESET
alter Vpre dc=0
.endc

.control
* WINDOW SWEEP
* Each pump side steps vctrl with its output on the forced vctrl and again on vdd/2, from just below the
* lowest vctrl level up to the supply, in 25 mV levels of 10 ms, and the post takes the end of each
* level. The top level is the supply itself, where a source pump gives nothing, so the upper window
* edge always lies inside the sweep. This is a slow transient rather than a DC sweep, because every
* DC point here is a cold operating point, which costs ten times as long. The pump mirror gates
* settle with time constants up to about 1.5 ms below the low edge, and the post fails a level that
* has not settled. Gear integration keeps the long steps free of ringing.
option method=gear
let vsupply = $supply
let count = floor((vsupply - 0.425)/0.025 + 1e-6) + 1
let base = vsupply - 0.025*(count - 1)
set levels = ( )
let k = 0
while k < count
  let level = base + 0.025*k
  let t0 = k*10m
  let t1 = t0 + 9.9m
  set levels = ( $levels $&t0 $&level $&t1 $&level )
  let k = k + 1
end
let stop = k*10m
set window_stop = $&stop
alter @vc[pwl] = [ $levels ]
alter @ikick[pwl] = [ 0 0 1 0 ]
alter Rc = 1
alter Rvbn = 1e9
alter Rtail = 1
alter Rp2a = 1e9
alter Rp2f = 1
alter Vup dc=$supply
alter Vupb dc=0
save v(vcs) i(Vp1) i(Vp2) v(xcp.tap)
tran 100u $window_stop 0 2m
wrdata ring_window_sink_at.txt v(vcs) i(Vp1) i(Vp2) v(xcp.tap)
alter Rp1a = 1e9
alter Rp1m = 1
alter Rp2f = 1e9
alter Rp2m = 1
tran 100u $window_stop 0 2m
wrdata ring_window_sink_mid.txt v(vcs) i(Vp1) i(Vp2) v(xcp.tap)
alter Vup dc=0
alter Vupb dc=$supply
alter Vdn dc=$supply
alter Vdnb dc=0
tran 100u $window_stop 0 2m
wrdata ring_window_source_mid.txt v(vcs) i(Vp1) i(Vp2) v(xcp.tap)
alter Rp1a = 1
alter Rp1m = 1e9
alter Rp2f = 1
alter Rp2m = 1e9
tran 100u $window_stop 0 2m
wrdata ring_window_source_at.txt v(vcs) i(Vp1) i(Vp2) v(xcp.tap)
echo "done = 1"
.endc

.control
* AFTER THE WINDOW SWEEP
* The later runs start from the pump inputs and resistors as the window sweep leaves them. A supply
* value set here need not equal {vdd} to the last bit, and without these lines the band runs at ss
* start from other operating points.
alter Rc = 1
alter Rvbn = 1
alter Rtail = 1e12
alter Rp1a = 1
alter Rp1m = 1e9
alter Rp2a = 1
alter Rp2f = 1e9
alter Rp2m = 1e9
alter Vup dc=0
alter Vupb dc=$supply
alter Vdn dc=0
alter Vdnb dc=$supply
.endc

.control
* BAND SWEEP
* At the corner temperature every band in bands steps through the nine vctrl levels, 0.45 to 1.25 V, each
* for level_time. At the other extremes every band runs only the two levels either side of the preset level,
* which is all that the band search reads. A band that still runs at 1.25 V is listed in extend, as
* (temperature + 100)*10 + band, for the further levels below. For the ripple run the point nearest 1 GHz at
* the corner temperature is kept, on the levels either side of the preset level. Every run also writes the
* idle ladder tap against the supply, for the same check as the window sweep.
set appendwrite
set extend = ( )
set best_error = 1e12
set best_band = 0
set best_vc = 0.8
set first = 0
if $t = $tcorner
  set first = 1
end
let below = floor(($preset - 0.45)/0.1)
let below = (below lt 0) ? 0 : below
let below = (below gt 7) ? 7 : below
option temp=$t
let base = 0.45 + 0.1*below
let count = 2
if $first = 1
  let base = 0.45
  let count = 9
end
set levels = ( )
set kicks = ( )
let slot = 0
while slot < count
  let level = base + 0.1*slot
  let t0 = slot*$level_time
  let t1 = t0 + $level_time - 0.1n
  let k0 = t0 + 0.1n
  let k1 = t0 + 0.15n
  let k2 = t0 + 0.25n
  let k3 = t0 + 0.3n
  set levels = ( $levels $&t0 $&level $&t1 $&level )
  set kicks = ( $kicks $&k0 0 $&k1 200u $&k2 200u $&k3 0 )
  let slot = slot + 1
end
let stop = count*$level_time
set sweep_stop = $&stop
alter @vc[pwl] = [ $levels ]
alter @ikick[pwl] = [ 0 0 $kicks ]
save v(o1p) v(o1n) v(vcs) v(xcp.tap) v(vdd)
foreach band $bands
  let k = $band
  let bit0 = $supply*(k - 2*floor(k/2))
  let bit1 = $supply*(floor(k/2) - 2*floor(k/4))
  let bit2 = $supply*floor(k/4)
  alter Vb0 dc=$&bit0
  alter Vb1 dc=$&bit1
  alter Vb2 dc=$&bit2
  tran 20p $sweep_stop
  let diff = v(o1p) - v(o1n)
  let tempc = 0*time + $t
  let bandc = 0*time + $band
  let ladder = v(xcp.tap) - v(vdd)
  wrdata $output diff v(vcs) tempc bandc ladder

  * levels either side of the preset, and the one nearest 1 GHz
  let at_preset = vector(2)
  foreach step 0 1 2 3 4 5 6 7 8
    if $first = 1
      let level = 0.45 + 0.1*$step
    else
      let level = 0.45 + 0.1*(below + $step)
    end
    if $step < 9 - 7*(1 - $first)
      let t0 = $step*$level_time + 1.5n
      let t1 = ($step + 1)*$level_time - 0.1n
      let tr1 = 0
      let tr2 = 0
      meas tran tr1 when diff=0 rise=1 from=$&t0 to=$&t1 > /dev/null
      meas tran tr2 when diff=0 rise=3 from=$&t0 to=$&t1 > /dev/null
      let mhz = (tr2 gt tr1) ? 2e-6/(tr2 - tr1) : 0
      if abs(level - 0.45 - 0.1*below) < 1e-6
        let at_preset[0] = mhz
      end
      if abs(level - 0.55 - 0.1*below) < 1e-6
        let at_preset[1] = mhz
      end
      if $first = 1 and mhz > 0 and abs(level - $preset) < 0.1
        let miss = abs(mhz - 1000)
        if miss < $best_error
          set best_error = $&miss
          set best_band = $band
          set best_vc = $&level
        end
      end
    end
  end
  * One rising crossing after the settling time marks a band as still running here, fewer than the
  * two that the post needs, so every band that the post reads as running at its last level is run
  * further. With two here, a band near 370 MHz at ff was left unextended while the post read it running.
  if $first = 1
    let t0 = 8*$level_time + 1.5n
    let t1 = 9*$level_time - 0.1n
    let tr1 = 0
    meas tran tr1 when diff=0 rise=1 from=$&t0 to=$&t1 > /dev/null
    if tr1 > 0
      let key = ($t + 100)*10 + $band
      set extend = ( $extend $&key )
      echo "extend = $&key"
    end
  end
  let share = ($preset - 0.45 - 0.1*below)/0.1
  let mhz = (at_preset[0] gt 0 and at_preset[1] gt 0) ? at_preset[0] + share*(at_preset[1] - at_preset[0]) : 0
  echo "preset_mhz_$band = $&mhz"
  destroy all
end
if $first = 1
  echo "nearest = $best_error $best_band $best_vc"
end
.endc

.control
* OTHER LEVELS
* The bands that the search could pick at one extreme run their other levels at the opposite extreme,
* for the temperature hold.
set appendwrite
set extend = ( )
let below = floor(($preset - 0.45)/0.1)
let below = (below lt 0) ? 0 : below
let below = (below gt 7) ? 7 : below
set level_below = $&below
let above = below + 1
set level_above = $&above
set others = ( )
set kicks = ( )
let slot = 0
foreach step 0 1 2 3 4 5 6 7 8
  if $step < $level_below or $step > $level_above
    let level = 0.45 + 0.1*$step
    let t0 = slot*$level_time
    let t1 = t0 + $level_time - 0.1n
    set others = ( $others $&t0 $&level $&t1 $&level )
    let k0 = t0 + 0.1n
    let k1 = t0 + 0.15n
    let k2 = t0 + 0.25n
    let k3 = t0 + 0.3n
    set kicks = ( $kicks $&k0 0 $&k1 200u $&k2 200u $&k3 0 )
    let slot = slot + 1
  end
end
let stop = slot*$level_time
set others_stop = $&stop
let last = slot - 1
set last_slot = $&last
alter @vc[pwl] = [ $others ]
alter @ikick[pwl] = [ 0 0 $kicks ]
option temp=$t
save v(o1p) v(o1n) v(vcs) v(xcp.tap) v(vdd)
foreach band $bands
  let k = $band
  let bit0 = $supply*(k - 2*floor(k/2))
  let bit1 = $supply*(floor(k/2) - 2*floor(k/4))
  let bit2 = $supply*floor(k/4)
  alter Vb0 dc=$&bit0
  alter Vb1 dc=$&bit1
  alter Vb2 dc=$&bit2
  tran 20p $others_stop
  let diff = v(o1p) - v(o1n)
  let tempc = 0*time + $t
  let bandc = 0*time + $band
  let ladder = v(xcp.tap) - v(vdd)
  wrdata $output diff v(vcs) tempc bandc ladder
  let t0 = $last_slot*$level_time + 1.5n
  let t1 = ($last_slot + 1)*$level_time - 0.1n
  let tr1 = 0
  meas tran tr1 when diff=0 rise=1 from=$&t0 to=$&t1 > /dev/null
  if tr1 > 0
    let key = ($t + 100)*10 + $band
    set extend = ( $extend $&key )
    echo "extend = $&key"
  end
  destroy all
end
.endc

.control
* FURTHER LEVELS
* Levels above 1.25 V go on two at a time, while the ring still runs at the last one and up to the
* supply, where the window sweep ends.
set appendwrite
foreach key $extend
  let k = $key
  let tk = floor(k/10) - 100
  let band = k - 10*floor(k/10)
  set t = $&tk
  set band = $&band
  option temp=$t
  let bit0 = $supply*(band - 2*floor(band/2))
  let bit1 = $supply*(floor(band/2) - 2*floor(band/4))
  let bit2 = $supply*floor(band/4)
  alter Vb0 dc=$&bit0
  alter Vb1 dc=$&bit1
  alter Vb2 dc=$&bit2
  set next = 1.35
  set running = 1
  while $running = 1 and $next < $supply + 1e-6
    if $next + 0.1 < $supply + 1e-6
      let second = $next + 0.1
      let t1 = $level_time - 0.1n
      let t2 = $level_time
      let t3 = 2*$level_time - 0.1n
      let k0 = t2 + 0.1n
      let k1 = t2 + 0.15n
      let k2 = t2 + 0.25n
      let k3 = t2 + 0.3n
      let stop = 2*$level_time
      set further_stop = $&stop
      alter @vc[pwl] = [ 0 $next $&t1 $next $&t2 $&second $&t3 $&second ]
      alter @ikick[pwl] = [ 0 0 0.1n 0 0.15n 200u 0.25n 200u 0.3n 0 $&k0 0 $&k1 200u $&k2 200u $&k3 0 ]
      set last_slot = 1
      tran 20p $further_stop
    else
      alter @vc[pwl] = [ 0 $next 1 $next ]
      alter @ikick[pwl] = [ 0 0 0.1n 0 0.15n 200u 0.25n 200u 0.3n 0 ]
      set last_slot = 0
      tran 20p $level_time
    end
    let diff = v(o1p) - v(o1n)
    let tempc = 0*time + $t
    let bandc = 0*time + $band
    let ladder = v(xcp.tap) - v(vdd)
    wrdata $further_output diff v(vcs) tempc bandc ladder
    let t0 = $last_slot*$level_time + 1.5n
    let t1 = ($last_slot + 1)*$level_time - 0.1n
    let tr1 = 0
    meas tran tr1 when diff=0 rise=1 from=$&t0 to=$&t1 > /dev/null
    let still = (tr1 gt 0) ? 1 : 0
    set running = $&still
    let after = $next + 0.2
    set next = $&after
    destroy all
  end
end
echo "done = 1"
.endc

.control
* SUPPLY RIPPLE
* 20 mV pp at 20 MHz on vdd near 1 GHz. The first 20 ns are left for the bias to settle.
option temp=$tcorner
let k = $best_band
let bit0 = $supply*(k - 2*floor(k/2))
let bit1 = $supply*(floor(k/2) - 2*floor(k/4))
let bit2 = $supply*floor(k/4)
alter Vb0 dc=$&bit0
alter Vb1 dc=$&bit1
alter Vb2 dc=$&bit2
* Vc's dc value is set with its pwl, so the operating point starts vctrl at the same level whichever of
* the two ngspice takes, since through 100 kohm vctrl would hold a wrong start for the whole run.
alter Rc = 100k
alter Vc dc=$best_vc
alter @vc[pwl] = [ 0 $best_vc 1 $best_vc ]
alter @ikick[pwl] = [ 0 0 1 0 ]
alter @vdd[sin] = [ $supply 0.01 20meg ]
save v(o1p) v(o1n) i(vring) v(xcp.tap) v(vdd)
tran 20p 120n
let diff = v(o1p) - v(o1n)
let ladder = v(xcp.tap) - v(vdd)
wrdata ring_ripple.txt diff ladder
meas tran ring_current avg i(vring) from=20n to=120n > /dev/null
let ring_power_mw = ring_current * $supply * 1e3
echo "ring_power_mw = $&ring_power_mw"
echo "ripple point: band $best_band, vctrl $best_vc V"
.endc
.end
