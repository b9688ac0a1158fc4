# Control logic registers

The control logic (`rtl/lobrin_ctrl.sv`) runs on ctl_clk, which it divides from ref (62.5 MHz). The register port is synchronous to ctl_clk. A write is taken when reg_wr is high at a rising edge of ctl_clk, and reg_rdata follows reg_sel without a clock. Reset (rst_n low) leaves every output at a known level: pd and preset high, inj_en and locked low, band 4, delay code 128 and divide ratio 8.

## Sequence

After reset the logic holds pd for 0.5 µs, then releases pd with preset held for 2 µs, so that the bias and the preset level settle within 1 %. The band search then sets the band bits by successive approximation with the pumps and injection off. Each bit counts fb over 64 ctl_clk cycles, and the bit stays set when the count is 128 or less. Loop settle releases preset for 3 µs. If vlow or vhigh is then high, the band steps one place toward the target (vlow means vctrl is low and the ring runs near the fast end of its band, so the band goes up) and the loop settles again for 1.5 µs. If a flag is still high after two steps, or the step would pass band 0 or 7, band_fail is set and the logic parks vctrl at the preset.

Calibration keeps injection off. It votes the detector (15 samples a code) at codes 0, 32, ... 224 and 255, takes the first 1-to-0 change and bisects it in 5 steps. A change whose codes lie within 8 codes of either end is skipped and the next one is tried. Without a usable change cal_fail is set and the loop runs on as a plain PLL. Otherwise injection comes on at the last code that read 1, and tracking moves the code one step after each vote of 64 samples. A step that would leave codes 8 to 247 starts the calibration again instead. Injection then goes off and the scan waits 3 µs before its first code, because the loop needs about 2 µs to take up the push that injection gave up, and the ring's phase moves by over 100 ps meanwhile.

The code flops load on the falling edge of ref. The pulse has ended by then, and the next rising edge is 4 ns away.

Lock detect counts fb over windows of 64 ctl_clk cycles (128 expected). Four windows in a row within ±1, with neither vlow nor vhigh seen and the code inside 8 to 247 while tracking, set locked. A window that misses drops locked and starts the count again. While locked, a window off by 3 or more sets lost and restarts from the band search. After 8 windows without lock, lock detect restarts from the band search too, unless vlow or vhigh is high at that point and loop settle could still take a band step toward the target. The band then steps as it would at the end of loop settle, because a loop that reaches a monitor flag only after the settle wait would otherwise find the same band again.

A monitor clocked by fb watches a two-bit Gray count of ref edges. When it sees no change for 4 fb cycles, locked and inj_en drop and preset is asserted at once, and ref_lost is set. After 16 changes it lets go, and the sequence restarts from loop settle with the band in use. Unused state codes restart the same way.

## Registers

A write to CONTROL, BAND_MANUAL or DELAY_MANUAL restarts the sequence from the band search with injection off, even when the value does not change.

| Address | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0 | CONTROL | 1:0 | RW | 2 | div_sel: 0 divides by 6, 1 by 7, 2 and 3 by 8 |
| | | 2 | RW | 0 | band_override: BAND_MANUAL is used, with no band search and no band steps |
| | | 3 | RW | 0 | delay_override: DELAY_MANUAL is used, with no calibration and no tracking |
| | | 4 | RW | 0 | injection_off: plain PLL, no calibration and no tracking |
| | | 7:5 | RO | 0 | |
| 1 | BAND_MANUAL | 2:0 | RW | 4 | band used when band_override is set |
| 2 | DELAY_MANUAL | 7:0 | RW | 128 | delay code used when delay_override is set |
| 3 | STATUS | 0 | RO | 0 | locked |
| | | 1 | W1C | 0 | lost: a locked window was off by 3 or more |
| | | 2 | RO | 0 | band_fail, cleared by the next band search |
| | | 3 | RO | 0 | cal_fail, cleared by the next calibration |
| | | 4 | W1C | 0 | ref_lost: the reference monitor saw ref stop |
| | | 5 | RO | 0 | tracking |
| | | 7:6 | RO | 0 | |
| 4 | BAND | 2:0 | RO | 4 | band in use |
| | | 5:4 | RO | 0 | band steps taken since loop settle last began |
| 5 | CODE | 7:0 | RO | 128 | delay code in use, loaded into the code flops at the next falling edge of ref |
| 6 | STATE | 3:0 | RO | 0 | sequencer state, below |
| 7 | COUNT | 7:0 | RO | 0 | fb count of the last window, 255 for 255 or more |

| STATE | Name | pd | preset | inj_en |
|---|---|---|---|---|
| 0 | POWER_DOWN | 1 | 1 | 0 |
| 1 | PRESET_WAIT | 0 | 1 | 0 |
| 2 | BAND_SEARCH | 0 | 1 | 0 |
| 3 | LOOP_SETTLE | 0 | 0 | 0 |
| 4 | CAL_SCAN | 0 | 0 | 0 |
| 5 | CAL_PICK | 0 | 0 | 0 |
| 6 | CAL_BISECT | 0 | 0 | 0 |
| 7 | LOCK_DETECT | 0 | 0 | 1 with a calibrated or manual code, unless injection_off |
| 8 | LOCKED | 0 | 0 | 1 with a calibrated or manual code, unless injection_off |
| 9 | HOLD (band_fail) | 0 | 1 | 0 |
| 10 | REF_WAIT | 0 | 1 | 0 |
