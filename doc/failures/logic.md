# Controller logic: failures met on the way

Every run below is pll_ctrl in Icarus closed around the model's time-domain loop with tests/cases/params_typical.json (a made-up test input, not a measurement of the design) unless an entry names another parameter file.

## High counts stored against the next band

In the first closed run the retune to N = 20 chose band 1 with trim 16, where the model's choice is band 2 with trim 8. The sequencer raised the store strobe one cycle after the count ended, and by then it had already stepped the calibration band, so each band's high count went into the band below it. The stored band number is now registered together with the strobe. The same run gives band 2 and trim 8.

## Relock read on the old lock

The first relock sweep read 3.04 us for most changes of N. The runner waited for locked after the write, but the old lock still holds while the band is chosen, so it returned at once, and the figure was only its own 3 us hold. The runner now waits for the loop to open before it waits for lock. The corrected sweep gives 3.2 to 4.1 us.

## Lock shown for one period after the loop opened

The detector's flag cleared one cycle after loop_en fell, so the bench saw locked in the first preset period with the oscillator 6 % off. The flag at the pin and in the status register is now taken together with loop_en.

## A step that the loop tracks is not a loss of lock

Switching the oscillator to the other temperature's table while locked moves it by 6 %. The loop tracks that step with about 5 ns of phase error and never slips a cycle, so the running count never changes and lock is kept, which is what the count can tell. During the first 20 periods after such a step the oscillator is still up to 6 % off while locked is asserted. A real temperature change is far slower than this, so the stale-table cases now switch the table at the next preset, and the loss-of-lock case uses a 20 % step, which slips cycles, is seen as a loss and is found again through a time-out and a bisection.

## Relock through a lock time-out close to the limit

With a 6.4 us time-out, a retune whose check passes but whose loop never locks would reach lock only after the time-out, a bisection (1.2 us of preset and four counts of 0.8 us) and a pull-in, about 15.5 us in all. The time-out is now 5.12 us, twice the usual time to lock after the loop closes, and the check now fails a target within a sixteenth of the band's span of either end of its shifted reach, so a band that would rail is bisected at once instead. The lock_timeout case forces this path with fb held 3 % off until the time-out and measures 14.26 us from the write of N with the probe rule below (14.16 us with the 15/16 rule), inside the 15 us limit but with little margin.

## A slow slip declared locked again after every slip

A loop railed just outside its band at 400 ppm slips one fb cycle every 2500 reference cycles. The detector declared lock 128 cycles after each slip, the gate reopened, and each lock reloaded the 256-cycle time-out, so the loop was never searched again and cal_fail never rose. A loss of lock after a declared lock now starts the search at once. A lock lost within 16384 cycles (328 us) of being declared counts toward giving up, and the third such loss in a row raises cal_fail with the gate held closed until the next write. A 128-cycle detector can't see an error below 0.78 % before the first slip, so the gate still opens between slips until the search gives up. The slow_slip_gives_up case holds fb 400 ppm fast and 0.5 % slow after the loop closes. It fails on the old RTL (no search, no cal_fail) and passes now, with the gate open for 107 us in all at 400 ppm and 2.1 us at 0.5 %.

## Bisection ended on a band that starts above the target

The 15/16 rule judged a probe only by its mid-window count. With bands at the limits of the plan (28 % tuning range, 22 % apart) and 500 MHz just below the low end of band 14, a count of 37 against the 37.5 threshold sent the search to band 14, so the loop railed 1 % fast or slipped slowly. Each probe now estimates the band's low end from its count and half the stored span, as the check does, and the search ends on the fastest band whose estimate lies an eighth of the span below the target. The margin is twice the check's because a stale table is off in gain too, and the estimate scales the stored span. The bisection_near_band_edge case (slowest band at 410, 412 and 414 MHz, table calibrated 10 % slow) ended on band 14 at 410 and 414 MHz with the old rule and ends on band 15 now.

## A second write waited for the first retune

A write that came while a retune had the loop open waited until that retune had closed the loop. With a stale table both retunes bisect, and two writes 0.2 us apart relocked 16.2 us after the second one. A pending write now restarts the band choice in every open-loop state, and band_cal drops a choice under way when a new one starts. The write_during_bisection case (second write 0.2, 2 and 6 us into a retune that bisects) gives 8.96 us at worst, against 16.22 us before.

## A refused N became the recovery target

A valid N that no band reached raised cal_fail but still overwrote the goal, so a later loss of lock searched for the refused N and the tile clock was lost. The goal is now loaded only when a band holds the requested N, and a refused N during an open-loop retune sends the retune back to the last good N. In the refused_n_then_loss case (N = 20 out of reach, locked at 10, then a 20 % step of the oscillator), the old RTL recovered on band 5, which does not hold 500 MHz, and the new one relocks at N = 10.

## cal_fail after a drift that followed a bisection

The bisected flag was cleared only by a new retune, so a loss of lock long after a retune that had bisected raised cal_fail without a search. It is now cleared when lock is declared. The loss_after_bisection case (lock after a bisection, then an 18 % step) made no search before and now searches and relocks.

## Model trim from exact band ends

The model's choose() set the trim from the exact window-end frequencies, while the RTL sets it from counts that each read floor or ceil. For a band of 430 to 568 MHz at N = 10 the RTL can set code 16, 14 or 13 and the model gave 14, and over a few bands this moves the crossover by up to 6.9 %, more than a trim step. choose() now forms every span the counts can read and keeps the code furthest from the exact current, so the bandwidth and margin rows are taken at the worse count phase. On tests/cases/params_typical.json (model, made-up test input) the N = 20 row moves from code 8 to code 9, and the crossover over the locked range moves from 1.95 to 2.05 MHz to 1.89 to 2.12 MHz.

## A loop drifted outside its band declared locked between slips

A loop whose band can't reach N times the reference any more, for example after the die has warmed, pumps vctrl to a rail and runs 400 ppm off. It slips one fb cycle every 2500 reference cycles, which a 128-cycle count can't see, so the detector declared lock between slips, the gate opened, and only the third short lock raised cal_fail. The window comparator now tells the controller when vctrl is outside the control window. Its two outputs are synchronised to the reference by two flops each, and vctrl outside the window for four cycles in a row holds the lock detector off, which the sequencer takes as a loss of lock. Lock is declared only in a cycle with vctrl inside the window.

That alone still opened the gate. After the loss the controller bisects and closes the loop from the mid preset, and the count held still for 128 cycles while vctrl was still climbing toward the rail. In the drift_outside_band case below the gate reopened for 316 periods in all at 400 ppm (the case alone on the RTL before the wait below went in, not committed). After a lock lost to the window the gate now waits for 512 cycles (10.2 us) of lock, and a loss in that time is one more strike. The same case run once with the bands 100 and 200 ppm below the target and 100 ppm above it (a copy of the case outside the bench, build/window/probe) also never reopened the gate. An ordinary retune and a loss seen by the count open the gate as before.

The drift_outside_band case locks at N = 17, 13 and 15, then limits every band of the oscillator to 400 ppm and 0.5 % below the target and 400 ppm above it, so vctrl rails high, high and low. The gate closes 3.08, 1.58 and 3.76 us after the drift, never reopens, and cal_fail follows after a bisection 24.8, 11.8 and 14.0 us after it. With the plant's window bits held low the same case fails (build/window/case_drift_nowindow): the gate stays open for the 20 us the case waits after the drift at 400 ppm either way, and it reopens for 2161, 142 and 1198 periods. The slow_slip_gives_up case now reads 22.5 us of open gate at 400 ppm, against 107.1 us with the window bits held low (build/window/case_slip_window and case_slip_nowindow). It drives fb from its own source, so the band that the search chooses from those counts need not hold the model's oscillator, whose vctrl can then rail. The case still passes on the count alone. These figures come from `signoff sim signoff/armoredring.toml logic -j 1` (build/window/logic2, model, RTL in Icarus) after commit 05619e0. The planted fault tests/faults/logic_window_lock.patch on that RTL still fails the logic bench with 16 failures (build/window/logic_fault). The relock sweep on tests/cases/params_tt_025C_1v80.json gives 8.84 us at worst on the RTL of commit 05619e0 and on that of commit c12ab3e, before the window (`python3 -m armoredring.relock`, build/window/relock_tt and build/window/relock_tt_main).


## Band gains from power-up after the die crossed the temperature range

The controller set every retune's pump trim from the band spans counted at power-up. A die calibrated at one end of the temperature range and retuned at the other closed its loop with a crossover of 2.25 to 2.94 MHz at tt_025C_1v80 (table from 125 C), 1.09 to 1.31 MHz at ss_125C_1v71 (table from -40 C) and 2.92 to 3.67 MHz at ff_n40C_1v89 (table from 125 C), against the specification's 1.4 to 2.6 MHz (model on the parameter files of the clean-clone CI run of commit 6fa5e60, lock voltage and window ends). The converter's gain moves much more with temperature than the bands' centres do, so the old check count, which corrected the frequency only, could not see it.

A retune now counts the chosen band again at both window ends, each a long count 20 cycles after the preset level changes, and sets the trim from that fresh span. The target must lie a sixteenth of the fresh span inside the fresh ends. If it does not, the target is scaled by the band's stored over fresh centre and chosen again on the stored table, and the new band is counted in the same way. A second miss searches as before, and the band the search ends on is counted at both ends for its trim. The model's retune follows the same rule (model.retune), and the model bench prints the loop after a retune on the other temperature's table for the bands that rule and the RTL pick (bw_drift_min_mhz, bw_drift_max_mhz, pm_drift_min_deg).

The first model bench run of this rule at ss_125C_1v71 printed no drift rows. The RTL settled on band 4 in one retune to N = 11 and band 6 in another, where the model's rule gives band 5: band 5's fresh high end lies within a count of the sixteenth margin, so the count phase decides whether it passes, and the rescaled choice then depends on the counts too. Band 6 had no inner tuning points at the corner, so the row could not be taken. The bench now measures the curves of every band the model's rule picks after a drift and of its two neighbours (build/dev14/model_ss, then model_ss2, `signoff sim` at ss_125C_1v71).

The counts cost time. A retune without a search now takes about 4.5 to 6 us from the write to the release (the RTL's cycle counts, 1.2 us more when the loop closes from the mid preset), against about 2.5 us, and the relock sweep's worst case went from 4.98 to 13.36 us at ss_125C_1v71, on the stale table, where the rescaled choice is taken (model with the RTL of commit dcbfe1d, on the parameter files of the clean-clone CI run of commit 6fa5e60). Four logic bench cases were written for a retune that searched on any stale table, and the rescale now finds their bands without a search: stale_table_bisection, bisection_near_band_edge, loss_after_bisection and loss_after_forced_bisection. They stay in as listed misses. The new case rescale_then_search slows the chosen band and speeds up the band the rescale points at, and it does end in a search, relocking in 21.6 us. The lock_timeout case now relocks in 22.7 us against its own 15 us, because the band is counted twice, before the loop closes and after the search. It is listed too.

## A refused N during the retune's counts left the loop open

With the fresh counts the band choice reads a target register (choose_target), which the rescale also writes, instead of the requested N directly. A refused N written while a retune had the loop open sent the choice back to the last good N, but left the target register on the refused N, so the second choice failed too and the sequencer went idle with the loop open. Reading the diff of rtl/pll_seq.sv found it. The new case refused_n_while_open (15 written, then 20 with no band 1.5 us later) failed on the RTL of commit 04accd0 with the loop open and n at 10, and passes once the fallback loads the target register with the last good N (build/dev14/one_before and one_after, the case alone in Icarus around the model).

## Clock gate opened at the first lock declaration

The gate opened one cycle after lock was declared, and the logic bench accepted up to 2000 ppm at lock, so nothing held the tile clock to a settled loop. The gate now opens once lock has held for 64 cycles (1.28 us) after the declaration, and the logic bench checks in every case that the tile clock is within 100 ppm in every reference period with the gate open. Lock is declared only after 128 cycles without a slip, which bounds the error to about one cycle in 128, so the bound alone is not enough, and the wait covers a loop slower than the model's. In the relock sweeps the largest error with the gate open was 8.5 ppm at ss_125C_1v71 with the gate opening at the declaration (a copy of the RTL with the wait set to 0, build/dev14/open0) and 0.12 ppm with the 64-cycle wait (model with the RTL of commit dcbfe1d, on the parameter files of the clean-clone CI run of commit 6fa5e60). The gate opens 10 to 15.2 us after a write of N.

## Relock through a search counted the band at both ends twice

A retune that ended in a search counted a band at both window ends before the search and again after it, and bisected from band 7 at mid-window in between. rescale_then_search relocked in 21.6 us and lock_timeout in 22.7 us, and the relock sweep never took this path, because the rescale found a band for every N on both tables. The search now starts from the band just counted and steps one band at a time toward the target that its fresh ends show, with short counts at the preset level already held. The band it ends on is not counted again. Its trim span is the last two-end span times the ratio of the two bands' counts at that level, and the release level is set while that division runs. A lock time-out is also declared at the second slip once the loop has been closed for 64 cycles (the lock detector gives each change of its count as moved), and a time-out or a loss of lock counts the band in use once at its release level, closing it again with the same trim when it still holds the target. A retune that needs no search runs exactly as before (relock sweep at tt_025C_1v80, same figure and codes for all 220 changes).

The relock sweep now runs two more cases at every corner. The search case slows the band that the corner's table gives for each N until its high end is 3 % below the target, and speeds the band that the rescale then points at until its low end is 3 % above, and it counts the sequencer's short counts to show that a search happened. The time-out case holds fb 3 % fast or slow while the loop is closed on every third change of the walk. With the model on tests/cases/params_tt_025C_1v80.json and the parameter files of the model bench runs at ss_125C_1v71 and ff_n40C_1v89, the worst relock on the search path is 14.32, 14.02 and 14.20 us and through a time-out 11.88, 12.70 and 11.58 us (`python3 -m armoredring.relock`, build/relock4_*). The rescale still finds a band without a search for some N (one at tt_025C_1v80, five at ss_125C_1v71, two at ff_n40C_1v89), and those retunes are in the figure as ordinary ones.
