.subckt lobrin_inj vdd vss o1p o1n pulse pulseb vbn inj_en

* PULL DEVICE
* The tail is switched by the pulse and has no idle path, so cell 1 sees nothing between pulses and
* the pair draws current only while the pulse is high. A pair that steered the tail to vdd between
* pulses drew it all the time and removed only about 0.4 of a small phase offset at the fast end
* of the window.
XMa o1p pulse src vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ wide, so the tail rather than the switch sets the current
XMd o1n vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ off, matches the drain load of XMa on o1n
XMb vss pulseb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ gate load only, keeps pulse and pulseb equally loaded

* GATED TAIL
XMe src inj_en tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMt tail vbn vss vss sky130_fd_pr__nfet_01v8 L=0.6 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ a quarter of the ring tail, one pulse removes 0.6 to 1.1 of a small offset over the window

Cws src vss 2f $ wire, estimate
Cwt tail vss 2f $ wire, estimate
.ends lobrin_inj
