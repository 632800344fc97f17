# Control sequence rules

The controller (pll_ctrl, SystemVerilog under rtl/, clocked by the 50 MHz reference) follows the rules below, and its self-checking bench holds it to them. Each rule carries the case that made it necessary. The counts, windows and thresholds that the RTL uses are given in the Controller section of the datasheet.

## Cold start and calibration

At cold start the sequencer presets vctrl through the buffered vref (pump disabled, 4 RC of settling) to the low and then the high end of the window, and counts fb against the reference each time. This gives a table of every band's reach and Kvco.

Calibration walks upward in frequency, from band 15 (the slowest) towards band 0, and stops at the first band whose low end already lies above 1000 MHz. We never count a band that is faster than it needs to be, because at slow transistors with fast passives the top bands run near 1.65 GHz, where the divider is not required to work. A divider that drops pulses there would count low, and the table could then show a band that is really far above 1 GHz as one that reaches exactly 1 GHz.

## Retune

A retune picks the band whose stored reach holds the new target with the most margin, sets N and the pump trim, presets vctrl to the preset level nearest the target's voltage in that band, checks the frequency with one count, and closes the loop. A target that no band reaches, or an N outside 10 to 20, raises cal_fail and leaves the loop on its last good setting.

When the check count or the lock time-out fails (the table is stale, for example after the die warmed up since cold start), we do not repeat the full calibration. vctrl is held at mid-window and the bands are searched by bisection with four counts (about 5.2 us), keeping the stored Kvco. A full calibration of 16 bands at two presets takes over 40 us, which alone breaks the 15 us relock limit. The relock case in the model must include a retune whose table was taken at the other end of the temperature range.

## Lock detection

Lock is judged from a running difference between the fb count and the reference count that is never cleared between windows. Lock is declared once that difference has stayed constant for the settling time, and any later change of it is a loss of lock. A per-window count within 2 of the expected value is not enough: a window of 1.3 us holds about 65 counts, so 2 counts is 3 %, and an oscillator stuck 2 % low (vctrl at its rail, slipping one cycle every microsecond) would be declared locked. The logic bench must include a case with the oscillator held 2 % off.

## Clock gate

The output buffer drives the divider and the tile's clock pin. During a preset, a band search or a calibration the output frequency can be well above 1000 MHz (band 0 reaches 2.53 GHz at the top of the window at ff_n40C_1v89, ring bench on the schematic). The tile's clock is therefore taken through a glitch-free gate after the divider tap. The gate is closed before any preset or band change and opened only once lock is declared, so the clock stops during a retune. The gate enable comes from the controller, and the gate cell (spice/clkgate.spice) synchronises it to the clock and opens or closes only while the clock is low.
