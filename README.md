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

The blocks are hand-written SPICE subcircuits on the sky130A devices, one a file in `circuits/`, with their ports in [doc/blocks.md](doc/blocks.md). Each has its own ngspice testbench in `benches/`. The lock bench closes the whole loop on transistors.

## Results

<!-- results begin -->
The table below is written by `scripts/results_table.py` from the table of the run `signoff sim -j 8 signoff/lobrin.toml ring bias cp vmon dly rail refbuf pfd div d2c` at commit 393bc2c. Every figure is from the schematic with estimated wire loads, at the corners tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 750, 875 and 1000 MHz each inside a band: least distance to that band's nearer edge, in % of its span | at least 0 | 34.44 | % | ff | 34.44 | 43.26 | met on the schematic |
| overlap of adjacent bands, in % of the narrower band's span | at least 10 | 65 | % | ss | 65 | 86.48 | met on the schematic |
| -3 dB corner of the filtered rail vdd_inj, loaded by its DC current | at most 2 | 1.6301 | MHz | ff | 0.90661 | 1.6301 | met on the schematic |
| attenuation from vdd to vdd_inj at 20 MHz | at least 20 | 22.299 | dB | ff | 22.299 | 27.382 | met on the schematic |
| DC drop of vdd_inj at the 0.35 mA drawn by refbuf, delay and pulse generator | at most 150 | 124.65 | mV | ss | 87.879 | 124.65 | met on the schematic |
| reference buffer power at 125 MHz, both chains loaded | at most 0.1 | 0.024577 | mW | tt | 0.024577 | 0.024577 | met on the schematic |
| narrower of the up and dn pulses at zero phase error, at half supply | at least 150 | 305.17 | ps | ff | 305.17 | 517.95 | met on the schematic |
| least peak of up, dn, upb and dnb at zero phase error, in % of vdd | at least 95 | 100.97 | % | ss | 100.97 | 101.2 | met on the schematic |
| error of the up-minus-dn width slope over +-20 and +-100 ps, so no dead zone and the right sign | at most 10 | 3.561 | % | ss | 1.934 | 3.561 | met on the schematic |
| PFD power at 125 MHz driving the pump | at most 0.1 | 0.075731 | mW | tt | 0.075731 | 0.075731 | met on the schematic |
| clk cycles per fb cycle with div1 div0 = 00, over five fb cycles at 1 GHz | at least 6, at most 6 | 6 | cycles | tt | 6 | 6 | met on the schematic |
| clk cycles per fb cycle with div1 div0 = 01, over five fb cycles at 1 GHz | at least 7, at most 7 | 7 | cycles | tt | 7 | 7 | met on the schematic |
| clk cycles per fb cycle with div1 div0 = 10, over five fb cycles at 1 GHz | at least 8, at most 8 | 8 | cycles | tt | 8 | 8 | met on the schematic |
| 1 when the divider and its clock buffer divide by 6, 7 and 8 at 1.5 GHz | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| 1 when fb stays low while pd is high and the clock runs | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| divider supply power at 1 GHz, N = 8, fb into 20 fF | at most 0.7 | 0.10332 | mW | tt | 0.10332 | 0.10332 | met on the schematic |
| clk_out duty cycle at 1 GHz into 100 fF, ring-like input of 0.5 V swing | at least 45, at most 55 | 52.013 | % | ss | 49.263 | 52.013 | met on the schematic |
| clk_out duty cycle at 750 MHz into 100 fF | at least 45, at most 55 | 51.391 | % | ss | 49.256 | 51.391 | met on the schematic |
| duty cycle of the copy that clocks the divider, at 1 GHz | at least 45, at most 55 | 48.93 | % | ff | 48.93 | 50.601 | met on the schematic |
| supply power of the clk_out buffer at 1 GHz, its 100 fF load included | at most 0.75 | 0.59387 | mW | tt | 0.59387 | 0.59387 | met on the schematic |
| clock buffer delay change per mV of vdd, so that 20 mV pp stays within the 3 ps output buffer line of the jitter budget | at most 0.15 | 0.31 | ps/mV | ss | 0.179 | 0.31 | missed on the schematic |
| largest up/dn mismatch of either pump over the tuning window, idle output current removed | at most 5 | 10.29 | % | ss | 6.2528 | 10.29 | missed on the schematic |
| pump power with locked 200 ps up and dn pulses at 125 MHz, band 3, N = 7 | at most 0.25 | 0.19822 | mW | ff | 0.086459 | 0.19822 | met on the schematic |
| pump 1 net charge per period over I1, with locked 200 ps up and dn pulses at 125 MHz, band 3, N = 7 | at least -10, at most 10 | 16.746 | ps | tt | -5.6691 | 16.746 | missed on the schematic |
| vlow trip point less 15, in points of the tuning window | at least -2, at most 2 | -9.6903 | % | ss | -9.6903 | 0.55877 | missed on the schematic |
| vhigh trip point less 85, in points of the tuning window | at least -2, at most 2 | 7.9329 | % | ff | -7.6853 | 7.9329 | missed on the schematic |
| monitor supply power, pumps idle | at most 0.06 | 0.023398 | mW | ff | 0.01489 | 0.023398 | met on the schematic |
| ring frequency change for 1 % of supply, 20 mV pp at 20 MHz on vdd, vctrl on C1, near 1 GHz | at most 0.06 | 0.2115 | %/% | ss | 0.09772 | 0.2115 | missed on the schematic |
| least overlap of the vmon ranges (15 to 85 % of the window, less 2 % comparator error) of adjacent bands near a target, in % of the narrower span | at least 0 | 45.1 | % | tt | 45.1 | 55.4 | met on the schematic |
| band picked at one temperature extreme holds each target inside its vmon range at the other, least margin in % of span | at least 0 | -14.66 | % | ss | -14.66 | 4.493 | missed on the schematic |
| target inside the vmon range of the band the search picks (mid-window frequency nearest), in % of span | at least 0 | 20.9 | % | ff | 20.9 | 28.65 | met on the schematic |
| ring supply power near 1 GHz in the band nearest 1 GHz | at most 4.5 | 4.3087 | mW | tt | 4.3087 | 4.3087 | met on the schematic |
| replica bias loop gain at 20 MHz, least over vctrl 0.7 to 1.0 V | at least 20 | 21.744 |  | ss | 21.744 | 33.78 | met on the schematic |
| replica bias supply power at vctrl 0.75 V | at most 1.1 | 1.0246 | mW | tt | 1.0246 | 1.0246 | met on the schematic |
| pulse delay at code 255 less code 0, band and vctrl for 1 GHz, at every corner because calibration needs it there | at least 1500 | 1374.5 | ps | ff | 1374.5 | 2196.4 | missed on the schematic |
| delay at code 255, which must end before the reference falls and recharges the ramp | at most 3800 | 3649.2 | ps | ss | 2395.2 | 3649.2 | met on the schematic |
| largest step between adjacent codes, at every binary carry and both ends, 1 GHz | at most 12 | 8.96 | ps | tt | 5.693 | 8.96 | met on the schematic |
| 1 when every measured step between adjacent codes is positive | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| peak-to-peak movement of the pulse centre against ref with 20 mV pp at 20 MHz on vdd, code 0 | at most 2 | 4.615 | ps | ff | 2.81 | 4.615 | missed on the schematic |
| the same at code 255 | at most 2 | 5.365 | ps | ff | 2.45 | 5.365 | missed on the schematic |
| pulse width at 1 GHz, code 0 | at least 400, at most 600 | 433.42 | ps | ff | 433.42 | 555.4 | met on the schematic |
| delay power at code 255 with the 125 MHz reference | at most 0.3 | 0.18089 | mW | tt | 0.18089 | 0.18089 | met on the schematic |
| pulse generator power at 1 GHz, vdd and vdd_inj | at most 0.2 | 0.14439 | mW | tt | 0.14439 | 0.14439 | met on the schematic |
<!-- results end -->

### Lock run

The lock bench (`benches/lock.py`) reads the preset level from the pump, picks the band nearest 1 GHz at that level and the vctrl for 1 GHz from short ring runs at the corner, places the injection pulse a quarter period after A's falling crossing from runs of the feedback and injection paths, and then runs the whole `lobrin_pll` on transistors from a 1 ns phase error with injection on. It stops with an error when the loop's operating point needs true gmin stepping, source stepping or a transient operating point, when vbp and vctrl part by more than 10 mV before the first reference edge, or when vdd_inj is more than 0.3 V below vdd there. Settling runs use KLU and 50 steps a cycle, and only the vectors that the bench reads are saved.

The figures of the lock rows are in the table above. In the development run of the same script at tt (schematic, `signoff sim signoff/lobrin.toml lock --corner tt`), the loop picked band 5 and delay code 184, overshot to +0.4 ns within 60 ns and settled to a worst offset of 9.6 ps over the last 16 reference cycles of a 1.7 us window, with 7.39 mW of supply power. The offset decays slowly because, with injection on, the ring's phase follows the pulses and only pump 1 walks vctrl, which ended 14 mV below the vctrl that the ring runs had predicted for 1 GHz. The clock's time interval error over the same window is 159 ps pp, so quiet_jitter_pp_ps and ripple_jitter_pp_ps are not met, and the pulse sits where it still pushes the ring (see [doc/failures.md](doc/failures.md), injection pair).

![Lock transient, development run at tt, schematic](doc/plots/lock_transient.png)

![Ring tuning curves at tt process, schematic with estimated wire loads](doc/plots/ring_tuning.png)

### Run times

CPU minutes a corner of each bench, one ngspice thread a run, measured on this 8-core machine with other runs beside it:

| Bench | CPU minutes a corner |
|---|---|
| lock | about 38 at tt (2.1 us of loop at 50 steps a cycle); about 5 at ss and ff, where it stops at the operating point |
| ring | 4.3 to 6.7 |
| vmon | 2.7 to 8.9 |
| dly | 6.1 to 6.8 |
| inj | 3.6 to 3.7 |
| cp | 1.8 to 3.6 |
| kick | 2.1 to 2.8 |
| rail, refbuf, pfd, bias, div, d2c | under 1 each |
| whole CI (`.ci/run`, 8 cores) | CI_WALL |

The ring and vmon figures were taken on the circuits before the pump 2 change, the others on the circuits as committed.

## Use

Two commands on a fresh clone:

| Command | What it does |
|---|---|
| `make lock` | the lock run at the typical corner on transistors, prints its figures and writes `doc/plots/lock_transient.png` |
| `make check` | the test command: every configuration in `signoff/` through `signoff run`, then the project's own tests |

`.ci/run` installs what these need and calls `make check`.

The project needs `signoff`, the sign-off command installed on the design machine, with ngspice 45, Python 3 (numpy, scipy, matplotlib, pytest) and the sky130A kit under `PDK_ROOT`. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, which lists every row, block and planted fault of the specification that is not met or not built yet.

## Documents

- [doc/blocks.md](doc/blocks.md): subcircuits and ports
- [doc/design_review.rst](doc/design_review.rst): findings of the design review and the runs that cover them
- [doc/failures.md](doc/failures.md): design failures met, with cause and fix
- [doc/next_parts.md](doc/next_parts.md): rules for the parts not built yet
