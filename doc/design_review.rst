Design review
=============

The plan was reviewed before design work by reviewers who took part in neither the plan nor the design. Each finding is a failing case worked by hand. The table gives the fix taken into the design and the run that covers it. Where that run comes with a later part of the work, the row says so, and the part stands on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - 
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A ring that moves 0.15 %/% with supply, under 20 mV pp at 20 MHz, wanders 11 to 14 ps pp between reference edges. The ripple period is too close to the reference period for injection to remove it, so the ripple jitter budget is broken.
     - high
     - Ring tail at four times minimum length, bias loop gain of at least 20 at 20 MHz, ring sensitivity held to 0.06 %/% with the tone. A regulated ring rail is the fallback.
     - ring bench ``supply_pct_per_pct`` and bias bench ``loop_gain_20mhz`` at every corner, lock bench ``ripple_jitter_pp_ps``.
   * - R2
     - A starved delay whose current is fixed by the bias scales with the supply, about 1 ps/mV, so 20 mV pp moves the pulse 15 to 26 ps pp.
     - high
     - Reference buffer, delay and pulse generator on vdd_inj, a poly resistor and MIM capacitor filter at least 20 dB down at 20 MHz. Path at most 0.1 ps/mV at full code.
     - rail bench attenuation and corner, dly bench peak-to-peak delay with the tone at codes 0 and 255.
   * - R3
     - A binary current code gives delay as 1/I, with steps near 66 ps at the slow corner, and a coarse scan that stops at code 112 leaves offsets that no code reaches.
     - high
     - Eight-bit code on capacitance with a copied ring tail current, so delay is linear in code. Span at least 1.5 ns at the fast corner, step at most 12 ps at the slow corner. The scan includes the last code.
     - dly bench span, largest step and monotonicity. The logic bench sweeps the detector crossing over one period at N = 6 in 8 steps (sweep_0 to sweep_7), which all calibrate on the typical set of the current delay line. The ramp current now comes from the delay line's own reference, not a copy of the ring tail, because the copy's band dependence left 980 ps of span at ff.
   * - R4
     - A target above one band's top and below the next band's preset frequency ends on the lower band, 1 % short, and every restart picks it again.
     - high
     - vctrl comparators at 15 % and 85 % of the window, band steps after settling, lock needs vctrl inside the window.
     - vmon bench trip points (vlow within 1.5 points of 15 % at every corner; vhigh stays at 49 % of the window, pending, see the failure notes), ring bench margin of the picked band, logic bench cases band_edge_n6 to band_edge_n8 (target from the fitted vlow trip, one step asserted), band_step_up, band_step_down, band_fail and band_fail_steps.
   * - R5
     - A pulse centred on A's crossing pushes hardest and leaves 48 ps to the window's edge at 1 GHz, so the loop detunes and the output carries a 40 to 50 ps sawtooth.
     - high
     - The target is the zero-push point, which the pair as built puts 12 to 20 % of a period before a quarter period after A's falling crossing. The lock bench places the pulse there from the model's push curve and the pulses of its acquisition run.
     - lock bench ``quiet_jitter_pp_ps`` and ``pulse_error_ps``, det bench rows det_early and det_late. push_ps and timing_error_ps wait on the injcal bench, which runs but is not in the sign-off yet.
   * - R6
     - A calibration residual leaves a sawtooth of about 48·sin(2πδ/T) ps, 17.9 ps at the 60 ps limit, with no line in the budget.
     - high
     - Aim at a 15 ps residual and carry it in the deterministic jitter budget.
     - lock bench ``quiet_jitter_pp_ps`` and ``pulse_error_ps``. injcal is not in the sign-off yet.
   * - R7
     - After calibration at room temperature the die warms and the starved delay moves about 210 ps, while the count still reads locked.
     - high
     - Tracking stays on after injection, one step per 64 voted samples, and calibration runs again at a code end.
     - logic bench cases drift (the whole delay scaled by 0.75 over 360 us, from a thermal bound of 165 C in 1 ms) and drift_fast (the same over 80 us), both locked throughout with the pulse within 60 ps on the refitted model. The model run across temperature is not built yet.
   * - R8
     - If ref stops while locked, locked stays asserted and dn drives vctrl out of the band. A runt clocks the logic short.
     - medium
     - A monitor on fb drops locked and injection and asserts preset. The loop restarts from settle when ref returns.
     - logic bench cases ref_stop (5 us) and ref_runt (0.5 ns), and unused_state.
   * - R9
     - The planned fault, pump 2 ratio doubled, raises damping and passes the peaking row, so the fault is never caught.
     - high
     - The fault is pump 2 ratio halved, with ζ near 0.5 and about 3.6 dB of peaking.
     - fault entry pump2_ratio on the model's peaking row (2.66 dB at tt with the current pump). It waits on the clean ff peaking, which misses (2.63 dB).
   * - R10
     - A whole calibration on transistors in injcal costs 3 to 25 minutes a sample, which breaks the CI budget.
     - high
     - Calibration runs on the model. The transistor run covers the chosen code and its neighbours for 24 reference cycles.
     - injcal bench. A first version took 12 to 14.5 CPU minutes a sample, so it is not in the sign-off yet (see the failure notes). Measured times are recorded in the README.

A second reading of the plan found five more cases. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - 
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Bands that overlap by 10 % can leave a target at 95 % of one band and 5 % of the next. The monitor accepts only 15 % to 85 % of the window, so the logic steps between the two bands, sets band_fail and never asserts locked.
     - high
     - The 15 % to 85 % ranges of adjacent bands must overlap at every corner, with 2 points of comparator error. The band steps are sized for it.
     - ring bench ``mid_overlap_pct`` (row ring_mid_overlap). The monitor's own trip error is still larger than the 2 points assumed (rows vmon_low_error and vmon_high_error, pending).
   * - S2
     - Tracking moves the delay code about 1 ns after a reference edge, while that edge still ramps on the starved node. A capacitor bit that switches mid-ramp can move that pulse by hundreds of picoseconds.
     - high
     - The code changes only after the pulse ends and before the next reference edge.
     - logic bench case code_slot, which checks every code change against the pulse and the next reference edge. The transistor case with a 127-to-128 change is not built yet.
   * - S3
     - The injcal transistor run has no loop, so injection alone walks the ring onto the pulse and a wrong code reads as a small error.
     - high
     - The timing run keeps the PFD, pumps, filter and bias and starts in lock.
     - injcal bench, whose first version starts the loop from preset release and too few cycles settle at ss. Not in the sign-off yet.
   * - S4
     - A detector change between codes 0 and 1 makes calibration choose a code end. Tracking then reaches the end, calibration repeats and locked never holds.
     - medium
     - Calibration ignores changes within 8 codes of either end.
     - logic bench cases code_end_reject and code_end_track, whose set-up places the detector's crossing at code 3.5 from the parameter set, so the first change lies inside the end margin.
   * - S5
     - The band is held after lock while the die heats from -40 to 125 C, and vctrl can run out of the window, so lost is set under a running clock.
     - high
     - Bands are chosen with vctrl margin for the whole temperature range.
     - ring bench ``temp_hold_margin_pct`` (row ring_temp_hold), not met yet and pending.

A review of the first transistor loop found eight more cases, from the circuits, the benches and the logs of a whole sign-off run. The repairs below are in the design, each with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - 
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - Pump 2 kicks vbp, but the replica's load gate sits on vctrl, so the amplifier never moves vbn. A vbp step moves the ring about a tenth as much as the same step on vctrl, the damping is near 0.1 and the loop rings and slips cycles.
     - critical
     - Pump 2 drives the output of the bias replica, which the amplifier holds at vctrl, so the amplifier carries the pump 2 charge onto vbn. The replica's load gate on vbp was tried first and met the kick, but halved the bias loop gain (17.6 at ss). The poly resistor was not needed. The model bench then found the kick of 32 units twice too large (16.8 to 23 MHz), and pump 2 now has 8 units.
     - model bench rows bandwidth and peaking, with the kick fitted from the transistors, and the kick bench's damping, now taken with the pumps running from the operating point. Bias bench loop gain, lock bench rows lock_typical and lock_corners.
   * - R12
     - ``m=2`` on the vbp buffer instance reached its kit nfet only in decks that also multiply nfet_01v8 directly, so vbp sat at 0.515 V in the top against 0.753 V in the bias bench.
     - critical
     - Multipliers only on kit devices, the buffer drawn at its own widths.
     - ``tests/test_multipliers.py`` fails on ``m=`` on an instance of a ``lobrin_*`` subcircuit. The lock bench fails when vbp and vctrl part by more than 10 mV at its start, and the kick bench prints the same part (8 to 10 mV).
   * - R13
     - At ss the ring runs of the lock bench count too few edges in the slowest band, the measure fails and the bench stops before the loop runs.
     - high
     - Ring runs of 40 ns, read in Python. A band with fewer than nine edges after 10 ns reads 0 Hz, far from every target.
     - lock bench at ss, whose ring runs now measure every band.
   * - R14
     - At ff the loop's operating point needed true gmin stepping and started with vdd_inj at 0.03 V and up and dn half high. At tt the first dn pulse was 7.9 ns.
     - high
     - Initial conditions reset the PFD outputs. A first 40 ps run finds the operating point, which must have vdd_inj charged and the PFD reset, and gives every node to the loop runs as a node set. The bench fails when the operating point of a loop run needed true gmin stepping, source stepping or a transient operating point, or when vdd_inj starts more than 0.3 V below vdd.
     - lock bench at every corner. Every run of the loop now starts at tt, ss and ff, the later ones from the node voltages of the run before. lock_corners is pending on the loop's settling.
   * - R15
     - The pump's preset was 3/7 of vdd while the ring and delay benches assumed vdd/2, and the delay span was measured in another band than the loop picks.
     - high
     - One preset level, at the centre of the tuning window, read from the pump by every bench. The span is measured in the band the search picks at N = 6, codes 8 to 247.
     - dly bench row dly_span (1129, 1249 and 980 ps at tt, ss and ff against 1500, pending), ring bench search margin, lock bench.
   * - R16
     - The injection pair's idle side drained to vdd, Iinj,eff/Iosc was about 0.17, and one pulse removed about 0.2 of a small offset.
     - high
     - A pair whose tail is switched by the pulse, at a quarter of a ring tail, with no idle path.
     - inj bench row inj_share, over the window the bench now finds from its own pump sweep (0.505, 0.476 and 0.561 at tt, ss and ff on the previous pump; not measured in the sign-off run of the current pump, whose window reaches past the sweep).
   * - R17
     - The preset ladder drove C1 through 37.7 kΩ, τ = 0.75 µs, and vctrl was still 71 mV high at the band search's first decision.
     - medium
     - A lower ladder at the window centre, which settles within 1 % before the band search.
     - cp bench row cp_preset_settle (1.08, 1.37 and 0.79 µs at tt, ss and ff against 1.5).
   * - R18
     - The lock run took about 2 s of CPU a nanosecond and held 4.3 GB a corner, and CI passed its time limit.
     - high
     - KLU, 50 steps a cycle while settling, only the vectors read are saved, and the block benches cut to a few minutes a corner. The lock bench's ripple and phase step runs start in lock from the node voltages of the run before, two at a time. Later, the monitor's 43-segment ladder became three devices, since each kit poly resistor evaluates its own voltage coefficient at every iteration, which took a quarter off every loop run, and the ring bench and the lock bench's ring runs run side by side.
     - bench minutes in the README, CI wall time.

A review of the corner loop found thirteen more cases, from the circuits, the benches, the model, the logic and the tests, with the logs of a fresh-clone CI run. The rows below are the repairs to the pumps, the lock bench and its measurements, the model and the logic bench.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - 
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R19
     - The tt acquisition was a phase step plus a frequency step of -10 to -11 MHz. fb was high at the operating point, so dn stayed on for the first 8.2 ns and put 42.7 fC on C1, and the start vctrl came from a ring fixture without pumps, 3.0 mV above what the top needs.
     - critical
     - The PFD latches start cleared. The start vctrl is read from the top itself: two short top runs with the reference on the feedback's own period, then a correction by the frequency error over the ring's gain. The acquisition runs on in 0.1 us steps, up to 1.4 us, until the offset drifts by less than 5 ps over 34 cycles, since a twin run must not wander 5 ps over its window. The 0.2 mV gate covers the first cycle outside the first comparison's own pulse, because pump 1 moves vctrl by about 0.35 mV per ns of error and the 1 ns start error alone gives 0.37 mV.
     - lock bench gates: first dn pulse at most 1.5 ns, vctrl change outside it at most 0.2 mV, drift at most 1 ps a cycle over the last 8 cycles of the acquisition, top within 1 % of the ring fixture at the start vctrl. At tt in a development run: 1.41 ns, top 0.046 % from the fixture, drift 0.91 ps a cycle; on the final netlist, 1.43 ns and -0.10 mV. Tests in ``tests/test_lock_code.py``.
   * - R20
     - Pump 2 was switched at the sources of its devices. At zero phase error it pulled 9.0 to 9.5 fC a cycle out of rep, its mirror gate pm2 jumped 61 mV during a pulse, and its charge per unit of error was 59 % of the DC current that the model used.
     - critical
     - Pump 2 steered at its drains into a dump node y2 held at the rep level by its own follower, with mirror and sink units that conduct all the time, its reference at an eighth of the pump current within the power budget, and 0.1 pF on each gate line.
     - pumps bench, driven by the real PFD: rows pump2_zero_charge (under 1 fC), pump_charge_slope (within 10 % of the DC current) and pump2_gate_move (under 10 mV). Kick bench damping 1.11, 1.16 and 1.33 at tt, ss and ff, model peaking 1.04, 0.64 and 1.96 dB.
   * - R21
     - Pump 1's charge in the tt loop had an intercept of -0.22 fC a cycle, a static offset of -43 ps with injection off, against -9 ps on the cp bench.
     - high
     - The divider's output stage gave fb a slower edge than ref_pfd, which held up 31 ps longer than dn at zero error. It now has the reference buffer's PFD stage sizes, and the y1 follower is 0.1 um wider. The cp bench drives its pumps from the real PFD, with copies of both input stages and the top's loads.
     - cp bench cp_offset -6.9, +5.3 and +3.1 ps at tt, ss and ff (development runs). In the whole tt development run the loop with injection off held -4.7 to -7.0 ps over the 34 cycles of the step's twin, within 0.1 ps of cp_offset. In the CI run at 88f854d the acquisition settled within 7.07, 5.77 and 44.59 ps at tt, ss and ff, so the loop at ff is about 41 ps from cp_offset (open), and with the pulse placed where the ring holds still that offset is most of ff's 49.05 ps lock error. The model bench's PFD-driven charge fit at the ff lock point (band 1) gives pump 1 +0.266 fC at zero error, about 47 ps over its slope, which matches it (open, the pump circuit is not changed yet). In the CI run at acd465c ff locked within 44.13 ps.
   * - R22
     - model_error_pct mixed model error with settling: a loop still drifting 6 ps a cycle with no step read 213 %, and the model stepped from its own band and vctrl.
     - high
     - Every step response is the difference of the feedback edges between the run with the step and a twin run from the same snapshot without it. The model steps at the transistors' band, code and start vctrl. Its pumps take their charge per unit of phase error, up and dn apart, and their charge at zero error from a transistor run of the PFD and both pumps driven by comparisons of -200 to +200 ps at the lock point. The pulse slopes came out 0.90 to 1.02 of the DC fit at the three corners.
     - tests in ``tests/test_lock_code.py`` and ``tests/test_lock_model_step.py``: a drifting run with no step reads zero, the largest difference is taken in both orders. ``tests/test_pump_charge.py``: the charge fit returns known slopes and offset in both orders, and the model's pumps deliver the fitted charge onto C1 within 2 % in Icarus. Model bench at every corner: pump 1 at zero error delivers -0.068, +0.049 and +0.266 fC at tt, ss and ff. Whole ``make lock`` runs at acd465c, after the refit: model_error_pct 20.4, 25.3 and 12.1 % at tt, ss and ff, all from the step with injection off (with it on 12.7, 2.5 and 8.2 %), twins within 2.15 ps. The bench fails when a twin wanders more than 5 ps. In whole ``make lock`` runs at 88f854d, with the pulse placed where the ring holds still, every twin held within 2.15 ps, and model_error_pct read 20.8, 26.5 and 59.0 % at tt, ss and ff (13.0 to 26.5 % with injection off, 17.2 to 59.0 % with it on, against 20). These runs are left out of the CI run for its time (see the README).
   * - R23
     - ripple_jitter_pp_ps was the raw time interval error of the ripple run's end, so 0.3 ps a cycle of settling under a 2 ps pp tone read 89.6 ps.
     - high
     - ripple_jitter_pp_ps is the peak-to-peak difference of clk_out's edges from a twin run without the ripple, from the same locked snapshot, over the last 200 ns of 300 ns at 200 steps a cycle.
     - a test with a tone plus a drift, which reads the tone. The bench fails when the twin wanders more than 5 ps over the window. In whole ``make lock`` runs at 88f854d: 10.55, 17.15 and 5.54 ps pp at tt, ss and ff against 20, with the twins wandering 0.96 to 1.49 ps. Again at acd465c, after the model's refit: 10.55, 17.15 and 5.53 ps pp, twins 0.96 to 1.87 ps.
   * - R24
     - power_mw was printed from a window that was not locked (7.33 mW beside a 306.6 ps lock error).
     - medium
     - power_mw is printed only from a window that holds exactly 16 N output cycles and whose worst offset is within the 50 ps lock limit.
     - a test in which an unlocked window gives no power figure. The tt development run printed no power with a 328.5 ps lock error, and 7.341 mW with a 38.04 ps lock error once the delay line was repaired.
   * - R25
     - The window function took the end of its sweep as an edge when no pump limited it, so cp_mismatch was met over a window cut at 1.2 V, and the ring, monitor and injection posts stopped on the same case.
     - high
     - One window function (``hold_window``) for the cp, ring, vmon, inj and model benches, which fails when a side has no edge. Every window sweep starts at the supply. The model's pump sweeps set the idle ladder at the supply and fail a point where it leaves it.
     - tests in ``tests/test_cpwindow.py`` with no edge in the sweep, which must fail. band_cover and band_overlap measured again at every corner. cp_mismatch, now taken up to the window's true top, misses (pending).
   * - R26
     - inj_share averaged the late and early shares, so 0.43 and 0.61 read 0.522 and passed 0.5.
     - medium
     - inj_share is the smaller of the late and early shares at each point.
     - tests in ``tests/test_inj_post.py`` with unequal shares in both orders.
   * - R27
     - The model's detector switched at a fixed quarter cycle, while the circuit's switches near the zero-push point, so every model pulse after lock at N = 8 pushed the ring, and the logic bench read pulse error against the detector's own zero.
     - high
     - The model's detector zero is fitted at each corner from the detector as loaded in the top, with the pair off and the pulse stepped 3 ps at a time across its flip. The push curve takes a third harmonic and a second push run in the gap around its zero. The model gives the pulse's place against the push zero, and the logic bench takes pulse error from it.
     - ``tests/test_model_sets.py`` on the committed sets: the zeros are 13.9 ps apart at tt and -1.6 at ff. At ss they are 37.6 ps apart, which stays in as a listed miss (failure notes). ``tests/test_model.py``: the frames of the two zeros and the detector's decision in Icarus.
   * - R28
     - The delay model still scaled with the ring tail current, and its pulse moved 1.4 ps per mV of vctrl against 0.1 for the circuit.
     - high
     - The delay is a fixed part plus a step per code, fitted at the lock point and checked at a second level 150 mV higher. Each code is held six reference cycles and read at the last. The bench fails when the pulse moves more than 0.5 ps per mV of vctrl at any code. The logic bench's code-end cases use the fixed part and step only.
     - ``tests/test_model.py``: a known fixed part and step returned exactly, levels apart by 80 ps or by 89 ps at code 255 fail in both orders. Model bench: 0.18, 0.13 and 0.23 ps/mV at tt, ss and ff.
   * - R29
     - The model's ring was flat below the pump window while vlow tripped below it, so the model loop had no gain where the circuit's has.
     - medium
     - The ring, tail and pump fits reach 30 mV below the lower of the window's low edge and the vlow trip, and the bench fails when a monitor trip lies outside the pump window. The monitor's vlow now tracks 15 % of the window, and the model's monitor sweep reaches the supply.
     - ``tests/test_model.py``: a trip outside the window fails in both directions, the fit range reaches the lower edge. Model bench at every corner: fits from 0.457, 0.478 and 0.456 V, vlow at 15.4, 13.3 and 15.9 % of the window at tt, ss and ff.
   * - R30
     - The logic bench's band_edge cases checked steps with a constant true and could not reach the case of R4, the drift case asked for four times the worst thermal rate, and there were no cases for lost, the lock-detect time-out, a monitor flag blocking lock, two band steps to band_fail or a noisy detector.
     - medium
     - Every case asserts what it sets up. band_edge searches next to the band edge and then moves the ring so the searched band runs out 1 % short at the fitted vlow trip, and asserts one step. drift takes 25 % of the delay in 360 us, from 165 C in 1 ms, and drift_fast keeps the 80 us. New cases lost, lock_timeout, flag_block, band_fail_steps, noisy_10 and noisy_25. The calibration sweep runs on the tt, ss and ff sets, which ``make model-sets`` writes from the model bench. Every run has a watchdog in simulated time, and a missing set fails the bench.
     - logic bench: 0 failures in the development run on the committed sets, drift_fast 22.9 ps; ``tests/test_logic_bench.py`` for listed misses, run names by set, a missing set and the watchdog.
   * - R31
     - ``make check`` stopped at a SIGNOFF FAIL, so the project's own tests never ran in that CI run.
     - medium
     - ``make check`` runs ``signoff run`` on every configuration and the tests every time, and fails if either fails.
     - CI log.
   * - R32
     - The lock bench held the first dn pulse to a fixed 1500 ps, which is the start error plus the PFD's reset pulse, so at ss (reset 517 ps) a clean 1054 ps start read 1555.3 ps and failed.
     - high
     - The first dn pulse is held within 100 ps of the start error at the PFD inputs plus the reset pulse that the same run shows, the median of the narrower of up and dn over the four comparisons after the first.
     - ``tests/test_lock_code.py``: a clean ss start (1054 ps error, 517 ps reset) passes, the start of R19 with the fb latch set (an 8.2 ns pulse) fails by 6766 ps, the reset pulse is read in either order of up and dn, and missing edges fail. Lock bench development runs: excess -11.9 ps at tt (1427.0 = 1048.7 + 390.3), -12.9 ps at ss (1555.3 = 1054.2 + 514.0).
   * - R34
     - ripple_jitter and model_agreement were measured only in ``make lock``, so CI never judged two rows of the specification.
     - high
     - The lock bench runs the ripple run, the step with injection off and both twins in CI, from snapshots side by side, with the ripple pair first. The step with injection on stays in ``make lock``. ``.ci/run`` prints its own wall and CPU time at the end.
     - lock bench development run at tt: 38.1 CPU minutes and about 21 minutes of wall time with the ripple and the step, ripple_jitter 10.55 ps, model_error_pct 20.4 %, the same figures as the whole make lock run at acd465c. Fresh-clone CI run at 4b454fb: ripple_jitter 10.55, 17.15 and 5.53 ps pp at tt, ss and ff, model_error_pct measured at every corner, 41.4 minutes of wall time in all.

   * - R37
     - The tuning window reached the supply, but the ring stops tuning well below it. At 85 % of the window (1.53 V at tt) the ring's tail carried about 5 % of its preset current, so vhigh was held at 1.09 V (vmon_high_error about -35 points) and cp_mismatch was read where the ring no longer runs (9.4 to 12.2 %).
     - medium
     - The window's top is the lowest of the pumps' 90 % edge, the point where the ring's tuning gain falls to a quarter of its gain at the preset, and the point where a pump's current falls to 5 % of its preset value. The cp and vmon benches and the model bench add a short ring run in band 3 for the gain. The monitor's ladder was rebuilt so that vlow sits at 15 % and vhigh at 85 % of that window.
     - tests in ``tests/test_cpwindow.py`` and ``tests/test_vmontrip.py`` with known gain and current tops, either order, a stopped ring and a record with no top, which must fail. vmon and cp benches at tt, ss and ff: the ring sets the top at 1.351, 1.306 and 1.413 V, vmon_low_error +0.71, -0.75 and +0.07 points, vmon_high_error +0.90, -1.01 and +0.83 points, cp_mismatch 3.76 and 4.43 % at tt and ss, and 6.11 % at ff, a miss of pump 2 that stays on the pending list. Taken out again at 120daa2: on model sets refitted with this window at 74f1473 the logic bench's band_step_down took two steps and ended in band 3 (1 failure), so vmon_high_error and cp_mismatch stay pending (attempt 2 of the failure notes).
   * - R35
     - ring_band_order read 0 at ss. At -40 C band 5 gave 0 MHz at the preset, between band 4 at 361 and band 6 at 568 MHz, in runs that start from the bench's short transient operating point. A differential ring that can rest in a latched state at slow and cold would not start in that band.
     - high
     - Runs of 100 ns at -40 C at ss, one from the bench's kick and one with no kick, show band 5 starting within 2 ns and running at 321 MHz at 0.85 V, so the ring does not stop and gets no start-up path. The bench's 6 ns levels read a ring slower than about 455 MHz as running or stopped as its phase fell. Every band-sweep level now lasts 12 ns, the post reads a ring under 200 MHz as stopped, and a level too short to read 200 MHz fails.
     - ring bench ``band_order_ok`` 1 at tt, ss and ff, and 0 at each with band_bank_swap patched in. ``tests/test_ring_post.py``: a 300 MHz ring at twelve phases, 190 and 210 MHz at six phases, a 6 ns level that must fail, and the band order of the -40 C figures at ss with bands 5 and 6 in both orders.
   * - R33
     - At ff the loop held a static offset of 44.6 ps with injection off while cp_offset read +3.1 ps. The cp bench ran band 3 at N = 7, where pump 1 carries two units, and the loop locks in band 2 at N = 8 on one. There pump 1's dump node sat 25 mV above vctrl, and the bench read 49.98 ps.
     - high
     - cp_offset is the worst of band 2 at N = 6, 7 and 8 and band 5 at N = 8, which covers the lock bands at every corner since pump 1 sees only band2 and div1. An amplifier holds the dump node y1 at vctrl in every band and at every N, and wider son and sond drivers make the sink let go of vctrl with the source.
     - cp bench cp_offset -7.06, +3.64 and +6.11 ps at tt, ss and ff, +2.25 ps in band 2 at N = 8 at ff. Lock bench at 74f1473 with this pump: ff settled at 13.85 ps (44.6 before), but ss settled 33.18 ps off with a twin wandering 15.42 ps against 5, so the bench failed at ss. Taken out again at 120daa2 with its cp bench read, since cp_offset read at the lock configuration without it misses. Open, attempt 1 in the failure notes.
   * - R36
     - model_agreement missed with injection off at tt and ss (20.4 and 25.3 %) in whole make lock runs, while each of the model's fits agreed with its own bench.
     - medium
     - A sampled second-order loop fitted to both step responses at tt gave the same integral gain within 6 % and a proportional kick of 0.105 of the error a comparison on transistors against 0.175 in the model, so the kick carries the difference. The model's kick now comes from PFD-driven comparisons of +100 and -100 ps with the ring on the filter and the bias replica, each against a common twin, read one reference period after the comparison less pump 1's ramp. kick_r_ohm takes the up side and pump 2's dn scale the ratio of the dn side to it. The single up pulses give only the kick's time constant.
     - ``tests/test_model.py``: the shift read at a reference period with a known step and ramp in both signs, alternating crossings, missing and unpaired edges; the resistance of each side with pump 1's ramp taken out, and the sides in either order. Fresh-clone CI run at 4b454fb: model_error_pct 12.2 % at tt and 16.4 % at ss, met, and 23.8 % at ff, which stays pending (20.4, 25.3 and 12.1 before).
   * - R38
     - ripple_jitter was a twin difference that hid injection's per-reference pattern, off the search's band and calibrated code.
     - high
     - clk_out TIE with ripple on, search's band, calibrated code, steady lock.
     - lock bench at tt, ss and ff, and make lock-ss-cold.
