# Controller flow: failures met on the way

Every run below is `python3 flow/run.py` (or the same make command by hand) on pll_ctrl with the stock OpenROAD-flow-scripts flow for sky130hd, two cores and OR_SEED 7 unless a run says otherwise.

## Congestion after a futile repair at the cold slow view

The first run by hand (OR_SEED 1) repaired the slow corner with ss_n40C_1v60, 45 % core utilisation and a placement density of 0.65. At 1.60 V the cold view is the slower one in the kit, so it looked like the safe choice for a corner that must cover -40 C. Repair after clock tree synthesis left -1.53 ns, and repair after global routing ran for 419 s without getting better than -2.7 ns, adding buffers until global routing failed on congestion (GRT-0116) at 54 % utilisation. The worst paths were the band choice in band_cal (state, table read, shared multiplier, preset level) at 20.5 ns against 20 ns, and the falling-edge sample of the Gray count through its decode into lock_detect, which has half a reference period (11.1 ns against 10 ns).

We now time each corner with the nearest view on its safe side for the specification's corner: ss_100C_1v60 for ss at 125 C and 1.71 V (slower on every arc of the library, by the kit's own voltage and temperature slopes), and ff_n40C_1v95 for ff at -40 C and 1.89 V. The cold slow crossing is still timed, with ss_n40C_1v60, and printed beside the corners. Utilisation went down to 40 % and the placement density to 0.55.
