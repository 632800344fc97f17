# Controller logic: failures met on the way

Every run below is pll_ctrl in Icarus closed around the model's time-domain loop with tests/cases/params_typical.json (model, typical corner).

## High counts stored against the next band

In the first closed run the retune to N = 20 chose band 1 with trim 16, where the model's choice is band 2 with trim 8. The sequencer raised the store strobe one cycle after the count ended, and by then it had already stepped the calibration band, so each band's high count went into the band below it. The stored band number is now registered together with the strobe. The same run gives band 2 and trim 8.

## Relock read on the old lock

The first relock sweep read 3.04 us for most changes of N. The runner waited for locked after the write, but the old lock still holds while the band is chosen, so it returned at once, and the figure was only its own 3 us hold. The runner now waits for the loop to open before it waits for lock. The corrected sweep gives 3.2 to 4.1 us.

## Lock shown for one period after the loop opened

The detector's flag cleared one cycle after loop_en fell, so the bench saw locked in the first preset period with the oscillator 6 % off. The flag at the pin and in the status register is now taken together with loop_en.

## A step that the loop tracks is not a loss of lock

Switching the oscillator to the other temperature's table while locked moves it by 6 %. The loop tracks that step with about 5 ns of phase error and never slips a cycle, so the running count never changes and lock is kept, which is what the count can tell. During the first 20 periods after such a step the oscillator is still up to 6 % off while locked is asserted. A real temperature change is far slower than this, so the stale-table cases now switch the table at the next preset, and the loss-of-lock case uses a 20 % step, which slips cycles, is seen as a loss and is found again through a time-out and a bisection.

## Relock through a lock time-out close to the limit

With a 6.4 us time-out, a retune whose check passes but whose loop never locks would reach lock only after the time-out, a bisection (1.2 us of preset and four counts of 0.8 us) and a pull-in, about 15.5 us in all. The time-out is now 5.12 us, twice the usual time to lock after the loop closes, and the check now fails a target within a sixteenth of the band's span of either end of its shifted reach, so a band that would rail is bisected at once instead. The lock_timeout case forces this path with fb held 3 % off until the time-out and measures 14.16 us from the write of N, inside the 15 us limit but with little margin.
