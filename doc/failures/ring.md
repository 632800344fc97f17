# Ring and converter: design failures

Each entry gives what went wrong, why, and what we changed.

## Ring latched instead of oscillating

The first development deck closed the ring as op to inp and on to inn. Three non-inverting differential stages in a loop have positive DC feedback, so the ring settled into one state with the outputs stuck at the rails of their swing. The first stage now takes op on its inn input and on on its inp input.

## Ring starting before its tails were biased

A transient with `uic` started the converter's diodes at 0 V. Their 1 pF of tail gates charged from 40 uA for tens of nanoseconds, and the ring read as latched. Benches start from the operating point with a few ring nodes preset by `.ic` instead.

## Frequency lagging a vctrl staircase

A staircase of vctrl steps read a frequency that crept for about 10 ns after each step. Part of it was the converter's cross-current PMOS diode (see below), the rest is the ring's amplitude settling, which feeds back into the tail gates through their drain overlap. The bench settles three slow periods per step, and the lag it leaves is nearly the same at every step, so Kvco slices are barely affected.

## Reference side of the converter pair in triode

With a 4/1 PMOS diode (six fingers) carrying the cross current, its node sat at 0.56 V, only 0.22 V above the pair's source, so the reference-side lvt device left saturation and the cross current responded slowly. The diode is now 5/0.5 with six fingers, which brings the node to 0.69 V at 1.8 V.

## Bench run time

A staircase of vctrl steps in one transient per band read frequencies that lagged the control voltage, because the converter's tail-gate nodes (about 0.6 pF each) take some 10 ns to settle. The bench therefore runs every point from its own operating point, with the ring's nodes preset near the limit cycle so that it settles within two periods. Each point costs an operating point with gmin stepping (about 0.4 s) and some 400 to 700 time steps of about 3 ms, and the full 14-point grid in all 16 bands took about 8 minutes a corner on an idle core and 22 minutes on the shared machine.

The bench now sweeps the whole grid only in bands 0, 5, 10 and 15, which carry the Kvco figure, and runs the window ends and mid-window (with its plus and minus 1 % supply runs) in every band. Its frequency guesses per process are taken from the earlier sweeps, with 12 % margin on the time step and 15 % on the run length in place of a fixed 1.75 times, and a point whose guess was off is run once more from its measured frequency. A mismatch sample runs the mid-window points alone. With two runs side by side on the shared machine a corner took 331 to 369 s (ring bench on the schematic, 128 points, no point run twice). The bank midpoints are biased by res_high_po instead of small inverters, which removed 48 transistors from the ring.

## Mismatch samples in parallel

`signoff sim` runs the mismatch samples of the supply-sensitivity row side by side, six ngspice processes at once. While designing we pass `--samples 0`.

## Kvco compressed at the bottom of the window

At 0.6 V the vctrl-side source of the converter pair sits below 0.1 V, and its 4 um current sinks left saturation, so less current was steered there and Kvco in the lowest 50 mV slice was 0.67 of the mid-window value. The sinks are now 8 um per 5 uA, the pair is 16 um wide and runs at 30 uA a side, and the degeneration resistor is shorter to keep the same steering.

## Mid-window level moved 0.24 V at ss_125C

The converter's reference was 10 uA from the constant-gm bias through res_high_po. At ss_125C both the resistor and the bias current are high, so the level rose from 0.98 V to 1.22 V, the split was off-centre, and the top band could not reach 1000 MHz at 1.25 V. The resistor now sits on an lvt diode of the pair's size, whose vgs falls with temperature. The level reads 0.94 V at tt_025C_1v80 and moves about 0.09 V at ss_125C_1v71.

## MIM share of the output capacitance under two thirds

A fit of 1/f against bank code gave 260 fF a side in band 0, of which only 151 fF was MIM (0.58). The pairs were narrowed to 9 um and 8 um and the fixed MIM grown to 6.45 um square (174 fF a side). The ring current was raised to 2.9 mA and the loads shortened to keep the top band's frequency. After the main pair was widened for swing (below), the same fit over all 16 bands (ring bench on the schematic at tt_025C_1v80) gives 261 fF a side at mid-window and a share of 0.68 at 0.6 V falling to 0.66 at 1.25 V, just under two thirds at the top of the window. Growing the fixed MIM enough to restore it would take the top band under 1000 MHz at ss_125C_1v71, so we left it there. The supply sensitivity that the share protects reads 0.04 to 0.06 %/% in the same bench.

## Lowest band only just under 500 MHz at ff_n40C

With a 41 fF bank unit the first code step was 14 % and band 15 reached 498.7 MHz at 0.6 V at ff_n40C_1v89, 0.3 % inside the limit, because the converter also steers more current at the fast corner (tuning 38 % there against 28 % at tt). The unit is now 52 fF a side, which makes the first step about 17 % at tt and brings band 15 at ff_n40C_1v89 to 420 MHz.

## Output swing under 0.25 V at the top of the window

At 1.25 V the cross-coupled pair carries only about a fifth of the tail current, so the stage gain rests on the main pair alone. At gm/ID 8.5 (9 um) that gain was low, the stages no longer switched fully, and the single-ended swing fell to 0.16 to 0.18 V peak to peak at tt_025C_1v80 and ff_n40C_1v89 (0.30 V at 0.6 V). The main pair is now 18 um (gm/ID near 11.7) and the loads 8 um long (about 530 ohm). The higher gain also raised the top of every band by about 7 %, widened the tuning at ss_125C_1v71 from 23 % to about 29 %, and lowered the supply sensitivity there from 0.18 to about 0.04 %/%.

## Kvco rising across the window after the swing fix

With the wider main pair the ring's frequency rises ever faster as its cross current falls, so Kvco climbed steadily across the window, from 477 to 671 MHz/V in band 0 at tt_025C_1v80 (1.41 times). A DC sweep of the converter showed that its lowest 50 mV slice also steered only 0.81 of the mid-window current, because the vctrl-side lvt device needs most of the 0.6 V and leaves its sink little headroom. Three changes in the converter brought the ratio back:

- The pair devices and the reference diode are 48 um wide, so their vgs is lower and the vctrl-side sink stays saturated at 0.6 V.
- The reference resistor is 30 um long, which centres the steering near 0.77 V (0.80 V at ss_125C_1v71), so it compresses toward the top of the window.
- The fixed cross current is 30 uA instead of 20 uA, which keeps the ring off the steep part of its curve in the slow bands.

Short runs of bands 0 and 15 then read 1.15 and 1.23 times at tt_025C_1v80. A larger tail current in the pair (40 uA a side) made the bottom slice worse and was dropped.

## Kvco linearity at the slow and fast corners (open)

The full sweeps after the converter change (ring bench on the schematic) give a largest Kvco ratio of 1.23 at tt_025C_1v80, 1.255 at ss_125C_1v71 (band 5, rising toward the top of the window) and 1.30 at ff_n40C_1v89 (band 0, whose top slices fall from 1108 to 854 MHz/V as the steering compresses). A higher steering centre helps ff_n40C_1v89 (1.26 in a short run with a 34 um reference resistor) but makes the slow bands rise faster at the other two corners, so no single centre meets 1.25 at all three. Kvco at mid-window is now 0.49 to 0.56 of f per volt at tt_025C_1v80 (0.40 to 0.46 at ss_125C_1v71, 0.60 to 0.67 at ff_n40C_1v89), above the 0.38 that the loop was planned for, because the tuning at ss_125C_1v71 needs it.

## Output swing at the top of the window at ff_n40C_1v89 (open)

The single-ended swing at 1.25 V reads 0.275 V or more at tt_025C_1v80 and 0.387 V or more at ss_125C_1v71, but reads 0.238 to 0.256 V at ff_n40C_1v89 (least in band 4, ring bench on the schematic), just under the 0.25 V that the output buffer was designed for.
