# Design failures

Each note gives what failed, the cause and the fix. Figures are from the schematic with estimated wire loads.

## Loop

- **Behavioural loop slipped a whole reference cycle at start.** The behavioural divider began at mid-level, so the PFD took t = 0 as a feedback edge and saw a 9 ns error. Fix: the divider's phase starts half a cycle on, so its first rising edge comes 1 ns ahead of the reference as intended.
- **Behavioural C1 started at 2.7 V.** An `.ic` on vctrl with `uic` left the capacitor to vdd uncharged. Fix: the initial voltage is set on C1 itself.
- **Ring stopped in the closed loop.** The injection pair steered its tail onto o1n whenever the pulse was low, which loaded cell 1 with an extra third of a tail current for seven cycles in eight. In the first closed-loop run the ring died within 10 ns at band 4. Fix: the off side of the pair drains to vdd, with an off dummy on o1n to keep the two outputs' loads equal.
- **Closed loop did not settle: pump 2 on vbp alone.** With the transistor blocks at tt, band 4 and N = 8, the reference-to-feedback offset rang between -3.6 and +3.9 ns at about 2 MHz. A 2 ns pump 2 pulse moved vbp by 35 mV but the ring period by only 1 %, because vbn and the tail current stayed put, so the damping was near 0.1. Attempts: pump ratios set from the vctrl gain, pump units halved, injection off, all still ringing. The kick bench (`benches/kick.sp`) now measures it: ζ = 0.01 for this arrangement at tt. Fix, after the two attempts below: pump 2 drives the output of the bias replica, which the amplifier holds at vctrl, so the amplifier carries the pump 2 charge onto vbn. ζ from the kick bench is 1.13 at tt and 1.10 at ff, and 0.57 at ss, which stays pending.
  - Attempt 1, the replica's load gate on vbp with pump 2 on vbp: ζ = 0.75 at tt with 12 units and 1.0 with 20. The replica and the vbp buffer then form a second path from vbn back to the amplifier input with the opposite sign, which halves the bias loop gain. It fell to 17.6 at ss against the 20 of the bias loop gain row, and 19.0 with the amplifier current raised to the power budget.
  - Attempt 2, pump 2 into the replica output: ζ = 0.76 at tt with 20 units. The pump needed 32 units (8 in its reference) for ζ near 1. The bias loop gain with the amplifier at six times its reference is 36, 29 and 38 at tt, ss and ff.
- **Pump sources dead after preset.** During preset the pump units are off, the mirror gate g1 of each pump's source falls to ground, and the loop through XMg1, XMj1 and XMk1 has a second stable state with no current. In a 40 ns kick run the source of pump 2 was still off 20 ns after preset was released. Fix: a long NMOS from vdd to the cascode gate, driven from the mirror gate, which conducts only while the mirror is off.
- **vbp parted from vctrl by 19 mV.** The cascode gate diodes of both pumps return their current to vbp, and the larger pump 2 reference raised that current to about 7 uA. Fix: the gate current is a sixteenth of each reference, leaving 8 to 10 mV at the three corners.
- **Loop settled slowly.** With the kick fix in, the tt lock run started 1.05 ns late, overshot to +0.4 ns and came down at about 0.3 ps a nanosecond, with 146 ps left at the end of a 1 us window. With injection on, the ring's phase follows the pulses and the offset decays only as pump 1 walks vctrl. Fix: the lock bench follows the sequencer. It acquires with injection off, places the pulse on the zero-push point from the last pulses of that run, and only then turns injection on (see the next notes).
- **Pump offset of -37 to -47 ps.** cp_offset read -45.8, -37.1 and -47.2 ps at tt, ss and ff after pump 2 went to 8 units. Three causes, found with ammeters on the pump 1 switches. Pump 2 shared its unit gate lines with pump 1, and its sink switch, at the source of its legs, swings by about 0.33 V each pulse, which pulled the shared gate from 0.92 to 0.83 V and pump 1's sink current from 9 to 2 uA within the pulse. Pump 1's source was switched at the source of its mirror device, so every pulse first had to build that device's channel, and it delivered 1.06 fC of about 1.58. At ss the 0.15 um preset PMOS leaked 6 nA into vctrl. Fix: pump 2 has its own gate switches, pump 1's source is steered at its drain like the sink, with each dump gate one inverter after its own switch gate, and the preset PMOS is 0.3 um long. The mirrors went to 1 um length, which also brought pump 2's mismatch from 13 to under 5 %, and the gate branches into vbp were lengthened so they carry less than before. cp_offset is now -9.2, +9.2 and -9.0 ps and cp_mismatch 3.9, 4.9 and 4.3 % at tt, ss and ff. The margins are thin: the offset moves by up to 6 ps with the time step, and about 4 ps for each 0.1 um of the y1 follower. Attempts that failed: the source dump gated from son2 (+65 ps), a narrower y1 follower (-77 to -136 ps), a shorter pump 1 reference cascode (pump 1 mismatch 40 %) and a 4.4 % trim of the source mirror (pump 1 mismatch 6.8 % at ss).
- **Window sweeps found no upper edge with the new pump.** With the pump mirrors at 1 um length both pumps hold 90 % of their current up to about 0.08 V under the supply, so the sweeps, which stopped at 1.2 V in the cp bench and 0.1 V under the supply elsewhere, ended inside the window. The cp post took the sweep's end as the edge and met cp_mismatch over a window cut at 1.2 V, and the ring, monitor and injection posts stopped with no value. Fix: every window sweep starts at the supply, where a source pump gives nothing, and one window function (`hold_window`) serves the cp, ring, vmon, inj and model benches and fails when a side has no edge. band_cover and band_overlap are measured again and met at every corner. The honest window reaches 1.72 V at tt, past the point where the ring stops near 1.1 V, so the monitor trips (0.548 and 1.092 V at tt) sit at 5.9 and 49.7 % of it and cp_mismatch reads 9.42 % at the window top, where the sources carry about 5 % of their current (open, see the pending list). The window's top is now bounded by the ring's tuning gain as well (Monitor).
- **Damping fell with the new pump.** The kick bench, started with the pumps running, read 1.08, 1.28 and 1.05 at tt, ss and ff on the previous pump, and 0.72, 0.89 and 0.62 after the mirrors went to 1 um and pump 2 got its own gate lines. Cause: pump 2 was switched at the sources of its devices, so each pulse first rebuilt the mirror's channel and pm2 jumped by 61 mV, and the charge per unit of error was 59 % of the DC current. Fix: pump 2 steered at its drains (next note). The kick bench now reads 1.11, 1.16 and 1.33.
- **Pump 2 leaked into rep.** With its switches at the sources, pump 2 pulled 9.0 to 9.5 fC a cycle out of rep at zero phase error, which moved the ring by about -7.6 MHz against the fixture, and its gate line gn2_a dropped by 136 mV during a pulse. Fix: switches between the mirror outputs and p2, dump switches into y2, held at the rep level by a follower, and mirror and sink units that conduct all the time. The pumps bench, driven by the real PFD, reads 0.31, 0.34 and 0.08 fC at zero error at tt, ss and ff, and gate lines moving by at most 8.6 mV. Steps on the way:
  - A full-current reference and dump legs at twice the pump current drew 0.298 mW at tt and 0.461 at ff. The reference and the dump legs now run at an eighth of the pump current, with the output mirror eight times the diode.
  - With dump legs at an eighth and no capacitor, y2 followed every one-sided pulse and the charge slope fell to 0.74 of the DC current. A 0.5 pF capacitor holds y2.
  - At the diode's current density the follower held y2 45 mV above rep, because its drain sits higher. The follower is sized for y2 at rep.
  - vbn moves by about 25 mV during a pulse, as it should, and the one-unit gate line followed it by 11 to 13 mV. Each pump 2 gate line has 0.1 pF.
  - An eight-finger sink unit against one-finger reference units gave -8.5 % mismatch at ss and +4.2 % at ff, because the kit model's current per finger changes with the finger count. The base group is eight separate units.
  - The pulse generator's filter resistor overflowed the kit model in the pumps bench's operating points, so the pulse generator is left out of that bench. It loads vbn through 260 kOhm and vbp with two small gates.
  - At 20 ps steps the charge slopes moved by up to 4 % against a 5 ps run, so the pumps bench runs at 10 ps.
- **cp bench at 15 to 28 CPU minutes.** With its six DC sweeps starting at the supply, nearly every point was solved cold. Fix: the sweeps are slow transients of 20 mV levels, as in the vmon bench, which give the same window at tt to within 1 mV and take the bench to 3.0 to 3.9 CPU minutes a corner.
- **Ring and delay benches at ss lose their operating points.** With the new pump 2, the ring bench's runs at -40 C at the ss corner, taken with preset held and every pump unit off, fail gmin and source stepping on the clock buffers' AC-coupled gates (xclk.g1, xdivb.g2) and fall into ngspice's transient operating point, which by default runs 10 us with the ring oscillating and did not end in 30 minutes. The failure followed small changes of the pump: with the one-unit group's eighth of the reference as one L = 0.6 um unit the bench ran through, as eight units in series or one unit at eight times the length it did not, and node sets on the buffer gates or the series nodes, `rshunt` and a larger `gmin` did not help. Fix: the ring bench limits the transient operating point to 20 ns, which settles the bias and ends at once, and band_cover, band_overlap and the ring rows are measured at ss again. At -40 C band 5 then read 0 MHz at the preset between bands 4 and 6, so ring_band_order read 0 at ss (next notes but one). The dly bench at ss still stopped on a time step too small in the pulse generator (next note).
- **Ring bench's ss band figures depend on a failed operating point (open).** Band 6 at -40 C at ss fails every operating-point method from a cold start, and ngspice falls back to its short transient, whose end depends on the run before it. When the ring bench was split into runs side by side, a version that started that band from another state printed band_order_ok = 1 and temp_hold_margin_pct = -61.66, against 0 and -53.19 from the single deck. Fix for now: each temperature extreme runs its eight bands in order in one deck, and the later decks start from the pump settings that the window sweep leaves, so every printed figure matches the single deck at tt, ss and ff. The figures at ss still rest on that fall-back.
- **Band 5 read as stopped at -40 C at ss.** ring_band_order read 0 at ss because band 5 gave 0 MHz at 0.85 V, the level above the preset (0.770 V), while bands 4 and 6 ran there. The ring had not stopped. The bench's -40 C deck at ss was run by hand with each band held 20 or 30 ns at 0.75 V and then 20 or 70 ns at 0.85 V, from the bench's 200 uA kick at 0.1 ns. Band 5 ran at 473.5 and 321.0 MHz. Without the kick it ran at 480.0 and 323.5 MHz, with its first crossing at 1.76 ns, and kept about 1.07 V pp of differential swing to the end of 100 ns. Cause: each vctrl level lasted 6 ns and the post reads the rising crossings from 1.5 ns into a level, so a ring slower than about 455 MHz showed one crossing or two as its phase fell. Band 5's only crossing at 0.85 V came at 9.23 ns of a 12 ns run, while band 4, at 246 MHz, happened to show two. Fix: every level of the band sweeps lasts 12 ns, which holds two periods of a 200 MHz ring after settling, and the post reads a ring under 200 MHz as stopped and fails a level too short to read it. A band can then read as stopped only when it runs slower than every band that reads as running. The ring circuit is unchanged. With 12 ns levels the ring bench takes 7.1 CPU minutes at ss against 5.0.

  | band | hand run, 0.75 V | hand run, 0.85 V | bench, 0.75 V | bench, 0.85 V | bench at the preset |
  |---|---|---|---|---|---|
  | 0 | 218.5 | 147.1 | 205.9 | under 200 | under 200 |
  | 1 | 245.8 | 163.6 | 237.2 | under 200 | under 200 |
  | 2 | 280.6 | 186.7 | 270.8 | under 200 | under 200 |
  | 3 | 325.9 | 215.7 | 318.3 | 218.3 | 298.5 |
  | 4 | 385.1 | 260.8 | 386.8 | 251.6 | 360.0 |
  | 5 | 473.5 | 321.0 | 472.6 | 309.8 | 440.3 |
  | 6 | 619.3 | 414.5 | 618.7 | 404.4 | 576.3 |
  | 7 | 835.9 | 572.7 | 839.1 | 565.7 | 784.9 |

  Ring frequency in MHz at -40 C at ss, schematic with estimated wire loads. The hand run holds each level 20 ns or more and reads from 5 ns after its start. The bench columns are from the ring bench at ss with 12 ns levels. The bench reads up to 4 % lower at 0.85 V than the hand run, which was not traced.
- **Static offset from the feedback edge.** With the pumps driven by the real PFD, pump 1 read -27.8, -24.6 and -13.3 ps at tt, ss and ff against -43 ps in the tt loop. The divider's output stage (0.84/1.68 um into the PFD, the logic and the route) gave fb a slower edge than ref_pfd, so at zero error the PFD held up 416 ps against dn 385 ps, and the PFD's charge curve had a kink near balance, which also took pump 1's up slope to 0.85 to 0.89 of its DC current. Fix: the divider's output stage at the reference buffer's PFD stage sizes (2/4 um). The pumps bench then read -8.4 ps and a slope error of 7.8 % at tt, and the cp bench -10.3 ps at tt, so the y1 follower went 0.1 um wider, which gives -6.9, +5.3 and +3.1 ps at tt, ss and ff. The old pump 2 added about -5 ps. The rest of the gap to the loop's -43 ps was not traced.
- **Lock regressed on the new circuits .** In the sign-off run of this tree, with the new pump and delay line, the lock bench read 306.6, 133.6 and 145.5 ps at tt, ss and ff. The acquisition with injection off had not settled after 0.9 us (still moving 6 ps a cycle at tt, 227 ps off at ff), so the pulse was placed from moving positions, and once the pair was on the ring followed the pulse and left the offset for pump 1 to walk out. A development run of the same bench on the previous circuits read 26.9 ps at tt (0.6 us acquisition) and 11.0 ps at ff (with a second placement in lock). The review of the corner loop traced most of it to the bench: the start was a phase step plus a frequency step (next note), and the step and ripple figures counted settling as error.
- **Start of the lock run was a frequency step.** fb was high at the operating point, so the PFD's fb latch started set and dn rose at once and stayed for 8.2 ns, and the start vctrl came from a ring fixture without pumps, 3.0 mV above what the top needs at tt. Fix: both PFD latches start cleared, and the start vctrl is read from the top by two short runs with the reference on the feedback's period and a correction by the frequency error over the ring's gain. The first dn pulse is now 1.41 ns for a 1.05 ns error, and the top runs 0.046 % from the fixture. The first bench code for that correction took the ring's gain as positive, and it is -2.2 GHz/V.
- **Lock bench's first run stopped on the preset ladder.** In the fresh-clone CI run at 78307b6 the 40 ps run that finds the loop's operating point at tt stopped on an overflow of the kit's poly resistor model in the idle preset ladder, the fault already met in the window sweeps. Fix: every cold start of the loop has the ladder nodes at the supply as a node set, as the block benches do.
- **First-cycle gate that could not pass.** The gate on vctrl's move in the first reference cycle counted the first comparison's own pulse, and pump 1 moves vctrl by about 0.35 mV per ns of error, so the 1 ns start error alone gave 0.37 mV against 0.2. Fix: the gate covers the first cycle outside that pulse (-0.10 mV at tt), and the move during the pulse is printed beside it.
- **Acquisition tail slower than its window.** At tt the offset overshot to +181 ps at about 0.25 us, still drifted 5.75 ps a cycle at 0.6 us and 0.91 at 0.8 us, and crept on toward about +2 ps near 1.07 us. A 1 ps a cycle drift leaves about 34 ps over a twin's window against the 5 ps wander limit. Fix: the acquisition goes on in 0.1 us runs from its snapshot until the drift is under 5 ps over 34 cycles, up to 1.4 us.
- **A new delay code kicks the ring with injection off.** The delay line and the pulse generator load vbn and vbp, so the pulse's timing against the ring moves the ring. From one snapshot, with code 189 the offset went from -25 to +26 ps within 12 cycles, and with the acquisition's code 81 it moved smoothly from -25 to +2 ps. The injection-off step keeps the acquisition's code (open as a design matter).
- **Loop offset at ff far from the pump's (open).** In the fresh-clone CI run at 78307b6 the acquisition with injection off settled at 2.7 ps at ss, against a cp_offset of +5.3 ps, but at 164.0 ps at ff, against +3.1 ps. With the delay line repaired and bypass off, development runs settle at -7.0 ps at tt (cp_offset -6.9), 5.8 ps at ss and 44.6 ps at ff, so about 40 ps at ff was not traced. The model bench's PFD-driven charge fit now shows its source: at the ff lock point pump 1 delivers +0.266 fC at zero error, about 47 ps over its slope (Logic and model, below), which the cp bench's fixture does not show. At ss the first dn pulse is 1.555 ns, over the 1.5 ns gate, for a start error of 1.054 ns, because the PFD's reset pulse at ss is about 0.5 ns (0.38 ns at tt). With the pulse now placed where the ring holds still, the injected loop keeps the acquisition's offset, so lock_error reads 49.05 ps at ff against 50, almost all of it this offset. The PFD's reset pulse, and with it the first dn pulse's excess over the start error, would have to be under 0.45 ns at ss for the start gate to pass there, and it is 0.50 ns.
- **Pump 1's offset at the lock point.** The cp bench read pump 1 in band 3 at N = 7, where it carries two units, and met cp_offset with +3.1 ps at ff, while the loop locks there in band 2 at N = 8 on one unit. Read at that configuration and the preset level, the same bench gave +0.269 fC and 49.98 ps at ff, against the 44.6 ps the acquisition settled at. Two causes, found with short locked runs at tt, ss and ff. Between pulses the dump node y1 sat 20 to 28 mV above vctrl on one unit, 7 to 14 mV on two and -4 to +2 mV on three, because the follower XMk1d carries 2 I1 a unit while the diode XMj1 that sets its gate carries a fixed current. The o1 and d1n nodes (about 14 fF) then carry that step into vctrl at every pulse, 13.6 aC a mV at ff. Against it, the sink steered its current 12, 23 and 42 ps longer than the source at ff, tt and ss, because son fell through a 1 um pull-down, worth about -12, -22 and -32 ps. The follower's width had balanced the two terms on two units only. Fix: a five-transistor amplifier with an lvt mirror drives XMk1d's gate and holds y1 within 2.5 mV of vctrl in every band and at every N, and the son pull-down and sond pull-up are three and two times wider, so the sink lets go of vctrl with the source. cp_offset, now the worst of band 2 at N = 6, 7 and 8 and band 5 at N = 8, reads -7.06, +3.64 and +6.11 ps at tt, ss and ff, and +2.25 ps in band 2 at N = 8 at ff. The amplifier adds one unit of current, so cp_power reads 0.2456 mW at ff against 0.25. Tried on the way: the amplifier alone (-18 ps at ff on one unit, -26 to -35 ps at tt and ss), a standard-threshold mirror in it (5 to 8 mV of systematic offset) and son's pull-down at 2 um (-14.2 ps at tt on one unit). In the pumps bench (band 3, N = 7) pump 1's zero charge is -0.25, -0.63 and +4.0 ps, and pump_charge_slope, which missed at ss with 11.49 %, reads 4.58, 5.98 and 5.15 % at tt, ss and ff. In the lock bench at 74f1473 the loop with this pump settled at 13.85 ps at ff, but at ss it settled 33.18 ps off with injection off, and the twin of the phase step wandered 15.42 ps against the 5 allowed, so the run failed. The pump and its cp bench read were taken out again at 120daa2, and the ss settling is not traced yet (open, attempt 1 on pump 1's offset).
- **Pulse placed about 100 ps from the loop's zero-push point.** The pulse went onto the zero of the model's push curve, which comes from a ring fixture driven by single pulses. In the development runs the pair, once on, pulled the ring by 34, 93 and 90 ps at tt, ss and ff within eight cycles, and in lock the pulse sat 76.5, 116.2 and 103.3 ps from the model's zero. Pump 1 walks such a pull back at only 0.1 to 0.27 ps a cycle, so lock_error read 38.0 ps at tt and 30.6 at ff but 84.6 at ss at the end of a 0.5 us window. Fix: the model's code is only the first guess. Three runs of eight cycles with the pair on, at that code and 8 codes either side, show the ring's move at each, and the code where a line through the moves crosses zero is kept. At tt the moves were -102.6, -35.8 and +31.6 ps at codes 143, 151 and 159, so the ring follows the pulse by about 8.4 ps a code, code 155 was kept, and the offset stayed between -4 and -10 ps after the pair went on. In the CI run at 88f854d lock_error read 10.23, 1.11 and 49.05 ps at tt, ss and ff, and the injection run is now 34 cycles. With the refitted push curve the model's first guess now lands where the ring holds still: in the CI run at acd465c the ring moved -3.2, +1.1 and -0.3 ps at the first code at tt, ss and ff, the same codes were kept, and lock_error read 10.23, 1.11 and 44.13 ps. At ss the run still fails its start gate (see the ff offset note).
- **Injection-on runs depended on the simulator.** From one locked snapshot a 20 ps run and a 5 ps run parted by up to 149 ps in ten cycles. Most of it was ngspice's device bypass, which moved the injected ring's mean period by up to 0.5 % (997.5 ps at 5 ps, 1000 ps at 20 ps). With bypass off every step gives about 1003 ps, and 2.5, 10 and 20 ps part from 5 ps by 0.8, 3.7 and 18.8 ps. Fix: every run with the pair on leaves bypass off. The inject and injection-on step runs stay at 20 ps, because 5 ps takes three times the CPU and puts CI past its time, so their figures carry up to about 19 ps of that error over ten cycles (open). A ripple run split into a 20 ps part and a 5 ps part from a snapshot was tried, and parted from an unbroken run by up to 4.9 ps while the ring slipped against the pulse, so it is one run at 5 ps.
- **The ring is not held by injection.** In the tt development run on the new pump 2 the acquisition settled (34.6 ps, 0.91 ps a cycle), the pulse was placed at code 189, and with the pair on the offset walked from -25 to -330 ps over 0.5 us while vctrl climbed from 827.0 to 832.0 mV. The ring was held. The pulse itself moved 334 ps earlier against the reference at a fixed code, because the delay line's bias was still settling from the code change and from the bypassed acquisition (see the delay line's note under Delay and pulse generator), and the ring followed it. With the delay line fixed and bypass off, the tt development run acquired to 7.1 ps, the pair moved the offset to -41 ps within four cycles, and pump 1 walked it back at about 0.1 ps a cycle to 38.0 ps at the end of the lock window. The pulse sits 76.5 ps from the model's zero-push point in lock, so the model's zero and the loop's differ by about that much (open, with the detector zero of the model's review).
- **Operating point of the loop at ss and ff.** From ngspice's zero start the lock bench's loop deck needed true gmin stepping at ss and ff, and the point it found had every gate of the logic blocks near mid-rail, 0.1 A from the supply and vdd_inj near 0.04 V. Attempts: initial conditions on vdd_inj, vbp, the replica output and all six ring outputs gave dynamic gmin stepping at ss but forced vbp at the start, and ff still needed true gmin stepping. Node sets on vdd_inj and the bias alone, `rshunt`, source stepping, and initial conditions on every net between the blocks did not converge at ff. With `bypass` off the gmin steps reach the physical point at ff. Fix: a first 40 ps run without `bypass` finds the point, is checked for a charged vdd_inj and a reset PFD, and gives every node of the top as a `.nodeset` to the loop runs, whose own operating point then converges with no stepping at every corner. The loop runs still fail on true gmin or source stepping.
- **vbp parted from vctrl by 12.4 mV at ff.** With the loop's operating point found at ff, the start check read 12.4 mV against 10 mV. The pump 2 cascode gate current gave 9.7 mV of it. A buffer twice the replica took the part to 4.4 mV but raised the bias power to 1.21 mW at tt, against 1.1. Cutting both gate currents to a sixty-fourth moved the pump offset at tt from -13 to -55 ps. Fix: the pump 2 gate current alone is a sixty-fourth of its reference, with the diode at four times its length so the cascode gate keeps its height, which leaves 3.4 mV at ss and 4.4 mV at ff in the loop deck.
- **Window sweeps landed on false DC points.** Since the pump start-up devices went in, the DC sweeps that find the tuning window in the ring, vmon and cp benches read pump currents of 0.4 to 13 mA at single points, where a few uA flow, and at ss they stopped on an overflow in the kit's resistor model. Cause: with `ngbehavior=hsa` every sweep point is solved from a cold start, and with preset low the idle ladder carries no current, so the kit's poly resistor model let its nodes converge far outside the rails (a tap at -4.8 V drove 12.6 mA out of vctrl through the off preset switch). Fix: the six ladder nodes get a node set at the supply, where they sit with preset low. The ring and vmon benches now step vctrl through slow transient levels, about a tenth of the DC sweep's time, fail any level that has not settled, and check that the idle ladder stays at the supply.
- **Loop overdamped and too wide.** With pump 2 at 32 units the model bench found the proportional kick about twice what gives a damping of 1, a bandwidth of 16.8 to 23.0 MHz at tt against 3 to 8 MHz, and peaking of only 0.15 dB. The transistor lock runs at ss slipped cycles in the first 0.5 us. Fix: pump 2 at 8 units (9 at N = 6 and 7) with its source mirror at unity gain, which gives 5.8 MHz and 1.09 dB at tt in the model bench.
- **Kick bench read the damping low.** The kick bench started its pulses right after preset was released, where pump 1 delivers about 1.75 times its steady charge and, in one netlist order, pump 2's source took more than 20 ns to start. With pump 2 at 8 units it read a damping of 0.12 at tt, while the model bench, which fits the kick from two pulse widths with the pumps already running, gives peaking of 1.09 dB. Fix: preset is held only for the first operating point, and every kick run starts with preset low and vctrl at the preset level, as the model bench does. The kick bench then read 1.08, 1.28 and 1.05 at tt, ss and ff in development runs.
- **Lock at tt lost its margin.** With the final detector loading cells 2 and 3, the CI run at 9f9aa93 read lock_error 55.9 ps at tt against 50. Two causes. The pump's static offset (cp_offset, -46 ps at tt) is the PFD offset that the loop settles to, and the pulse, a quarter period after A's falling crossing, sat 110 to 140 ps from the zero-push point, so it pushed the ring on every reference edge. Fix, in the lock bench: acquisition with injection off, then the pulse placed on the zero-push point that the model's push curve gives at the corner, read against A in the acquisition's last eight cycles. A development run at tt on the committed circuits then read 26.9 ps, and at ss the acquisition settled at -77 ps, the pump's static offset there (see the next pump note).
- **Lock fixture without the detector.** The lock bench's ring runs, which give vctrl for 1 GHz, and the model's block runs still loaded cells 2 and 3 with 2 fF estimates instead of the detector. The loop then ran about 3 % slow at its start at tt, and the acquisition overshot to +1.28 ns from -1.05 ns. Fix: both fixtures carry lobrin_det as in the top.
- **Moving the code in lock.** A second placement of the pulse after injection was on moved the ring with it, because the ring follows the pulse at once, and left the jump at the PFD for pump 1 to walk out. At ss a 70 ps move left -104 ps at the end of a 0.35 us window. The code is therefore placed once, after an acquisition long enough (0.9 us) for the pulses' position to settle.
- **inj and dly benches stopped at ss on the idle ladder.** After the pump 2 change the same resistor model overflow as in the window sweeps voided the inj and dly runs at ss in the CI run. Fix: the ladder node set in both decks, after which the dly bench runs at ss with every row but dly_span met. The inj bench at ss then stops in its post, which finds 3 ring edges where it needs 4, because its per-corner window half-width was set on the ring before the pump 2 and detector changes (open).
- **Injection fights the loop over the divider's phase.** In the ss lock run the ring locked to the pulses with the divider one ring period away from the reference, so the PFD saw about -1.2 ns and pump 1 walked vctrl for 1 us until the ring slipped a cycle. Fix: the lock bench acquires with injection off and turns it on in lock, as the sequencer does.
- **Lock run too slow.** The whole loop ran at about 3.2 s of CPU a nanosecond, and kept every node (4.3 GB a corner). Fix: `bypass`, KLU and 50 steps a cycle in the loop decks, and only the vectors that the bench reads are saved. The loop now runs at about 1.05 s of CPU a nanosecond at tt.
- **Multiplier on our own subcircuit.** The vbp buffer in lobrin_bias was an instance of the replica half with `m=2`. ngspice applied it to the kit nfet_01v8 inside only in decks that also multiply nfet_01v8 directly (any deck with lobrin_dly), and never to the lvt loads, so vbp sat at 0.515 V in the top against 0.753 V in the bias bench. Fix: the buffer is drawn at its own widths, and `tests/test_multipliers.py` fails on `m=` or `mult=` on any instance of a `lobrin_*` subcircuit.
- **CI past its hour.** The fresh-clone CI run at 16046b9 took 78 minutes, because the lock bench ran 56 to 59 minutes of wall time at each corner (60 CPU minutes at tt, of which 26.7 for the 0.99 us acquisition and 13.8 for the injection run), and the fault run re-ran the ring bench at three corners for 17.5 minutes. The specification's split was tried for the acquisition: the ring, both clock buffers and the divider were replaced by a behavioural ring (a table of the ring's frequency against vbn and vbp, forced over a 7 by 7 grid of plus and minus 120 mV around the top's bias in a fixture at the corner) and a digital oscillator at an eighth of it, and the other blocks stayed transistors. It did not serve.
  - Speed. The blocks that stay run at the reference's edges, so the time step stayed at 30 to 90 ps, and a step costs about what it does in the whole top, because the monitor, pumps, PFD, delay line and pulse generator dominate it. 0.99 us took 930 to 995 CPU seconds against 1600 on transistors.
  - Fidelity. Pump 2 moves vbn by 60 mV and vbp by 75 mV within each of the first cycles, far outside what a static table of the ring holds (the forced ring turns non-monotonic in vbn 80 mV below the bias point). From the same 1 ns start the hybrid ran away to -2.4 ns with vctrl at 0.925 V, where the transistors settled to -6 ps. A linear fit of the ring around the bias point turned the right way, but its feedback edge then needed 20 ps steps to be read to 10 ps.
  - The whole lock run stays on transistors. The time went instead into the monitor's ladder (next note), the ring runs of the lock bench side by side, the ring bench's parts side by side, and a 34-cycle injection run once the pulse was placed by probe runs. The fresh-clone CI run at 88f854d took 56 minutes, with the lock bench at 40 to 42 minutes of wall time and the fault run at 12.8. The ripple and step runs stay out of CI.
- **The monitor's ladder cost a quarter of every loop run.** The kit's poly resistor is a subcircuit whose body resistance is an expression of its own terminal voltages, evaluated at every iteration, and the monitor's ladder had 43 of them in series. A 40 ns run of the whole top took 72.4 CPU seconds with it and 53.5 with the ladder as three devices of 13, 13 and 17 units. The trips moved by under 0.1 mV in the vmon bench at tt.
- **Start gate held the reset pulse fixed.** The lock bench failed a clean ss start whose first dn pulse was 1555.3 ps against a fixed 1500, because the PFD's reset pulse at ss (514 ps) is longer than at tt (390 ps). Fix: the first dn pulse is held within 100 ps of the start error at the PFD inputs plus the reset pulse that the same run shows (R32). Excess -11.9 ps at tt and -12.9 ps at ss in development runs.
- **Model's proportional path too strong with injection off.** After the refit the model still missed the transistors' phase step with injection off by 20.4 % at tt and 25.3 % at ss. Fitting the sampled second-order loop to both step responses at tt gave the same integral gain within 6 % but a proportional kick of 0.105 of the error a comparison on transistors against 0.175 in the model (damping 0.78 against 1.27), so the kick carried the difference (R36). The kick was fitted from single up pulses of 0.44 and 0.94 ns into idle pumps, which read 3546 ohm at tt. The loop's own comparisons, with up and dn overlapping for the reset pulse, step the ring less. Fix: PFD-driven runs with the ring on the filter and the bias replica at +100 and -100 ps of error, each against a common twin and read one reference period after its comparison, less pump 1's ramp. kick_r_ohm takes the up side and pump 2's dn scale the ratio of the dn side to it. At 120daa2 the two sides read 2720 and 2834 ohm at tt, 3872 and 3835 at ss, 2463 and 2050 at ff, and the model's peaking rose to 1.426, 0.967 and 1.197 dB (0.978, 0.647 and 1.793 before), still within 2.
  - First tries of the read. A single run with both errors, the second read against the first's line carried 24 ns, read the dn side at ss as 6237 ohm, because the bias rings for about 6 ns and the carried line took the ringing's slope. A run with the ring's buffers, divider and detector as loads failed every operating point method at tt after the pump change, so the kick runs load the ring with the pair alone.
- **Ripple jitter read as a difference from a twin.** ripple_jitter_pp_ps was the peak-to-peak difference of clk_out's edges from a twin without ripple, 16 cycles after injection went on, in the band nearest 1 GHz at the preset and at the code where three probe runs found the ring still. The difference removed the pattern that the injected clock repeats every reference period and the tail after injection-on, and neither the band nor the code was the one the logic reaches. It read 10.55, 17.15 and 5.53 ps at tt, ss and ff in the CI run at 4b454fb. Fix, in the lock bench: the band as the search picks it, the logic's scan, pick and bisection on the transistor detector, injection on at that code until its tail settles, and the figure the TIE of clk_out with the ripple on over 0.91 us, mean and straight line removed. The twin without ripple only shows whether the loop is in steady lock. A development run at ss read 68.71 ps with the ripple on, 53.37 without it and 20.31 for the ripple's part alone (the two runs' difference), at the calibrated code 14 in band 6. The row is missed and stands on the pending list.
- **Injection-on leaves a microsecond tail.** With the pair turned on at the calibrated code the ring moved about 60 ps later at the PFD at ss and 40 ps at tt, and pump 1 walked the offset back with a time constant near 1 us at tt and 2 us at ss, because the ring's phase follows the pulse and only its frequency answers the pump. After 1.8 us the offset still drifted by 0.096 ps a cycle at ss (32.5 ps left) and 0.075 at tt, against the 0.044 at which the twin stays within 5 ps over the jitter window. ff settled in 0.6 us and ss at -40 C in 0.6 us. A run long enough for tt and ss to settle (about 4 us with the pair on) would take the lock bench past the CI budget, so the ripple pair starts after 0.6 us with the pair on and the row reads as not measured where the tail has not settled by then. The move on injection-on is the gap between the detector's zero and the zero-push point (next note).
- **Pattern of the injected clock at ss (open).** At ss clk_out's TIE without ripple is 53 ps pp, against 7 ps with injection off. The pulse starts about 70 ps before A's falling crossing and lasts 519 ps, so A's fall comes 39 ps early and the pair drives A about 26 % below its normal low level (-0.624 against -0.496 V). The ring's periods then alternate (about +45, -18, +16 and -7 ps) over the next cycles while that excess swing decays. The detector's zero also sat 37.6 ps after the zero-push point on the model bench's fixture at ss. Attempt 2 in the loop moved the detector onto the zero-push point: the first local copy of the pulse at 2/1 um (3/1.5 before), so the window lags the pulse by about 60, 90 and 40 ps at tt, ss and ff, steering switches XI1 and XI2 at 3 um (1 before), and cell 3 at 0.30 of cell 2 (0.9 um pair, 0.75 um tail). The det bench kept every row (distance -17.97, -9.79 and -17.42 ps at tt, ss and ff, offset 9.5 to 10 mV, power 0.1026 mW at tt), and the model bench at ss read a gap of 20.1 ps. In a development run of the lock bench at ss on branch attempt-det (schematic) it locked at code 10 with lock_error 11.40 ps (24.86 at 72635eb) and read 42.58 ps of TIE with the ripple on, which folds into a 29.49 ps pattern and 21.68 ps of the rest. The twin without ripple folds into 30.15 and 2.65 ps, so the pattern does not come from the ripple and stays with the detector on the zero-push point. Its cause is the pair's disturbance of A's low half, which no code removes. The tail drifted 0.088 ps a cycle after 0.6 us and the twin wandered 5.78 ps, so the row read as not measured. The change is not merged.
- **Ripple's own part at ss (open).** The ring's supply sensitivity (0.14 %/% at ss, ring_supply_sensitivity) and the clock buffer's (0.31 ps/mV at ss, d2c_supply) add. Attempt 1 replaced the buffer's AC-coupled self-biased inverters with a DC-coupled low-threshold PMOS pair with its sources at vdd, and read d2c_supply 0.088, 0.119 and 0.065 ps/mV at tt, ss and ff with every d2c and div row still met. In a development run of the lock bench at ss it read 34.46 ps of TIE with the ripple on at code 114 (52.74 at code 12 for the committed buffer in the same bench), a 22.79 ps pattern and 16.97 ps of the rest, and its step twin wandered 34.05 ps because the acquisition's drift test fell on the turn of its overshoot. Its branch was lost. Attempt 3 rebuilt it as two low-threshold PMOS of 2/0.35 um with their sources at vdd on inp and inn, into a 2/0.15 um NMOS mirror, without the first half's cross-coupled pair, and with pd opening the mirror's footer and pulling h2 up. It reads d2c_supply 0.046, 0.054 and 0.043 ps/mV at tt, ss and ff, with every d2c row and the div rows at ss met, at about 190 ps more delay. With attempt 2's detector, a development run of the lock bench at ss on branch attempt-d2c locked at code 107 with lock_error 5.55 ps and read 41.56 ps of TIE with the ripple on, a 32.34 ps pattern and 15.08 ps of the rest. The twin wandered 3.17 ps, but the tail drifted 0.0515 ps a cycle against 0.044, so the row read as not measured. The new buffer more than halves the ripple's part, and the pattern alone is past 20 ps. Neither change is merged. The lock bench started at tt and ff with both failed the operating points of its ring runs, the four band runs at ff and the second vctrl step at tt, through gmin and source stepping into ngspice's transient operating point, which runs the oscillating ring for 10 us. The runs were stopped after 28 minutes. Why the buffer stops those methods was not traced. The lock bench's ring runs do not bound the transient operating point, as the ring and injcal benches do. After three recorded attempts the row stays unmet, best 34.46 ps at ss (attempt 1). The next change is the injection pair, whose pull on A's low half makes the pattern.
- **CI run past its two hours.** The CI run of 4bcef19 stopped at its 120-minute limit in the spec stage. The lock bench starts 26 minutes in, behind the ring bench and the 24 injcal samples (6.4 to 9.9 CPU minutes each in the fresh-clone run at 0b9a435), and at ss its runs follow each other: 0.8 us of acquisition, calibration, 0.6 us with the pair on and the 0.91 us ripple window at 200 steps a cycle, while the model fit, the later acquisition runs and injection runs up to 1.8 us ran beside them on the same cores. Fix: injection stops where the ripple pair starts, and lock_error and power come from the twin's last cycles. The model fit and the later acquisition runs wait until the ripple pair has started, the nine scan reads run at once, and the chain's runs take a raised priority where the user may set one. The ripple window runs at 100 steps a cycle. In a development run at ss it read 52.74 ps pp against 53.33 at 200 steps from the same snapshot, with the two TIE records within 1.88 ps pp of each other. A run of the same window at 50 steps a cycle, started by hand from that snapshot, lost the injection lock within six cycles, so 100 is the coarsest step kept. The fresh-clone run at 72635eb still went past two hours (open): 133.3 minutes, with a spec stage of 111 and a fault stage of 21. The lock bench was dispatched 35 minutes in and its ss ripple run ended 99 minutes in, but the run is bound by CPU more than by the chain: 967 CPU minutes in all, 121 minutes of 8 cores, of which the lock bench took 378 (127 a corner) and the injcal samples 210 (8 to 12 a sample), and under that load a run takes 1.3 to 1.7 times the CPU it takes with one other bench beside it. The raised priority also starved the block benches, whose slowest, dly at ff, took 29 minutes of wall time against its 30-minute limit, so dly, inj and det now carry their own limits. What remains is CPU: the lock bench fits the model at each corner from the same block runs as the model bench, and each injcal sample runs 0.8 us of the whole top. The project's CI run of 6358d43 passed in 115.5 minutes, with little margin. The CPU per run in the CI run is not explained by the number of runs a core: injcal at tt took 3.4 to 4.1 CPU minutes a sample with 16 samples at once on the 8 cores, and 3.2 to 3.6 with two, against 8 to 12 in the CI run, and the lock bench at ss alone took 45.0 and 46.7 CPU minutes and about 30 minutes of wall time in two development runs, against 126.6 in the CI run. A pool of simulation slots for the benches' runs was therefore not kept. The fresh-clone run at d8501ff, on the same benches and circuits, then took 54.7 minutes and 392.8 CPU minutes, with the lock bench at 48.6 to 50.5 CPU minutes a corner and injcal at 2.8 to 4.8 a sample, and printed the same figures as the run at 72635eb. The CPU of the run at 72635eb was about 2.5 times that, from a cause outside the benches that was not traced, so the budget is held against that run.
- **Lock bench at ss and -40 C (open).** `make lock-ss-cold` first stopped in its block runs, because code 255 gives no pulse there (the delay line's crossing failure). The delay probe now reads code 247, the top code that calibration keeps. The next run locked in band 7 at code 61, but the twin wandered 10.96 ps over the jitter window although the tail's drift had passed its limit after 0.6 us, and the model fit stopped because no pump fell below 0.9 of its current before the window sweep ended at 0.41 V. Neither is mended yet.

## Ring and bias

- **Supply sensitivity 2.4 %/% in the first cut.** The tail node sat at 0.25 V, near triode. Fix: lvt PMOS loads, a W = 24 um input pair and a W = 48 um tail. Later steps: wider tail 2.2, wider input pair 1.04, smaller loads 0.66, lvt loads 0.21, long amplifier mirror 0.13 %/% at tt. The limit of 0.06 %/% is not met (see the pending list).
- **Bias loop could not correct the supply error.** The amplifier output follows vdd through its PMOS mirror, so 4 % of the ripple stays even with a loop gain of 35. A long lvt mirror cut the offset but not this error. The next attempt is a complementary input pair or the regulated ring rail.
- **Bias loop gain fell to zero at vctrl of 0.9 V and above.** A 450 uA tail starved a regular-threshold PMOS mirror. Fix: lvt mirror at L = 1 um and a 200 uA tail.
- **Ring bench ran 4 s a point.** `alterparam` with `reset` reloaded the kit models each time. Fix: `alter`, one transient a band with vctrl stepped through nine levels, and a small kick current to restart a stopped ring.
- **Window sweep needed gmin stepping at every point.** The ring's balanced DC point and the buffer latches held the operating point. Fix: the ring tails hang on vbn through a bench resistor that is opened during the sweep.
- **Ripple run at 1.6 GHz at ss.** A 1 Mohm vctrl feed let leakage at 125 C pull vctrl down. Fix: 100 kohm.

## Monitor

- **Trips set for an old window.** The ladder put vlow and vhigh at 13/43 and 26/43 of vdd, 0.548 and 1.092 V at tt, for a window that the pumps once ended at about 1.2 V. Against the window that reaches nearly to the supply they sat at 5.9 and 49.7 %. Fix for vlow: a new ladder and a tracking tap, below. vhigh stayed where it was until the window's top was bounded by the ring (below).
- **A ladder alone could not place vlow.** At 0.371 and 0.847 of vdd, low_error read +0.86, -2.24 and +2.22 points at tt, ss and ff, because the window's low edge stays near 0.48 V while a ladder tap moves with vdd. Fix: vref_low is pulled a quarter of the way toward a strongly inverted NMOS diode fed from a copy of the bias, whose voltage rises at ss and falls at ff. A first cut left -2.14 points at ss, and the bottom section went from 13.13 to 13.52 units to centre the spread. low_error now reads +1.02, -0.93 and +1.48 points.
- **vhigh at 85 % of the window flags only where the ring has stopped.** The window's top is where the pumps' current falls under 90 % of what they give with their output at mid-supply, and both currents are then small. At 85 % of it (1.527 V at tt, 1.454 at ss, 1.601 at ff) the ring's tail carries about 5 % of its preset current and band 3 runs at 72 to 135 MHz. Attempt: an NMOS pair under its PMOS mirror had no headroom at 0.27 V under vdd, so matched source followers shifted both inputs down first, and vmon_high_error was met at every corner (-0.32, +0.43 and -0.41 points). The model's ring, which can only be read up to about 1.13 V at tt, then held a flat frequency over the 0.4 V below that trip, and the logic bench's band_step_down needed a ring 2.4 times faster for the step, which slipped the count and restarted the band search instead. The followers were taken out and vhigh stays at 1.09 V at tt (49 % of the window), where the band step works, so vmon_high_error stays pending at -35.3 points. Bounding the window's top where one cell's tail falls to half its preset value would put it near 1.01 V at tt, but every window figure (band_cover, band_overlap, cp_mismatch, inj_share and the monitor rows) is judged on the shared window, so that change waits for a pass over all of them. Fixed by bounding the window's top by the ring's tuning gain, next note.
- **Window's top where the ring no longer tunes.** The window now ends at the lowest of three points: the pumps' 90 % edge, the point above the preset where the ring's tuning gain falls to a quarter of its gain at the preset, and the point where a pump's current falls to 5 % of its preset value. The gain comes from a ring run that the cp and vmon benches and the model bench add (band 3, 25 mV levels of 40 ns from 50 mV under the preset to 0.1 V under the supply). In the vmon bench the ring sets the top at every corner: 1.351 V at tt, 1.306 at ss and 1.413 at ff, against pump edges of 1.718, 1.617 and 1.806 V and current tops of 1.528, 1.656 and 1.817 V. At ff the currents level off near 6 % of their preset value, and only pump 1's source falls to 5 % in the last 70 mV under the supply. cp_mismatch is read over this window, and reads 3.76, 4.43 and 6.11 % at tt, ss and ff. At ff pump 2's sink gives more than its source by a share that grows from 1 % at the low edge to 6.1 % at the top and passes 5 % at 1.21 V (open). The ring run took the vmon bench from about 15 s to 3 to 3.4 CPU minutes a corner on this machine, and the cp bench to about 4.4. On model sets refitted at 74f1473 with this window, the logic bench's band_step_down case stepped twice and ended in band 3 (the case needs a ring 2.36 times faster at the new vhigh trip), so the window, the new ladder and the ring runs were taken out again at 120daa2 (open, attempt 2 on vmon_high_error).
- **One ladder could not place both trips on the new window.** Against the window above, vlow must trip near 0.61 V at every corner (0.606, 0.618 and 0.616 V at tt, ss and ff), while vhigh must follow vdd (1.219, 1.183 and 1.272 V). The old ladder hung vref_high off vref_low with 1.9 uA in the chain, so vref_low moved with vdd, and a least-squares fit of that network left up to 2.1 points at ss. Fix: XRl2 and XRl3 went to 180 units in all, so the chain carries about 0.5 uA and vref_high sits at about 0.51 of the way from vref_low to vdd, and vref_low hangs mostly on the diode through XRl1 and XRt (21.13 and 16.87 units). With the diode at its old size and twice the load, dref fell to 0.94 V and dropped 7 mV at ss. The diode's feed went to 6 uA and its width to 0.68 um, which holds dref at 0.985 to 0.988 V and leaves the low trip's error even over the corners.
- **Power-down current.** The diode tap leaks the ladder in power-down, 1.15, 1.24 and 2.51 uA at ss, ff and tt with the new ladder. There is no row for it. A switch under the diode would remove it.

## Reference buffer and PFD

- **PFD gain near zero 7 to 19 % high.** The four-input reset NAND loaded whichever latch switched second. Fix: reset from the buffered outputs through a NAND2 with a split, swapped stack. Gain error is now 1.3 to 3.2 %.
- **Pump offset from the pass gate.** The widths that the pump uses (upb low, dn high) differed by 7.5 ps at tt. Fix: a 2 um pass-gate PMOS, leaving -0.5 ps at tt.
- **Slow edge on ref_pfd.** The first driver gave a 106 ps rise with the 10 fF route. Fix: n2/p4 driver, 57 ps.
- **refbuf bench read a false supply sensitivity.** The reference's crossing was taken at the raised half supply. Fix: measure the reference at its own threshold.

## Injection pair

- **One pulse removed too little of a phase offset.** The pair steered a third of a ring tail to vdd between pulses, so output A saw a 0-to-Iinj step and one pulse removed 0.64 of a small offset at the window centre, 0.42 at the fast end and 0.56 at the slow end (inj bench, tt), against 0.5 at every point. It also drew its tail all the time. Fix: the tail is switched by the pulse and has no idle path, at a quarter of a ring tail. A full and a half ring tail removed more than the whole offset (1.41 and 1.22 at the centre). The least share is now 0.75, 0.62 and 0.78 at tt, ss and ff.
- **Zero-push point earlier than planned.** A pulse centred a quarter period after A's falling crossing still pushes the ring late, by about 73 ps at the window centre at tt and about 200 ps at the slow end. The pulse position with no push is 9 to 14 % of a period earlier with the new pair. The inj bench measures the share around the position it finds, and the lock bench places the pulse on the zero-push point of the model's push curve at the corner.
- **Injection calibration bench over its time and short of lock.** A first injcal bench took, for each mismatch sample, the delay curve at 16 codes and the detector's decision on the open top, ran the logic's search on the detector decision predicted from them, and then ran the loop in lock at the chosen code for 24 reference cycles. It read a timing error of 42.2 and 46.4 ps for two samples at tt, and 134.6 ps for one at ss, where 24 cycles after preset release are too few for the loop to settle (57 ps of feedback lag left). At ff its operating point needed true gmin stepping and came up with vdd_inj low. Each sample took 12 to 14.5 CPU minutes against the 3 of the plan. Fix: the bench no longer acquires lock. One ngspice process a sample holds the top's ring, delay line, pulse generator, pair and detector, finds the band and vctrl for 1 GHz, runs the logic's scan and bisection with the code changed between reference edges and det read before each edge, and then turns the pair on at the chosen code. The ring is held to the reference by an ideal loop (next note). A sample takes 3.0 to 3.6 CPU minutes on this machine.
- **Ring wandered against the reference during calibration.** In the first run of the new bench, vctrl was a fixed source. The pulse generator and the delay line load vbn and vbp, so the ring's period moved by about 1.5 ps as the codes changed, and over one calibration the ring drifted 380 ps against the reference. The bisection then chased a moving crossing and read -136 and -257 ps at tt. Fix: an ideal loop (a mixer against a sine on the ring's period, with proportional and integral paths into vctrl, designed to cross over near 20 MHz) holds the ring on the reference while the pair is off. The ring then stays within about 15 ps of its place over the whole calibration at tt.
- **Injected ring settled off the zero-push point.** When the pair went on, the hold loop was opened with vctrl frozen at its instantaneous value. That value carried the mixer's 2 GHz ripple through the proportional path, and the free ring then ran 3 ps a cycle slow, so the pulse settled about 25 ps from the point where it no longer pushes. Fix: vctrl is frozen at the integrator's level.
- **Preset level at a false operating point.** The band search starts at the preset level, taken from an operating point of the pump and bias. In one mismatch sample at ss it solved at -0.22 V with the idle preset ladder's taps away from the supply, and the vctrl search failed. With the ladder nodes set to the supply, one sample at ff overflowed the kit's poly resistor model during gmin stepping. Fix: the ladder's node set and source stepping in place of gmin stepping, which give the same level as the good solutions in six samples at tt, ss and ff.
- **Two injcal samples stop in calibration (open).** In the CI run at 2568041, 22 of the 24 mismatch samples calibrated within 22.15 ps of their zero-push point (worst -22.15 ps at tt, +17.16 at ss, -19.11 at ff), at 2.4 to 3.5 CPU minutes a sample. Sample 7 at tt and at ss stopped in the calibration run, because the pulses did not follow the reference edges one to one, so injection_timing has no value there and stays pending. The cause is not traced yet.
- **Phase rings after a pulse at ss.** Switching the tail kicks vbn, and at ss the ring's phase rings for several cycles after a pulse, about ±7 ps at the centre and ±25 ps at the slow end. The inj bench averages three cycles after skipping 2.5. An RC filter on the tail gate, as in the pulse generator, is the next attempt.

## Delay and pulse generator

- **Band-scaled ramp current overshot.** Band ports on the delay cancelled the band's current change within a corner, but the band search already cancels process, so the ff span grew to 4.1 ns. Fix: removed, ports as before.
- **vbn carried the supply tone.** 1.3 mV pp on vbn moved the delay 8 ps pp at full code. Fix: an RC filter on vbn inside both blocks.
- **Mirror kicked by each edge.** Cgd of the starving device kicked the mirror node by 70 mV and the ramp current drooped by half. Fix: 0.5 pF on the mirror gate.
- **Detector glitched between edges.** Fix: the detect node is cleared while the input is low.
- **Converter turned supply ripple into pulse width.** Fix: converter input pair at L = 0.4 um.
- **Ramp not recharged at full code on ff.** Fix: 8 um precharge PMOS.
- **Replica too slow.** A full-size replica cell driven by a step is 2.6 times slower than a ring stage. Fix: one cell at 1/5 of the ring's devices and 1/12 of its band capacitors.
- **Span short in the band picked at N = 6.** With the ramp current a copy of the ring tail, the tail grows with the band capacitance at a given frequency, and at ff the 750 MHz target lands in the heaviest band, so the delay step fell to 4.05 ps and dly_span to 980 ps at ff (1129 tt, 1249 ss) against 1500. Scaling the copy up evenly would have taken the ss full-code delay to about 4.4 ns, past the 3.8 ns that the reference's high time allows. Fix: the ramp current comes from a reference inside the block, the Vgs of an lvt nfet across an xhigh_po resistor (7.7 uA at tt, times 16), so ss and ff spans land within 10 % of each other (1767, 1717 and 1572 ps at tt, ss and ff). The delay no longer tracks the ring tail over temperature, and calibration and tracking take up that drift. The same change moved the trip device onto a copy of the rail held at the reference edge and gave the ramp cascode a filtered gate, which brought the ripple at code 255 at ff from 2.53 to 1.22 ps pp. The pulse generator's replica is now 1/16 of a ring cell on vdd_inj, which took its power from 0.205 to 0.138 mW at tt.
- **Start-up device stopped the kit model at ss.** A 20 um long PMOS pull-up in the delay's reference stopped ngspice on a negative Pclm at ss. Fix: 8 um long.
- **Done latch locked up.** A latch to finish delays longer than the reference's high time found a stuck state. Dropped, so the full-code delay must stay under about 3.8 ns.
- **dly bench at ss stopped on a false operating point.** In the 750 MHz search (band 5, vctrl 0.795 V) the operating point held the pulse generator's bias filter node, which reaches DC only through a kit xhigh_po resistor, at 5.8e8 V. The resistor's voltage coefficient makes it negative above a few hundred volts, so it passes about 1 mA there, and the deck's rshunt gave that current a path, which pulled vbn to 0.12 V and stopped the first time step. Fix: no rshunt in the dly deck, so that point is no longer a solution and gmin stepping reaches the physical one, with every tt figure within 0.02 ps. The dly rows are met at ss again (span 1821 ps, full code 3601 ps).
- **Delay held a memory of 150 ns.** In the tt lock run the pulse moved 334 ps earlier over the 0.5 us with the pair on at a fixed code, and the ring, held by the pulse, took the PFD offset from -25 to -330 ps with it. The ramp source's gate sat behind a 100 kohm, 1 pF filter. The ramp stack kicks charge onto that gate when it starts switching or when the code changes its timing, and the filter held the kick for about 150 ns, while the source's current moves about 1.2 % a mV, so after a start or a code change the delay at code 189 crept 200 ps over that time (standalone delay line, tt). ngspice's device bypass let the same gate settle about 20 mV off, and then the pulse drifted the other way. Fix: the ramp source hangs on the diode with both capacitors, and the delay settles within five reference cycles. The 20 MHz tone at code 255 on ff moves the pulse 1.53 ps pp (1.27 before, limit 2). Every lock run leaves bypass off, and the lock bench reads the pulse's place in its block run at the sixth reference edge. The delay bench still reads each code at the first edge after its operating point, which at code 255 at tt is 60 ps (1.7 %) short of the pulse centre at the sixth edge (3.59 ns), so dly_full keeps about 140 ps of its 200 ps margin at ss (open).


## Divider and clock buffer

- **Buffer too slow at ss.** A 0.3 um first stage left `clk` stuck high at 2 GHz. Fix: L = 0.15 um, double width, lvt NMOS.
- **Duty 43.7 % at ss and -40 C.** Fix: a 3.5/11 um driver and a larger second stage, now 47.5 %.
- **Divider locked in a two-state cycle.** Started without pd, the divide-by-6 mode counted 2. Fix: an inverted-majority first stage in flop 2, so all 16 states reach the right cycle.
- **Buffer drew 0.19 mA with the ring stopped.** Fix: a pd input that cuts its self-bias.

## Detector

- **Latch reset kicked the integrator.** A separate clocked latch on the integrating nodes was reset at the start of each pulse and kicked them by 0.5 V while they integrated. Fix: the integrating nodes regenerate into the decision themselves when the pulse falls, and a small latch holds det until the next pulse.
- **Switched pair tails pushed the ring.** With tails switched by the pulse, an idle pair's source rose to the ring's peak less a threshold, and a weak tail took 300 ps to pull it back, while a strong tail pushed the ring 15 to 25 ps a pulse. Fix: both pairs run all the time, so each ring output sees a steady load.
- **Window late.** NMOS cascodes on pulse and pulseb switched only near the top of the pulse, 200 ps late, and switches driven by the pulse itself put the window 40 to 70 ps late, because its rising edge is twice as slow as its falling one. Fix: sharp local copies of the pulse open and close the window.
- **Hysteresis.** A NAND set-reset latch on the integrating nodes gave 6 mV of hysteresis, and a floating latch tail at 125 C 2.5 mV. Fix: the hold latch follows the regenerated pair.
- **Decision point off the zero-push point.** Cell 3 at weights 0.2 and 0.3 left the decision 9 to 29 ps and 4 to 16 ps after the zero-push point. Fix: cell 3 inverted at 0.37, within 7 ps at the preset at every corner.
- **Decision point moves across the window (open).** At tt, band 5, the decision less the zero-push point is +15.5 ps at 15 % of the tuning window and -46 ps at 85 %, because the pairs partly saturate on the ring's swing. More linear pairs need more current than the 0.1 mW budget leaves.
- **Detector power over its budget (open).** With the pulse widened to 548 ps at tt by the new pulse generator, the detector integrates for longer and draws 0.102 mW against 0.1.

## Logic and model

- **make model-sets stopped after tt.** signoff sim exits 1 while a row of its bench is not measured, and the model bench's rms_jitter is pending, so the loop ended at its first corner without writing a set. Fix: each corner's set file must exist instead. Rerun on 91173ed, the three sets came out byte for byte as committed.
- **Reference monitor blind at ref/2.** A single flop toggled by ref looks frozen to a monitor clocked by fb when fb runs at exactly half of ref, which the slowest band reaches at N = 8. Fix: the monitor watches a two-bit Gray count of ref edges.
- **fb-domain flops never reset.** fb does not toggle while pd is held, so a reset synchronised to fb never arrived. Fix: the fb-domain reset follows the reference domain's.
- **False unknown-input errors in the model.** In Icarus 13 an `if` or `assert` on `$isunknown` of a concatenation took its branch even when the function returned 0, so the model stopped the logic bench every few microseconds. Fix: the model tests its inputs with a reduction xor.
- **Band step missed at the end of loop settle.** In band_step_down vctrl climbs about 0.29 V with a time constant near 0.74 us, and was 1.0944 V at the end of the 3 us settle against the 1.095 V monitor threshold. vhigh came up 0.15 us later, every lock-detect window then saw it, and the time-out restarted the band search, which picks the same band again. Fix: at the lock-detect time-out, with vlow or vhigh set and a step still allowed, the band steps as at the end of loop settle.
- **Recalibration at a code end read a moving ring.** When tracking reached code 247, calibration started in the same cycle that injection turned off, and without the pulses' push the PFD offset jumped to -142 ps and took about 2.6 us to decay, as long as the scan. The scan found no change and set cal_fail. Fix: a calibration started from tracking waits the 3 us settle time before its first code.
- **Calibration failed at two of eight crossings at N = 6.** In the logic bench's sweep of the detector crossing over one ring period, sweep_2 and sweep_3 ended in cal_fail, because codes 8 to 247 covered about 1.1 ns of delay in the typical set, less than the 1.333 ns period at 750 MHz. Fix: the longer delay line (see delay and pulse generator) and a typical set fitted from it, with which every sweep case calibrates.
- **Model bench at ff stops at its time limit in whole sign-off runs (open).** In the sign-off run before commit 88be44a the ngspice push run at ff never finished, and in the CI run at 88be44a the Icarus phase step run at N = 6 never finished, so bandwidth and lock_time have no ff value there. Run again by themselves, the same push deck took 55 s and the same step run 1.4 s, and the whole bench at ff took about 9 minutes. The cause is not found yet.
- **Code-end cases set up for the old delay line.** code_end_reject and code_end_track checked that a period spans 200 to 240 codes, which held at 3.75 ps a code. With 5.57 ps a code a period is about 163 codes, and placing the crossing by a detector offset alone put the pulse near the injection's unstable point. Fix: the cases derive a delay scale from the parameter set that puts the detector's crossing at code 3.5, check it with a second scan, and ramp the drift at about the tracking rate. The checks on the logic are unchanged.
- **Model window from false DC points.** The model bench's pump sweeps left the idle preset ladder free, and at single points it settled at 2.9 to 3.1 V or -4.5 V, drove current into pump 1's output and made pump 1 look switched off below 0.65 V and above 1.45 V. The model's window at tt was then 0.695 to 1.404 V, which left the model's ring flat below the pump window while vlow trips at 0.545 V. Fix: the ladder starts at the supply, a point where its tap leaves the supply fails, and the window comes from the shared window function (0.487 to 1.709 V at tt).
- **Injection share averaged its sides.** inj_share was the mean of the shares of a late and an early offset, so a weak side could hide behind a strong one. Fix: the smaller of the two at each point.
- **make check stopped at the sign-off.** With `signoff` and `test` as prerequisites, make stopped at a SIGNOFF FAIL and the tests never ran. Fix: the recipe runs both and combines their exit codes.
- **Tracking slower than the drift case.** The drift case scaled the whole delay by 0.75 over 80 us. With the old delay model (a fixed part of 2.26 ns and a negative ramp) it asked for about 530 ps of correction, and tracking at one code per 1.07 us fell 30 codes short, leaving 156 ps of pulse error. Fix: the delay model is now the delay line's own fixed part and step (next notes), which at the code the tt set locks on (47) totals about 1.62 ns, so the same 80 us case (drift_fast) asks for about 405 ps and tracking follows it within 22.9 ps. A second case (drift) takes the same 25 % over 360 us, from a stated thermal bound of 165 C in 1 ms. drift_fast was a listed miss while the model was refitted and left the list when it passed.
- **Model against transistors with injection on at ff.** In the whole make lock run at 88f854d the model followed the transistors' phase step within 13.0 % with injection off at ff but 59.0 % with it on (19.6 % at tt, 17.2 % at ss). The model placed its pulse from its own push curve, whose zero lay 86, 141 and 132 ps from where the transistor ring holds still at tt, ss and ff, so with the pair on it stepped from a different balance. Fix: the model's detector zero, push curve, delay line and pump charges are refitted (next notes). In whole make lock runs at acd465c the step with injection on agrees within 12.70, 2.45 and 8.21 % at tt, ss and ff. The step with injection off still reads 20.44, 25.33 and 12.09 %, so model_agreement misses at tt and ss (open).
- **Delay fit read the run's own code steps.** The model bench's delay run held each code for one reference cycle. The delay settles within five cycles of a code change, so code 255 read 54 ps apart at two vctrl levels 150 mV apart (1202.8 ps + 8.355 ps a code against 1211.4 ps + 8.108), because one run reached 255 from 192 and the other from 128. Holding the injection rail's level or the pulse generator's bias at the other level did not move the step. Fix: each code is held six cycles and the last is read. The two levels then differ by 0.18, 0.13 and 0.23 ps per mV of vctrl at tt, ss and ff at code 255, and the bench fails above 0.5 ps/mV.
- **Push zero 57 ps off.** The model bench's push run left no pulse within 0.28 of a cycle of the push curve's zero, and a fit to the second harmonic put the zero at -17.1 % of a period. Fix: a second run of five pulses in that gap and a fit to the third harmonic. At tt the zero is now at -11.55 %, and the measured pulse nearest it, at -12.15 %, pushes -0.25 % of a period.
- **Detector zero runs.** The first detector runs stopped on a time step too small at an edge source's breakpoint at 100 steps a cycle, and later fine pulses missed their aim by up to 30 ps, because each pulse moves the ring a little even with the pair off. Fix: 50 steps a cycle, each fine run corrected by the previous run's miss, and every position read back from the run.
- **Detector zero after the push zero at ss (open).** The detector, fitted as loaded in the top with the pair off at the 1 GHz lock point, flips 13.9 ps after the push zero at tt, 37.6 ps at ss (band 6, 0.753 V) and 1.6 ps before it at ff. The review asks for 20 ps. At the preset it was within 7 ps at every corner, and the decision point is known to move across the window (Detector, above). In the same ss run the measured pulse nearest the push zero sat 6.8 % of a period from it (29.8 ps of gap in an earlier ss run, whose nearest pulse sat 0.1 % from it), so part of the gap may be the push fit's. The test stays in as a listed miss at ss.
- **Pump 1's charge at zero error at ff.** Fitted from PFD-driven comparisons at the lock point, pump 1 delivers -0.068, +0.049 and +0.266 fC at zero phase error at tt, ss and ff. Over its 5.7 uA slope at ff that is a static offset of about 47 ps, which matches the 44.6 ps that the ff acquisition settled at in the CI run at 88f854d and that cp_offset (+3.1 ps on the cp bench) did not show. The pump circuit is not changed yet. The model now carries it.
- **band_edge target unreachable at the preset.** The fitted bands overlap so far that a target searched into band k is always within its reach at the vlow trip. Fix: the band_edge cases search with the target 3 % under the next band's preset and then move the ring so the searched band runs out 1 % short at the fitted vlow trip.
- **lost case flagged before it slipped.** With vlow at 15 % of the window, a ring 18 % slower tripped vlow before any window's count slipped by three, so lock dropped through the monitor path and lost never set. Fix: the case speeds the ring up by 60 %, which the band still holds inside the trips, and the window's count slips by 22.
- **flag_block read no count window.** Its first version timed the 2 us hold from the force, not from the drop of lock. Fix: the hold is timed from the drop.
- **Pulse end against the reference's fall at high codes (open).** With a 2.26 ns fixed part in a trial set, pulses at high codes ended after ref fell and code_slot saw one violation. dly_full's 3.8 ns limit leaves out the pulse's width (about 0.48 ns), so code 255 at ss (3.60 ns) may end after the falling edge. code_slot runs only on the tt set, which locks at codes 47 to 126.
