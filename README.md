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
No run has been recorded yet.
<!-- results end -->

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
