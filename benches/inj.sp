Lobrin injection strength, share of a small phase offset that one pulse removes

* SUPPLY AND STATIC CONTROLS
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vpre preset 0 {vdd}
Vlow low 0 0
Ven inj_en 0 {vdd}
Vb0 band0 0 0
Vb1 band1 0 0
Vb2 band2 0 0

* CONTROL VOLTAGE
* Rc is opened for the operating point that reads the preset level, and is 1 ohm for every transient.
* Every level is set on both the dc value and the pwl of Vc, so a transient's operating point agrees
* with the run whichever of the two ngspice takes. Outside the window sweep the pump stays in preset
* with its pumps off.
Vc vcs 0 dc 0.8 pwl(0 0.8 1 0.8)
Rc vcs vctrl 1
Xlf vdd vctrl lobrin_lf

* PUMPS
* The outputs reach vctrl and the bias replica output rep through 1 ohm. For the window sweep they
* move onto the forced vctrl or onto vdd/2, as in the ring bench, and the 0 V sources read them.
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
* The kit's poly resistor model lets the idle preset ladder converge far outside the rails, which drives
* mA into vctrl through the off preset switch, so every solve starts with the ladder at the supply.
.nodeset v(xcp.l1)={vdd} v(xcp.l2)={vdd} v(xcp.tap)={vdd} v(xcp.l4)={vdd} v(xcp.l5)={vdd} v(xcp.lb)={vdd}

* BIAS, RING AND INJECTION
* The ring tails hang on vbn through 1 ohm, so the window sweep can stop the ring and keep the bias.
Xbias vdd 0 vctrl vbn vbp rep pd lobrin_bias
Rvbn vbn rvbn 1
Rtail rvbn 0 1e12
Xring vdd 0 rvbn vbp band0 band1 band2 o1p o1n o2p o2n o3p o3n lobrin_ring
Xinj vdd vss_inj o1p o1n pulse pulseb vbn inj_en lobrin_inj
Vinj vss_inj 0 0

* LOADS OF THE TOP
Xclk vdd 0 o2p o2n clk_out 0 lobrin_d2c
Xdivb vdd 0 o3p o3n div_clk 0 lobrin_d2c
Cclk clk_out 0 100f
Cdiv div_clk 0 5f $ divider clock input, estimate
Xdet vdd 0 o2p o2n o3p o3n pulse pulseb det pd lobrin_det
XMsp detb det vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ input of the logic's synchroniser
XMsn detb det 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_det det 0 15f $ wire, estimate

* PULSE GENERATOR
* The delay line is replaced by a kit inverter on its own quiet supply, which gives the pulse
* generator a real edge. The edge times are set by the search below.
Xrail vdd 0 vdd_inj lobrin_rail
Vrs vdd_edge 0 {vdd}
Vedge edges 0 pwl(0 {vdd} 1 {vdd})
XMep dly_out edges vdd_edge vdd_edge sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMen dly_out edges 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
Cwe dly_out 0 5f $ wire, estimate
Xpgen vdd vdd_inj 0 dly_out pulse pulseb vbn vbp band0 band1 band2 pd lobrin_pgen

* WIRES BETWEEN BLOCKS
Cw_vctrl vctrl 0 15f $ wire, estimate
Cw_vbn vbn 0 20f $ wire, estimate
Cw_vbp vbp 0 20f $ wire, estimate
Cw_pulse pulse 0 8f $ wire, estimate
Cw_pulseb pulseb 0 8f $ wire, estimate

* RING START
* Every output starts on the ring's own phase pattern, cells 60 degrees apart.
.ic v(o1p)={vdd} v(o1n)={vdd - 0.5} v(o2p)={vdd - 0.125} v(o2n)={vdd - 0.375} v(o3p)={vdd - 0.375} v(o3n)={vdd - 0.125}
.options klu method=trap

* The kit's resistor model overflows on the first Newton steps of the transient operating point at
* the slow end of the window at ss, unless the filtered bias of the pulse generator starts near vbn.
.nodeset v(xpgen.vbf)=0.7

.control
set num_threads=1

* PRESET LEVEL
alter Rc = 1e12
op
let supply = v(vdd)
set supply = $&supply
let level = v(vctrl)
set preset = $&level
echo "preset_v = $preset"
let count = floor((supply - 0.425)/0.025 + 1e-6) + 1
let base = supply - 0.025*(count - 1)
set count = $&count
set base = $&base
destroy all

* WINDOW SWEEP
* The ring bench's sweep at band 0, with the ring stopped and the bias running. Each pump side steps vctrl
* with its outputs on the forced vctrl and again on vdd/2, from just above 0.425 V up to the supply, in
* 25 mV levels of 10 ms, and the end of each level is read. Gear integration keeps the long steps free
* of ringing.
option method=gear
set levels = ( )
let index = 0
while index < $count
  let level = $base + 0.025*index
  let t0 = index*10m
  let t1 = t0 + 9.9m
  set levels = ( $levels $&t0 $&level $&t1 $&level )
  let index = index + 1
end
let stop = $count*10m
set window_stop = $&stop
alter Vc dc=$base
alter @vc[pwl] = [ $levels ]
alter Vpre dc=0
alter Rc = 1
alter Rvbn = 1e9
alter Rtail = 1
alter Rp2a = 1e9
alter Rp2f = 1
alter Vup dc=$supply
alter Vupb dc=0
set currents = ( )
set wr_singlescale
save v(vcs) i(Vp1) i(Vp2) v(xcp.tap)
set sweeps = ( sink_at sink_mid source_mid source_at )
foreach pass 1 2 3 4
  set sweep = $sweeps[$pass]
  if $pass eq 2
    alter Rp1a = 1e9
    alter Rp1m = 1
    alter Rp2f = 1e9
    alter Rp2m = 1
  end
  if $pass eq 3
    alter Vup dc=0
    alter Vupb dc=$supply
    alter Vdn dc=$supply
    alter Vdnb dc=0
  end
  if $pass eq 4
    alter Rp1a = 1
    alter Rp1m = 1e9
    alter Rp2f = 1
    alter Rp2m = 1e9
  end
  tran 100u $window_stop 0 2m
  wrdata inj_window_{$sweep}.txt v(vcs) i(Vp1) i(Vp2) v(xcp.tap)
  linearize i(Vp1) i(Vp2)
  let index = 0
  while index < $count
    let ends = index*100 + 99
    let value = vp1#branch[ends]
    set currents = ( $currents $&value )
    let value = vp2#branch[ends]
    set currents = ( $currents $&value )
    let index = index + 1
  end
  destroy all
end
unset wr_singlescale
alter Vdn dc=0
alter Vdnb dc=$supply
alter Rp2f = 1e9
alter Rp2a = 1
alter Rvbn = 1
alter Rtail = 1e12
alter Vpre dc=$supply
option method=trap

* WINDOW EDGES
* Each pump's current on vctrl over its current on vdd/2, with the edges found as the benches' window
* function finds them, which the post runs on the same sweeps and holds this deck to. At the first
* level past the preset level where a ratio is below 0.9, each such ratio is interpolated against the
* level before, or against the preset level for the first step, and the crossing nearest the preset
* level is the edge. A side without such a level ends the run.
let volts = $base + 0.025*vector($count)
let ratio = vector(4*$count)
let index = 0
while index < $count
  foreach side 0 1
    foreach pump 1 2
      let near = 6*$count*$side + 2*index + $pump
      let far = 2*$count*(1 + $side) + 2*index + $pump
      let slot = 4*index + 2*$side + $pump - 1
      set near = $&near
      set far = $&far
      let ratio[slot] = $currents[$near]/$currents[$far]
    end
  end
  let index = index + 1
end
let above = ceil(($preset - $base)/0.025)
if above lt 1 or above gt $count - 1
  echo "inj: the preset level lies outside the window sweep"
  quit
end
let share = ($preset - volts[above - 1])/0.025
let at_preset = vector(4)
foreach pump 0 1 2 3
  let before = ratio[4*(above - 1) + $pump]
  let after = ratio[4*above + $pump]
  let at_preset[$pump] = before + share*(after - before)
  if at_preset[$pump] lt 0.9
    echo "inj: the pumps do not hold 90 % of their current at the preset level"
    quit
  end
end
foreach direction 1 -1
  let index = above - ($direction lt 0)
  let inside_v = $preset
  let inside_r = at_preset
  let found = 0
  let edge = 0
  while found eq 0 and index ge 0 and index lt $count
    foreach pump 0 1 2 3
      let slot = 4*index + $pump
      if ratio[slot] lt 0.9
        let cross = inside_v + (0.9 - inside_r[$pump])*(volts[index] - inside_v)/(ratio[slot] - inside_r[$pump])
        if found eq 0 or abs(cross - $preset) lt abs(edge - $preset)
          let edge = cross
        end
        let found = 1
      end
    end
    let inside_v = volts[index]
    foreach pump 0 1 2 3
      let slot = 4*index + $pump
      let inside_r[$pump] = ratio[slot]
    end
    let index = index + $direction
  end
  if found eq 0
    echo "inj: no pump falls below 0.9 of its current on one side before the sweep ends"
    quit
  end
  if $direction gt 0
    set vctrl_high = $&edge
  else
    set vctrl_low = $&edge
  end
end
echo "vctrl_low_v = $vctrl_low"
echo "vctrl_high_v = $vctrl_high"
echo "$preset $vctrl_low $vctrl_high" > inj_window.txt
destroy all

* BAND NEAREST 1 GHZ AT THE PRESET LEVEL
* Successive approximation on the band code as the band search does it, then the nearer of the two
* bands either side of 1 GHz. Frequency rises with the code. Each run is long enough for 450 MHz,
* below the slowest band that the search visits at ss.
save v(o1p) v(o1n)
alter Vc dc=$preset
alter @vc[pwl] = [ 0 $preset 1 $preset ]
set below = 0
set above = 8
set mhz_below = 0
set mhz_above = 0
foreach pass 1 2 3 4 5
  let code = $below + 4*($pass eq 1) + 2*($pass eq 2) + ($pass eq 3) + ($pass eq 5)
  set code = $&code
  if $code lt 8
    let bit = $supply*(code - 2*floor(code/2))
    alter Vb0 dc=$&bit
    let bit = $supply*(floor(code/2) - 2*floor(code/4))
    alter Vb1 dc=$&bit
    let bit = $supply*floor(code/4)
    alter Vb2 dc=$&bit
    tran 20p 10n 0 20p
    meas tran band_ta when v(o1p)=v(o1n) rise=2 > /dev/null
    meas tran band_tb when v(o1p)=v(o1n) rise=4 > /dev/null
    let mhz = 2e-6/(band_tb - band_ta)
    if $pass lt 4
      if mhz le 1000
        set below = $code
      end
    end
    if $pass eq 4
      set mhz_below = $&mhz
    end
    if $pass eq 5
      set mhz_above = $&mhz
      set above = $code
    end
    destroy all
  end
end
let miss_below = abs($mhz_below - 1000)
let miss_above = abs($mhz_above - 1000)
set band = $below
set band_mhz = $mhz_below
if $above lt 8
  if miss_above lt miss_below
    set band = $above
    set band_mhz = $mhz_above
  end
end
echo "band = $band"
echo "band_mhz = $band_mhz"
let code = $band
let bit = $supply*(code - 2*floor(code/2))
alter Vb0 dc=$&bit
let bit = $supply*(floor(code/2) - 2*floor(code/4))
alter Vb1 dc=$&bit
let bit = $supply*floor(code/4)
alter Vb2 dc=$&bit
destroy all

* UPPER POINT
* The pumps hold their current to well above the vctrl where the ring stops, so the upper point is the
* window edge only where the picked band still runs there at 450 MHz or more, the slowest that these
* runs read. Otherwise it is the highest such vctrl, by five bisection steps from the preset level.
set vctrl_run = $vctrl_high
set moved = 0
set runs_at = $preset
set stops_at = $vctrl_high
foreach pass 0 1 2 3 4 5
  if $pass eq 0
    set trial = $vctrl_high
  else
    let trial = ($runs_at + $stops_at)/2
    set trial = $&trial
  end
  alter Vc dc=$trial
  alter @vc[pwl] = [ 0 $trial 1 $trial ]
  tran 20p 10n 0 20p
  let run_ta = 0
  let run_tb = 0
  meas tran run_ta when v(o1p)=v(o1n) rise=2 > /dev/null
  meas tran run_tb when v(o1p)=v(o1n) rise=3 > /dev/null
  let mhz = (run_tb gt run_ta) ? 1e-6/(run_tb - run_ta) : 0
  if mhz ge 450
    if $pass eq 0
      destroy all
      break
    end
    set runs_at = $trial
  else
    set stops_at = $trial
    set moved = 1
  end
  destroy all
end
if $moved eq 1
  set vctrl_run = $runs_at
end
echo "vctrl_high_run_v = $vctrl_run"
echo "$vctrl_run" > inj_upper.txt

* ZERO PUSH AND SHARE AT THREE POINTS
* A reference run, with the pair enabled and no pulse until settle_end, gives the period, the last
* falling crossing of A and the pulse generator's delay and width. The nominal window centre is a
* pulse centred a quarter period after a falling crossing of A. The first probe run places one
* pulse there and one an eighth of a period early, and the phase step of each, read from the
* crossings either side, gives the zero-push position by a secant. Two more probe runs, a
* sixteenth and then a thirty-second of a period either side of it, refine the secant. Three
* pulse runs then place one pulse each, at that position and late and early by offset, and the
* post script reads each pulse's offset and phase step against a baseline run without a pulse.
* The input edge falls a cycle after the pulse, inside the recovery that the post script leaves out.
*
* The first probe pulse also corrects the grid and the period taken from the reference run. At the
* slow end of the window the ring is still slowing down at settle_end, and the reference period put
* later pulses a quarter period off. Probe runs use 50 steps a cycle and the pulse runs 100. In a
* trial at tt, 100 steps a cycle read the share within 0.5 % of 200, and 50 within 2 %.
set settle_end = 10n
set spacing = 7
set steps_per_cycle = 100
set offset = 0.05
set names = ( centre low high )
set levels = ( $preset $vctrl_low $vctrl_run )
save v(o1p) v(o1n) v(pulse) vinj#branch
foreach k 1 2 3
  set point = $names[$k]
  alter Vc dc=$levels[$k]
  alter @vc[pwl] = [ 0 $levels[$k] 1 $levels[$k] ]

  * reference run
  let late = $settle_end
  let late_end = late + 80p
  let back = late + 1.2n
  let back_end = back + 80p
  alter @vedge[pwl] = [ 0 $supply $&late $supply $&late_end 0 $&back 0 $&back_end $supply ]
  let stop = late + 2n
  tran 20p $&stop 0 20p
  meas tran tf when v(o1p)=v(o1n) fall=last from=1n to=$settle_end > /dev/null
  let limit = tf - 1p
  meas tran tb when v(o1p)=v(o1n) fall=last from=1n to=$&limit > /dev/null
  let limit = tb - 1p
  meas tran ta when v(o1p)=v(o1n) fall=last from=1n to=$&limit > /dev/null
  let half = $supply/2
  meas tran pr when v(pulse)=half rise=1 > /dev/null
  meas tran pf when v(pulse)=half fall=1 > /dev/null
  let period = (tf - ta)/2
  let mhz = 1e-6/period
  let delay = (pr + pf)/2 - late
  let width = pf - pr
  let width_ps = width*1e12
  echo "mhz_$point = $&mhz"
  echo "pulse_width_ps_$point = $&width_ps"
  set period = $&period
  set delay = $&delay
  set width = $&width
  let settled = 7.5*period - tf
  let centre = tf + period*(1.25 + ceil(settled/period)*(settled gt 0))
  set centre = $&centre
  destroy all

  * probe runs
  * Each pulse is placed against the grid of the reference run, moved by the phase steps that the
  * pulses before it are expected to cause.
  set zero = 0
  set slope = 0
  foreach pass 1 2 3
    if $pass eq 1
      let target = -$period/8
      set targets = ( 0 $&target )
    end
    if $pass eq 2
      let early = $zero - $period/16
      let late = $zero + $period/16
      set targets = ( $&early $&late )
    end
    if $pass eq 3
      let early = $zero - $period/32
      let late = $zero + $period/32
      set targets = ( $&early $&late )
    end
    set edges = ( 0 $supply )
    let moved = 0
    let index = 0
    set first = $targets[1]
    foreach target $targets
      let edge = $centre + index*$spacing*$period + ($target) + moved - $delay
      let edge_end = edge + 80p
      let back = edge + $delay + $width/2 + $period
      let back_end = back + 80p
      set edges = ( $edges $&edge $supply $&edge_end 0 $&back 0 $&back_end $supply )
      let moved = moved + $slope*(($target) - ($zero))
      let index = index + 1
    end
    alter @vedge[pwl] = [ $edges ]
    let stop = $centre + ((index - 1)*$spacing + 6.5)*$period
    let step = $period/50
    tran $&step $&stop 0 $&step
    let half = $supply/2
    foreach pulse 1 2
      meas tran pr when v(pulse)=half rise=$pulse > /dev/null
      meas tran pf when v(pulse)=half fall=$pulse > /dev/null
      let before = pr - $period/4
      let after = pf + 2.5*$period
      meas tran fb when v(o1p)=v(o1n) fall=last to=$&before > /dev/null
      meas tran fa when v(o1p)=v(o1n) fall=1 from=$&after > /dev/null
      meas tran fc when v(o1p)=v(o1n) fall=2 from=$&after > /dev/null
      let local_$pulse = fc - fa
      let local = local_$pulse
      let cycles = floor((fa - fb)/local + 0.5)
      let step_$pulse = fa - fb - cycles*local
      let lag = (pr + pf)/2 - fb - local/4
      let offset_$pulse = lag - local*floor(lag/local + 0.5)
    end
    let miss = offset_1 - ($first)
    let miss = miss - $period*floor(miss/$period + 0.5)
    let centre = $centre - miss
    set centre = $&centre
    let period = local_1
    set period = $&period
    let slope = (step_1 - step_2)/(offset_1 - offset_2)
    let zero = offset_1 - step_1/slope
    if slope gt 0
      if abs(zero) lt $period/3
        set zero = $&zero
        set slope = $&slope
      end
    end
    if $pass eq 1
      let push_ps = step_1*1e12
      let nominal_pct = offset_1/$period*100
      echo "probe_push_ps_$point = $&push_ps"
      echo "probe_offset_pct_$point = $&nominal_pct"
    end
    destroy all
  end

  * baseline and pulse runs
  * One pulse a run, so no pulse is moved by the step of the one before it. Each is read against the
  * baseline run without a pulse, because at ss the period still drifts by 1 % over the cycles read.
  * The step of the first, at the zero-push estimate and read against the baseline over four
  * cycles, corrects the estimate and the grid once more, because the probes still placed it up to
  * 9 % of a period off at ss, where the phase rings for several cycles after a pulse. The slope of
  * that correction comes from a trial pulse an eighth of a period to the side of the step, read the
  * same way, because the probe slope, read without a baseline, moved the estimate by more than a
  * period at the ss centre. Where the two do not bracket a rising part of the push curve, the
  * estimate moves an eighth of a period past the smaller step. The correction is held within a
  * quarter period. A crossing read after the pulse is paired with the nearest baseline crossing,
  * because a step can carry one across the start of the read.
  let step = $period/$steps_per_cycle
  let stop = $centre + 9*$period
  alter @vedge[pwl] = [ 0 $supply 1 $supply ]
  tran $&step $&stop 0 $&step
  let a = v(o1p) - v(o1n)
  let p = v(pulse)
  wrdata inj_{$point}_0.txt a p
  let after = $centre + $zero + $width/2 + 2.5*$period
  set after = $&after
  set bases = ( )
  foreach cross 1 2 3 4
    meas tran base when v(o1p)=v(o1n) fall=$cross from=$after > /dev/null
    set bases = ( $bases $&base )
  end
  destroy all
  foreach run 1 2 3
    let target = $zero + $offset*$period*(($run eq 2) - ($run eq 3))
    let edge = $centre + target - $delay
    set quiet_end = $&edge
    let edge_end = edge + 80p
    let back = edge + $delay + $width/2 + $period
    let back_end = back + 80p
    alter @vedge[pwl] = [ 0 $supply $&edge $supply $&edge_end 0 $&back 0 $&back_end $supply ]
    let stop = $centre + target + 8*$period
    set stop = $&stop
    let step = $period/$steps_per_cycle
    tran $&step $stop 0 $&step
    let a = v(o1p) - v(o1n)
    let p = v(pulse)
    wrdata inj_{$point}_{$run}.txt a p
    if $run eq 1
      meas tran idle avg i(vinj) from=2n to=$quiet_end > /dev/null
      meas tran charge integ i(vinj) from=0 to=$stop > /dev/null
      let pair_uw = $supply*(idle + (charge - idle*$stop)*125e6)*1e6
      echo "pair_power_uw_$point = $&pair_uw"
      let half = $supply/2
      meas tran pr when v(pulse)=half rise=1 > /dev/null
      meas tran pf when v(pulse)=half fall=1 > /dev/null
      let before = pr - $period/4
      meas tran fb when v(o1p)=v(o1n) fall=last to=$&before > /dev/null
      let moved = 0
      foreach cross 1 2 3 4
        let ours = 0
        meas tran ours when v(o1p)=v(o1n) fall=$cross from=$after > /dev/null
        let shift = ours - $bases[$cross]
        let moved = moved + (shift - $period*floor(shift/$period + 0.5))/4
      end
      let local = $period
      let lag = (pr + pf)/2 - fb - local/4
      let placed = lag - local*floor(lag/local + 0.5)
      set placed = $&placed
      set moved = $&moved
      destroy all

      * trial pulse
      let side = ($moved gt 0) ? -1 : 1
      let target = $zero + side*$period/8
      let edge = $centre + target - $delay
      let edge_end = edge + 80p
      let back = edge + $delay + $width/2 + $period
      let back_end = back + 80p
      alter @vedge[pwl] = [ 0 $supply $&edge $supply $&edge_end 0 $&back 0 $&back_end $supply ]
      let step = $period/$steps_per_cycle
      tran $&step $stop 0 $&step
      let half = $supply/2
      let trial_pr = 0
      let trial_pf = 0
      let trial_fb = 0
      meas tran trial_pr when v(pulse)=half rise=1 > /dev/null
      meas tran trial_pf when v(pulse)=half fall=1 > /dev/null
      let before = trial_pr - $period/4
      meas tran trial_fb when v(o1p)=v(o1n) fall=last to=$&before > /dev/null
      let trial_moved = 0
      foreach cross 1 2 3 4
        let trial_cross = 0
        meas tran trial_cross when v(o1p)=v(o1n) fall=$cross from=$after > /dev/null
        let shift = trial_cross - $bases[$cross]
        let trial_moved = trial_moved + (shift - $period*floor(shift/$period + 0.5))/4
      end
      let lag = (trial_pr + trial_pf)/2 - trial_fb - $period/4
      let trial_placed = lag - $period*floor(lag/$period + 0.5)
      let slope = ($moved - trial_moved)/($placed - trial_placed)
      let smaller = (abs(trial_moved) lt abs($moved)) ? 1 : 0
      let beyond = (smaller gt 0) ? trial_placed + side*$period/8 : $placed - side*$period/8
      let zero = (slope gt 0) ? $placed - $moved/slope : beyond
      let limit = $period/4
      let zero = (zero gt $placed + limit) ? $placed + limit : zero
      let zero = (zero lt $placed - limit) ? $placed - limit : zero
      let centre = $centre - ($placed - $zero)
      set centre = $&centre
      set zero = $&zero
    end
    destroy all
  end
  let zero_pct = $zero/$period*100
  echo "probe_zero_pct_$point = $&zero_pct"
  destroy all
end
rusage
.endc
.end
