Lobrin proportional kick: ring phase step from one pump pulse, and the damping it gives

* SUPPLY
Vdd vdd 0 {vdd}

* CONTROLS
* preset is held only for the first operating point, which reads its level. Every run after it starts
* with preset low and vctrl set to that level, so the pump mirrors are solved as running from the
* operating point on. Released from preset in the run itself, the pump 2 source takes tens of
* nanoseconds to start, and a kick then reads a fraction of its size.
.param vctrl_start = 0.8
Vpd pd 0 0
Vpre preset 0 {vdd}
Vb0 band0 0 0
Vb1 band1 0 0
Vb2 band2 0 0
Vd0 div0 0 0
Vd1 div1 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}

* PFD-LIKE DRIVE
* One up pulse of 0.5 ns at 25 ns through two kit inverters, as from the PFD; dn stays low.
Vusrc usrc 0 pulse(0 {vdd} 25n 60p 60p 0.44n 1)
Rus usrc usrcr 50
XMu1n upb usrcr 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMu1p upb usrcr vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMu2n up upb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMu2p up upb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
Vdnb dnb 0 {vdd}
Vdn dn 0 0

* LOOP
* Vq1 reads the pump 1 charge into C1.
Xcp vdd 0 up upb dn dnb p1 vbp vbn rep band0 band1 band2 div0 div1 preset pd lobrin_cp
Vq1 p1 vctrl 0
Xlf vdd vctrl lobrin_lf
Xbias vdd 0 vctrl vbn vbp rep pd lobrin_bias
Cvmon vctrl 0 60f $ vmon comparator gates and wire, estimate
Xring vdd 0 vbn vbp band0 band1 band2 o1p o1n o2p o2n o3p o3n lobrin_ring

* LOADS OF THE TOP
Xinj vdd 0 o1p o1n low high vbn low lobrin_inj
Xdly vdd 0 low dout vbn low low low low low low low low pd lobrin_dly
Xpgen vdd vdd 0 low pulse pulseb vbn vbp band0 band1 band2 pd lobrin_pgen
Xclk vdd 0 o2p o2n clk_out pd lobrin_d2c
Cclk clk_out 0 100f
Xdivb vdd 0 o3p o3n div_clk pd lobrin_d2c
Cdiv div_clk 0 5f $ divider clock input, estimate
Xdet vdd 0 o2p o2n o3p o3n pulse pulseb det pd lobrin_det
XMsp detb det vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ input of the logic's synchroniser
XMsn detb det 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_det det 0 15f $ wire, estimate
Cwn vbn 0 20f $ route across the macro, estimate
Cwp vbp 0 20f $ route across the macro, estimate

.ic v(o1p)=1.6 v(o1n)=1.0 v(vctrl)={vctrl_start}
* The kit's poly resistor model lets the idle preset ladder converge far outside the rails, which drives
* mA into vctrl through the off preset switch, so every solve starts with the ladder at the supply.
.nodeset v(xcp.l1)={vdd} v(xcp.l2)={vdd} v(xcp.tap)={vdd} v(xcp.l4)={vdd} v(xcp.l5)={vdd} v(xcp.lb)={vdd}
* The kit's resistor model overflows on the first Newton steps of the operating point at ss, with the
* pumps running, unless the filtered bias of the pulse generator starts near vbn.
.nodeset v(xpgen.vbf)=0.7
.options klu
.save v(o1p) v(o1n) v(vctrl) v(vbp) i(vq1) v(vdd)

.control
set num_threads=1
option method=trap
op
let supply = v(vdd)
set vsupply = "$&supply"
let level = v(vctrl)
echo "preset_v = $&level"

* PRESET RELEASED, VCTRL HELD AT ITS LEVEL
alterparam vctrl_start = $&level
reset
alter Vpre dc=0

* BAND SEARCH
* The band whose free-running frequency at the preset level is nearest 1 GHz, as the loop's search picks it.
* A band too slow to show eight rises in 24 ns counts as far from the target.
alter @vusrc[pulse] = [ 0 0 25e-9 60e-12 60e-12 0.44e-9 1 ]
set best = 1e12
set pick0 = 0
set pick1 = 0
set pick2 = 0
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let lv0 = $b0 * $vsupply
      let lv1 = $b1 * $vsupply
      let lv2 = $b2 * $vsupply
      alter vb0 dc = $&lv0
      alter vb1 dc = $&lv1
      alter vb2 dc = $&lv2
      tran 20p 24n 0 20p
      let ta = 0
      let tb = 0
      meas tran ta when v(o1p)=v(o1n) rise=4
      meas tran tb when v(o1p)=v(o1n) rise=8
      let miss = 1e11
      if tb > ta
        let miss = abs(4/(tb - ta) - 1e9)
      end
      if miss < $best
        let lv0 = $b0 * $vsupply
        let lv1 = $b1 * $vsupply
        let lv2 = $b2 * $vsupply
        set best = "$&miss"
        set pick0 = "$&lv0"
        set pick1 = "$&lv1"
        set pick2 = "$&lv2"
      end
      destroy all
    end
  end
end
alter vb0 dc = $pick0
alter vb1 dc = $pick1
alter vb2 dc = $pick2
let band = ($pick0 + 2*$pick1 + 4*$pick2)/$vsupply
echo "band = $&band"

* REFERENCE AND KICK
tran 20p 90n 0 20p
let a = v(o1p) - v(o1n)
wrdata kick_ref.txt a i(vq1) v(vctrl) v(vbp)
destroy all
alter @vusrc[pulse] = [ 0 $vsupply 25e-9 60e-12 60e-12 0.44e-9 1 ]
tran 20p 90n 0 20p
let a = v(o1p) - v(o1n)
wrdata kick_pulse.txt a i(vq1) v(vctrl) v(vbp)
.endc
.end
