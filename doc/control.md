# Control sequence rules

The controller (pll_ctrl, SystemVerilog under rtl/, clocked by the 50 MHz reference) follows the rules below, and its self-checking bench holds it to them. Each rule carries the case that made it necessary. The counts, windows and thresholds that the RTL uses are given in the Controller section of the datasheet.

## Cold start and calibration

At cold start the sequencer presets vctrl through the buffered vref (pump disabled, 4 RC of settling) to the low and then the high end of the window, and counts fb against the reference each time. This gives a table of every band's reach and Kvco.

Calibration walks upward in frequency, from band 15 (the slowest) towards band 0, and stops at the first band whose low end already lies above 1000 MHz. We never count a band that is faster than it needs to be, because the top bands reach 2 GHz (ff_n40C_1v89), where the divider is not required to work. A divider that drops pulses there would count low, and the table could then show a band that is really far above 1 GHz as one that reaches exactly 1 GHz.

## Retune

A retune picks the band whose stored reach holds the new target with the most margin, sets N, and counts that band again at both window ends. The loop closes only if the target lies inside this fresh reach, a sixteenth of its span from either end, and the pump trim comes from the fresh span, not the stored one. The table from power-up can be from the other end of the temperature range by the time N changes, and its gains were off by enough to put the crossover between 1.1 and 3.7 MHz (model on the parameter files of the clean-clone CI run of commit 6fa5e60). The logic bench's cases stale_table and calibrated_at_other_temperature check that the trim follows the fresh gain. A target that no band reaches, or an N outside 10 to 20, raises cal_fail and leaves the loop on its last good setting.

When the target lies outside the fresh reach, the table is stale, and we do not repeat the full calibration, which takes 80 to 92 us and alone breaks the 15 us relock limit. The target is scaled by the band's stored over fresh centre and chosen again on the stored table, and the new band is counted at both ends.

A second miss, or a rescaled choice that names the band just counted, starts a search from that band. Its fresh ends tell which way the target lies, so the search steps one band at a time slower or faster, with a short count (40 cycles) on each band at the preset level that the last end count left vctrl at. No preset is moved for a probe. The probe rule estimates the band's reach from its count and its stored span, and asks for the target an eighth of the span inside it.

| direction | a probe that is | ends the search on |
|---|---|---|
| slower (the counted band is too fast) | not too fast | this band |
| slower | too fast | nothing yet, the next slower band is probed (band 15 ends it) |
| faster (the counted band is too slow) | too fast | the band before it |
| faster | neither too fast nor too slow | this band |
| faster | too slow | nothing yet, the next faster band is probed |

The band the search ends on is not counted at both ends again. Its span is estimated as the span of the band last counted at both ends, times the ratio of the two bands' counts at the held level (a 20-step division), because the ring's Kvco scales with its frequency from band to band. The trim comes from that span, and the release level from the target's place in the estimated reach. For example, a retune to N = 15 at tt_025C_1v80 whose band 5 runs 20 % slow and whose rescaled pick, band 3, runs 30 % fast ends in a search and relocks in 13.12 us (logic bench case rescale_then_search).

A lock time-out or a loss of lock searches from the band in use. The loop is opened, vctrl is preset again to the level it was released from, and the band is counted there once. A band that still holds the target is closed again with the trim and level it had. Otherwise the count gives the direction and the search goes on as above. The time-out is 256 cycles (5.12 us) after the loop closes, and comes earlier at the second slip of the lock count once the loop has been closed for 64 cycles, because a loop that pulls in from its preset level has stopped slipping by then. A loop held 3 % off is timed out 122 cycles after it closed, and relocks 11.82 us after the write of N (logic bench case lock_timeout). A time-out after a search with no lock in between gives up with cal_fail.

The relock sweep in the model runs every change of N on the corner's own table and on the other temperature's table, retunes on a misleading table that must end in a search, and forced time-outs with fb held 3 % fast or slow while the loop is closed, at every corner. The relock limit holds on every path.

## Lock detection

Lock is judged from a running difference between the fb count and the reference count that is never cleared between windows. Lock is declared once that difference has stayed constant for the settling time, and any later change of it is a loss of lock. A per-window count within 2 of the expected value is not enough: a short window of 0.8 us holds about 80 counts at 1000 MHz, so 2 counts is 2.5 %, and an oscillator stuck 2 % low (vctrl at its rail, slipping one cycle every microsecond) would be declared locked. The logic bench must include a case with the oscillator held 2 % off.

## Clock gate

The output buffer drives the divider and the tile's clock pin. During a preset, a band search or a calibration the output frequency can be well above 1000 MHz (band 0 reaches 2 GHz at the top of the window at ff_n40C_1v89), so the tile's clock is taken through a glitch-free gate after the divider tap. The gate is closed before any preset or band change and opens only once lock has held for 64 cycles after its declaration, so the clock stops during a retune and comes back from a settled loop. Opening at the declaration itself is not enough in principle: 128 cycles without a slip bound the mean error only to about one cycle in 128. The logic bench checks in every case that the tile clock is within 100 ppm in every reference period with the gate open. The gate enable comes from the controller, and the gate cell (spice/clkgate.spice) synchronises it to the clock and opens or closes only while the clock is low.

## Clock gating and power

Most of the controller's flip-flops only work during calibration and a retune, so they run on the reference through the kit's integrated clock gates (rtl/clock_gate.sv, sky130_fd_sc_hd__dlclkp_1 in synthesis, a latch and an AND gate in simulation). Each enable is latched while the reference is low and covers every cycle in which the block's registers can change, including the cycle that clears a one-cycle done flag. The behaviour is unchanged: the logic bench gives the same checks and relock figures on every case as before the gates.

| gate | flip-flops | enable |
|---|---|---|
| band count (band_cal) | 28 | count_start, counting or count_done |
| band table, one for all stores (band_cal) | none directly | store_low or store_high |
| table entry, 32 of them (band_cal) | 9 each | its store flag and store_band equal to the entry |
| band choice (band_cal) | 87 | choose_start, a choice under way, or choose_done |
| pump trim (bw_trim) | 12 | start, busy or done |
| control registers (pll_regs) | 8 | we, n_write or recal |
| read data (pll_regs) | 16 | the next read value differs from rdata |
| calibration, retune and search registers (pll_seq) | 167 | a state other than LOOP and IDLE, a pending calibration or retune, or trim_done |

The sequencer's gate takes the registers that only change while the loop is open: the calibration band and low count, the fresh ends, the rescale divider, the search's probe codes, the next band and level, the choice target, and the start and store pulses to band_cal and bw_trim. They live in an always_ff block of their own that follows the state machine branch for branch. The lock watch (state, timer, held, strikes, slips and the pending flags), gate_en and the analog controls stay on the free reference, because held and the timer work while locked. Every start and store pulse leads to a state outside LOOP and IDLE, so the gated edge that clears it one cycle later always comes. Both blocks keep the asynchronous reset, so a closed gate never holds off a reset.

The table's entry gates sit below the one gate for all stores, so that they see no clock between stores, and each entry takes count_value with no hold multiplexer (288 mux2 cells fewer). We kept the table as 288 flip-flops with reset. Latches (dlrtp_1 at 16.3 um2 against dfrtp_1 at 25.0 um2) would save about 2500 um2 but no power while locked, since the gated table already draws almost nothing then, and they would need the store pulse timed against count_value's hold on a path that the flow does not check as flop to flop. A smaller code is not available either: the counts of the calibration window reach 320, which needs all 9 bits.

The locked-state power is computed by `python3 -m armoredring.ctrl_power PARAMS OUTDIR`. It synthesises pll_ctrl with Yosys onto the corner's sky130_fd_sc_hd library, one module a level, and simulates that netlist in Icarus around the model (the logic bench's plant) from reset through calibration and the first lock. Once the gate has been open for 2 us the VCD is recorded over 10 us (500 reference periods), and OpenSTA reads it and reports the power with both clocks at 50 MHz. The loop bench adds this figure to the transistors' power for the IP's whole, and the flow reports the same for its routed netlist with the extracted parasitics.

| block | before the gates (mW) | gates outside the sequencer (mW) | sequencer gated too (mW) |
|---|---|---|---|
| sequencer (pll_seq) | 0.448 | 0.512 | 0.170 |
| fb counter | 0.096 | 0.097 | 0.097 |
| lock detector | 0.093 | 0.093 | 0.093 |
| top level (reset, window synchronisers, lock flag) | 0.021 | 0.021 | 0.021 |
| band count, table and choice (band_cal) | 0.839 | 0.008 | 0.008 |
| registers | 0.049 | 0.003 | 0.003 |
| pump trim | 0.025 | 0.001 | 0.001 |
| total | 1.570 | 0.735 | 0.393 |

These figures are at tt_025C_1v80 before the clock tree, on the committed typical parameter file. The first column comes from the same script run on the RTL before the gates, and the second from commit b8eb8ce, whose sequencer had grown since the first. With its own gate the sequencer's flip-flops on the free reference drop from 245 to 78, and the sequencer draws 0.170 mW, most of it in those 78 flip-flops and in held, which counts for 16384 cycles after every lock. The routed controller draws 0.744 mW with its clock tree and extracted parasitics (flow bench), of which 0.340 mW is the clock tree, against 1.234 mW and 0.484 mW without the sequencer's gate. The fb counter and the lock detector must run while locked.
