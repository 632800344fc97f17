# Sign-off run time

## CI over its two hours

CI on commit 6e548d9 did not finish within its 7200 s. The clean-clone run of commit 96b13d8, which has the same benches, shows where the time went. After 97 minutes the rows' phase was still running: the whole transistor loop at tt_025C_1v80 was in its locked run, the ripple bench's three corners had each taken 80 minutes or more, and the model bench took 45 to 58 minutes a corner against its 60-minute limit. Every bench ran several times slower than alone, because the benches together started far more ngspice runs than the machine has cores. Three things made that work larger than it needed to be.

The transient decks that time the ring on an ideal supply carried the whole divider as the clock's load. These are the ripple bench's seven runs a corner (its supply-ramp run included), and the buffer-delay and lag runs of the model and loop benches. The divider's TSPC nodes switch at 1 GHz and made every time point about three times as costly. With an ideal supply, the only part of the divider that reaches the ring and buffer is its clock input, so those decks now load clk with the divider's clock buffer from spice/divider.spice and 90 fF on its output for the ten flops (benches/blocks.divider_input). In 10 ns of the ripple deck at tt_025C_1v80 the run took 22 s instead of 63 s, clk's period agreed within 1 ppm and its edges within 2 fs. The aggressor bench keeps the whole divider, because its supply comes through the package and the divider's current moves the rails there.

The loop bench measured the complete parameter file, including the ring's noise, the other temperature's table, the ring's supply gain and the buffer's delay. The loop's step response reads none of them, so the loop bench now measures the tuning table, pump, filter, detector, preset levels and lag only (params_loop.json).

The pump fault halves Icp, and signoff reruns the model bench with it at every corner, two corners at a time, which took about 25 minutes. The model bench now measures the lock point's lag right after the tuning table, works out the model's bandwidth and phase margin as soon as the pump, filter and lag are in, and stops there if the loop is already outside its window. The ring's noise, the other temperature's table, the buffer and every run after them are then left out, and their rows fail as not measured.

## Results

| bench | corner | before | after | figures |
|---|---|---|---|---|
| ripple | tt_025C_1v80 | 2515 s (commit 57a6d73, beside three benches) | 1062 s (commit e8f99a9, beside the loop bench and three helpers' runs) | tie_pp_ps 7.041 and 7.040, fm_error_pct 16.39 and 16.37, buffer delay 46.38 and 46.44 ps/V |
| model, pump fault | tt_025C_1v80 | the whole bench | 401 s (commit 04eee69 with tests/faults/cp_half_mirror.patch) | bw_min_mhz 0.956, pm_min_deg 53.0 |
| model | tt_025C_1v80 | block measurement 2624 s (commit 96b13d8, clean-clone CI run) | 772 s (commit 04eee69, beside other runs at a load of 13) | bw_lock_min_mhz 1.891, pm_lock_min_deg 59.76 and rj_ring_ps 22.04 in both; the whole bench 52 minutes |
| loop | tt_025C_1v80 | block measurement 1459 s, then 68 minutes or more of locked run (commit 96b13d8, clean-clone CI run, unfinished) | block measurement 572 s (commit 7d0df4b) and 244 s (commit e53dc0b, the N = 20 band's curve alone); the whole bench 87 minutes at a load of 10 to 14 | phase_wander_ps 1.74, freq_error_ppm 1.93, power_mw 12.73, step_error_pct 6.04; the same band, trim, preset and stop time in both measurements |

All runs are `signoff sim` with the extracted ring.

The clean-clone CI run of commit d791f49, with the steering centre's change to the converter in as well, took 81 minutes in all (4845 s): 70 minutes for the rows, 10 for the three faults (the pump fault's model bench stopping after the lag at each corner) and a few seconds for the ring's own configuration. The whole transistor loop at tt_025C_1v80 set the rows' time at 63 minutes, about 5 of them measuring; its locked run is 2.3 us at a 20 ps step on one thread, and it started 5.5 minutes after the rows did. Beside it the model bench took 44 to 49 minutes a corner and the ripple bench 30 to 34. The specification aims at 30 minutes, so the item stays on the pending list.

## CI over its two hours with the settled ring bench

CI on commit 7a98470, the first with the ring bench reading every point after the converter's tail lines have settled, did not finish within its 7200 s. Read by time, a ring bench corner is about 3700 ns of ring time against roughly a third of that before, and each ring run still split its points over three ngspice processes. Sign-off already runs one bench run a core, and the ring bench alone has ten runs (three corners, two crossings and five mismatch samples), so the machine carried far more processes than cores, and the whole-loop run beside them, which sets CI's length, got a fraction of a core. The model, ripple and spur benches read their oscillator points the same way and grew with it.

The ring bench now runs one ngspice process a run (RING_WORKERS splits a lone run while designing). A crossing runs no supply points, since its rows read none, and the mid point of each band takes the table's tolerance. A run on one core took 10.4 minutes at ss_125C_1v71 and 9.3 at its cold crossing, with two runs side by side (commit 7f59ac6, `signoff sim ... ring --corner ss_125C_1v71 --samples 0 -j 2`), and the model bench took 22 minutes at tt_025C_1v80 beside four ring runs (commit 7f59ac6).

The clean-clone CI run of commit 8c4ca0c, with these changes and a two-stage output buffer, took 7830 s, of which 6920 s for the rows and 15 minutes for the faults. It is no measure of the bench work, because the model bench at ff_n40C_1v89 hung for its whole 90 minutes in ngspice's transient operating point (doc/failures/outbuf.md). Every other row had its figure 84 minutes after CI started, and the whole transistor loop's locked run took 2550 s of that. The buffer is back to three stages and the operating point is mended (commit 9a22ace), but no whole CI run has been made since.

## Why 30 minutes is out of reach

Three attempts were made, each on the bench that held the run time at the time: the divider's input stage in place of the whole divider in the ring-timing decks, the loop bench's own short measurement, and the model bench's early stop on a loop outside its window. Their effect on each bench is in the table above. They landed together, so the whole-CI figures belong to all three: 81 minutes in the clean-clone run of commit d791f49, 58 minutes in that of commit 7a8cfdc and 60 minutes in that of commit 74bbab1, against more than two hours before.

What is left is set by the specification's own transistor lock run. The whole loop at tt_025C_1v80 must run from its preset until the phase has settled, which is 2.3 us of simulated time at a 20 ps step, on one thread. The loop bench that carries it took 63 minutes in the clean-clone run of commit d791f49 (its locked run started 5.5 minutes in) 44 minutes in that of commit 7a8cfdc and 45 minutes in that of commit 74bbab1. The architecture's budget for it was about 40 minutes on one thread. Every other bench runs beside it, so CI cannot finish in less than that run. The item stays on the pending list with 58 minutes as its best figure.
