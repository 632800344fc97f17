# lpf: design failures

## Preset switch too resistive at mid-window

With a 4 um NMOS and an 8 um PMOS the switch measured 2.4 kOhm at 0.925 V at tt_025C_1v80, because both devices are weakest where their gate drives meet. sizing/lpf.py now sweeps the width at the three corners and takes the smallest that stays under 1 kOhm from 0.6 to 1.25 V.

## Preset switch open near 0.95 V at slow and cold

A standard NMOS of 12 um and PMOS of 24 um met 1 kOhm at the three corners, but the crossing run at ss and -40 C with 1.71 V gave 13.2 kOhm at 0.925 V and 14.6 kOhm at worst. There the body effect lifts both thresholds so far that neither device has gate drive in the middle of the window. The NMOS is now nfet_01v8_lvt (32 um, L = 0.35 um) and the PMOS is 96 um, which gives 1.7 kOhm at that crossing and under 0.2 kOhm at the corners. A row at -40 C keeps the case.
