Lobrin injection timing detector against the injection's zero-push point

* SUPPLY AND STATIC CONTROLS
* The detector has its own 0 V sense source, so that its power can be read apart.
Vdd vdd 0 {vdd}
Vdet vdd vdd_det 0
Vpd pd 0 0
Vpre preset 0 {vdd}
Vlow low 0 0
Ven inj_en 0 0
Vb0 band0 0 0
Vb1 band1 0 0
Vb2 band2 0 0

* CONTROL VOLTAGE
* Rc is opened for the operating point that reads the preset level, and is 1 ohm for every transient.
Vc vcs 0 0.8
Rc vcs vctrl 1
Xlf vdd vctrl lobrin_lf
Xcp vdd 0 low vdd low vdd vctrl vbp vbn rep band0 band1 band2 low low preset pd lobrin_cp

* BIAS, RING AND INJECTION
* The ring tails hang on vbn through 1 ohm, so the offset run can stop the ring and keep the bias,
* which the pulse generator needs.
Xbias vdd 0 vctrl vbn vbp rep pd lobrin_bias
Rrun vbn tails 1
Rstop tails 0 1e12
Xring vdd 0 tails vbp band0 band1 band2 o1p o1n o2p o2n o3p o3n lobrin_ring
Xinj vdd 0 o1p o1n pulse pulseb vbn inj_en lobrin_inj

* LOADS OF THE TOP
Xclk vdd 0 o2p o2n clk_out 0 lobrin_d2c
Xdivb vdd 0 o3p o3n div_clk 0 lobrin_d2c
Cclk clk_out 0 100f
Cdiv div_clk 0 5f $ divider clock input, estimate

* DETECTOR
* Its inputs reach the ring through 1 ohm. For the offset runs they move onto the staircase.
R2p o2p d2p 1
R2n o2n d2n 1
R3p o3p d3p 1
R3n o3n d3n 1
Xdet vdd_det 0 d2p d2n d3p d3n pulse pulseb det pd lobrin_det
XMsp detb det vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ input of the logic's synchroniser
XMsn detb det 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_det det 0 15f $ wire, estimate

* OFFSET STAIRCASE
* Steps on the cell 2 inputs about the ring's common mode, through the ring's output resistance and
* capacitance. Cell 3 sits at the common mode.
Vcm cm 0 1.25
Vrp rp cm pwl(0 0 1 0)
Vrn cm rn pwl(0 0 1 0)
Rs2p rp e2p 1k $ ring output resistance, estimate
Rs2n rn e2n 1k $ ring output resistance, estimate
Cs2p e2p 0 300f $ ring output node, estimate
Cs2n e2n 0 300f $ ring output node, estimate
Rs3p cm e3p 1k $ ring output resistance, estimate
Rs3n cm e3n 1k $ ring output resistance, estimate
Cs3p e3p 0 300f $ ring output node, estimate
Cs3n e3n 0 300f $ ring output node, estimate
Rr2p e2p d2p 1e12
Rr2n e2n d2n 1e12
Rr3p e3p d3p 1e12
Rr3n e3n d3n 1e12

* PULSE GENERATOR
* The delay line is replaced by a kit inverter on its own quiet supply, which gives the pulse
* generator a real edge. The edge times are set by the runs below.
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

* OPERATING POINT
* The kit's resistor model overflows on the first Newton steps of some mismatch samples, in the
* pump's preset ladder, unless its nodes start near their divided levels. The filtered bias of the
* pulse generator starts near vbn, as in the injection bench.
.nodeset v(xpgen.vbf)=0.7
.nodeset v(xcp.l1)={0.816*vdd} v(xcp.l2)={0.633*vdd} v(xcp.tap)={0.449*vdd} v(xcp.l4)={0.299*vdd} v(xcp.l5)={0.15*vdd}
.csparam mismatch = {MC_MM_SWITCH}

.control
set num_threads=1

* PRESET LEVEL
alter Rc = 1e12
op
let supply = v(vdd)
set supply = $&supply
let level = v(vctrl)
set preset = $&level
alter Rc = 1
destroy all
echo "preset_v = $preset"
alter Vc dc=$preset

* RING COMMON MODE
* Taken at band 4 over the last 3 ns of a 6 ns run, for the offset staircase.
alter Vb2 dc=$supply
save v(o2p)
tran 20p 6n 0 20p
meas tran common avg v(o2p) from=3n to=6n > /dev/null
set common = $&common
destroy all
echo "ring_common_v = $common"

* OFFSET
* The ring is stopped and the detector reads the staircase, with one pulse every 8 ns. Steps of
* 5 mV find the trip within 15 mV, and steps of 1 mV up and then down read it. The fine steps reach
* 1 mV past the coarse bracket on either side, because a trip within a fraction of a millivolt of a
* coarse step can read either way. Positive steps raise o2p, which sets det, and the offset is the
* input that balances the detector. It is taken at band 4 in every run, so that the mismatch
* samples, which take only the offset, need no band search.
alter Rrun = 1e12
alter Rstop = 1
alter R2p = 1e12
alter R2n = 1e12
alter R3p = 1e12
alter R3n = 1e12
alter Rr2p = 1
alter Rr2n = 1
alter Rr3p = 1
alter Rr3n = 1
alter Vcm dc=$common
save v(det) v(pulse)
set spacing = 8n
set first_edge = 4n
set offset_found = 0
foreach stage 1 2
  if $stage eq 1
    set start = -0.015
    set step = 0.005
    set count = 7
  else
    let start = $trip - 0.0035
    set start = $&start
    set step = 0.001
    set count = 16
  end

  * staircase
  * The second staircase climbs for eight pulses and comes down for eight.
  set edges = ( 0 $supply )
  set levels = ( 0 0 )
  set previous = 0
  let index = 0
  while index lt $count
    let edge = $first_edge + index*$spacing
    let edge_end = edge + 80p
    let back = edge + 3n
    let back_end = back + 80p
    set edges = ( $edges $&edge $supply $&edge_end 0 $&back 0 $&back_end $supply )
    let hold = edge - 2n
    let hold_end = hold + 100p
    if $stage eq 1
      let value = $start + $step*index
    else
      let value = $start + $step*(index - (2*index - $count + 1)*(index ge $count/2))
    end
    let side = value/2
    set levels = ( $levels $&hold $previous $&hold_end $&side )
    set previous = $&side
    let index = index + 1
  end
  alter @vedge[pwl] = [ $edges ]
  alter @vrp[pwl] = [ $levels ]
  alter @vrn[pwl] = [ $levels ]
  let stop = $first_edge + $count*$spacing
  tran 20p $&stop 0 50p
  let half = $supply/2
  set bits = ( )
  let index = 0
  while index lt $count
    let sample = $first_edge + index*$spacing + 4n
    meas tran bit find v(det) at=$&sample > /dev/null
    let high = bit gt half
    set bits = ( $bits $&high )
    let index = index + 1
  end
  echo "det: staircase $stage reads $bits"

  * trip
  * The first pair of neighbouring pulses that reads 0 then 1 going up, and the first that reads 1
  * then 0 coming down, bracket the trip.
  set up_found = 0
  set down_found = 0
  let index = 1
  while index lt $count
    let k = index
    set now = $bits[$&k]
    let k = index + 1
    set next = $bits[$&k]
    let rising = ($now eq 0)*($next eq 1)
    let falling = ($now eq 1)*($next eq 0)
    if $stage eq 1
      if rising
        if $up_found eq 0
          let trip = $start + $step*(index - 0.5)
          set trip = $&trip
          set up_found = 1
        end
      end
    else
      if index lt $count/2
        if rising
          if $up_found eq 0
            let up = $start + $step*(index - 0.5)
            set up = $&up
            set up_found = 1
          end
        end
      else
        if falling
          if $down_found eq 0
            let down = $start + $step*($count - index - 0.5)
            set down = $&down
            set down_found = 1
          end
        end
      end
    end
    let index = index + 1
  end
  destroy all
  if $stage eq 1
    if $up_found eq 0
      echo "det: the coarse staircase does not cross the trip"
      break
    end
  else
    if $up_found eq 1
      if $down_found eq 1
        let offset_mv = floor(abs($up + $down)/2*1e4 + 0.5)/10
        let hysteresis_mv = floor(abs($up - $down)*1e4 + 0.5)/10
        echo "offset_mv = $&offset_mv"
        echo "offset_hysteresis_mv = $&hysteresis_mv"
        set offset_found = 1
      end
    end
    if $offset_found eq 0
      echo "det: the fine staircase does not cross the trip both ways"
    end
  end
end
alter Rrun = 1
alter Rstop = 1e12
alter R2p = 1
alter R2n = 1
alter R3p = 1
alter R3n = 1
alter Rr2p = 1e12
alter Rr2n = 1e12
alter Rr3p = 1e12
alter Rr3n = 1e12
alter @vedge[pwl] = [ 0 $supply 1 $supply ]
if mismatch > 0.5
  rusage
  quit
end

* BAND NEAREST 1 GHZ AT THE PRESET LEVEL
* As in the injection bench.
save v(o1p) v(o1n)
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

* ZERO PUSH
* The injection bench's search, at the preset level alone and with the detector in place. A
* reference run gives the period, the grid of A's falling crossings and the pulse generator's delay
* and width, three probe runs of two pulses each find the zero-push position by secants, and two
* runs with one pulse there, each read against a baseline run without a pulse, correct it twice,
* the second time by the secant through both. At ss the first correction is near 100 ps, because
* the phase rings after each probe pulse.
* Positions are pulse centres less a quarter period after A's falling crossing.
set settle_end = 10n
set spacing = 7
set steps_per_cycle = 100
save v(o1p) v(o1n) v(pulse)

* reference run
alter Ven dc=$supply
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
echo "ring_mhz = $&mhz"
echo "pulse_width_ps = $&width_ps"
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
  echo "det: probe $pass steps $&step_1 $&step_2 at $&offset_1 $&offset_2, zero push $zero, slope $slope"
  destroy all
end

* baseline and pulse run
* Each crossing is matched to the nearest one of the baseline, because at ss the probes can leave
* the pulse far enough off that the first crossing read belongs to the next cycle.
let step = $period/$steps_per_cycle
let stop = $centre + 7.5*$period
alter @vedge[pwl] = [ 0 $supply 1 $supply ]
tran $&step $&stop 0 $&step
let after = $centre + $zero + $width/2 + 2.5*$period
set after = $&after
set bases = ( )
foreach cross 1 2 3 4
  meas tran base when v(o1p)=v(o1n) fall=$cross from=$after > /dev/null
  set bases = ( $bases $&base )
end
destroy all
foreach refine 1 2
  let edge = $centre + $zero - $delay
  let edge_end = edge + 80p
  let back = edge + $delay + $width/2 + $period
  let back_end = back + 80p
  alter @vedge[pwl] = [ 0 $supply $&edge $supply $&edge_end 0 $&back 0 $&back_end $supply ]
  let stop = $centre + 7*$period
  let step = $period/$steps_per_cycle
  tran $&step $&stop 0 $&step
  let half = $supply/2
  meas tran pr when v(pulse)=half rise=1 > /dev/null
  meas tran pf when v(pulse)=half fall=1 > /dev/null
  let before = pr - $period/4
  meas tran fb when v(o1p)=v(o1n) fall=last to=$&before > /dev/null
  let moved = 0
  foreach cross 1 2 3 4
    meas tran ours when v(o1p)=v(o1n) fall=$cross from=$after > /dev/null
    let shift = ours - $bases[$cross]
    let moved = moved + (shift - $period*floor(shift/$period + 0.5))/4
  end
  let lag = (pr + pf)/2 - fb - $period/4
  let placed = lag - $period*floor(lag/$period + 0.5)
  echo "det: pulse at $&placed moved the ring by $&moved"
  if $refine eq 2
    let secant = (moved - $moved_before)/(placed - $placed_before)
    if secant gt 0
      set slope = $&secant
    end
  end
  set placed_before = $&placed
  set moved_before = $&moved
  let centre = $centre - (placed - $zero)
  let zero = placed - moved/$slope
  set centre = $&centre
  set zero = $&zero
  destroy all
end
let zero_push_pct = $zero/$period*100
echo "zero_push_pct = $&zero_push_pct"
destroy all

* DETECTOR RUNS
* Injection is off, as in calibration. Each run has one pulse, 20 ps early and then 20 ps late of the
* zero-push point, the late one moved by what the early one missed. Positions are read back from the
* runs. det is read 3 ns after each pulse and xp less xn as the latch starts, and power over one
* reference period around the early pulse.
alter Ven dc=0
let step = $period/$steps_per_cycle
set step = $&step
set distances = ( )
set bits = ( )
set swings = ( )
set target = -20p
foreach run 1 2
  let edge = $centre + $zero + $target - $delay
  let edge_end = edge + 80p
  let back = edge + $delay + $width/2 + $period
  let back_end = back + 80p
  alter @vedge[pwl] = [ 0 $supply $&edge $supply $&edge_end 0 $&back 0 $&back_end $supply ]
  let stop = edge + 7.5n
  save v(o1p) v(o1n) v(pulse) v(det) v(xdet.xp) v(xdet.xn) v(xdet.eval) i(vdet)
  tran $step $&stop 0 $step
  let half = $supply/2
  meas tran pr when v(pulse)=half rise=1 > /dev/null
  meas tran pf when v(pulse)=half fall=1 > /dev/null
  let before = pr - $period/4
  meas tran fb when v(o1p)=v(o1n) fall=last to=$&before > /dev/null
  let lag = (pr + pf)/2 - fb - $period/4
  let distance = lag - $period*floor(lag/$period + 0.5) - $zero
  meas tran te when v(xdet.eval)=half rise=1 > /dev/null
  meas tran xa find v(xdet.xp) at=te > /dev/null
  meas tran xb find v(xdet.xn) at=te > /dev/null
  let swing = xa - xb
  let sample = pf + 3n
  meas tran bit find v(det) at=$&sample > /dev/null
  let high = bit gt half
  set distances = ( $distances $&distance )
  set bits = ( $bits $&high )
  set swings = ( $swings $&swing )
  if $run eq 1
    let target = 20p - (distance + 20p)
    set target = $&target
    let from = pr - 1.5n
    let to = pr + 6.5n
    meas tran supply_current avg i(vdet) from=$&from to=$&to > /dev/null
    let power_mw = $supply*supply_current*1000
    echo "power_mw = $&power_mw"
  end
  destroy all
end
echo "det: det after the early and the late pulse $bits"
echo "det: xp less xn as the latch starts $swings"
let early_ps = $distances[1]*1e12
let late_ps = $distances[2]*1e12
echo "early_ps = $&early_ps"
echo "late_ps = $&late_ps"
echo "early_ok = $bits[1]"
let late_ok = 1 - $bits[2]
echo "late_ok = $&late_ok"

* decision point
* xp less xn at the latch runs close to linear with the pulse position over 60 ps either side of
* the decision point, so the two runs place it by interpolation, or by extrapolation when both
* read alike.
let da = $distances[1]
let db = $distances[2]
let xa = $swings[1]
let xb = $swings[2]
let decision = da + (db - da)*xa/(xa - xb)
let decision_ps = decision*1e12
let decision_pct = (decision + $zero)/$period*100
echo "distance_ps = $&decision_ps"
echo "decision_pct = $&decision_pct"

rusage
.endc
.end
