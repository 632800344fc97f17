Design review
=============

The plan was reviewed twice before and during the first circuit work. Each finding below
names the case that failed on paper, how bad it was, what the plan does about it, and the
bench or run that covers it. "Not built yet" means the part that carries the fix does not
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
     - Charge-pump bench (trim steps and span). Model bandwidth rows not built yet.
   * - DR4
     - fb sampled by ref shows only the beat, so fast and slow look alike, and in lock the
       count is noise.
     - blocks relock
     - Gray counter clocked by fb, sampled on the falling ref edge through two flops,
       fb declared as a 200 MHz clock in the flow.
     - Not built yet (logic).
   * - DR5
     - During preset the detector and pump still run, so calibration counts a frequency
       pulled by up to 12 %.
     - risks relock at every corner
     - pfd and cp get en (flops held in reset, currents to the dump node), vref is
       buffered, 4 RC of settling before counting.
     - Detector bench (en low holds up and dn low). Preset-hold bench not built yet.
   * - DR6
     - cal_fail judged at the preset point is wrong at some corner, so an unreachable
       target is accepted and the sequencer hangs.
     - risks relock
     - Calibration measures every band's reach at both window ends, unreachable targets
       raise cal_fail, a lock time-out starts a full calibration.
     - Not built yet (logic).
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
     - Not built yet (model).
   * - DR9
     - A CMOS buffer of about 400 ps adds 14 ps of ripple TIE, so ring and buffer reach
       17 to 20 ps.
     - risks ripple TIE
     - Buffer of current-mode stages with res_high_po loads and one short CMOS driver,
       budget split in quadrature.
     - Output-buffer bench (delay change per mV of supply). Ripple bench not built yet.
   * - DR10
     - Equation 7 of Herzel and Razavi uses instantaneous frequency, so at 300 MHz ripple
       it reads 16.5 % high, and at 10 MHz the answer is near the numerical floor.
     - risks FM model agreement
     - Cycle-averaged FM expression, ripple bench at 2 ps maximum step and reltol 1e-5.
     - Not built yet (ripple bench and model).
   * - DR11
     - CI was budgeted at 45 minutes against the 30 aimed at.
     - minor
     - 2.5 us of loop, started first, sweeps as make targets.
     - CI log (wall time per step), loop bench step count.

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
