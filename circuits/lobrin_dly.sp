.subckt lobrin_dly vdd_inj vss in out vbn dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 pd

* POWER DOWN
XMpdp pdb pd vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhold ramp pdb vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIAS FILTER
* vbn carries about 1.3 mV pp of a 20 MHz supply tone, which moved the delay 8 ps pp at full code.
* The 260 ns filter cuts that by about 30 and still follows band and temperature changes.
XRf vbn vbf vss sky130_fd_pr__res_xhigh_po w=0.35 l=35 $ about 260 kohm
XMfc vss vbf vss vss sky130_fd_pr__nfet_01v8 l=12 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 pF
Cw0 vbf vss 3f $ wire, estimate

* RAMP CURRENT
* A mirror between the filtered bias and the ramp keeps the kick from the ramp stack off vbf.
XMcp pm vbf cs vss sky130_fd_pr__nfet_01v8 l=0.6 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/24 of a ring tail
XMce cs pdb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd pm pm vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpo vbd pm vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMda vbd vbd vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=5.8 ad=1.68 as=1.68 pd=12.18 ps=12.18 $ sets the ramp current to 0.34 of a ring tail
XMdc vss vbd vss vss sky130_fd_pr__nfet_01v8 l=8 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 pF, holds vbd against the kick from the ramp stack
Cw1 vbd vss 5f $ wire, estimate

* RAMP
* in low recharges the ramp, so the ramp must trip while in is high. The delay at full code
* must therefore stay below about 3.8 ns at every corner.
XMpre ramp in vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ settles the full bank to 1 mV within 3 ns
XMsw ramp in s1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMen s1 pdb s2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsrc s2 vbd vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=48 nf=8 ad=6.96 as=7.83 pd=56.32 ps=63.36 $ ten times the diode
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

* THRESHOLD
* The ramp trips a PMOS against a sink of a few uA, so the trip point is set from vdd_inj and
* not from vss. The sink alone is too slow to clear det, so det is also cleared while in is low.
XMtp det ramp vdd_inj vdd_inj sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ wide, so det clears the buffer soon after the trip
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
