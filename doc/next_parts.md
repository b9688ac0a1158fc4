# Rules for the parts not built yet

The rules below were found by working cases through the plan, and each part must meet them when it is built. Until then each case stands in `signoff/pending` under its own key.

## Lock bench

- **Delay code retiming in lock** (`case_delay_code_retime`). The control logic loads the code flops on the falling edge of ref, after the pulse has ended and 4 ns before the next rising edge, and the logic bench's code_slot case checks every code change against that slot. A capacitor bit that switches while an edge is still ramping on a starved node shares charge with it and can move that one pulse by hundreds of picoseconds, so the lock bench still needs a transistor case with a 127-to-128 change while locked.
- **Ripple from lock** (`case_lock_ripple_from_lock`). The ripple run is a second transistor run started in lock, so that ripple_jitter does not carry the loop's settling.

## injcal bench

- **Loop closed during the timing run** (`case_injcal_loop_closed`). The transistor run that measures timing error must hold the ring to the reference with the PFD, pumps, filter and bias in place, and start in lock. Without the loop, injection alone walks the ring onto the pulse in a few reference cycles and a wrong code reads as a small error. The figure is the pulse centre against the window centre while the loop holds the feedback to the reference.
