Lobrin replica bias loop gain, vbp resistance and power

* SUPPLY
* The closed bias has its own 0 V sense source for its power.
Vdd vdd 0 {vdd}
Vbias vdd vddb 0
Vlow low 0 0
Vhigh high 0 {vdd}
Vc vctrl 0 0.75

* CLOSED BIAS
* vbp is fed a small-signal current to read its resistance, the loop resistor of the pumps.
Xbias vddb 0 vctrl vbn vbp crep low lobrin_bias
Izbp 0 vbp dc 0 ac 0

* OPEN LOOP
* The same parts as inside lobrin_bias, with the loop broken at the amplifier input by 1 H and 1 F.
Xref vdd 0 high ibias lobrin_bias_ref
Xamp vdd 0 ampin vctrl obn ibias lobrin_bias_amp
Xrep vdd 0 vctrl obn rep lobrin_bias_half
Xbuf vdd 0 obp obn obp lobrin_bias_half
Lbreak rep ampin 1
Cbreak ampin inject 1
Vinject inject 0 dc 0 ac 0
Cstart obn 0 3f $ start-up and power-down drains, estimate
Cwn obn 0 10f $ wire, estimate
Cwp obp 0 10f $ wire, estimate
Cwr rep 0 2f $ wire, estimate

* LOADS ON VBN AND VBP
* Every block of the top that hangs on the bias, in its running state.
Xring vdd 0 obn obp low low low o1p o1n o2p o2n o3p o3n lobrin_ring
Xinj vdd 0 o1p o1n low high obn low lobrin_inj
Xcp vdd 0 low high low high vctrl obp obn rep low low low low low low low lobrin_cp
Xdly vdd 0 low dout obn low low low low low low low low low lobrin_dly
Xpgen vdd vdd 0 low pulse pulseb obn obp low low low low lobrin_pgen
Cwbn obn 0 20f $ route across the macro, estimate
Cwbp obp 0 20f $ route across the macro, estimate

.control
set num_threads=1

* LOOP GAIN AT 20 MHZ
* The least over the vctrl range where the picked band runs near 1 GHz. The window bottom (0.6 V) is reported
* apart, because the amplifier pair leaves saturation there.
alter Vinject ac=1
alter Vc dc=0.6
ac lin 1 20meg 20meg
let gain = mag(v(rep)/v(ampin))
echo "vctrl 0.6 V: bias loop gain at 20 MHz $&gain"
destroy all
set least = 1e9
foreach level 0.7 0.8 0.9 1.0
  alter Vc dc=$level
  ac lin 1 20meg 20meg
  let gain = mag(v(rep)/v(ampin))
  echo "vctrl $level V: bias loop gain at 20 MHz $&gain"
  if gain < $least
    let worst = gain
    set least = $&worst
  end
  destroy all
end
echo "loop_gain_20mhz = $least"

* VBP RESISTANCE
alter Vinject ac=0
alter Izbp ac=1
alter Vc dc=0.75
ac lin 1 1meg 1meg
let zbp = mag(v(vbp))
echo "vbp_ohm = $&zbp"
destroy all

* POWER
op
let bias_power_mw = i(Vbias) * v(vdd) * 1e3
echo "bias_power_mw = $&bias_power_mw"
.endc
.end
