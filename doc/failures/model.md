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
