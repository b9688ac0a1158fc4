# Lobrin

Lobrin is a 1 GHz subharmonically injection-locked, self-biased ring PLL for SKY130 at 1.8 V. It is the core clock of an accelerator tile whose logic shares the supply. A 125 MHz reference drives a Maneatis charge-pump loop, and on every reference edge a pulse injects a clean edge into the ring, so in-band noise and supply wander fall toward the reference's. The outputs are 750, 875 and 1000 MHz (N = 6, 7, 8).

```
 ref ─► refbuf* ─┬──────────────────────► PFD ◄──────────────── fb ◄── div /6/7/8 ◄──┐
                 │                         │ up, dn                                   │
                 │             cp1 ─► vctrl (C1 to vdd) ─► replica bias ─► vbn, vbp   │
                 │             cp2 ─────────────────────► vbp        vmon ◄─ vctrl    │
                 └─► delay* (dly code) ─► pulse gen* ─► inj pair ─► ring, 3 cells ────┤
                                                                     band code   d2c ─┴─► div
                                                                                 d2c ───► clk_out
 * on vdd_inj, an RC-filtered rail
```

The blocks are hand-written SPICE subcircuits on the sky130A devices, one a file in `circuits/`, with their ports in [doc/blocks.md](doc/blocks.md). Each has its own ngspice testbench in `benches/`. The lock bench closes the whole loop on transistors. The control logic is synthesisable SystemVerilog in `rtl/`, and the real-number model of the analog top in `model/` is fitted from block runs at each corner by the model bench. The logic bench runs the logic around the model in Icarus.

## Results

<!-- results begin -->
The table below is written by `scripts/results_table.py` from the table of the run `.ci/run` (`make check`) in a fresh clone at commit d8501ff, on 8 cores, whose spec stage ended in SIGNOFF OPEN with every miss on the pending list after 44 minutes, and the whole run took 54.7 minutes, at the corners tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C). The bandwidth, peaking and lock time figures come from the real-number model, fitted at each corner to the schematic, and the logic bench's from the RTL around that model. Every other figure is from the schematic with estimated wire loads.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 750, 875 and 1000 MHz each inside a band: least distance to that band's nearer edge, in % of its span | at least 0 | 39.6 | % | ff | 39.6 | 47.97 | met on the schematic |
| overlap of adjacent bands, in % of the narrower band's span | at least 10 | 89.52 | % | ss | 89.52 | 97.13 | met on the schematic |
| injection timing error after calibration, transistors with mismatch | at most 60 |  | ps |  |  |  | not measured |
| locked on transistors at typical: worst reference-to-feedback offset over the last 16 reference cycles | at most 50 | 6.06 | ps | tt | 6.06 | 6.06 | met on the schematic |
| locked on transistors: worst reference-to-feedback offset over the last 16 reference cycles | at most 50 | 33 | ps | ff | 6.06 | 33 | met on the schematic |
| deterministic jitter at 1 GHz with 20 mV pp, 20 MHz on the supply, injection on, transistors | at most 20 |  | ps |  |  |  | not measured |
| the same ripple test, stretch | at most 10 |  | ps |  |  |  | not measured (stretch) |
| supply power at 1 GHz, locked, transistors | at most 12 | 8.834 | mW | tt | 8.834 | 8.834 | met on the schematic |
| model against transistors on the response to a reference phase step | at most 20 | 18.4 | % | ff | 13.6 | 18.4 | met on the schematic |
| reference-to-output -3 dB bandwidth, injection off, at N = 6, 7 and 8 | at least 3, at most 8 | 3.232 | MHz | ss | 3.232 | 4.977 | met on the schematic |
| reference-to-output peaking, injection off, at N = 6, 7 and 8 | at most 2 | 1.426 | dB | tt | 0.9672 | 1.426 | met on the schematic |
| integrated rms jitter at 1 GHz, 10 kHz to 62.5 MHz, injection on, estimate from the ISF and .noise | at most 8 |  | ps |  |  |  | not measured |
| the same estimate, stretch | at most 6 |  | ps |  |  |  | not measured (stretch) |
| lock from power-up with band search and timing calibration, worst of N = 6, 7 and 8 | at most 25 | 17.31 | us | ss | 16.61 | 17.31 | met on the schematic |
| failed checks of the logic bench, the case where calibration can't succeed included | at most 0 | 0 |  | tt | 0 | 0 | met |
| unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| violations left after detailed routing of the logic | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed logic, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| -3 dB corner of the filtered rail vdd_inj, loaded by its DC current | at most 2 | 1.6301 | MHz | ff | 0.90661 | 1.6301 | met on the schematic |
| attenuation from vdd to vdd_inj at 20 MHz | at least 20 | 22.299 | dB | ff | 22.299 | 27.382 | met on the schematic |
| DC drop of vdd_inj at the 0.35 mA drawn by refbuf, delay and pulse generator | at most 150 | 124.65 | mV | ss | 87.879 | 124.65 | met on the schematic |
| reference buffer power at 125 MHz, both chains loaded | at most 0.1 | 0.024577 | mW | tt | 0.024577 | 0.024577 | met on the schematic |
| narrower of the up and dn pulses at zero phase error, at half supply | at least 150 | 304.34 | ps | ff | 304.34 | 517.21 | met on the schematic |
| least peak of up, dn, upb and dnb at zero phase error, in % of vdd | at least 95 | 100.98 | % | ss | 100.98 | 101.21 | met on the schematic |
| error of the up-minus-dn width slope over +-20 and +-100 ps, so no dead zone and the right sign | at most 10 | 3.6275 | % | ss | 2.0038 | 3.6275 | met on the schematic |
| PFD power at 125 MHz driving the pump | at most 0.1 | 0.078023 | mW | tt | 0.078023 | 0.078023 | met on the schematic |
| clk cycles per fb cycle with div1 div0 = 00, over five fb cycles at 1 GHz | at least 6, at most 6 | 6 | cycles | tt | 6 | 6 | met on the schematic |
| clk cycles per fb cycle with div1 div0 = 01, over five fb cycles at 1 GHz | at least 7, at most 7 | 7 | cycles | tt | 7 | 7 | met on the schematic |
| clk cycles per fb cycle with div1 div0 = 10, over five fb cycles at 1 GHz | at least 8, at most 8 | 8 | cycles | tt | 8 | 8 | met on the schematic |
| 1 when the divider and its clock buffer divide by 6, 7 and 8 at 1.5 GHz | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| 1 when fb stays low while pd is high and the clock runs | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| divider supply power at 1 GHz, N = 8, fb into 20 fF | at most 0.7 | 0.10612 | mW | tt | 0.10612 | 0.10612 | met on the schematic |
| clk_out duty cycle at 1 GHz into 100 fF, ring-like input of 0.5 V swing | at least 45, at most 55 | 52.013 | % | ss | 49.263 | 52.013 | met on the schematic |
| clk_out duty cycle at 750 MHz into 100 fF | at least 45, at most 55 | 51.391 | % | ss | 49.256 | 51.391 | met on the schematic |
| duty cycle of the copy that clocks the divider, at 1 GHz | at least 45, at most 55 | 48.93 | % | ff | 48.93 | 50.6 | met on the schematic |
| supply power of the clk_out buffer at 1 GHz, its 100 fF load included | at most 0.75 | 0.59387 | mW | tt | 0.59387 | 0.59387 | met on the schematic |
| clock buffer delay change per mV of vdd, so that 20 mV pp stays within the 3 ps output buffer line of the jitter budget | at most 0.15 | 0.31 | ps/mV | ss | 0.179 | 0.31 | missed on the schematic |
| largest up/dn mismatch of either pump over the tuning window, idle output current removed | at most 5 | 12.205 | % | ff | 6.1182 | 12.205 | missed on the schematic |
| pump power driven by the PFD at zero phase error at 125 MHz, as in lock, band 3, N = 7 | at most 0.25 | 0.23457 | mW | ff | 0.10539 | 0.23457 | met on the schematic |
| pump 1 net charge per period over I1, driven by the PFD at zero phase error at 125 MHz with the top's edges and loads, band 3, N = 7 | at least -10, at most 10 | -6.8153 | ps | tt | -6.8153 | 5.333 | met on the schematic |
| time for vctrl to settle within 1 % of the preset level from power-up, before the band search | at most 1.5 | 1.3712 | us | ss | 0.79072 | 1.3712 | met on the schematic |
| pump 2 charge per reference period into rep at zero phase error, PFD-driven, band 3, N = 7 | at most 1 | 0.3416 | fC | ss | 0.07896 | 0.3416 | met on the schematic |
| largest difference of either pump's charge per unit of phase error, up or dn side, from its DC current | at most 10 | 11.49 | % | ss | 2.794 | 11.49 | missed on the schematic |
| largest movement of pm2, gn2_a and gn2_n from their level before a reference edge while the pulses last | at most 10 | 8.557 | mV | ff | 1.544 | 8.557 | met on the schematic |
| vlow trip point less 15, in points of the tuning window | at least -2, at most 2 | 1.4847 | % | ff | -0.93362 | 1.4847 | met on the schematic |
| vhigh trip point less 85, in points of the tuning window | at least -2, at most 2 | -35.998 | % | ss | -35.998 | -35.127 | missed on the schematic |
| monitor supply power, pumps idle | at most 0.06 | 0.028274 | mW | ff | 0.018179 | 0.028274 | met on the schematic |
| damping of the loop at N = 8 from the ring's phase step and frequency step after one 0.5 ns up pulse, band nearest 1 GHz at the preset | at least 1 | 1.107 |  | tt | 1.107 | 1.327 | met on the schematic |
| ring frequency change for 1 % of supply, 20 mV pp at 20 MHz on vdd, vctrl on C1, near 1 GHz | at most 0.06 | 0.1397 | %/% | ss | 0.03869 | 0.1397 | missed on the schematic |
| least overlap of the vmon ranges (15 to 85 % of the window, less 2 % comparator error) of adjacent bands near a target, in % of the narrower span | at least 0 | 57.33 | % | ss | 57.33 | 64.78 | met on the schematic |
| 1 when the ring frequency at the preset level rises strictly with the band code, at the corner temperature and at -40 and 125 C, as the band search's successive approximation needs. Bands too slow to read count as slowest and may hold only the lowest codes | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| band picked at one temperature extreme holds each target inside its vmon range at the other, least margin in % of span | at least 0 | -24.9 | % | ss | -24.9 | 15.6 | missed on the schematic |
| target inside the vmon range of the band whose frequency at the preset is nearest the target, in % of span. For 1 GHz that is one band above the one the search picks at tt and ff (5 against 4 at tt, 2 against 1 at ff in the model sets) | at least 0 | 10.1 | % | ss | 10.1 | 19.4 | met on the schematic |
| ring supply power near 1 GHz in the band nearest 1 GHz | at most 4.5 | 5.7581 | mW | tt | 5.7581 | 5.7581 | missed on the schematic |
| replica bias loop gain at 20 MHz, least over vctrl 0.7 to 1.0 V | at least 20 | 29.279 |  | ss | 29.279 | 36.655 | met on the schematic |
| replica bias supply power at vctrl 0.75 V | at most 1.1 | 0.98295 | mW | tt | 0.98295 | 0.98295 | met on the schematic |
| share of a small phase offset that one injection pulse removes, least of the window centre and both ends | at least 0.5 | 0.523 |  | tt | 0.523 | 0.5739 | met on the schematic |
| pulse delay at code 247 less code 8, in the band the search picks at N = 6, at every corner because calibration needs it there | at least 1500 | 1703.3 | ps | ff | 1703.3 | 1895.4 | met on the schematic |
| delay at code 255, which must end before the reference falls and recharges the ramp | at most 3800 | 3601.3 | ps | ss | 3080.1 | 3601.3 | met on the schematic |
| largest step between adjacent codes, at every binary carry and both ends, 1 GHz | at most 12 | 8.2675 | ps | tt | 7.4285 | 8.2675 | met on the schematic |
| 1 when every measured step between adjacent codes is positive | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| peak-to-peak movement of the pulse centre against ref with 20 mV pp at 20 MHz on vdd, code 0 | at most 2 | 0.98 | ps | ff | 0.785 | 0.98 | met on the schematic |
| the same at code 255 | at most 2 | 1.435 | ps | ff | 0.87 | 1.435 | met on the schematic |
| pulse width at 1 GHz, code 0 | at least 400, at most 600 | 547.6 | ps | tt | 482.46 | 547.6 | met on the schematic |
| delay power at code 255 with the 125 MHz reference | at most 0.3 | 0.19531 | mW | tt | 0.19531 | 0.19531 | met on the schematic |
| pulse generator power at 1 GHz, vdd and vdd_inj | at most 0.2 | 0.13744 | mW | tt | 0.13744 | 0.13744 | met on the schematic |
| 1 when det reads 1 for a pulse centred 20 ps before the zero-push point, band nearest 1 GHz at the preset | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| 1 when det reads 0 for a pulse centred 20 ps after the zero-push point | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| input offset of the detector on the cell 2 inputs, from a staircase of 1 mV steps up and down | at most 10 | 9.5 | mV | tt sample 7 | 0.5 | 9.5 | met on the schematic |
| detector supply power at 125 MHz with the ring running near 1 GHz | at most 0.1 | 0.1023 | mW | tt | 0.1023 | 0.1023 | missed on the schematic |
<!-- results end -->

The ripple row reads as not measured at every corner, so it fails. clk_out's TIE with the ripple on read 36.52 ps pp at tt, 52.74 at ss and 14.49 at ff in that run, but the tail after injection-on had not settled at tt and ss when the ripple pair started, and at ff the twin wandered 7.57 ps over the window (see the pending list). Three recorded attempts on the circuit, the detector on the zero-push point, a DC-coupled clock buffer, and both, read 34.46 to 42.58 ps of TIE at ss in development runs and none settled in time, so the row stays unmet and none of them is merged (failure notes). At ss about 30 ps pp of the TIE is a pattern that repeats every reference cycle with or without the ripple. The power row is taken in band 4 at tt, the band the search picks. The injection timing row is pending because two of its 24 samples stop in calibration.

### Lock run

The lock bench (`benches/lock.py`) follows the sequencer's order on transistors. It reads the preset level from the pump and picks the band as the band search does, which keeps the fastest band whose frequency at that level is at or below 1 GHz (band 4 at tt, 6 at ss and 1 at ff). It finds the vctrl for 1 GHz from short runs of the ring as loaded in the top. The start vctrl is then read from the whole `lobrin_pll`: two short runs with the reference on the feedback's own period, and a correction by the frequency error over the ring's gain. The loop starts with the PFD cleared and a 1 ns phase error, injection off, and acquires for 0.8 us.

The control logic's calibration runs on the transistor detector from the end of those 0.8 us, as the logic does it: det at every 32nd code and at 255, the first 1-to-0 change at least 8 codes from either end, and five bisection steps, with one detector decision a code in place of the logic's vote of 15. Each decision is a run of six reference cycles at its code with injection off, and det is read at its end. Injection goes on at the calibrated code for 50 reference cycles, and for 25 more (0.6 us in all) when the reference-to-feedback offset still drifts by more than 5 ps over the jitter window. The logic's tracking, one code step per 64 votes, is not run. These runs follow each other and set the bench's run time, so the rest waits until the ripple pair has started: the acquisition goes on from its 0.8 us in 0.1 us steps, up to 1.4 us, until the offset drifts by less than 5 ps over 34 cycles, and the real-number model is fitted from the bench's own block runs at the corner.

The ripple run (20 mV pp at 20 MHz on vdd) and its twin without ripple start from the end of the injection runs and run side by side for 114 reference cycles (0.91 us), the ripple run at 100 steps a cycle and the twin at 50. The twin's last 16 reference cycles, 1.5 us after injection-on, give lock_error_ps, and power_mw when that window is locked. ripple_tie_pp_ps is the peak-to-peak time interval error of clk_out's rising edges over those 0.91 us against an ideal 1 ns clock, with its mean and straight line removed. The twin is not subtracted. It shows whether the loop has settled, and ripple_jitter_pp_ps, the figure of the ripple rows, is ripple_tie_pp_ps printed only when the tail after injection-on had settled where the pair started and the twin's offset wanders by at most 5 ps over the window. Otherwise that row reads as not measured, so it fails. `make lock` runs the twin at 100 steps a cycle too, and prints quiet_jitter_pp_ps, the twin's own figure, and ripple_twin_difference_pp_ps, the peak-to-peak difference of the two runs' edges, which gives the part of the ripple alone. From the acquisition's end a 100 ps reference phase step runs with injection off beside its twin without the step, and model_error_pct is the largest difference between the feedback's move on transistors and in the model, which steps from the transistors' band, code and vctrl, in % of the step over 32 reference cycles. `make lock` (with `CORNER=ss` or `ff` for the other corners) also runs the step with injection on and its twin from the injection's end, with `LOBRIN_LOCK_FULL=1`, and model_error_pct is then the larger of the two steps. `make lock-ss-cold` runs the bench once at ss process and supply at -40 C. Its one run so far, of the bench before the ripple pair moved beside the injection runs (ripple pair after a 12-cycle lead-in, twin at 200 steps a cycle), picked band 7 and code 61, settled its tail in 0.6 us and read lock_error_ps 41.25, clk_out's TIE 48.18 ps pp with the ripple on, 28.54 without it and 23.03 for the ripple alone, schematic. The twin wandered 10.96 ps over the window, so the ripple row would read as not measured there, and the bench then stopped in its model fit, whose tuning window found no pump edge above 0.41 V.

The bench fails when an operating point needs true gmin stepping, source stepping or a transient operating point, when vbp and vctrl part by more than 10 mV at the start, when vdd_inj is more than 0.3 V below vdd there, when the top runs more than 1 % from the ring fixture at the start vctrl, when the first dn pulse differs by more than 100 ps from the start error at the PFD inputs plus the reset pulse that the same run shows (the median of the narrower of up and dn over the next four comparisons), when the first cycle moves vctrl by more than 0.2 mV outside that pulse, when the acquisition still drifts by more than 1 ps a cycle over its last 8 cycles, or when the twin of a phase step wanders more than 5 ps over its window. It prints every figure it can take before it fails. Settling runs use KLU and 50 steps a cycle, the ripple window 100. Every loop run leaves device bypass off. It moved the injected ring's mean period by about 0.5 %, and it let the delay line's bias settle about 20 mV off, which moved the pulse by hundreds of ps.

![Lock transient at tt from the fresh-clone CI run at commit 4b454fb (the same transient as at acd465c), schematic: start runs, acquisition with injection off to 0.99 us after the phase error, three probe runs (not drawn), then injection on for 34 reference cycles in two runs](doc/plots/lock_transient.png)

![Ring tuning curves at tt process, schematic with estimated wire loads, from the ring bench at commit 393bc2c, before the pump 2 change](doc/plots/ring_tuning.png)

### Model and logic benches

The model bench fits each block of the real-number model from short transistor runs at the corner: the pumps from DC sweeps scaled to their charge in PFD-driven comparisons at the lock point (offset and up/dn mismatch included), the ring from 30 mV below the lower of the window's edge and the vlow trip up to the highest level at which every band runs, the proportional kick from PFD-driven comparisons of +100 and -100 ps with the ring on the filter and the bias replica, each side read one reference period after its comparison (the single up pulses of the kick run now give only its time constant), the injection's push curve and the detector's own zero at the 1 GHz lock point, and the delay line as a fixed part and a step per code, which must move less than 0.5 ps per mV of vctrl between two levels. It fails when a monitor trip lies outside the pump window. The logic bench runs the control logic around the model on the sets that `make model-sets` writes, the calibration sweep on all three and every other case on tt.

One test is a listed miss, which pytest reports as an expected failure and which fails if it ever passes: at ss the detector's zero lies 37.6 ps after the push curve's zero at the lock point, against 20 allowed (13.9 at tt, -1.6 at ff). The logic bench has no listed miss.

### Injection calibration

The injcal bench runs the control logic's scan, pick and bisection on the transistors of the top at each of 8 mismatch samples a corner, with one detector decision a code step standing for the logic's 15-sample vote and the ring held to the reference by an ideal loop. The figure is the calibrated pulse against the point where the injected ring settles in the same sample. In the CI run at 4b454fb 22 of the 24 samples were within 22.15 ps of that point (worst -22.15 ps at tt, +17.16 at ss, -19.11 at ff). Sample 7 at tt and at ss stopped in calibration, so injection_timing reads as not measured and stays on the pending list.

### Run times

CPU minutes a corner of each bench, one ngspice thread a run, measured on this 8-core machine with other runs beside it, so they vary by about a quarter:

| Bench | CPU minutes a corner |
|---|---|
| lock | 48.6, 49.4 and 50.5 at tt, ss and ff in the fresh-clone run at d8501ff (at ss: blocks 2.7, start 0.7, acquisition 9.2, calibration 5.3, injection 4.6, step pair 3.9, ripple pair 16.9, model fit 6.1), 122.9 to 128.7 for the same bench in the run at 72635eb. The step with injection on adds about 10 in `make lock`, and the twin at 100 steps a cycle about 15 |
| model | 5.1 to 6.8 in development runs at 120daa2 (block fits with the loop kick runs, then transfer function, phase step and lock from power-up in Icarus), about 4 minutes of wall time alone on three workers |
| injcal | 2.8 to 4.8 a mismatch sample in the fresh-clone run at d8501ff (7.9 to 11.9 in the run at 72635eb), 24 samples in all |
| ring | 7.1 to 11.6 in development runs with 12 ns band levels on the branch merged at 60bddc9, the same in wall time |
| inj | 7.9 to 11.1 |
| dly | about 10, 12 minutes of wall time at ff in the fresh-clone run at d8501ff (29 in the run at 72635eb) |
| cp | 3.0 to 3.9 |
| pumps | 3.2 to 3.3 |
| kick | 3.2 to 5.0 |
| vmon | 0.5 to 1.0 |
| det | about 2, and the 8 mismatch samples of the offset row |
| logic | 9.5 CPU minutes in all in a development run on the committed sets, 3.4 minutes of wall time on three workers, 8.4 in the CI run at acd465c, no corners |
| rail, refbuf, pfd, bias, div, d2c | under 1 each |

The whole fresh-clone CI run at d8501ff took 54.7 minutes of wall time and 392.8 CPU minutes on this machine (spec stage 2663 s, faults 575 s), with every miss of its spec stage on the pending list. The run at 72635eb, of the same benches and circuits with the same figures, took 133.3 minutes and 967.3 CPU minutes, because each run took about 2.5 times the CPU. That rise is not traced (failure notes), so the slower run is the one the CI limit is held against.

## Use

Three commands on a fresh clone:

| Command | What it does |
|---|---|
| `make lock` | the whole lock run on transistors, with the ripple and step runs that the CI run leaves out, at `CORNER` (tt unless given); prints its figures and writes `doc/plots/lock_transient.png` |
| `make check` | the test command: every configuration in `signoff/` through `signoff run`, then the project's own tests |
| `make lock-ss-cold` | the lock bench once at ss process and supply (1.71 V) at -40 C |
| `make model-sets` | fits the model at tt, ss and ff and writes the logic bench's parameter sets in `tests/cases/` |

`.ci/run` installs what these need and calls `make check`.

The project needs `signoff`, the sign-off command installed on the design machine, with ngspice 45, Python 3 (numpy, scipy, matplotlib, pytest) and the sky130A kit under `PDK_ROOT`. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, which lists every row, block and planted fault of the specification that is not met or not built yet.

## Documents

- [doc/blocks.md](doc/blocks.md): subcircuits and ports
- [doc/design_review.rst](doc/design_review.rst): findings of the design review and the runs that cover them
- [doc/failures.md](doc/failures.md): design failures met, with cause and fix
- [doc/registers.md](doc/registers.md): control logic sequence and registers
- [doc/next_parts.md](doc/next_parts.md): rules for the parts not built yet
