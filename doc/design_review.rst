Design review
=============

Two readings of the plan found the faults below, the first before any circuit and the
second during the first circuit work. Each finding names the case that failed on paper,
how bad it was, what the plan does about it, and the bench or run that covers it. "Not built yet" means the part that carries the fix does not
exist, and the case stands in ``signoff/pending`` until it does.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - A 4-bit binary bank with 12 % steps and 20 % tuning spans 3.4 times, while f = 1/RC
       moves 1.65 to 1.85 times between ss_125C and ff_n40C, so 500 and 1000 MHz cannot
       both be reached.
     - blocks range rows
     - Every band tunes 28 % or more, adjacent codes step up to 22 %, and bank with tuning
       spans 4.5 times at typical on the schematic with wire loads.
     - Ring bench (span needed and available, range rows at every corner).
   * - DR2
     - The converter's NMOS input is off below about 0.6 V at ff_n40C, so the bottom of a
       0.45 to 1.25 V window has almost no gain.
     - risks range and bandwidth
     - Window moved to 0.6 to 1.25 V at every corner, converter linearised so Kvco varies
       less than 1.25 times across it.
     - Ring bench (Kvco in 50 mV slices).
   * - DR3
     - A constant-gm pump current makes Icp R spread 1.1 to 1.7 times over corners, and a
       4-bit linear trim steps 12.5 to 25 %, so the crossover leaves 1.4 to 2.6 MHz.
     - risks bandwidth rows
     - Pump reference is a V/R current whose resistor matches the filter's, Kvco is
       measured at calibration, 5-bit geometric trim in 4 % steps over 3 to 1.
     - Charge-pump bench (trim steps and span at every corner and at -40 and 125 C). The
       controller sets the trim from N and the band's counted gain, and the model bench's
       bandwidth and margin rows take that code at every corner (with the local gain across
       the window). Logic bench case with Kvco scaled by plus and minus 30 %.
   * - DR4
     - fb sampled by ref shows only the beat, so fast and slow look alike, and in lock the
       count is noise.
     - blocks relock
     - Gray counter clocked by fb, sampled on the falling ref edge through two flops,
       fb declared as a 200 MHz clock in the flow.
     - Logic bench cases with fb 4 % and 10 % high and low, at 100 MHz, and phase-aligned
       with 1 ns of jitter; reset test with fb held low. The flow bench declares fb as a
       200 MHz clock, asynchronous to ref, and prints it from the routed design's timing.
   * - DR5
     - During preset the detector and pump still run, so calibration counts a frequency
       pulled by up to 12 %.
     - risks relock at every corner
     - pfd and cp get en (flops held in reset, currents to the dump node), vref is
       buffered, 4 RC of settling before counting.
     - Detector bench (en low holds up and dn low) and the preset-hold bench (bias, pfd, cp
       and lpf, fb 3 % and 12 % off, all 32 trim codes, three levels, every corner).
   * - DR6
     - cal_fail judged at the preset point is wrong at some corner, so an unreachable
       target is accepted and the sequencer hangs.
     - risks relock
     - Calibration measures every band's reach at both window ends, unreachable targets
       raise cal_fail, a lock time-out bisects the bands (R2.1) rather than calibrating
       again.
     - Logic bench cases with targets just inside and just outside the reach, and the model
       bench's relock row at every corner.
   * - DR7
     - A down-counter that loads N and reloads at zero divides by N + 1.
     - blocks lock rows
     - Load N - 1.
     - Divider bench (counts at N = 10, 15, 20 at 1.2 GHz at every corner) and the planted
       fault that loads N.
   * - DR8
     - A ring at -86 dBc/Hz at 1 MHz gives 11.5 to 18 ps of random jitter, over the limit.
     - risks random jitter
     - Ring budget -91 dBc/Hz at 1 MHz, tails and mirrors 1 um or longer, jitter through
       each corner's own error transfer.
     - Model bench at every corner printing jitter by source (an estimate). The row is
       missed and listed with its figures.
   * - DR9
     - A CMOS buffer of about 400 ps adds 14 ps of ripple TIE, so ring and buffer reach
       17 to 20 ps.
     - risks ripple TIE
     - Buffer of current-mode stages with res_high_po loads and one short CMOS driver,
       budget split in quadrature.
     - Output-buffer bench (delay change per mV of supply), and the ripple bench.
   * - DR10
     - Equation 7 of Herzel and Razavi uses instantaneous frequency, so at 300 MHz ripple
       it reads 16.5 % high, and at 10 MHz the answer is near the numerical floor.
     - risks FM model agreement
     - Cycle-averaged FM expression, ripple bench at 2 ps maximum step and reltol 1e-5.
     - The model's cycle-averaged expression, tested against a numerically solved edge
       train, and the ripple bench at every corner.
   * - DR11
     - CI was budgeted at 45 minutes against the 30 aimed at.
     - minor
     - 2.5 us of loop, started first, sweeps as make targets.
     - CI log (wall time per step) and the loop bench's step count. The clean-clone CI run
       took 54 minutes on 8 cores, over the 30 aimed at, because the transistor loop itself
       takes 40 to 45 minutes a corner; this stands in the pending list.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R2.1
     - A stale band table (taken cold, used warm) makes a retune miss, and a full
       calibration of 16 bands at two presets takes over 40 us against the 15 us relock limit.
     - blocks relock
     - After a miss, vctrl is held at mid-window and the bands are bisected in four counts,
       keeping the stored Kvco. The relock case gets a table from the other temperature end.
       The rule is recorded under Control sequence rules.
     - Logic bench cases stale_table and stale_table_bisection, and the model bench's relock
       row with the table from the other temperature end at every corner.
   * - R2.2
     - A per-window count within 2 of 65 accepts an oscillator 2 % low that slips a cycle
       every microsecond, so lock is declared and held while the tile runs off frequency.
     - blocks lock detection
     - Lock from a running fb minus reference count that is never cleared, declared once it
       stays constant for the settling time.
     - Logic bench case with the oscillator 2 % off.
   * - R2.3
     - Calibration counts the top band, near 1.65 GHz at slow transistors with fast passives,
       where the divider is only required to work to 1.2 GHz, so a low count could select a
       band far above 1 GHz.
     - risks relock
     - The divider divides correctly to 1.90 GHz at ss_125C_1v71 and 1.95 GHz at ss and -40 C
       (it has no kit passives, so the passive corner does not move it), and the buffer keeps
       46 % duty at 1.6 GHz at ss_125C_1v71. Calibration also walks up from the slowest band
       and stops once a band's low end passes 1 GHz.
     - Divider rows at 1.8 GHz at every corner (divider_count_cal, divider_fb_width_cal),
       above the top of the band that stops calibration (about 1.71 GHz at most with the
       re-sized ring's 46 % tuning and 17 % steps), and the logic bench's case with the top
       band beyond the divider's range.
   * - R2.4
     - The clock pin sees more than 1 GHz during presets, band searches and calibration
       (1.11 GHz at mid-window of a band spanning 976 to 1249 MHz, over 1.6 GHz in the top
       band at ff_n40C), so a running tile can fail.
     - risks the tile
     - A glitch-free gate after the divider tap, closed before any preset or band change and
       opened once lock is declared. The clock stops during a retune.
     - The controller's gate enable and its order are checked by the logic bench, and the
       gate cell by the clock gate bench at every corner.

Review of the first closed loop
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R3.1
     - Band 0 at the top of the window reached 1045 MHz at ss_125C_1v71 on the schematic,
       and 12 fF more on each stage output (a modest extraction) takes it to 1003 MHz, so
       the drawn ring would end N = 20 in cal_fail at the slow corner.
     - misses range once extracted
     - The ring is re-sized before it is drawn (lower load resistance, more tail current,
       MIM share kept at two thirds or more) so that band 0 reaches at least 1.25 GHz at
       ss_125C_1v71 on the schematic.
     - Ring bench row on that reach at every corner (1208 MHz, missed, three attempts
       recorded). The range rows now run on the extracted ring, where band 0 reaches
       1051 MHz at ss_125C_1v71, so N = 20 still has a band there, with 5 % to spare.
   * - R3.2
     - The loop bench set vctrl by ``.ic`` at a lock point found by a secant search, so every
       lock run started frequency-locked. The design's own preset (mid-window at ss_125C_1v71
       in band 0) starts 7.8 % low.
     - hides a lock miss
     - Every lock run that settles starts as a retune does: band from the reach table, a
       preset level through the bias's vref and the filter's preset switch, release, then
       the loop enabled between feedback edges with a phase error, run until the phase
       envelope has decayed.
     - Model bench settling run at every corner (N = 20 and N = 10) and the loop bench's
       whole transistor loop at typical.
   * - R3.3
     - At ss and -40 C the converter's vctrl-side sink sat in triode at 0.6 V, and band 0's
       gain varied 1.52 times across the window, which erodes the low end of the bandwidth.
     - misses Kvco linearity at a crossing
     - More headroom for the converter's input and sinks, steering re-centred.
     - Ring bench rows at the crossings (ss at -40 C, ff at 125 C and 1.71 V).
   * - R3.4
     - The reference-spur bench fixed Kvco, trim and vctrl at planning values and left the
       converter off vctrl, while the loop locks elsewhere (band 2, trim 10 at typical, near
       1.13 V at ss_125C_1v71, where the up source has least headroom).
     - wrong figure
     - The spur bench measures the band, Kvco, lock voltage and trim code at its corner as
       the loop would set them, with the converter on vctrl.
     - Spur rows at every corner and with mismatch.
   * - R3.5
     - The whole transistor loop takes 40 to 45 minutes a corner, over the 30 minutes a
       corner that the specification allows, and CI took 54 minutes.
     - CI time
     - At every corner the specification's two runs stand in (settling run with the
       oscillator and divider behavioural, ten whole-transistor cycles started in lock); the
       whole transistor loop runs at typical alone, started first.
     - lock_corners, lock_cycles and step_model_agreement rows on the model bench;
       lock_typical rows on the loop bench.

Review of the controller
------------------------

The controller's plan and RTL were read against the requirements by a reviewer with no
part in them, who closed pll_ctrl around a simple stand-in loop in Icarus and worked the
arithmetic in Python. The faults below were each shown by such a run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - A loop left 400 ppm outside its band slips a cycle every 2500 reference cycles, is
       declared locked 128 cycles after each slip, and each lock reloads the time-out, so
       the tile is clocked off frequency and no search starts.
     - misses relock, no recovery
     - A loss of a declared lock starts the search at once, and the third short lock in a
       row raises cal_fail and keeps the gate closed. A count detector cannot see an error
       under 0.78 % before its first slip, so the gate still opens for up to 107 us in all
       at 400 ppm before cal_fail. A vctrl window comparator would close that and is not
       built yet; it stands in the pending list.
     - Logic bench case with the loop stuck 400 ppm and 0.5 % outside its band.
   * - L2
     - The bisection judged a probe by its mid-window count alone, so with 28 % tuning and
       22 % steps it could end on a band whose low end lies above the target, giving
       cal_fail or a false lock for a reachable N.
     - cal_fail for a reachable N
     - Each probe is judged by its reach estimated from the stored span.
     - Logic bench case with the target just below the faster band, at both count phases.
   * - L3
     - A second write of N during a stale-table retune waited for the first to close the
       loop, so the relock after the second write took about 17.8 us.
     - misses relock
     - A pending write restarts the band choice in every open-loop state.
     - Logic bench cases with the second write 0.2, 2 and 6 us into a retune.
   * - L4
     - A refused N overwrote the target, so a later loss of lock retuned to the refused N
       and stuck there with the gate closed.
     - tile clock lost
     - The target is loaded only once a band holds it, and recovery uses the last good N.
     - Logic bench case that refuses an N while locked and then loses lock.
   * - L5
     - After a retune that needed a bisection, a later loss of lock raised cal_fail with no
       search.
     - tile clock stays off
     - The bisection flag is cleared once lock is declared.
     - Logic bench case that locks after a bisection and then drifts out of the band.
   * - M1
     - The model set the trim from exact band edges while the RTL counts with one count of
       resolution, which moves the crossover by up to about 7 %, so the bandwidth rows did
       not use the codes the RTL can pick.
     - wrong figure
     - The model quantises the counts as the RTL does.
     - Model bandwidth and margin rows at every corner.

Review of the calibrated loop
-----------------------------

A reading of the netlists, benches and records, with the model run on the typical
parameter file and decks written apart from the project's benches, found the faults
below among others that are not mended yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R4.2
     - The controller kept the band gains of power-up for every retune. With the table taken
       at the other end of the temperature range the model put the crossover at 2.25 to
       2.94 MHz at tt_025C_1v80, 1.09 to 1.31 MHz at ss_125C_1v71 and 2.92 to 3.67 MHz at
       ff_n40C_1v89 (parameter files of the clean-clone CI run of commit 6fa5e60).
     - misses bandwidth rows in ordinary use
     - Each retune counts the chosen band at both window ends and trims from the fresh span;
       a target outside the fresh reach rescales the table once before a search. Relock at
       worst 13.36 us (ss_125C_1v71, stale table).
     - Rows bandwidth_low_drift, bandwidth_high_drift and phase_margin_drift on the model bench
       at every corner (1.60 to 2.33 MHz, at least 57.5 degrees, clean-clone CI run of commit
       2952046); logic bench cases stale_table,
       calibrated_at_other_temperature and rescale_then_search.
   * - R4.3
     - The output buffer draws 2.67 mW at 1 GHz and tt_025C_1v80, 21 % of the IP, 2.16 mW
       of it in three current-mode stages, while its rows hold with wide margin
       (0.085 ps/mV against 0.2, 49 % duty).
     - power the converter needs
     - Not mended yet. A buffer of two current-mode stages (100 and 240 uA) with a
       low-threshold 4/16 driver drew 1.07 mW and held its own rows, but broke the ripple
       bench's model agreement and the model bench's ten transistor cycles. Starting the
       ring with its outputs level mended the ten cycles. A filter on the buffer's bias
       mirror cut its time interval error under ripple by 23 to 52 %, but the model
       agreement still missed at 300 MHz (28.6 to 65.0 % against 20), where the buffer's
       delay swing nearly cancels the ring's. The buffer therefore stays at three stages,
       and the item stands in ``signoff/pending`` after four attempts.
     - Outbuf bench at every corner and crossing (commit 9ed012b); the clean-clone CI run of
       commit 8c4ca0c, which found the faults; aggressor bench at the three corners
       (commit 9a22ace); ripple bench at the three corners and model bench at
       ss_125C_1v71 on the branch lean (commit 69923bf).
   * - R4.4
     - The clock gate opened at the first lock declaration, and the logic bench accepted up
       to 2000 ppm at lock.
     - tile clocked off frequency after a retune
     - The gate opens once lock has held for 64 cycles after its declaration.
     - Row gate_open_frequency on the model bench (0.12 ppm at worst, clean-clone CI run of
       commit 2952046);
       the logic bench checks 100 ppm in every reference period with the gate open, in every
       case.
   * - R4.5
     - The decoupling cell put cap_mim_m3_2's 126 Ohm between its met4 plate and vdd, while
       that met4 also carries cap_mim_m3_1's capm on vdd in the stack, so a drawing as
       netlisted would short the resistor.
     - wrong figure once drawn (aggressor floor)
     - met4 is the shared vdd plate, and m3_2's resistor sits between its cap2m (met5) plate
       and vss, so each layer reaches vss through its own resistor on its outer plate.
     - Aggressor bench at the three corners (1.53, 1.79 and 2.64 ps at clk, the same as before
       to six digits, as the series branch only changed order); a test of the cell's
       terminals.
   * - R4.6
     - The ring bench read each point after a count of cycles, so band 0's supply runs
       ended at 8.55 ns while the converter's tail lines were still settling, and band 0
       read 0.0245 %/% at tt_025C_1v80 against 0.071 settled.
     - wrong figure
     - Every point starts balanced with a charge kick and is read by time, after three or
       four 5 ns time constants of the tail lines (the slowest node that moves the
       frequency), with a settled-frequency check that reruns a point still moving.
     - Ring bench at every corner, its crossings and mismatch samples; the same corners
       with every settling time doubled agree within 0.26 % on every row
       (``make ring-settle``); tests with synthetic traces that settle slowly.
   * - R4.7
     - The buffer's header XMh was one 123 um finger, wider than the kit's binned models
       cover.
     - portability
     - The header is six fingers of 20.5 um, so no device of the buffer is wider than the
       bins.
     - An operating point of the buffer on the kit's binned library at tt, ss and ff with no
       missing model (commit f2cd84e), and the outbuf bench.
   * - R4.8
     - On a fresh clone ``make deps loop``, the README's main command, stopped at once
       because build/layout/ring.gds was missing.
     - new user blocked
     - Every target that simulates the ring depends on the drawn GDS, a file target of
       layout/ring.py.
     - A test that clones the committed tree and checks that ``make -n`` of each bench target
       draws the layout before ``signoff sim``; tests of layout/ring.py's and the model's
       command-line errors.

Review of the retune, gate and settled ring
-------------------------------------------

A reading of the retune logic, the model's drift and gate rows, the ring bench's settled
reads and the converter, with the model and the relock sweep run on the committed typical
parameter file and the controller synthesised onto the kit's typical library, found the
faults below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R5.1
     - A retune that ends in a band search counted the band at both window ends before the
       search and again after it, so the logic bench's cases relocked in 21.6 us
       (rescale_then_search) and 22.7 us (lock_timeout). The relock sweep never took the
       search path, because the rescale found every band on both tables, so the relock
       figure left that path out.
     - misses relock on the search path, and the row's figure left it out
     - A second miss searches from the band just counted, one band at a time in the
       direction its fresh ends show, with short counts at the level held, and the band
       found takes its trim from the last two-end span scaled by the two bands' counts,
       with no second two-end count. A lock time-out comes at the second slip once the loop
       has been closed for 64 cycles, and a time-out or loss of lock counts the band in use
       once before any search.
     - Relock sweep at every corner with retunes on misleading tables that end in a
       search and forced time-outs with fb held 3 % off: at worst 14.48, 14.02 and 14.20 us
       at tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89, the search the slowest path (model
       bench, clean-clone CI run of commit 3e3df4f); logic bench cases rescale_then_search
       (13.12 us) and lock_timeout (11.82 us) check 15 us.
   * - R5.2
     - The trim is set at a retune and held while locked. A die that retunes at one end of
       the temperature range and stays locked while it crosses to the other leaves the
       bandwidth window, because Kvco and the pump current both move with temperature.
     - misses bandwidth rows in ordinary use
     - Measured here, not mended yet. Holding Icp times Kvco over temperature at a fixed band
       (a pump reference or converter gain with the matching temperature coefficient), or a
       re-trim while locked from a gain measure that needs no open loop, would mend it.
     - Rows bandwidth_low_locked_drift, bandwidth_high_locked_drift and
       phase_margin_locked_drift on the model bench: 2.38 to 2.78 MHz at tt_025C_1v80,
       1.16 to 1.29 MHz at ss_125C_1v71 and 3.11 to 3.57 MHz at ff_n40C_1v89, at least
       57.6 degrees (clean-clone CI run of commit 3e3df4f). The two bandwidth rows are
       missed and stand in the pending list.
   * - R5.3
     - The controller was not in the power figure. Synthesised onto sky130_fd_sc_hd at
       tt_025C_1v80 it had 733 flip-flops, 288 of them the band table, and drew about
       1.5 mW at 50 MHz before its clock tree, which with the loop's 12.75 mW put the IP
       over the specification's 14 mW.
     - misses power
     - The band table, the band count and choice, the pump trim and the registers are
       clocked through the kit's integrated clock gates (sky130_fd_sc_hd__dlclkp_1). The
       sequencer's calibration, retune and search registers are gated too. The controller
       draws 0.39 mW while locked (1.57 mW before the gates).
     - Row power_total on the loop bench: 13.14 mW at tt_025C_1v80, 12.75 mW on
       transistors and 0.39 mW of controller from its synthesised netlist with the activity
       of its own locked simulation; the flow bench routes the gated controller with no
       violation, times the gates' enables and reports 0.74 mW routed (clean-clone CI run
       of commit 3e3df4f); logic bench with the same checks and relock figures as before
       the gates.
   * - R5.4
     - The bandwidth and margin rows took band and trim from the model's own rule, not from
       the logic. At tt_025C_1v80 the logic settles N = 10 in band 11 with trim 8 where the
       rule gives band 10 with trim 4, and the trims differed by one code at 8 of 11 values
       of N.
     - wrong figure
     - Every bandwidth, margin, drift and jitter row is built from the band and trim that
       the RTL around the model settles on at the corner, for every N and both tables, with
       fine tuning curves measured for the picked bands, and every code that the end
       counts' rounding allows.
     - Bandwidth, margin, drift and random-jitter rows on the model bench at every
       corner (1.62 to 2.36 MHz and at least 57.4 degrees with the corner's table,
       clean-clone CI run of commit 3e3df4f); a test where the rule picks band 10 for N = 10
       and the logic band 11 checks that the rows carry band 11.
