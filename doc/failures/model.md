# Phase-domain model: failures on the way

Each entry gives what went wrong, why, and what we changed. Figures come from the model on tests/cases/params_typical.json, whose band tables, noise figures and reset pulse are placeholders.

## Frequency error read from the ripple

The time-domain loop first took its frequency from vctrl at the end of each reference period. In lock that read -34.5 ppm at N = 20, because vctrl still carries the pump's ripple there, and a third of the 100 ppm relock criterion went on an artefact. The loop now reports the oscillator's mean frequency over the last period, as a counter sees it, which reads 0.0 ppm in lock.

## Step response off by one period once fb led

The first comparison of the time-domain loop with the sampled small-signal loop took one phase-error sample per reference period, the latest fb edge. Once the error crossed zero, fb arrived just before the next reference edge, so two fb edges fell in one period and every later sample moved up by one. The two responses then differed by 11 % of the step. loop_step now lists every fb rising edge against its nearest reference edge, and the two agree within 0.3 % of a 100 ps step over 300 periods.

## Continuous-time step response is not the loop's

At the typical corner the crossover is 1/25 of the reference, and the continuous-time phase-step response differs from the time-domain loop by up to 9.7 % of the step in the first ten periods. The time-domain loop matches the exact sampled loop (impulses of charge at each reference edge through Z/s) within 0.3 %. A comparison with a transistor run must therefore use loop_step or sampled_step_response, never step_response.

## Preset chosen against measured levels

choose() first picked the preset code nearest the target voltage among the measured levels in the parameter file. The controller knows only the nominal levels (0.6, 0.925 and 1.25 V), so near a threshold the two could differ. choose() now compares with the nominal levels, and the time-domain loop relaxes to the measured level of the chosen code.

## Closed-form step test hit its bound

With C2 nearly nil, a 200 ps phase step left the time-domain loop 0.95 % of the step away from the closed-form second-order response, at the first edges. The pump's proportional kick (Icp R, 35 mV) speeds the oscillator during its own pulse and shortens it, which the linear model does not have. The test now uses a 50 ps step, where the difference is 0.55 % and comes from sampling.

## Pump flicker scaled like its white noise

The pump's flicker density was first scaled by its on-time share d, as white noise is. Flicker barely changes during one pulse, so gating passes d² of it, and d is 0.015 here. The model now scales white by d and flicker by d².

## FM prediction under supply ripple

The ripple bench compares the model's cycle-to-cycle jitter under 20 mV of supply ripple at 10, 30, 100 and 300 MHz with its transistor runs (fm_error_pct, at most 20 %). With the supply gains as the parameter file defines them, the model read 66 to 95 % low, and fm_error_pct was 94.6, 92.0 and 89.8 % at tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89 on the schematic ring and 89.7 % at tt_025C_1v80 on the extracted ring. The file's ring gain comes from fresh operating points at 0.99 and 1.01 of vdd, where the ring's own supply path and the paths through the converter and the bias nearly cancel. Above the bias filters' pole the ripple reaches vtm, vtx and vctrl through capacitance instead, so from 10 to 300 MHz the ring's gain is 7 to 70 times the DC figure and turns by more than 150 degrees. The model also added the ring's and the buffer's edge errors in quadrature, which holds only while both gains are flat and real.

### What was built

The model now takes the ring's and the buffer's supply transfers from a block measurement of their own, blocks.supply_transfer, which the ripple bench runs at its corner beside its ripple runs. The circuit is the ripple bench's open-loop oscillator (bias, the filter holding vctrl, converter, ring, buffer and divider, with the top's wire loads). It settles at vdd - 20 mV, and the supply then ramps to vdd + 20 mV over 3 ns, so the fit sees the chord across the ripple's whole swing. The ring's edges and the delay from each ring edge to the next clk edge are recorded for 120 ns after the ramp.

Each part is fitted as an edge shift per volt of supply,

H(s) = d + r / s + k s + b1 / (1 + s tau1) + b2 / (1 + s tau2) + b3 / (1 + s tau3),

with the time constants found by a grid search and refined from the best sixteen starts, and the rest solved linearly. The ring's gain is then G(s) = -vdd s H(s), because its edges move by minus the integral of its fractional frequency change. The r term carries the ring's slow drift and is zero for the buffer. The k term follows the supply's slope and is kept for the buffer alone. In the model, the ring's edge error at fm is -V_m G / (vdd j w_m) and the buffer's is V_m H_buffer, and the two are added as phasors. With the file's static gains, which have no phase, the same sum gives the old root sum of squares. The parameter file takes the transfers as an optional key, supply_transfer, so the model bench and the test cases stay as they were.

We chose a ramp over sinusoids at a few frequencies for two reasons. A single run of 130 ns gives the whole transfer as a few time constants, so the model evaluates a low-order transfer at the ripple frequencies rather than reading its gains at them. It also costs about a third of the ripple runs' simulated time (130 ns against some 320 ns at the same 2 ps step).

### Why a ramp and not a step

In a first trial the supply stepped by 20 mV in 100 ps (a hand-edited copy of the ripple bench's zero-ripple deck at tt_025C_1v80 on the schematic ring, started from that run's settled state, in build/fmmodel/dev). The ring's fit agreed with the ripple runs' gains within 2.5 % from 10 to 300 MHz once it had three poles, but the buffer's read 6.9 ps/V at 300 MHz against 21.7 ps/V in the ripple run. Part of the buffer's delay follows the supply's slope, and a sharp step shows that slope to no clk edge. With a 3 ns ramp, three edges fall on the slope, and the buffer read 21.3, 14.6, 14.4 and 22.3 ps/V against 21.9, 13.1, 13.5 and 21.7 ps/V in the ripple runs. The same slope term on the ring cannot be told from its fastest pole with three edges on the ramp, and it put the ring's gain at 300 MHz 36 % high, so the ring's fit leaves it out. The model then came within 0.3, 0.5, 0.7 and 2.2 % of the transistors at 10, 30, 100 and 300 MHz in that trial.

Two poles were too few for the ring. After the ramp its period first lengthens for about 3 ns, overshoots, and recovers over some 20 ns, and a slower drift follows. With two poles the fit read 2.4 times the ripple run's gain at 300 MHz.

### Figures

At tt_025C_1v80 on the extracted ring the model now agrees with the transistors within 4.6 % (fm_error_pct), against 89.7 % with the static gains in the same run. The run was `signoff sim signoff/armoredring.toml ripple --corner tt_025C_1v80` at commit ee3872c, held to two cores beside other work. Signoff stopped the bench at its 45-minute limit once the supply ramp, the 10 MHz and the 30 MHz runs had finished. The zero-ripple, 100 MHz and 300 MHz runs and the static gains were then finished from the bench's own decks and functions (ripple_run, static_gains), and the figures come from ripple.figures on those results.

| ripple | transistors | model, supply-ramp transfer | model, static gains | ring gain from the ramp | ring gain fitted at fm | buffer from the ramp | buffer fitted at fm |
|---|---|---|---|---|---|---|---|
| 10 MHz | 93.8 fs | 93.4 fs (-0.3 %) | 27.1 fs (-71.0 %) | 0.192 %/% at -125 deg | 0.192 %/% | 21.8 ps/V | 21.9 ps/V |
| 30 MHz | 775.8 fs | 772.9 fs (-0.4 %) | 83.3 fs (-89.3 %) | 0.526 %/% at -154 deg | 0.528 %/% | 12.0 ps/V | 13.1 ps/V |
| 100 MHz | 3274 fs | 3277 fs (+0.1 %) | 337 fs (-89.7 %) | 0.681 %/% at +134 deg | 0.682 %/% | 14.0 ps/V | 13.0 ps/V |
| 300 MHz | 7297 fs | 7635 fs (+4.6 %) | 1574 fs (-78.4 %) | 0.685 %/% at +90 deg | 0.689 %/% | 26.3 ps/V | 21.6 ps/V |

The time interval error at 100 MHz reads 23.9 ps peak to peak at clk, and the model gives 24.3 ps from the ramp's transfers.

The ripple bench has not yet been run at ss_125C_1v71 or ff_n40C_1v89 with this change. As a cross-check, blocks.supply_transfer was run at commit 6c29037 on the schematic netlists, band and lock voltage of the earlier ripple bench runs at those corners (doc/failures/ripple.md, run folders run_ss and run_ff), from a script outside the bench, and the model was compared with the cycle-to-cycle jitter that those runs printed. These are schematic figures.

| ripple | ss transistors | ss model | ff transistors | ff model |
|---|---|---|---|---|
| 10 MHz | 61.1 fs | 61.5 fs (+0.8 %) | 103.4 fs | 102.6 fs (-0.8 %) |
| 30 MHz | 540.9 fs | 542.9 fs (+0.4 %) | 876.6 fs | 871.9 fs (-0.5 %) |
| 100 MHz | 2920 fs | 2922 fs (+0.1 %) | 4139 fs | 4147 fs (+0.2 %) |
| 300 MHz | 9033 fs | 9866 fs (+9.2 %) | 8500 fs | 8303 fs (-2.3 %) |

At ss the buffer's delay swing is large (78 to 114 ps/V from the ramp) and lies 14 degrees from the ring's part at 100 MHz and 41 degrees at 300 MHz, so the phasor sum matters there. With the gains fitted at each ripple frequency and added in quadrature, the same run had read 17 % low at 300 MHz. The 9.2 % left at 300 MHz is the largest error we have seen with the ramp's transfers. The buffer's slope term is the least certain part of the fit, because only three edges fall on the ramp.

### On the final circuit

With the converter's cascode and the clock gate in, and the divider's clock input stage as the clock's load, the ripple bench reads these at the three corners (`signoff sim` on the extracted ring, after commit e8f99a9 at tt and commit b5c47ff at ss and ff). The model is within the specification's 20 % at every corner, worst at ff_n40C_1v89 and 300 MHz.

| corner | fm_error_pct | worst ripple frequency | tie_pp_ps |
|---|---|---|---|
| tt_025C_1v80 | 16.4 | 300 MHz | 7.04 |
| ss_125C_1v71 | 4.8 | 30 MHz | 8.49 |
| ff_n40C_1v89 | 17.9 | 300 MHz | 8.37 |

### Cost

The supply-ramp measurement is the bench's longest run. In the run above it took 37 minutes of wall time (7 to settle, 30 for the 130 ns fine run), against 29 minutes for the 10 MHz run, with three ngspice runs sharing two cores. It adds about a third to the bench's simulated time, and the bench no longer finishes inside its 45-minute limit on two cores. On three free cores it should stay inside, but that has not been run.

## Loop rows from the rule instead of the logic

The bandwidth, margin, drift and random-jitter rows took their band and trim from the model's own rule (choose, retune and counted_trim), while the chip takes them from the controller's logic. The two disagree. The logic counts the window ends at the measured preset levels, chooses from its own counts and trims through the threshold table of bw_trim. At tt_025C_1v80 on the committed parameter file it settles N = 10 in band 11 with trim 8, where the rule gives band 10 with trim 4, and the trims differ by one code at 8 of the 11 values of N, in both directions. The rows therefore described a loop that no die runs, even where both sets of codes stay inside the window.

The model bench now runs the relock sweep before the loop figures and builds every row from the codes that the RTL around the model settled on. The corner case gives the loop rows and the random jitter, the stale case gives the drift rows, and a locked case (below) gives the locked rows. Beside each trim the RTL settled on, the rows also take every code that the rounding of the band's two end counts allows. Each end count reads floor or ceil of f x 160 ns, and the codes come from bw_trim's own thresholds, read from the RTL. A picked band whose curve holds the window ends alone gets its inner points measured (blocks.more_curves), and the sweep runs again, because a fine curve moves the mid-window count that a search reads. Three such rounds at most are allowed. The codes that the counts allow are estimated from the curve at the preset levels. Every trim that the RTL settled on lay among them, except one in the locked case at ss_125C_1v71 (N = 13, band 4, trim 3 against 1 or 2), which we have not traced. The RTL's own code is always a row.

| corner | bandwidth, rule (MHz) | bandwidth, logic (MHz) | margin, rule (deg) | margin, logic (deg) | rj at N = 20, rule (ps) | rj at N = 20, logic (ps) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.727 to 2.178 | 1.779 to 2.197 | 59.55 | 59.65 | 20.88 | 21.33 |
| ss_125C_1v71 | 1.621 to 2.042 | 1.621 to 2.058 | 59.40 | 59.34 | 19.04 | 19.79 |
| ff_n40C_1v89 | 1.903 to 2.366 | 1.867 to 2.356 | 57.63 | 57.47 | 19.69 | 20.57 |

The random jitter rises with the logic's codes because the rounding admits a lower trim at N = 20 (at tt, trim 8 beside the logic's and the rule's 9), and the smaller pump current leaves more of the ring's noise inside the loop.

## Locked die crossing the temperature range

The trim is set at a retune and then held. A die that retunes at one end of the temperature range and stays locked while it crosses to the other keeps a pump current chosen for the other end's gain. The crossover follows Icp x Kvco, and at a fixed band and lock frequency Kvco moves a long way with temperature. At the lock point it is 1.32 to 1.43 times larger at 25 C than at 125 C (tt), 0.59 to 0.62 times as large at 125 C as at -40 C (ss), and about 1.6 times larger at -40 C than at 125 C (ff). The pump's own current at a code also moves with the corner. The loop then leaves the bandwidth window with no retune to mend it.

The model bench measures this in a locked case. The sweep's corner case is run on the parameter file with its two tables exchanged, so that calibration and every retune see the other temperature's oscillator. The band and trim that the logic settles on for each N are then evaluated with this corner's curve, pump and filter at the lock voltage. A lock voltage outside the control window still counts as long as it is short of the window comparator's trip, and the band's curve is then measured out to the trip. A target beyond the trip is printed and left out, because the comparator then starts a retune.

| corner | retuned at | bw_locked (MHz) | pm_locked (deg) |
|---|---|---|---|
| tt_025C_1v80 | 125 C | 2.377 to 2.782 | 58.37 |
| ss_125C_1v71 | -40 C | 1.162 to 1.295 | 59.54 |
| ff_n40C_1v89 | 125 C | 3.113 to 3.574 | 57.63 |

The tt figures, in both tables, are from `signoff sim` of the model bench at commit ff460e4 (build/model_tt), and the ss figures from the same bench at commit 80b768e (build/model_ss). The ff figures come from the same code run on the parameter file of a model bench run at commit 389b527, with the extra curve points measured on that run's netlists. The model bench has not been run at ff with this change. The rule's figures at ss and ff are those of model bench runs at commit 389b527, whose block measurements are the same.

A fix must hold the loop gain while the trim stays put. One way is to give the pump reference a temperature coefficient that cancels the ring's Kvco change at a fixed band and lock frequency. The other is to re-trim while locked, in steps of one code that the loop can absorb without a slip, from a measure of the gain that needs no open loop, for example the lock voltage's movement within the band since the retune, read against the stored window-end counts.
