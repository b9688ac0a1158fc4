.subckt lobrin_inj vdd vss o1p o1n pulse pulseb vbn inj_en

* STEERING PAIR
XMa o1p pulse src vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gates see full CMOS levels, so no lvt is needed
* Between pulses the tail current goes to vdd, not to o1n. A pair that steered it onto o1n held
* cell 1 unbalanced by a third of its tail for seven cycles in eight, and the ring stopped at low swing.
XMb vdd pulseb src vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd o1n vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off, matches the drain load of XMa on o1n

* GATED TAIL
XMe src inj_en tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMt tail vbn vss vss sky130_fd_pr__nfet_01v8 L=0.6 W=16 nf=4 ad=2.32 as=3.48 pd=12.32 ps=18.48 $ a third of the ring tail, for Iinj/Iosc near 0.3

Cws src vss 2f $ wire, estimate
Cwt tail vss 2f $ wire, estimate
.ends lobrin_inj
