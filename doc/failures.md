# Design failures

Each note gives what failed, the cause and the fix. Figures are from the schematic with estimated wire loads.

## Loop

- **Behavioural loop slipped a whole reference cycle at start.** The behavioural divider began at mid-level, so the PFD took t = 0 as a feedback edge and saw a 9 ns error. Fix: the divider's phase starts half a cycle on, so its first rising edge comes 1 ns ahead of the reference as intended.
- **Behavioural C1 started at 2.7 V.** An `.ic` on vctrl with `uic` left the capacitor to vdd uncharged. Fix: the initial voltage is set on C1 itself.
- **Ring stopped in the closed loop.** The injection pair steered its tail onto o1n whenever the pulse was low, which loaded cell 1 with an extra third of a tail current for seven cycles in eight. In the first closed-loop run the ring died within 10 ns at band 4. Fix: the off side of the pair drains to vdd, with an off dummy on o1n to keep the two outputs' loads equal.
- **Closed loop does not settle (open).** With the transistor blocks at tt, band 4 and N = 8, the reference-to-feedback offset rings between -3.6 and +3.9 ns at about 2 MHz and does not decay within 0.6 to 1.4 us of simulation, with injection on or off and with the pulse moved by a quarter or half period. The ring frequency was kicked with pump 2 alone: a 2 ns up pulse moved vbp down by 35 mV but shortened the ring period by only 10 ps (1 %), about a tenth of what the ring gain on vctrl (2.7 GHz/V) gives. With vbn held by the bias, vbp alone barely moves the ring, so the proportional path is about ten times weaker than the loop design assumed and the damping is near 0.1. Attempts: pump ratios set from the vctrl gain (ζ 0.9 estimated, ringing seen), pump units halved with the same ratio (still ringing), injection off (still ringing). Next attempt: a series resistor of about 10 kohm with C1. Development runs at tt with an ideal 10 kohm in series with C1 and 1 pF across vctrl settled with a time constant of about 160 ns, from 3.2 ns to 0.25 ns of offset over 0.4 us, with injection on and off alike, so the loop itself is then damped. This was found too late in the round to run at every corner, so the filter is unchanged here and the next round takes it up with a kit poly resistor.
- **Lock run too slow.** The whole loop ran at about 3.2 s of CPU a nanosecond. Fix: `bypass` in the lock decks (1.7 times faster) and a 5 ps step.

## Ring and bias

- **Supply sensitivity 2.4 %/% in the first cut.** The tail node sat at 0.25 V, near triode. Fix: lvt PMOS loads, a W = 24 um input pair and a W = 48 um tail. Later steps: wider tail 2.2, wider input pair 1.04, smaller loads 0.66, lvt loads 0.21, long amplifier mirror 0.13 %/% at tt. The limit of 0.06 %/% is not met (see the pending list).
- **Bias loop could not correct the supply error.** The amplifier output follows vdd through its PMOS mirror, so 4 % of the ripple stays even with a loop gain of 35. A long lvt mirror cut the offset but not this error. The next attempt is a complementary input pair or the regulated ring rail.
- **Bias loop gain fell to zero at vctrl of 0.9 V and above.** A 450 uA tail starved a regular-threshold PMOS mirror. Fix: lvt mirror at L = 1 um and a 200 uA tail.
- **Ring bench ran 4 s a point.** `alterparam` with `reset` reloaded the kit models each time. Fix: `alter`, one transient a band with vctrl stepped through nine levels, and a small kick current to restart a stopped ring.
- **Window sweep needed gmin stepping at every point.** The ring's balanced DC point and the buffer latches held the operating point. Fix: the ring tails hang on vbn through a bench resistor that is opened during the sweep.
- **Ripple run at 1.6 GHz at ss.** A 1 Mohm vctrl feed let leakage at 125 C pull vctrl down. Fix: 100 kohm.

## Reference buffer and PFD

- **PFD gain near zero 7 to 19 % high.** The four-input reset NAND loaded whichever latch switched second. Fix: reset from the buffered outputs through a NAND2 with a split, swapped stack. Gain error is now 1.3 to 3.2 %.
- **Pump offset from the pass gate.** The widths that the pump uses (upb low, dn high) differed by 7.5 ps at tt. Fix: a 2 um pass-gate PMOS, leaving -0.5 ps at tt.
- **Slow edge on ref_pfd.** The first driver gave a 106 ps rise with the 10 fF route. Fix: n2/p4 driver, 57 ps.
- **refbuf bench read a false supply sensitivity.** The reference's crossing was taken at the raised half supply. Fix: measure the reference at its own threshold.

## Delay and pulse generator

- **Band-scaled ramp current overshot.** Band ports on the delay cancelled the band's current change within a corner, but the band search already cancels process, so the ff span grew to 4.1 ns. Fix: removed, ports as before.
- **vbn carried the supply tone.** 1.3 mV pp on vbn moved the delay 8 ps pp at full code. Fix: an RC filter on vbn inside both blocks.
- **Mirror kicked by each edge.** Cgd of the starving device kicked the mirror node by 70 mV and the ramp current drooped by half. Fix: 0.5 pF on the mirror gate.
- **Detector glitched between edges.** Fix: the detect node is cleared while the input is low.
- **Converter turned supply ripple into pulse width.** Fix: converter input pair at L = 0.4 um.
- **Ramp not recharged at full code on ff.** Fix: 8 um precharge PMOS.
- **Replica too slow.** A full-size replica cell driven by a step is 2.6 times slower than a ring stage. Fix: one cell at 1/5 of the ring's devices and 1/12 of its band capacitors.
- **Done latch locked up.** A latch to finish delays longer than the reference's high time found a stuck state. Dropped, so the full-code delay must stay under about 3.8 ns.

## Divider and clock buffer

- **Buffer too slow at ss.** A 0.3 um first stage left `clk` stuck high at 2 GHz. Fix: L = 0.15 um, double width, lvt NMOS.
- **Duty 43.7 % at ss and -40 C.** Fix: a 3.5/11 um driver and a larger second stage, now 47.5 %.
- **Divider locked in a two-state cycle.** Started without pd, the divide-by-6 mode counted 2. Fix: an inverted-majority first stage in flop 2, so all 16 states reach the right cycle.
- **Buffer drew 0.19 mA with the ring stopped.** Fix: a pd input that cuts its self-bias.
