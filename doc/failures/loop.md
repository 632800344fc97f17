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

The behavioural loop in dev/loop_behavioural.sp locked from a 1 ns phase error with 0.25 ps of wander and -0.27 ppm over its last microsecond (crossover 1.98 MHz, phase margin 60.2 degrees by the same values). Only the detector was swapped in alone (600 ns, within 16 ps of the behavioural step response). The other blocks went into the transistor loop together, because each transistor loop run takes most of an hour, so a fault in the whole loop would not have been traced to one block by a swap. None appeared.

## Preset read high by an unsettled oscillator

In the clean-clone CI run the loop at ss_125C_1v71 was still settling over its last microsecond (31.3 ps peak to peak against 20). The band search had measured each point from the sixth rising edge of a 45 ns run, before the converter's tail gates had settled, so it read the oscillator fast and set vctrl 26 mV below the lock point (16 mV at tt_025C_1v80). The loop then had to move C1 by that much, and the tail relaxes with R*C1, about 0.39 us at ss_125C_1v71. The search now measures ten periods after 30 ns of a 60 ns run. The preset error fell to 12 mV at ss_125C_1v71 and 7 mV at tt_025C_1v80, and the wander to 4.07 and 0.82 ps.
