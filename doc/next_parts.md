# Rules for the parts not built yet

The control logic, the detector, the injcal bench and the model come after the first closed loop. The rules below were found by working cases through the plan, and each part must meet them when it is built. Until then each case stands in `signoff/pending` under its own key.

## Control logic

- **Delay code retiming** (`case_delay_code_retime`). Tracking moves the delay code while the locked loop runs. The code flops must change only after the injection pulse has ended and before the next reference edge reaches the delay, because a capacitor bit that switches while an edge is still ramping on a starved node shares charge with it and can move that one pulse by hundreds of picoseconds. The lock bench gets a transistor case with a 127-to-128 change while locked.
- **Code ends in calibration** (`case_calibration_code_end`). The scan ignores a 1-to-0 change of the detector within 8 codes of either end of the code range. Otherwise a change between codes 0 and 1 is chosen, tracking reaches the code end, calibration runs again and finds the same change, and locked never holds. The remaining 239 codes still span more than a 750 MHz period at the fastest condition.

## injcal bench

- **Loop closed during the timing run** (`case_injcal_loop_closed`). The transistor run that measures timing error must hold the ring to the reference with the PFD, pumps, filter and bias in place, and start in lock. Without the loop, injection alone walks the ring onto the pulse in a few reference cycles and a wrong code reads as a small error. The figure is the pulse centre against the window centre while the loop holds the feedback to the reference.
