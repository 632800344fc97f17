# pll_ctrl registers and pins

pll_ctrl runs the loop from the 50 MHz reference. After reset it powers the analog blocks, calibrates the bands and retunes to the N in its register, and from then on every write of N starts a retune. The RTL is under rtl/, one module a file: pll_ctrl (top), pll_regs, pll_seq, band_cal, bw_trim, lock_detect and fb_counter.

## Operation

Every frequency is measured by counting fb edges against a window of reference cycles, with the divider set to 10. fb is counted in its own clock domain by a Gray counter and sampled on the falling reference edge through two flops, because in lock fb's edge sits on the rising one. A long window of 80 cycles (1.6 us) gives a count of f x 160 ns, so 1000 MHz reads 160 and the target for N reads 8N. A short window of 40 cycles gives half that.

After pwr_en rises, the sequencer waits 5000 cycles (100 us) before its first count, because the converter's filtered bias lines take about 84 us to settle within 0.1 % at ss_125C_1v71. Cold calibration then presets vctrl to the low and then the high end of the window (psel 1, then 2) in band 15, waits 60 cycles (1.2 us) and takes a long count at each end. It then moves to band 14, and so on toward band 0, and stops after the first band whose low count is above 160. The table holds a low and a high count for each counted band, and the gain of a band is its high count minus its low count.

A retune takes these steps:

1. It chooses, among the counted bands whose low and high counts hold 8N, the one with the largest margin min(8N / low, high / 8N). A tie goes to the slower band.
2. It picks the preset nearest the target's voltage, taken as low when the target lies in the lowest quarter of the band's counts, high in the top quarter, and mid otherwise.
3. It closes the clock gate, then sets the band and preset with the pump and detector disabled. The pump trim is computed during the 60-cycle preset.
4. It takes one short count and shifts the band's stored reach by the offset that this count shows. The check passes when 8N still lies inside the shifted reach, at least a sixteenth of the band's span from either end.
5. It holds the divider in reset for one cycle with the new N loaded. The preset is then released and the loop enabled at the same edge, so the first fb edge follows the next reference edge by about one period.

When the check fails, when lock has not come 256 cycles (5.12 us) after the loop was closed, or when a declared lock is lost, we bisect the bands at mid-window (psel 0) with four short counts. Each probe estimates the low end of the band's reach as twice its count less half the band's stored span, and the band is too fast when that estimate is not an eighth of the span below 8N. The search ends on the fastest band that is not too fast, and a band beyond the last counted one is always too fast. For example, with bands of 28 % tuning range 22 % apart and 500 MHz just below the low end of band 14 (500.2 MHz), the search ends on band 15, which spans 410 to 525 MHz. The stored gain of the chosen band sets the trim, and the loop is closed as above. A full calibration is only made at power-up or on a write of the recalibrate bit.

The search gives up and raises cal_fail in two cases: a time-out after a bisection with no lock in between, and a third loss of lock in a row that each came less than 16384 cycles (328 us) after lock was declared. The second case catches a loop railed just outside its band, which slips a cycle too rarely for the lock detector (every 2500 cycles at 400 ppm) and would otherwise be declared locked again after each slip. A lock that holds for 16384 cycles clears the count. After giving up, the loop is left running and the gate stays closed until the next write of N.

The pump trim is code = round(31 ln(Icp / 27.4 uA) / ln 3.037), clamped to 0 to 31, for Icp = 2 pi 2 MHz N / (0.93 x 14 kOhm x Kvco), with Kvco taken from the band's counts over 0.65 V. The RTL compares 256 times the count span with N times a 31-entry threshold table, in five successive-approximation steps.

Lock is judged from the running difference between the fb count and a reference cycle count, which is never cleared. Lock is declared once that difference has stayed the same for 128 cycles (2.56 us), and any change after that is a loss of lock. An oscillator off by 0.8 % or more slips a cycle within every 128, so it is never declared locked (2 % off slips every 50 cycles). A smaller error can be declared locked between its slips, and the gate then opens on it until the search gives up as described above. Note that a slow frequency step which the loop tracks without slipping a cycle is not a loss of lock. The clock gate opens one cycle after lock is declared and closes one cycle after a loss, and it is always closed one cycle before any band or preset change.

An N outside 10 to 20, or one that no counted band reaches, raises cal_fail at once and leaves the loop exactly as it was, locked or not. Such an N is read back from DIVIDE but never becomes the goal, so a later search after a loss of lock tunes to the last N that a band held. A write of N during a calibration is stored and read back at once, and the retune to it starts when the calibration ends. A write while a retune has the loop open (from the band choice to the trim) restarts the band choice at once with the new N, since the gate is already closed. If that N has no band, the retune goes back to the last good N.

## Registers

The bus is synchronous to the reference. A write takes effect on the rising edge where we is high. rdata is registered and shows the register addressed in the previous cycle.

| address | name | access | bits | reset | function |
|---|---|---|---|---|---|
| 0 | CONTROL | read and write | 0: enable | 1 | 0 powers the analog blocks down and holds the loop off; 1 powers up and calibrates |
| | | write only | 1: recalibrate | 0 | writing 1 starts a full calibration, then a retune to N |
| 1 | DIVIDE | read and write | 4:0: N | 20 | target multiple of the reference; each write starts a retune |
| 2 | STATUS | read only | 0: locked, 1: cal_fail, 2: busy, 3: gate_en | 0 | busy is set from a request until lock or cal_fail |
| 3 | SETTING | read only | 3:0: band, 5:4: psel, 10:6: icp, 15:11: n | | codes driven to the analog blocks |
| 4 | COUNT | read only | 8:0: count | 0 | fb count of the last window |

## Pins

| pin | direction | width | function |
|---|---|---|---|
| ref_clk | in | 1 | 50 MHz reference, clocks all the logic |
| rst_n | in | 1 | asynchronous reset, active low, released on the reference |
| fb | in | 1 | divider output, up to 200 MHz, asynchronous to ref_clk |
| addr | in | 3 | register address |
| wdata | in | 16 | write data |
| we | in | 1 | write enable |
| rdata | out | 16 | read data |
| band | out | 4 | bank code to the ring, 0 is the fastest band |
| icp | out | 5 | pump trim t0 to t4 |
| loop_en | out | 1 | enables the detector and the pump |
| preset | out | 1 | closes the filter's preset switch |
| psel | out | 2 | preset level: 0 mid (0.925 V), 1 low (0.60 V), 2 high (1.25 V), 3 mid |
| n | out | 5 | divider modulus (10 while counting) |
| div_rst | out | 1 | holds the divider in reset |
| pwr_en | out | 1 | enables the bias and the analog blocks |
| gate_en | out | 1 | enables the clock gate to the tile |
| locked | out | 1 | lock declared |
| cal_fail | out | 1 | the last request could not be met |
| busy | out | 1 | calibration or retune under way |

After reset every output is known with fb held low: band 15, icp 16, n 10, div_rst high and every enable low.
