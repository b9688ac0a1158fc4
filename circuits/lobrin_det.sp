.subckt lobrin_det vdd vss o2p o2n o3p o3n pulse pulseb det pd

* SENSE PAIRS
* The pairs run all the time and only their drain current is steered, so the ring sees a steady
* gate load. Cell 3 enters inverted at 0.37 of the weight of cell 2, which moves the crossing of
* the sum from a quarter period after A's falling crossing onto the injection's zero-push point,
* about a tenth of a period earlier.
XM2p dn o2p s2 vss sky130_fd_pr__nfet_01v8 l=0.8 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.4 um2 for offset, 12 fF on each output
XM2n dp o2n s2 vss sky130_fd_pr__nfet_01v8 l=0.8 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XT2 s2 pdb vss vss sky130_fd_pr__nfet_01v8 l=10 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ long, about 26 uA at tt
XM3p dp o3p s3 vss sky130_fd_pr__nfet_01v8 l=0.8 w=1.1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 0.37 of the cell 2 pair
XM3n dn o3n s3 vss sky130_fd_pr__nfet_01v8 l=0.8 w=1.1 ad=0.319 as=0.319 pd=2.78 ps=2.78
XT3 s3 pdb vss vss sky130_fd_pr__nfet_01v8 l=10 w=0.92 ad=0.267 as=0.267 pd=2.42 ps=2.42 $ 0.37 of the cell 2 tail
Cwd1 dp vss 1f $ wire, estimate
Cwd2 dn vss 1f $ wire, estimate

* STEERING
* While the pulse is high the pair current discharges xp and xn, so xp less xn integrates the
* weighted sense signal over the pulse. The integral is zero when the pulse is centred on the
* signal's crossing, whatever the pulse width. Otherwise the current comes from vdd, and dp and dn
* stay close to xp and xn. Both paths take sharp local copies of the pulse, so the window opens
* and closes about 40 ps after the pulse crosses half swing. Paths driven from the pulse itself,
* whose rising edge is twice as slow as its falling edge, put the window 40 to 200 ps late, and
* pulseb trails the pulse by 110 ps, so it is not used.
XL1p pulsel pulse vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sharp edges into the switch gates
XL1n pulsel pulse vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XL2p pulsed pulsel vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the dump gates only
XL2n pulsed pulsel vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1 dp pulsed vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds dp within 25 mV of vdd
XD2 dn pulsed vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1 dp pulsel xp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the dump, so the current moves in a few picoseconds
XI2 dn pulsel xn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INTEGRATOR
XCp xp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ with the latch, at most 0.35 V of droop over a 1 GHz pulse
XCn xn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Cwx1 xp vss 2f $ wire, estimate
Cwx2 xn vss 2f $ wire, estimate

* RESET OF THE INTEGRATOR
* xp and xn are recharged from the latch's decision to the next rising edge of the pulse. The
* recharge is weak, so the few picoseconds in which it overlaps the start of the window return
* almost nothing, and it still settles to vdd many times over before the next pulse.
XQ1 m1 pulse vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, weak
XQ2 xp armed m1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ3 m2 pulse vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ4 xn armed m2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LATCH
* xp and xn regenerate themselves from the falling edge of the pulse until one of them is low, and
* then return to vdd. A separate latch with its input pair on xp and xn was precharged at the
* start of each pulse and kicked them by 0.5 V while they integrated. Between decisions st is held
* at vdd, because with st floating the tail's leakage at 125 C kept the pair regenerating weakly
* against the reset, which left the last decision on xp and xn as 2.5 mV of hysteresis.
XN1 xp xn st vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2 for offset, short for a 250 ps decision
XN2 xn xp st vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT st eval vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pair, limits the common-mode pull
XNP st eval vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds st at vdd between decisions
XP1 xp xn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off while xp and xn integrate, holds the high side
XP2 xn xp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* READOUT
* xp and xn see only these two inverters, whose input load does not depend on det. A set-reset
* latch of NAND gates on xp and xn loaded them by the state of det and gave 6 mV of hysteresis.
Xr1 vdd vss xp xpb lobrin_det_inv
Xr2 vdd vss xn xnb lobrin_det_inv

* LATCH TIMING
* armed is set by the pulse and cleared when either side has fallen, and eval is armed while the
* pulse is low, so the latch decides once for each pulse.
Xg1 vdd vss xpb xnb armedb armed lobrin_det_nor3
Xg2 vdd vss pulse armed armedb lobrin_det_nor2
Xg3 vdd vss pulse armedb eval lobrin_det_nor2

* HOLD
* det changes within 1 ns of the end of each pulse and holds until the next.
Xh1 vdd vss xpb qb q lobrin_det_nor2
Xh2 vdd vss xnb q qb lobrin_det_nor2

* OUTPUT AND POWER-DOWN
XB1p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives the tail gates only
XB1n pdb pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xo1 vdd vss qb pd det lobrin_det_nor2
.ends lobrin_det

.subckt lobrin_det_inv vdd vss a y
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low threshold, so both sides can sink to 1 V together without tripping
XMn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends lobrin_det_inv

.subckt lobrin_det_nor3 vdd vss a b c y
XMpa x1 a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ three in series
XMpb x2 b x1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMpc y c x2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMna y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnb y b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnc y c vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lobrin_det_nor3

.subckt lobrin_det_nor2 vdd vss a b y
XMpa x a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series
XMpb y b x vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMna y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnb y b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lobrin_det_nor2
