# Window comparator design failures

The window comparator (spice/vwindow.spice, sizes from sizing/vwindow.py) tells the controller when vctrl has left the control window. It has two comparators on vctrl with thresholds from a string of 24 units of the bias's iref divider resistor: vlow rises below 6/24 of vdd and vhigh above 19/24. The high one has an NMOS pair for its 1.35 to 1.5 V threshold and the low one a PMOS pair for 0.43 to 0.47 V, and each is a five-transistor stage, a common-source stage and an inverter. The string, the 1.9 uA bias and every copy of it are switched off with pwr_en, and both outputs are then held low.

Because the window's ends are fixed voltages and the taps are ratios of vdd, a 5 % supply moves each threshold toward the window at one end and away from it at the other. The sizing script takes the taps that keep both thresholds 80 mV outside the window (50 mV for mismatch and 30 mV for the offset seen at -40 C) and 0.35 V inside the rails over 1.71 to 1.89 V.

| corner | high trip, up / down | low trip, down / up | delay | current on / off | load on vctrl |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1.419 / 1.415 V | 0.445 / 0.452 V | 31.1 ns | 7.18 uA / 0.15 nA | 2.05 fF |
| ss_125C_1v71 | 1.350 / 1.342 V | 0.422 / 0.430 V | 38.8 ns | 5.99 uA / 0.49 nA | 2.07 fF |
| ff_n40C_1v89 | 1.488 / 1.485 V | 0.468 / 0.474 V | 28.3 ns | 8.84 uA / 0.13 nA | 2.04 fF |

The figures come from `signoff sim signoff/armoredring.toml vwindow --corner CORNER -j 1` after commit d63f06e (run folders build/window/vw3_tt_025C_1v80, build/window/vw3_ss_125C_1v71 and build/window/vw3_ff_n40C_1v89, schematic). The trip points are read on a ramp of 1 V per 50 us, and the delay runs from a 1 ns step of vctrl between mid-window and a rail. Over the twelve runs at -40 and 125 C and 1.71 and 1.89 V, the high trip point lies between 1.324 V (ff_n40C_1v89 at -40 C and 1.71 V) and 1.493 V, and the low one between 0.422 V and 0.475 V (ss_125C_1v71 at -40 C and 1.89 V). The least room between the high trip point and the supply is 0.360 V, at 125 C and 1.71 V. The bench draws no DC current from vctrl between 0 V and the supply, which the kit's models give without gate current. The load of 2.0 to 2.1 fF is the two input gates at mid-window (0.2 % of C2). The sizing script's bound for the whole gate area is 6.75 fF. Ten mismatch samples at tt_025C_1v80 (`signoff sim signoff/armoredring.toml vwindow --corner tt_025C_1v80 --samples 10 -j 1`, build/window/vw_mc, after commit a6c1c75) moved the high trip point by -16 to +3 mV and the low one by -13 to +26 mV from the nominal run, inside the 50 mV allowed for mismatch.

No hysteresis was added. vctrl moves slowly against the comparators' 40 ns, the ramps toggled each output exactly once at every corner, and the controller only acts on an output that holds for four reference cycles.

## Supply current through the high pair with the enable low

The first circuit drew 20.7 uA from vdd with the enable low at tt_025C_1v80, more than the 15.4 uA it drew when on (vwindow bench, trial circuit, not committed). The string was switched at its foot, so with the enable low its taps floated up to vdd, and the high comparator's reference device was fully on. The clamp that holds that comparator's output low then took the PMOS diode's current through the vctrl device and backwards through the reference device. The string is now switched at its top, so its taps fall to vss when the comparator is off and both input devices of the high pair are off. The on current came down from 15.4 uA with copies at half the bias and a bias resistor of fifteen units in place of ten (7.2 uA at tt_025C_1v80).

## Leakage with the enable low at the slow hot corner

With the string switched at the top, the current with the enable low was 1.5 nA at tt_025C_1v80 but 28.2 nA at ss_125C_1v71, against the bench's 10 nA. Lengthening one device at a time in an operating-point run at that corner showed four minimum-length PMOS devices carrying nearly all of it: the string's switch (8.3 nA), the bias switch (7.4 nA) and the two output inverters' PMOS (5.8 nA each). They are now 1 um long. The string's switch is then 0.5 % of the string, which moved the high trip point at ss_125C_1v71 from 1.348 to 1.342 V, and the current with the enable low is 0.49 nA there.

## High trip point at -40 C and 1.71 V

The first string had 23 units with taps at 6/23 and 18/23 of vdd. Its high trip point was 1.309 V at tt_025C_1v80 at -40 C and 1.71 V, 30 mV below the tap's 1.338 V, against a row of 1.30 V (vwindow bench, trial circuit, not committed). The NMOS pair's offset at -40 C was not in the first estimate. The string now has 24 units with its high tap at 19/24, and the worst high trip point over every corner and crossing is 1.324 V.
