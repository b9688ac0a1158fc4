.subckt lobrin_dly vdd_inj vss in out vbn dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 pd

* POWER DOWN
XMpdp pdb pd vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhold ramp pdb vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrp rg pdb vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrn ry pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdn vbd pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcn vcas pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REFERENCE CURRENT
* The ramp current is the Vgs of XMr1 across XRr and is not copied from the ring's tail. At a given
* frequency the tail current grows with the band capacitance, so a tail copy gave the shortest span
* in the heavy band that the search picks for 750 MHz. XMr1 runs at a large overdrive, whose rise
* with temperature offsets the fall of Vt, and the span at ss and ff then agrees within 10 %.
XMr1 ry rx vss vss sky130_fd_pr__nfet_01v8_lvt l=2 w=1.7 ad=0.49 as=0.49 pd=3.98 ps=3.98 $ long and narrow for a large overdrive
XMr2 rg ry rx vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, so ry leaves XMr4 in saturation
XRr rx vss vss sky130_fd_pr__res_xhigh_po w=0.5 l=20 $ about 94 kohm, 7.7 uA at tt
XMr3 rg rg vdd_inj vdd_inj sky130_fd_pr__pfet_01v8_lvt l=4 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long for a flat mirror
XMr4 ry rg vdd_inj vdd_inj sky130_fd_pr__pfet_01v8_lvt l=4 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMyc vss ry vss vss sky130_fd_pr__nfet_01v8 l=4 w=30 nf=2 ad=4.35 as=8.7 pd=31.16 ps=62.32 $ 1 pF, shunts the supply tone that the drains couple onto ry
Cw0 rg vss 3f $ wire, estimate

* START-UP
* The reference also holds with no current at all. A small copy of the ring's tail pulls rg down
* until rx rises, and XMs4 then turns it off, so the running current owes nothing to vbn.
XMs1 rg vbn sa vss sky130_fd_pr__nfet_01v8 l=2 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, a small pull
XMs2 sa idle vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs3 idle pd vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=8 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, about 1 uA pull-up
XMs4 idle rx vss vss sky130_fd_pr__nfet_01v8 l=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns the pull-up once rx is up

* RAMP CURRENT
* The ramp source hangs on the diode itself, whose caps take the supply tone. With a 100 kohm
* filter between them, the charge that the ramp stack kicks onto the source gate left it for
* about 150 ns, and after a code change or a start the pulse moved by up to 200 ps over that time.
XMpo vbd rg vdd_inj vdd_inj sky130_fd_pr__pfet_01v8_lvt l=4 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as XMr3, one copy of the reference
XMda vbd vbd vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a sixteenth of XMsrc
XMdc vss vbd vss vss sky130_fd_pr__nfet_01v8 l=8 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 pF
XMfc vss vbd vss vss sky130_fd_pr__nfet_01v8 l=12 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 pF
Cw1 vbd vss 8f $ wire, estimate

* CASCODE BIAS
* XMen is the cascode of the ramp source and needs a quiet gate. With its gate on pdb, the drain of
* XMsrc followed the supply, and the tone moved the pulse 2.07 ps pp at code 255 on ff (1.22 now).
XMpc vcas rg vdd_inj vdd_inj sky130_fd_pr__pfet_01v8_lvt l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a quarter of XMpo
XMca vcas vcas vc2 vss sky130_fd_pr__nfet_01v8 l=0.6 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two diodes, vcas near 1.5 V
XMcb vc2 vc2 vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcc vss vcas vss vss sky130_fd_pr__nfet_01v8 l=4 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.3 pF against the kick from XMen

* RAMP
* in low recharges the ramp, so the ramp must trip while in is high. The delay at full code
* must therefore stay below about 3.8 ns at every corner.
XMpre ramp in vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ settles the full bank to 1 mV within 3 ns
XMsw ramp in s1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMen s1 vcas s2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsrc s2 vbd vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=48 nf=8 ad=6.96 as=7.83 pd=56.32 ps=63.36 $ 16 times the reference, full code within 3.8 ns at ss
Cw2 ramp vss 6f $ wire, estimate

* CODE BANK
* Each bit is a gate capacitor whose channel is held at vss (bit on) or at vdd_inj (bit off),
* with its driver scaled with it. Equal RC on every bit keeps the delay linear in code.
XMc0 b0 ramp b0 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=1 m=1 $ LSB near 2 fF
XMc1 b1 ramp b1 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=2 m=2
XMc2 b2 ramp b2 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=4 m=4
XMc3 b3 ramp b3 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=8 m=8
XMc4 b4 ramp b4 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=16 m=16
XMc5 b5 ramp b5 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=32 m=32
XMc6 b6 ramp b6 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=64 m=64
XMc7 b7 ramp b7 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=128 m=128

XMp0 b0 dly0 vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
XMp1 b1 dly1 vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=2 m=2
XMp2 b2 dly2 vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=4 m=4
XMp3 b3 dly3 vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=8 m=8
XMp4 b4 dly4 vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
XMp5 b5 dly5 vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=32 m=32
XMp6 b6 dly6 vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=64 m=64
XMp7 b7 dly7 vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=128 m=128

XMn0 b0 dly0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
XMn1 b1 dly1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=2 m=2
XMn2 b2 dly2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=4 m=4
XMn3 b3 dly3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=8 m=8
XMn4 b4 dly4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
XMn5 b5 dly5 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=32 m=32
XMn6 b6 dly6 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=64 m=64
XMn7 b7 dly7 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=128 m=128

* SAMPLED SUPPLY
* The ramp starts from vdd_inj at the rising edge of in, so the trip device is referred to vh, which
* holds the rail as it was at that edge. With XMtp on vdd_inj the tone moved the pulse 1.95 ps pp
* at code 255 on ff (1.22 now).
XMh vh in vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as XMpre, so vh follows the rail while in is low
XMhc vss vh vss vss sky130_fd_pr__nfet_01v8 l=4 w=30 nf=2 ad=4.35 as=8.7 pd=31.16 ps=62.32 $ 1 pF, holds vh while det charges
Cw5 vh vss 3f $ wire, estimate

* THRESHOLD
* The ramp trips a PMOS against a sink of a few uA, so the trip point is set from vh and not from
* vss. The sink alone is too slow to clear det, so det is also cleared while in is low.
XMtp det ramp vh vh sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ wide, so det clears the buffer soon after the trip
XMtn det vbd vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtr det inb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMibp inb in vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMibn inb in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw3 det vss 2f $ wire, estimate

* OUTPUT
XMb1p detb det vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1n detb det vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb2p out detb vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2n out detb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw4 out vss 4f $ wire, estimate

.ends lobrin_dly
