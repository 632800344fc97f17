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

The bench now sweeps the whole grid only in bands 0, 5, 10 and 15, which carry the Kvco figure, and runs the window ends and mid-window (with its plus and minus 1 % supply runs) in every band. Its frequency guesses per process are taken from the earlier sweeps, with 12 % margin on the time step and 15 % on the run length in place of a fixed 1.75 times, and a point whose guess was off is run once more from its measured frequency. A mismatch sample runs the mid-window points alone. With two runs side by side on the shared machine a corner took 331 to 369 s (ring bench on the schematic, 128 points, no point run twice). The re-sized ring took 244 to 405 s a run in the same way (commit 6f544bd), each mismatch sample 115 to 151 s, and each crossing adds one such run to its corner. The bank midpoints are biased by res_high_po instead of small inverters, which removed 48 transistors from the ring.

## Mismatch samples in parallel

`signoff sim` runs the mismatch samples of the supply-sensitivity row side by side, six ngspice processes at once. While designing we pass `--samples 0`.

## Kvco compressed at the bottom of the window

At 0.6 V the vctrl-side source of the converter pair sits below 0.1 V, and its 4 um current sinks left saturation, so less current was steered there and Kvco in the lowest 50 mV slice was 0.67 of the mid-window value. The sinks are now 8 um per 5 uA, the pair is 16 um wide and runs at 30 uA a side, and the degeneration resistor is shorter to keep the same steering.

## Mid-window level moved 0.24 V at ss_125C

The converter's reference was 10 uA from the constant-gm bias through res_high_po. At ss_125C both the resistor and the bias current are high, so the level rose from 0.98 V to 1.22 V, the split was off-centre, and the top band could not reach 1000 MHz at 1.25 V. The resistor now sits on an lvt diode of the pair's size, whose vgs falls with temperature. The level reads 0.94 V at tt_025C_1v80 and moves about 0.09 V at ss_125C_1v71.

## MIM share of the output capacitance under two thirds

A fit of 1/f against bank code gave 260 fF a side in band 0, of which only 151 fF was MIM (0.58). The pairs were narrowed to 9 um and 8 um and the fixed MIM grown to 6.45 um square (174 fF a side). The ring current was raised to 2.9 mA and the loads shortened to keep the top band's frequency. After the main pair was widened for swing (below), the same fit over all 16 bands (ring bench on the schematic at tt_025C_1v80) gives 261 fF a side at mid-window and a share of 0.68 at 0.6 V falling to 0.66 at 1.25 V, just under two thirds at the top of the window. Growing the fixed MIM enough to restore it would have taken the top band under 1000 MHz at ss_125C_1v71, so we left it there. The supply sensitivity that the share protects read 0.04 to 0.06 %/% in the same bench. The re-sized ring (below) has a 7.5 um fixed MIM (234 fF a side) and res_xhigh_po bank midpoints, and the same fit over all 16 bands gives a share of 0.70 to 0.73 at tt_025C_1v80 and ff_n40C_1v89 and 0.74 to 0.76 at ss_125C_1v71, least at the top of the window (ring bench on the schematic, commit 6f544bd). At the fast process at 125 C and 1.71 V it reads 0.66 to 0.69. sizing/ring.py prints the fit from a run folder.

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

## Kvco linearity at the slow and fast corners

The full sweeps after the converter change (ring bench on the schematic) gave a largest Kvco ratio of 1.23 at tt_025C_1v80, 1.255 at ss_125C_1v71 (band 5, rising toward the top of the window) and 1.30 at ff_n40C_1v89 (band 0, whose top slices fell from 1108 to 854 MHz/V as the steering compressed). A higher steering centre helped ff_n40C_1v89 (1.26 in a short run with a 34 um reference resistor) but made the slow bands rise faster at the other two corners. With the re-sized ring and converter below and the tails at gm/ID near 4.2, band 5 still rose from 216 to 271 MHz/V across the window at ss_125C_1v71 (1.257). The wider tails of the supply fix also flattened that rise, and the final netlists read 1.227 at tt_025C_1v80, 1.234 at ss_125C_1v71 and 1.230 at ff_n40C_1v89 (ring bench on the schematic, commit 6f544bd). The crossings are treated below.

## Output swing at the top of the window at ff_n40C_1v89

The single-ended swing at 1.25 V read 0.238 to 0.256 V at ff_n40C_1v89 (least in band 4), just under the 0.25 V that the output buffer was designed for. The bank's switches turned out to set the least swing there: a switched-in bit is a MIM in series with the switch resistance, and its loss is largest in the middle bands, which run at 1 to 1.7 GHz with several units switched in. With 1.2 um of switch a unit the least swing in trials was 0.254 V (band 4), and 1.5 um in the two large bits lifted it to 0.261 V. The wider tails of the supply fix below took 8 mV off again (0.248 V in band 3), so every bit now has 1.5 um a unit, which gave 0.254 V in a trial of bands 0, 3, 4 and 15. The re-sized ring reads 0.254 V or more at ff_n40C_1v89, 0.290 V at tt_025C_1v80 and 0.413 V at ss_125C_1v71. At the slow process at -40 C it reads only 0.221 V (bands 4 to 8 at the top of the window), where the converter's steering compresses most at the top and leaves the cross-coupled pair little current (see the crossings below). That case is not met.

## Band 0 too slow for the extracted ring at ss_125C_1v71

Band 0 reached 1045 MHz at the top of the window at ss_125C_1v71 on the schematic, and about 12 fF more on each stage output would take it to 1000 MHz, so the extracted ring would end in a calibration failure at N = 20. The ring bench now prints the reach of band 0 at 1.25 V over 1000 MHz, and the ring_reach_top row asks for 1250 MHz on the schematic. The loop had about 3 mW to spare under 12.5 mW at typical, so the ring current went up 1.55 times (the tails mirror the converter's diodes 8.26 times instead of 5.33) and the loads down to about 373 ohm.

More current alone does not buy speed at a fixed MIM share, because wider pairs bring their capacitance with them. Three things limit the reach together:

- The share of MIM in each output's capacitance must stay above two thirds, so every femtofarad of device or wiring capacitance costs three of total.
- The swing at ff_n40C_1v89 is the smallest of the three corners (the loads are at their low corner and the ring runs at 2.5 GHz), and it must stay at 0.25 V or more, which fixes the load resistance and the main pair's gain.
- The cross-coupled pair's current at the top of the window slows the ring, but lowering it raises the supply sensitivity at ss_125C_1v71 and lowers the swing at ff_n40C_1v89.

Trials ran the ring bench (schematic) on bands 0, 4 and 15, with the ring built by sizing/ring_variant.py from the sizes given. The MIM share is from the delay fit over those three bands, at the top of the window, and reads about 0.02 lower than a fit over all 16 bands.

| trial | sizes and converter | band 0 at 1.25 V, ss_125C_1v71 | MIM share, tt_025C_1v80 | least swing, ff_n40C_1v89 | what else moved |
|---|---|---|---|---|---|
| A | loads 5.5 um, pairs 22 and 10 um, fixed MIM 7.5 um, unit 5.6 um, switches 1 um a unit, earlier converter | 1126 MHz | 0.673 | 0.258 V | |
| C | loads 5 um, pairs 20 and 8 um, fixed MIM 7.6 um, switches 0.7 um | 1200 MHz | | 0.204 V | tuning 26.3 % and supply sensitivity 0.20 %/% at ss_125C_1v71 |
| E | A with a 20 uA cross floor | 1240 MHz | | 0.227 V | supply sensitivity 0.19 %/%, tuning 27.4 % at ss_125C_1v71 |
| M | loads 5.3 um, pairs 22 and 10 um, unit 5.7 um, switches 1.5 um, 25 uA floor, 12.7 kOhm steering | 1163 MHz | 0.659 | 0.263 V | Kvco 0.72 of f per volt at ff_n40C_1v89 |
| N1 | M with pairs 20 and 9 um, fixed MIM 7.2 um, unit 5.5 um | 1233 MHz | | 0.260 V | share 0.639 at ff_n40C_1v89 |
| P2 | M with pairs 20 and 9 um, unit 5.6 um, switches 1.2 um, res_xhigh_po midpoints | 1203 MHz | 0.689 | 0.253 V | |
| Q2 | P2 with a 21 um main pair, 13.4 kOhm steering and a 29 um reference resistor | 1211 MHz | | 0.254 V | Kvco ratio 1.58 and swing 0.238 V at ss and -40 C |
| F1 | Q2 with 1.5 um switches a unit in the large bits and a 31 um reference resistor | 1188 MHz | 0.71 (16 bands) | 0.256 V | supply sensitivity 0.27 %/% at ss with low-corner passives |
| final | F1 with 80 um tails and 1.5 um switches a unit in every bit | 1208 MHz | 0.70 (16 bands) | 0.254 V | |

The largest single gain came from the bank. With every bit off, each output still carries the switches' junctions and the midpoint resistors in series with the bank's MIMs. A 90 kOhm res_high_po at a midpoint is 97 um long and puts 1.8 fF of poly capacitance there, 7 fF an output over the four bits. The res_xhigh_po of the same value is 13 um long. With it and 1.2 um switches a unit, the band-0 capacitance fell by 11 to 13 fF at tt_025C_1v80 (trial P1, which is M with those two changes).

The final ring reaches 1208 MHz at ss_125C_1v71, against 1045 MHz before, and its band 0 would keep 1000 MHz with about 66 fF more on each output instead of 12 fF (taking 1/f in proportion to band 0's 318 fF a side at the top of the window). It stays short of the 1250 MHz row, which is printed as unmet. The closest trials that reached further (C, E and N1) each broke the swing at ff_n40C_1v89, the tuning or supply sensitivity at ss_125C_1v71, or the MIM share. A ring current that follows 1/R of the loads would hold the swing across corners and let the loads come down by about 15 %, but the tails are fed from the constant-gm bias and that change was not made.

## Supply sensitivity with a low cross floor

With the cross floor at 20 uA (trial E and two others) the supply sensitivity at ss_125C_1v71 rose from 0.10 %/% (trial A, 30 uA) to 0.15 to 0.19 %/%, in band 0 as well as in the switched bands. Longer PMOS mirrors for the cross current (1 um instead of 0.5 um) did not help, so the rise comes from the ring running on the steep part of its frequency against cross current, where the tails' drain-voltage dependence matters more. The floor is 25 uA. With 0.7 um switches a unit (trial C) the switched bands rose to 0.20 %/% as well, because the switch resistance follows the bit's drive level.

## Converter sink at 0.6 V at ss and -40 C

At vctrl = 0.6 V at ss_125C_1v71 taken to -40 C, the vctrl-side source of the converter pair sat at 60 mV, so its sink was in triode and steered less current in the lowest slice. An NMOS input cannot leave much more. The window's low end is only 0.06 V above the lvt device's vgs there, and a PMOS input or a PMOS level shift needs about 0.68 V above the window's top end (1.93 V against a 1.71 V supply, pfet_01v8_lvt at 10 uA, operating point at ss and -40 C). So we lowered what the sink needs instead:

- The sinks are 16 um per 5 uA unit at 1 um (gm/ID near 21), so they saturate near 4 kT/q, about 80 mV at -40 C.
- The pair and its reference diode are the shortest lvt (0.35 um) at 96 um, which lowers the vgs by about 20 mV.

The source now sits at 68 mV at 0.6 V there (operating point of the final netlists), so the sink is at the edge of saturation rather than in triode. Lowering the pair's current at the low end would give about 20 mV more but needs a steering centre near mid-window, which the Kvco attempts below rule out.

## Kvco linearity at the crossings

At ss and -40 C the vctrl-side sink was not the main loss of linearity once the ring was re-sized. The steering centre sits below mid-window (0.75 V at tt_025C_1v80), so that the converter compresses toward the top, where the ring's own gain rises. At -40 C the slow process has less of that rise, the steering compresses further at the top, and the top slice falls. Attempts, each a full or short ring bench run on the schematic:

| attempt | converter | ss_125C_1v71 | ss and -40 C | notes |
|---|---|---|---|---|
| 1 (Q2) | 35 uA sinks, 25 uA floor, 13.4 kOhm, centre set by a 29 um resistor | 1.255 (bands 0 and 15) | 1.58 | top slice 500 against 789 MHz/V; least swing 0.238 V |
| 2 (S) | 40 uA sinks, 12.1 kOhm, centre 0.83 V (40 um resistor) | 1.31, band 0 reach 1104 MHz | 1.23 (band 0) | the ring's own rise returns at ss_125C_1v71; Kvco 0.76 of f per volt at -40 C |
| 3 (U) | 45 uA sinks, 15 uA floor, as attempt 1 otherwise | 1.31 | 1.41 | the lowest slice sags again (more current in the vctrl side at 0.6 V) |
| F1 | 35 uA sinks, 25 uA floor, 13.4 kOhm, 31 um resistor | 1.257 | 1.42 | |
| final | F1 with 80 um tails | 1.234 | 1.43 | least swing 0.221 V and Kvco up to 0.71 of f per volt at ss and -40 C |

At the fast process at 125 C and 1.71 V the final netlists read 1.246, with 420 to 1971 MHz covered, 40.5 % least overlap and 24.8 % least tuning (ring bench on the schematic, commit 6f544bd), so ring_kvco_linearity_ff_hot and the range rows there are met. No single steering centre meets 1.25 at both ends of the temperature range with this ring, because the ring's frequency against cross current bends more at 125 C than at -40 C. ring_kvco_linearity_ss_cold stays unmet at 1.43. A centre that falls with temperature is treated in the next section.

## Kvco linearity at the fast hot crossing

On the extracted ring with the converter's cascode, the fast process at 125 C and 1.71 V read a largest Kvco ratio of 1.256 against 1.25 (ring bench, build/kvco/base_ffhot, commit e8f99a9). Kvco rose steadily across the window in every slow band, from 167 to 210 MHz/V in band 15, and did not fall in the top slices as it does at the other conditions.

We split the gain into the converter's part and the ring's part. A DC sweep of the bias, converter, extracted ring and buffer (circuit of commit e8f99a9) gives the cross current (XMdx) against vctrl, and the tuning curves of the ring bench runs in the table give the ring's slope against that current (at ss_125C_1v71 the curves of the run before the cascode, build/lead/ring_ss). The ring's own slope rises 1.23 to 1.43 times across the window in band 15 at every condition, so the converter must compress toward the top by a similar amount. Whether it does depends on how close XMib comes to cutting off at 1.25 V:

| condition | converter diodes, total | XMib at 1.25 V | converter gain in the top slice, relative to its largest | Kvco ratio (ring bench, extracted, with the cascode) |
|---|---|---|---|---|
| tt_025C_1v80 | 178 uA | 7.4 uA | 0.90 | 1.222 |
| ss_125C_1v71 | 191 uA | 14.8 uA | 0.97 | 1.235 |
| ff_n40C_1v89 | 181 uA | 3.5 uA | 0.77 | 1.209 |
| ff, 125 C, 1.71 V | 254 uA | 20.9 uA | 0.98 | 1.256 |
| ss, -40 C | 126 uA | 1.2 uA | 0.61 | 1.484 |

The Kvco ratios come from build/lead/ring_tt and ring_ff, build/converter/att2_ring_ss and build/kvco/base_ffhot.

The constant-gm current rises about 1.4 times from -40 C to 125 C at the fast process and 1.5 times at the slow one. The pair's sinks, the cross floor and the diodes all follow it, but the steered current stays near (vctrl - vr) / Rs. At the hot crossing the sinks carry 50 uA a side and XMib still has 21 uA at the top of the window, so the converter's gain is flat within 3 % and the ring's own rise shows through in full. The centre hardly moved between the conditions (0.745 to 0.777 V), because the fall of the lvt diode's vgs with temperature (about 0.74 mV/K) was cancelled by the rise of its 10 uA times the res_high_po above it.

To choose a change we predicted the Kvco ratio from DC sweeps alone, taking each condition's tuning curves from the runs above as frequency against the cross-current share. The prediction reads 1.254 at the hot crossing on the unchanged circuit (1.256 on the bench). Moving the centre by a fixed offset showed that the hot crossing wants it 0.06 V or more lower, ff_n40C_1v89 and the cold crossing want it no lower, and tt_025C_1v80 and ss_125C_1v71 take either. A fixed change in the same direction (a lower centre, narrower sinks or a shorter Rs) helps the hot crossing only by compressing ff_n40C_1v89 and the cold crossing further: the predictions read 1.31, 1.74 and 1.96 at ff_n40C_1v89. These were DC screenings and were not run on the bench. A centre that falls with temperature fits every condition, so that is what we built.

| attempt | change | ff, 125 C, 1.71 V | corners and cold crossing | kept | run folders, commit |
|---|---|---|---|---|---|
| 1 | steering centre from a regular-threshold diode (nfet_01v8, 96/0.5, gm/ID near 23) under 19 kOhm of res_xhigh_po, 0.735 V at tt | 1.227 | 1.211 at tt_025C_1v80, 1.205 at ss_125C_1v71, 1.211 at ff_n40C_1v89 and 1.395 at ss and -40 C, against 1.222, 1.235, 1.209 and 1.484 before | yes | build/kvco/att1_ffhot, att1_tt, att1_ss, att1_ss_samples and att1_ff, circuit of commit 5f3a80d |

In attempt 1 the diode carries 0.54 V of the 0.735 V level, and the resistor, whose drop follows the bias current, only 0.19 V instead of 0.31 V. res_xhigh_po also barely moves with temperature, while a res_high_po of that size rises about 9 % from -40 C to 125 C. The centre now reads 0.692 V at the hot crossing, 0.747 V at ff_n40C_1v89, 0.757 V at the cold crossing, 0.714 V at ss_125C_1v71 and 0.732 V at tt_025C_1v80 (DC operating points). The prediction for the bench was 1.226 at the hot crossing and 1.36 at the cold one. This replaces the lvt diode of the fix for the mid-window level at ss_125C above.

The change costs supply sensitivity. The old centre rose 1.75 mV for a 1 % higher supply at tt, because the bias current follows the supply, and the extra cross current it steered offset part of the ring's own rise. The new one rises 1.16 mV, so the worst band reads 0.01 to 0.05 %/% more: 0.055 at tt_025C_1v80 (0.016 before), 0.094 at ss_125C_1v71 (0.053), 0.048 at ff_n40C_1v89 (0.040), 0.103 at the hot crossing (0.062) and 0.073 at the cold one (0.028). The five mismatch samples read 0.049 to 0.064 %/% at tt_025C_1v80, 0.083 to 0.110 %/% at ss_125C_1v71 and 0.041 to 0.054 %/% at ff_n40C_1v89. Every figure stays under the specification's 0.25 %/% and its stretch of 0.12 %/%. The least tuning at ss_125C_1v71 fell from 30.7 % to 29.8 %, and band 0 there now reaches 1089 MHz at 1.25 V instead of 1061 MHz.

Every other ring row holds. The least tuning reads 37.7, 29.8 and 45.1 %, the largest step 14.8, 15.0 and 14.4 % and the least overlap 60.8, 50.1 and 67.9 % at tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89. The bands cover 232 to 1279 MHz with 66.8 % least overlap at the cold crossing and 404 to 1744 MHz with 50.7 % at the hot one. ring_reach_top stays unmet at 1089 MHz. The least swing is 0.224 V at the cold crossing (0.223 V before) and 0.252 V at ff_n40C_1v89. Each signoff run was stopped once the cases that carry rows had finished, because the overridden corner also ran combinations that are no row (tt at the crossings' temperatures, ff at -40 C and 1.71 V, and repeats of the slow cases at 1.71 V), so these figures are read from each case's bench output in its run folder.

## Supply sensitivity with the loads at their low corner

The passives crossing (slow transistors at 125 C and 1.71 V with res_high_po and MIM at their low corner, ring bench on the schematic with the corner's header edited) read a supply sensitivity of 0.21 to 0.27 %/% in every band of ring F1, against 0.07 to 0.11 %/% at ss_125C_1v71. The low-corner resistors raise the constant-gm bias current (8.5 mA from the supply at mid-window against 6.5 mA at ss_125C_1v71, operating point of the final netlists), so the tails ran at a higher density. At gm/ID near 4.2 they needed about 0.45 V, more than the main pair's common source left them at 1.71 V, and their current followed the supply. The tails are now ten 8 um fingers (gm/ID near 5.5) and the converter's diodes 9.67 um, so the mirror ratio, the current and the diode node's pole are unchanged. In a trial of bands 0 and 2 the crossing then read 0.09 and 0.12 %/% (eight fingers gave 0.14 and 0.18), and ss_125C_1v71 read 0.01 %/%. The final ring reads 0.06 to 0.10 %/% at that crossing (ring bench on the schematic, sizing/ring_variant.py with the ss_125C_1v71 header taken to the low resistor and capacitor corner). Its band edges overlap by 42 % or more and cover 389 to 1818 MHz, but its least tuning is 24.4 % and its largest Kvco ratio 1.256, against the 28 % and 1.25 that the corners are held to. The other passives crossing, fast transistors at -40 C and 1.89 V with the resistors and MIM at their high corner, reads 257 to 1639 MHz with 62 % least overlap, 50.9 % least tuning and 0.135 %/% supply sensitivity, but a largest Kvco ratio of 1.315, Kvco up to 0.73 of f per volt at mid-window, and a least swing of 0.250 V (same bench and method). The signoff configuration's at key sets temperature, supply and parameters, not the resistor and capacitor corner, so neither case is a row.

## The passives crossings with the falling steering centre

The two passives crossings were run again on the circuit of commit c12ab3e, which has the steering centre of commit 5f3a80d, and this time on the extracted ring. sizing/ring_variant.py (commit 51b946d) now takes the ring subcircuit from a signoff run folder (`ring=`) and moves the header's resistor and capacitor corner and its temperature (`passives=`, `temp=`), so the header is no longer edited by hand. The extracted ring and the slow header come from the ring bench run at ss and -40 C (build/cross/swing_ssc, see "Least swing at ss and -40 C" below), and the fast header is the header part of the deck that `signoff sim signoff/armoredring.toml outbuf_idle --corner ff_n40C_1v89 --out build/cross/hdr_ff` wrote, copied to build/cross/hdr_ff/header.spice. Each case ran all 16 bands:

    python3 sizing/ring_variant.py build/cross/swing_ssc/spec/ring/ss_125C_1v71_temp_-40.0 x_ss_125C_1v71_plow 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 ring=build/cross/swing_ssc/spec/ring/ss_125C_1v71_temp_-40.0/cells.spice passives=low temp=125
    python3 sizing/ring_variant.py build/cross/hdr_ff x_ff_n40C_1v89_phigh 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 ring=build/cross/swing_ssc/spec/ring/ss_125C_1v71_temp_-40.0/cells.spice passives=high

| row | limit | ss, 125 C, 1.71 V, low passives | ff, -40 C, 1.89 V, high passives |
|---|---|---|---|
| range_low | at most 500 MHz | 376.3 | 241.5 |
| range_high | at least 1000 MHz | 1595 | 1376 |
| band_overlap | at least 15 % | 51.1 | 65.9 |
| supply_sensitivity | at most 0.25 %/% (stretch 0.12) | 0.185 | 0.052 |
| ring_band_tuning | at least 28 % | 25.2 (missed) | 49.5 |
| ring_band_step | at most 22 % | 12.6 | 16.8 |
| ring_kvco_linearity | at most 1.25 | 1.227 | 1.318 (missed) |
| ring_reach_top | at least 1250 MHz | 1595 | 1376 |
| least swing | 0.25 V, the buffer's design point | 0.384 V | 0.253 V |
| Kvco over f at mid-window | | 0.41 per volt | 0.71 per volt |

Run folders are build/dev/ring/variants/x_ss_125C_1v71_plow and x_ff_n40C_1v89_phigh (schematic converter, bias and buffer, extracted ring). Every row of the specification holds at both crossings. The supply sensitivity at the slow one is over the stretch goal, in every band (0.16 to 0.19 %/%), against 0.06 to 0.10 %/% on the schematic before commit 5f3a80d. The slow crossing misses the least tuning, in band 0 alone (bands 2 to 15 read 28.0 % or more), and the fast one misses the Kvco linearity, in band 0 (1.318) and narrowly in bands 5, 10 and 15 (1.25 to 1.26), where the top two slices fall from 743 to 564 MHz/V.

A DC sweep of the bias and converter under each header (build/cross/dc/screen.py, a scratch script, not kept in the project) shows where this comes from. The bias currents follow the resistor corner nearly as 1/R here, as the steered current does: the diodes' total is 1.36 times that of ss_125C_1v71 at the slow crossing, for a res_high_po 1.34 times lower. The cross current therefore still moves by 13.8 % of that total across the window, against 14.1 % at ss_125C_1v71, and the tuning is lost in the ring, whose band 0 moves less for the same share with its loads and MIMs at their low corner. At the fast crossing the share is also kept (20.0 % against 19.7 % at ff_n40C_1v89), but XMib is left with 1.7 uA at 1.25 V against 3.6 uA, so the converter's gain in the top slice falls to 0.69 of its largest against 0.78.

We made three attempts on the converter alone, each screened first by that DC sweep (the Kvco predicted from each crossing's tuning curves above, scaled slice by slice by the converter's change, as in the previous section) and then on the ring bench at both crossings with sizing/ring_variant.py and `v2i=` (extracted ring). Each attempt's converter is a copy of spice/v2i.spice with XMsa and XMsb at 8 units (40 uA), XMsx at 4 or 5 units (20 or 25 uA) and XRs 11.72 or 13.5 um long (11.8 or 13.4 kOhm), kept under build/cross/att1, att2 and att4 and not in the project. Runs with bands 0, 5, 10 and 15 alone give no overlap or step figure.

| attempt | converter | slow crossing: tuning, Kvco ratio, supply sensitivity | fast crossing: Kvco ratio, least swing | run folders under build/dev/ring/variants |
|---|---|---|---|---|
| none | 35 uA sinks, 25 uA floor, 13.4 kOhm | 25.2 %, 1.227, 0.185 %/% | 1.318, 0.253 V | x_ss_125C_1v71_plow, x_ff_n40C_1v89_phigh |
| 1 | 40 uA sinks, 20 uA floor, 11.8 kOhm (more steering, same centre split) | 29.0 %, 1.275, 0.187 %/% | 1.287, 0.242 V | a1_ss_plow, a1_ff_phigh (four bands) |
| 2 | 40 uA sinks, 20 uA floor, 13.4 kOhm (less compression at the top) | 25.8 %, 1.268, 0.181 %/% (four bands) | 1.240, 0.248 V | a2_ss_plow (four bands), a2_ff_phigh |
| 3 | 40 uA sinks, 25 uA floor, 11.8 kOhm | 29.6 %, 1.261, 0.146 %/% (four bands) | 1.296, 0.255 V (four bands) | a4_ss_plow, a4_ff_phigh |

Attempt 1 buys the tuning at the slow crossing, but the slow bands' Kvco then rises across the whole window (1.275 in band 15). Attempt 2 mends the fast crossing, but it takes away the compression that the slow crossing's slow bands need (1.268) and adds little tuning there. Attempt 3 keeps the 25 uA floor, which holds the cross current at the top of the window (57 uA at the slow crossing) and brings the supply sensitivity there down to 0.146 %/%, but the slow bands still rise to 1.261 and the fast crossing reads 1.296. The DC screening had predicted 1.235 and 1.234 at the slow crossing for attempts 1 and 3, because it keeps each slice's ring gain from the unchanged run. The ring's own gain moves when the steering widens, so that screening cannot stand in for the bench here. No attempt meets both crossings, so none was run at the three corners with signoff and the converter is unchanged. Attempt 2 also flattens the converter's top slice at ff_n40C_1v89 from 0.78 to 0.88 of its largest, and the ring bench there (four bands, build/dev/ring/variants/a2_ff_n40C_1v89) reads 1.274 against the 1.211 that ring_kvco_linearity reads at that corner in the clean-clone CI run of commit d791f49, whose converter is the same.

The two crossings pull the converter in opposite directions. The slow one needs more steering without losing the compression at the top that its slow bands rely on, and the fast one needs less compression. A steering centre that rises with the resistor corner, as the present one falls with temperature, would give that, but it was not tried. Neither crossing is a row, because the signoff configuration's at key cannot set the resistor and capacitor corner.

## Least swing at ss and -40 C

The ring bench at ss_125C_1v71 taken to -40 C, on the extracted ring in bands 3 to 9 (`RING_BANDS=3,4,5,6,7,8,9 signoff sim signoff/armoredring.toml ring --corner ss_125C_1v71 --at temp=-40 --samples 0 --out build/cross/swing_ssc -j 1`, circuit of commit c12ab3e), reads a least single-ended swing of 0.224 V at the top of the window, 0.224 to 0.228 V in every band there, and 0.31 V at 0.6 V. That is under the 0.25 V the output buffer was designed for, but it is a design point, not a row. The buffer was run there with the outbuf bench at that swing and driven by the ring itself at band 8 and 1.25 V, and it holds its duty and delay-sensitivity rows (48.7 % and 0.077 ps/mV when driven by the ring). The runs are given in "Ring swing at ss and -40 C" of Output buffer: failures met during design, and with them this case is closed.

## Supply runs read before the converter's tail lines had settled

The bench timed each point by a count of cycles, so in the fast bands a supply run ended after a few nanoseconds (band 0 at tt_025C_1v80 stopped at 8.55 ns with 11 edges), and it preset the ring's nodes by `.ic` to levels taken at the nominal supply. The plus and minus runs therefore started from different distances to their limit cycles, and the difference between them was still rising when the run ended. The bench read 0.0245 %/% for band 0 at tt_025C_1v80, where the settled figure is 0.071.

We looked for the slow node with trial decks of the bench's circuit, 80 to 200 ns long, in bands 0 and 15 at the three corners (build/settle/k_*.sp, commit 7a98470's netlist). It is the converter's pair of tail lines (vtm, vtx). Once the ring swings, their mean moves by about a millivolt through the tails' drain overlap, which moves the frequency by some 3000 ppm, and this settles with a time constant of 3.6 to 4.6 ns. The bank's midpoints behind their 75 to 90 kOhm settle over 30 to 50 ns but move the frequency by 40 ppm at most (ss_125C_1v71), and the same way in the plus, mid and minus runs. The filters on the bias lines (ibias_lp, pb_lp) did not move in any of these runs.

Every point now starts from its own operating point, where the ring sits balanced, and is started by a charge kick of about 6 fC into op and out of on. It is read by time, not cycles. The settling time and window are set by a 5 ns tail-line time constant: 3 and 2 time constants for a table point (tolerance 1e-4), 4 and 3 for a supply run (2e-5 each, which keeps the sensitivity within 0.002 %/%). measure.settled_frequency takes the two halves of the window, bounds what is left from the change between them, and raises on a point that has not settled, which runs once more with twice the settling time. A trace that stops before its window ends fails the bench. The model, ripple, spur and ring-noise benches read their oscillator points through the same code.

| corner | run | supply_sens_max (%/%) | kvco_ratio_max | fmin_mhz | fmax_mhz | overlap_min_pct | tuning_min_pct | wall time |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | times as set | 0.07096 | 1.2086 | 303.1 | 1508 | | | 613 s |
| tt_025C_1v80 | twice as long | 0.07090 | 1.2088 | 303.1 | 1508 | | | 920 s |
| ss_125C_1v71 | times as set | 0.07733 | 1.2032 | 226.05 | 1088.55 | 50.3 | 29.8 | 615 s |
| ss_125C_1v71 | twice as long | 0.07717 | 1.2030 | 226.05 | 1088.55 | 50.3 | 29.8 | 734 s |
| ff_n40C_1v89 | times as set | 0.09292 | 1.2120 | 402.4 | 2069 | 67.7 | 45.0 | 662 s |
| ff_n40C_1v89 | twice as long | 0.09292 | 1.2121 | 402.4 | 2069 | 67.7 | 45.0 | 764 s |

These are the ring bench's own runs at each corner's nominal temperature and supply, with RING_TIME_SCALE=2 for the longer one (extracted ring, commit 7a98470, the three-stage output buffer, three ngspice runs at once). The widest difference between the two on any row is 0.22 %, the supply sensitivity at ss_125C_1v71, against the 5 % allowed. At ss_125C_1v71 ten of band 0's supply runs needed the second, longer settling.

The comparison was repeated with the bench as it now stands, where the crossings and mismatch samples run as sign-off runs them (`signoff sim signoff/armoredring.toml ring --corner c` with and without RING_TIME_SCALE=2, then benches/ring_agreement.py on the two folders; `--samples 0` at ss and ff). The ss and ff runs are on commit 7f59ac6 with the three-stage buffer, the tt runs on commit 9c24977 with the two-stage buffer.

| corner | supply_sens_max (%/%) | kvco_ratio_max | fmin_mhz | fmax_mhz | overlap_min_pct | tuning_min_pct | widest difference at twice the time |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80, with its five mismatch samples and both crossings | 0.0709 (samples 0.0669 to 0.0818) | 1.2088 | 303.1 | 1508 | 60.6 | 37.6 | 0.255 %, sample 5's supply sensitivity |
| ss_125C_1v71, with its cold crossing | 0.0773 | 1.2030 | 226.2 | 1088.8 | 50.3 | 29.8 | 0.189 %, supply sensitivity |
| ff_n40C_1v89, with its hot crossing | 0.0938 | 1.2126 | 402.4 | 2068.6 | 67.7 | 45.0 | 0.037 %, the hot crossing's Kvco ratio |

The worst supply sensitivity is 0.0938 %/% at ff_n40C_1v89, where the old bench read 0.0938 at ss_125C_1v71 as its worst, so both rows still hold, the 0.12 stretch row included. The mismatch samples read up to 0.0818 %/%, against 0.0635 with the old timing. The cold crossing at ss reads a Kvco ratio of 1.401, which stays on the pending list. `make ring-settle CORNER=c` repeats the comparison at a corner (benches/ring_agreement.py exits non-zero if any row differs by more than 5 %).

Read by time, a corner is about 3700 ns of ring time at 50 steps a cycle, and under sign-off the bench now runs one ngspice process at a time, beside the other benches' runs. On one core a corner took 10.4 to 12.6 minutes, a crossing 6.8 to 9.3 and a mismatch sample 4.5 to 5.1 (the runs above). A crossing runs no supply points, since its rows read only the range, overlap and Kvco, and the mid point of each band takes the table's tolerance, because it only scales the supply sensitivity.
