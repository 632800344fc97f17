# Closed loop: failures met while integrating

## Loop run over its time limit at reltol 1e-4

The first transistor loop run at tt_025C_1v80 was stopped by its 40 minute limit before the 2.6 us transient ended. The configuration set reltol=1e-4 for every simulation, and a 20 ns piece of the same deck showed why: 2265 time points (595 rejected) against 1100 (61 rejected) at ngspice's default of 1e-3, for the same oscillator period within 0.03 %. The global option is gone, so each bench sets its own tolerances (the ripple bench will need 1e-5). The loop deck also uses KLU, which cut the analysis time of that piece by about a fifth, and runs 2.0 us, with the measuring window starting about 0.9 us after the first reference edge.

## Band search too slow with the whole top

Characterising all sixteen bands at three levels with the whole top (pump, detector and filter idle) took about 25 s a point on the shared machine, so the band table alone would have taken twenty minutes. Each ngspice run also spends about 25 s expanding the kit's subcircuits before it starts. The loop bench now bisects the band codes at mid-window with only bias, converter, ring, buffer and divider, and finds vctrl by a secant in the chosen band, which takes six to eight points.

## Bisection read a slow band as silent

The band search measured twelve periods in a 30 ns run, which a band under 670 MHz cannot fill, so band 7 (571 MHz) read as not oscillating. The search treats a silent band as a slow one, which happened to be right, but a fast band that failed to start would have been taken for a slow one. The runs are now 45 ns long with ten periods measured from the sixth rising edge, enough down to about 360 MHz.

## vctrl pulled to 0.44 V before the first reference edge

In the first full run at tt_025C_1v80 the loop was enabled at 40 ns, and a feedback edge arrived 1.5 ns later, 20 ns before the first reference edge. The detector held dn for those 20 ns, the pump pulled vctrl from 0.99 to 0.44 V, and the loop then needed the whole run to pull the 5 ns phase error back (140 ps of wander over the last microsecond). The bench now enables the loop 1 ns after a feedback edge that it found in a free run with the loop off, and places the first reference edge 1 ns ahead of the next feedback edge, so the first event that the detector sees is the reference edge. The initial error then reads 998 to 1000 ps at every corner.

## Swap order

The behavioural loop of the first development deck locked from a 1 ns phase error with 0.25 ps of wander and -0.27 ppm over its last microsecond (crossover 1.98 MHz, phase margin 60.2 degrees by the same values). Only the detector was swapped in alone (600 ns, within 16 ps of the behavioural step response). The other blocks went into the transistor loop together, because each transistor loop run takes most of an hour, so a fault in the whole loop would not have been traced to one block by a swap. None appeared.

## Preset read high by an unsettled oscillator

In the clean-clone CI run the loop at ss_125C_1v71 was still settling over its last microsecond (31.3 ps peak to peak against 20). The band search had measured each point from the sixth rising edge of a 45 ns run, before the converter's tail gates had settled, so it read the oscillator fast and set vctrl 26 mV below the lock point (16 mV at tt_025C_1v80). The loop then had to move C1 by that much, and the tail relaxes with R*C1, about 0.39 us at ss_125C_1v71. The search now measures ten periods after 30 ns of a 60 ns run. The preset error fell to 12 mV at ss_125C_1v71 and 7 mV at tt_025C_1v80, and the wander to 4.07 and 0.82 ps.

## Behavioural divider parked on its threshold

The settling run's divider is the integrated phase of the behavioural oscillator, and fb is a steep tanh of its sine. The first deck held that phase at zero while the divider was in reset, which is exactly where the sine crosses zero, so fb sat at half the supply and the detector saw a burst of edges in the first nanosecond. Reset now holds the phase a quarter turn away, where fb is fully low, and the first fb edge comes a quarter division after release.

## Settling run at a coarse time step

To save time we tried the settling run with a larger maximum step. Against the 20 ps run, 100 ps moved the phase trajectory by up to 50 ps and left about 5 ps of cycle-to-cycle noise after lock, and 50 ps froze the error near -20 ps for fifteen cycles before it jumped. Tightening the charge tolerance (chgtol 1e-20, trtol 1) at 100 ps agreed with the 20 ps run within 1.5 ps but took twice its time. The run keeps the 20 ps maximum step and ngspice's default tolerances, and takes about 110 s a microsecond on the shared machine.

## Divider released before the ring had started

The ten transistor cycles start from .ic values with the ring kicked from an unbalanced state. With the divider released at 2 ns, as the old loop bench did, fb rose at the release and stayed high for 7 ns, and no second fb edge came within 41 ns. The ring gave its first clock edge only at 5.3 ns, so the TSPC counter left reset with no clock, and its state was not the loaded one. The divider then left reset at 10 ns, which served at typical, where the ten cycles counted 20 clock edges in every period. At ss_125C_1v71 the ring's first clock edge came only at 13.1 ns, and the same failure came back (fb high from 10.1 to 21.5 ns, no second edge). The divider now leaves reset at 30 ns, and the bench checks that the two fb edges it locks to are one division apart.

## Correction read at the tenth edge

The first version of the ten-cycle check divided the change of vctrl over the whole ten cycles by the model's. At typical (schematic, before the final ring) that gave -4.6, a wrong sign that was not there: the offset raised vctrl by 1.36 mV at the third reference edge against the model's 1.14 mV, and both then fell back towards zero as the phase error crossed zero, to 0.20 mV and -0.11 mV at the tenth edge. The run in lock also drifted from -3.5 to +45.6 ps, because the transistor ring at the settled vctrl is not exactly at the behavioural table's frequency. The bench now subtracts the run in lock from the offset run, on both sides, and compares the largest change of vctrl over the ten cycles with the model's, which gave 1.19 on the same runs. The count of clock edges read 20 in every period of both runs.

## Whole transistor loop differs from the model during pull-in

At tt_025C_1v80 (schematic, loop bench) the preset level 0.9257 V puts band 3 at 964 MHz by the table, 3.6 % slow, so the run starts with a frequency error as well as the 999 ps phase error. fb falls behind to 2658 ps at the sixth reference edge, where the model's Loop reaches 2446 ps from the same vctrl, zero node and first error. The 212 ps is 21.2 % of the first error, over the 20 % that the specification allows. After the tenth edge the two stay within 20 ps, and the table is right at lock (0.9920 V by the table, 0.9923 V in the run).

Two things cause it, and neither is in the model. The transistor oscillator follows vctrl about 6 ns late, and the pump puts about 3.5 % less charge on the filter in a long pulse than its table says.

### Oscillator lag

The model's oscillator takes the table's frequency at the instantaneous vctrl. The transistor ring does not, because its tail lines (vtm, vtx) settle over about 15 ns after vctrl moves. We read the clock period from every clk edge of the loop run against the mean vctrl over that period:

| window | mean vctrl | clk | table at that vctrl |
|---|---|---|---|
| 45 ns to the first reference edge | 0.9214 V | 962.5 MHz | 962.1 MHz |
| first four reference cycles | 0.937 to 0.980 V | 968.2 to 991.0 MHz | 970.2 to 993.3 MHz |
| 0.5 to 1.0 us | 0.9945 V | 1001.2 MHz | 1001.3 MHz |
| 1.0 to 2.3 us | 0.9923 V | 1000.0 MHz | 1000.2 MHz |

Over the first four cycles the clock runs 0.21 to 0.23 % below the table, and after 0.5 us within 0.02 %. Within a cycle the error is larger. The third pump pulse lifts vctrl by 35 mV, but the clock stays at 977 MHz for the next two periods, reaches 988 MHz about 10 ns later and then stays above the table as vctrl relaxes. Fitting the clk edge times from 60 to 500 ns with the table at a lagged vctrl gives a residual of 57 ps rms with no lag and 5 ps rms with a single pole of 6.0 ns (two poles of 3.0 ns fit as well, at 3.6 ps).

A one-off step deck (not kept in the repository) confirms it. It holds bias, converter, ring and output buffer with the divider as load, in band 3 at tt_025C_1v80, with vctrl stepped from 0.905 to 0.955 V and back. The static frequencies agree with the table within 0.1 %. The frequency reaches 8 % of the step 1.7 ns after it, 63 % after about 6.5 ns and 99 % after 18 ns, in both directions, and the cycles lost behind the step equal those of a lag of 6.5 ns. The shape is that of two poles near 3 ns. That fits the tail lines, because the diodes XMdm and XMdx are only 9.67/80 of the tails whose gates hang on them, and vtm follows vtx through XMcx. The deck used the converter of the loop run. The later filters on its static bias lines do not touch this path.

### Pump charge at large errors

The charge per reference cycle, read from C2 and C1 (the zero node) at successive reference edges, falls short of the pump table's current times the phase error in both runs that have the transistor pump:

| run | first error | charge short by | at the peak error | charge short by |
|---|---|---|---|---|
| loop bench, whole transistor loop | 999 ps | 44 ps (4.4 %) | 2658 ps | 83 ps (3.1 %) |
| model bench, settling run (settle_n20) | 1062 ps | 53 ps (4.9 %) | 2535 ps | 88 ps (3.5 %) |

During a long up pulse C2 dv/dt (with C2 and the converter's load from the parameter file) reads 34.5 uA against 35.9 uA for trim 8 in the pump table, which holds from 0.6 to 1.25 V in the pump bench. The overlap at reset also nets a few femtocoulombs downward at vctrl near 1.0 V. We have not yet traced why the pulsed pump gives less than the DC table. This is also what keeps the settling run 8.9 % off the model, because its oscillator follows the table at once.

### Recomputed step error

A copy of the Loop (not kept) with a lag on the oscillator's control input and a scale on the pump current reproduces the bench's model trajectory exactly when both are off. From the loop run's own start it gives:

| model | error at the sixth edge | step_error_pct |
|---|---|---|
| as it stands | 2446 ps | 21.2 |
| pump charge 3.5 % lower | 2504 ps | 15.6 |
| lag 6.0 ns | 2565 ps | 11.5 |
| lag 6.5 ns | 2576 ps | 11.0 |
| lag 6.0 ns and pump 3.5 % lower | 2624 ps | 3.4 |
| lag 6.5 ns and pump 3.5 % lower | 2635 ps | 2.3 |

### Effect on the phase margin

The lag matters more than the step figure. In the model's open loop at tt_025C_1v80 a 6.5 ns pole moves the crossover by less than 0.5 % but takes the phase margin from 59.1 degrees to 54.3 to 54.7 degrees over N = 10 to 20, and the sampled margin from 58.1 to 53.3 to 53.8 degrees. A pair of 3.25 ns poles gives the same within 0.02 degrees, and 6.0 ns leaves 54.7 degrees at N = 20. Either way it is under the 55 degrees that the specification requires, and the model's margin rows read about 5 degrees high until the lag is in. The lag was measured at typical only, and the other corners may be worse.

### Fix

The model bench now measures the lag at every corner. A deck of bias, converter, ring and buffer with the divider as load holds the band of the N = 20 lock and steps vctrl by 50 mV up and back down around the lock point. Straight lines through the ring's edge times before each step and after it has settled meet one lag after the step, and the parameter file takes the mean of both directions as oscillator_lag_s (armoredring.measure.step_lag, with tests on edge trains made by integrating a delayed frequency step). The model puts it on the oscillator's control input as one pole: exactly in the Loop's segments, in open_loop and in the sampled open loop, whose z-domain form now carries the pole too, and the settling run puts the same pole (an RC behind a copy of vctrl) in front of its behavioural oscillator's table.

The margin came back in the filter. C2 went from 1.6 to 1.0 pF (C1/C2 from 13 to 21), which raises the filter's phase lead from 60 to 65 degrees (lpf bench at tt_025C_1v80, schematic) and the reference spur by about 4 dB. With the lag in, the model's margin at tt_025C_1v80 is 59.8 degrees at the lock voltage and 59.5 degrees sampled (model bench, `signoff sim` at tt_025C_1v80 on the working tree after commit 0a842d4 with the ring's wire loads already taken out of its schematic; lag 5.79 ns). The settling run against the model reads 3.9 % at N = 20 and 7.7 % at N = 10 in the same run, against 8.6 and 3.7 % before. Faster tail lines were not chosen because a larger share of the tail current in XMdm and XMdx costs about 1 mW for a fourfold cut of the lag.

The pulsed pump's 3.5 % shortfall is still open.

## Model against the loop at the slow corner on the extracted ring

The extraction slows band 0 by 13 %, so at ss_125C_1v71 the loop locks 1000 MHz at 1.12 V in band 0, near the top of the window, and the controller presets the high level (1.258 V, 5 % fast by the table). From there the phase runs from +1.03 ns out to -4.0 ns before it turns. The model's trajectory follows the same shape but turns at -3.7 ns, and the step metric divides that 0.27 ns by the 1.03 ns first error. The settling run reads 34.7 % at N = 20 (3.2 % at N = 10), and the whole transistor loop 44.0 % (model bench and `make loop-slow`, both with `signoff sim` at ss_125C_1v71 after commit ef4a8c1). At typical, where the preset is the mid level, the same model reads 3.9 to 7.7 % against the settling run and 6.2 % against the whole loop.

The vctrl samples show where the two part. After the first up pulse, vctrl falls 31 mV in the settling run over the next reference period against 46 mV in the model, and stays 10 to 20 mV above the model's for the next ten periods, so the transistor filter takes each pulse's charge on a larger capacitance or gives it back more slowly than the model's R, C1 and C2 say. The pump's up and down currents at that trim are flat within 0.1 % from 0.6 to 1.25 V at this corner, so the DC pump table is not the cause. The converter's input capacitance is measured at the lock voltage only, and near 1.26 V, above the window, the lvt pair is deeper in inversion. That is the next thing to measure, with the pulsed pump's shortfall. Not mended yet.

Three suspects were then measured at ss_125C_1v71 on the cells of that run (short decks, one thread each) and cleared:
- The converter's input capacitance on vctrl is 67 to 73 fF from 0.9 to 1.3 V (AC at 2 MHz), so it does not grow above the window.
- The pump's up and down currents at the trim of the run (code 18, 41.6 uA) are flat within 0.3 % up to 1.35 V, and the charge of a detector pulse grows by 41.2 fC per ns of phase error with no offset, so the pulsed pump gives its DC current there.
- Releasing the preset at the high level kicks vctrl up by 27 mV (the PMOS switch's channel charge) and leaves 1.5 mV on the zero node once it has spread. The comparison starts the model from the run's own vctrl and zero at the first reference edge, so the model carries that kick.
The DC check of the pump hid the cause. Measured as the detector drives it, with pulses of 1 and 4 ns whose difference leaves out the reset pulse, the pump at ss_125C_1v71 and trim 18 gives 40.7 uA up and 39.7 uA down against 41.6 uA at DC, 2 % and 5 % short. The down source loses most; which node of it recovers slowly after each switching edge was not traced. At the start of the settling run the loop corrects a 5 % fast oscillator with down pulses, so the transistor loop swung further out than the model did.

Fix: the model bench measures both ratios at every corner at the lock trim (benches/blocks.py, pump_pulses), the parameter file carries them (pump.pulse_ratio_up and pump.pulse_ratio_down), and the model's pump delivers its DC table times these ratios, in the time-domain loop and in the loop gain. The model bench at ss_125C_1v71 on the extracted ring (`signoff sim` after commit 29d2a9c, run folder build/lead/model_ss2) then reads 14.7 % at N = 20 against the settling run, from 34.7 %, with the bandwidth at 1.60 to 2.11 MHz, the margin at 58.8 degrees and the correction ratio of the ten transistor cycles at 1.00. The same ratios at tt_025C_1v80 are 0.976 and 0.979, and replayed on the settling runs of build/lead/model_tt they take the agreement there from 3.9 % to 2.2 % at N = 20 and from 7.7 % to 3.9 % at N = 10.
