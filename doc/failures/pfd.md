# pfd: design failures

## Flop output stuck near 0.8 V at ss_125C_1v71

The always-on transmission gate in the output pair was wired with its ports out of order, so the PMOS gate sat at vdd and its body at vss. Its drain junction was forward biased and held the flop output at about 0.8 V, which was enough to pass at tt but stopped the detector at ss_125C_1v71. The gate now has g at vdd, gb at vss and its own supplies in the right places.

## Reset pulse of 1.57 ns

The first reset chain used four inverters with 0.5 um channels. Each loaded the next with three times the gate area at a third of the drive, so every stage took about 250 ps and the pulse at zero offset came out at 1.57 ns at tt. The chain now uses minimum-length inverters, and the stage count comes from the sweep in sizing/pfd.py.

## Output skew near 20 ps at ss_125C_1v71 and at slow and cold

With a 0.84 um always-on gate in the complement path, upb crossed mid-supply 19.6 ps away from up at ss_125C_1v71. Widening the gate to 1.26 um brought the three corners under 10 ps, but the crossing run at ss and -40 C still gave 19.9 ps, because the gate conducts worst there. The sweep in sizing/pfd.py now covers both crossings as well, and a 1.47 um gate with 0.84 um cross-coupled keepers holds every case to 10.6 ps.
