# bias: design failures

## Level reference with no temperature compensation
The first level reference put 17 string units of PTAT current on top of a 2/1 NMOS diode. That diode runs close to its zero-temperature-coefficient point, so the sum rose by 1.1 mV/K (1.19 V at 25 C, 1.31 V at 125 C, tt). We moved the diode into weak inversion (32/1) and cut the PTAT part to 8 units. The node v0 now stays between 0.783 and 0.800 V from -40 to 125 C at tt, ss and ff (sizing/bias.py level sweep), and the string taps are ratios of it.

## Buffer output stage out of headroom at the 1.25 V level
pfet_01v8 needs about 1.2 V of source-gate voltage at these currents. With a PMOS common-source output stage its gate sat at 0.58 V, below the lvt pair's source at 1.25 V input, so the pair went into triode and vref stopped 56 mV short of the tap (tt, psel 10). Flipping to an NMOS output stage with the pair still loaded by a PMOS mirror made a second stable state: vref at the supply, with the feedback transistor in triode because its drain sits at vdd minus a PMOS gate drop. The first stage is now a folded cascode, which keeps the pair's drains near vdd - 0.25 V, and the offset is under 1.1 mV at every code at tt and ss_125C_1v71.

## Start-up pull-up failed the model check at ss
The weak start-up pull-up was drawn at 0.42/20 um. At ss the kit's bin for that size gives a negative Pclm and ngspice aborts the operating point. The pull-up is 0.42/8 um now, which still gives under 2 uA against the 20/1 sense device.

## Settling through an over-resistive preset switch
Our first testbench stood in for the preset switch with a minimum transmission gate of about 2.2 kOhm at ss_125C_1v71. vctrl then took 1.34 us to come within 5 mV after a 0.60 to 1.25 V step, because vctrl sits at the divider point between the switch and the 14 kOhm filter resistor while C1 charges. The testbench now drives the lpf cell itself, whose switch is under 1 kOhm, and the same step settles in 0.36 us.

## Buffer ringing at ff_n40C_1v89 behind the lpf switch
With the lpf cell's low-resistance switch the buffer sees C2 almost directly. With a 2 pF Miller capacitor, vctrl kept ringing by about 28 mV peak to peak after a step to 1.25 V at ff_n40C_1v89 and the bench's settling figure read 6.9 us. A short step run (x1 and lpf alone) gave, for 4, 5.4 and 8 pF, settling to 5 mV in 0.57, 0.78 and 0.94 us at ff_n40C and 0.89, 1.24 and 1.49 us at ss_125C, because a larger capacitor slows the first stage's slew. We use 4 pF. A ripple of about 2 mV peak to peak still remained at ff_n40C. It came from the level loop below, not from the buffer, whose own loop has 78 to 85 degrees of margin at ff_n40C_1v89 and at ff, 125 C and 1.71 V (`python3 sizing/bias.py CORNER`, loop gain with the filter on vref).

## Level loop ringing at 26 MHz
The level string's amplifier was compensated by 1 pF from its output (gv) to vdd. The pass device then adds a second gain stage after the dominant pole, and the 27-unit string with its taps and wire loads puts another pole near 20 MHz, so the loop crossed over at 15 to 28 MHz with 2 to 13 degrees of margin at the three corners and the two crossings (loop gain from `sizing/bias.py`). At ff_n40C_1v89 it rang at 26 MHz after each preset edge and never died out, and vctrl stood up to 8.55 mV from the tap at level 10 (preset bench, schematic), against the 5 mV of preset_tap_hold. vref itself stayed within 0.1 mV of vctrl, which is why preset_hold never saw it.

We moved the same 1 pF across the pass device (gv to r27, Miller) with two string units (9.2 kOhm, above the pass device's 1/gm) in series to push the right-half-plane zero out. The loop now crosses over at 2.7 to 4.7 MHz with 75 to 84 degrees and at least 15 dB of gain margin at every corner and crossing, and the tap hold reads 0.67 mV at ff_n40C_1v89, 0.81 mV at tt and 1.21 mV at ss_125C_1v71 (`signoff sim signoff/armoredring.toml preset`, schematic). The capacitor directly across the pass device gave 63 to 73 degrees, and one unit in series gave 70 to 79.

## iref loop with 31 degrees
The iref amplifier has the same structure, with its 1 pF from gi to vdd and the 18-unit resistor as the pole after it. It had 31 to 39 degrees of margin (crossover 20 to 37 MHz), enough not to ring but not enough for a reference that the pump mirrors. Here we kept the capacitor to vdd, because gi also drives the iref output device and holding its gate to vdd keeps supply ripple out of the pump current, and grew it to 3.2 pF. That gives 57 to 64 degrees at crossovers of 9 to 19 MHz.

## iref over the resistor corner
iref is a fraction of vdd over 18 units of the filter's resistor, so iref times the filter's R over vdd stays put (0.0779 at every corner), while iref itself goes as vdd over the sheet resistance. With 7/15 of vdd it read 12.68 uA at ff_n40C_1v89 (low resistor corner at 1.89 V), over the 12.5 uA of bias_iref, and 8.04 uA at ss_125C_1v71. That spread of 1.58 to 1 fits inside 7.5 to 12.5 uA (1.67 to 1), so only the centre was wrong. Over the whole range (either resistor corner, -40 to 125 C, 1.71 to 1.89 V) the sizing script's spread ran from 7.98 to 12.79 uA, with the two sign-off corners at its ends.

We moved the divider to 9/20 of vdd (20 units, tap 9 from the bottom), 3.6 % lower. The bias bench (schematic) now gives 12.22 uA at ff_n40C_1v89, 9.75 uA at tt and 7.75 uA at ss_125C_1v71, and the whole range runs from 7.69 to 12.33 uA. Icp R falls by the same 3.6 %: bias_iref_r reads 0.0751 (0.0700 to 0.0856), and the pump's current at every code falls with it. With the bias's own iref at tt (9.77 uA into the pump at 1.8 V) the pump gives 27.0 uA at code 0 and 82.1 uA at code 31, a span of 3.04 (operating point of bias and cp together, schematic). Taking 19 resistor units instead of 18 was the other choice we looked at. It lowers iref by 5.3 % and leaves ss_125C_1v71 at about 7.61 uA, too close to the lower limit.

## Output currents at the crossings
The bias, preset and outbuf benches were run once at the crossings of the ranges, on the schematic (`signoff sim` with `--at temp=-40` at ss_125C_1v71, and a scratch configuration with the other three cases as extra corners). Every preset row and every settling, stray, start-up and iref row held there, and so did the levels except in one case. The constant-gm currents did not:

| case | ibias_v2i, ibias_buf (uA) | power (uW) | vref mid, high (V) |
|---|---|---|---|
| ss, -40 C, 1.71 V, high resistor corner | 14.71 | 252 | 0.938, 1.266 |
| ff, 125 C, 1.71 V, low resistor corner | 28.43 | 455 | 0.923, 1.246 |
| ss, 125 C, 1.71 V, low resistor corner | 29.29 | 466 | 0.962, 1.298 |
| ff, -40 C, 1.89 V, high resistor corner | 14.82 | 285 | 0.910, 1.229 |
| rows | 16 to 24 | at most 400 | 0.895 to 0.955, 1.22 to 1.28 |

The core current goes as 1/(mu R^2) in strong inversion and as n Ut ln K / R in weak inversion, and ours sits between the two. Either way it rises with temperature (1.39 to 1.45 times from -40 to 125 C at one process) and falls with the sheet resistance (1.37 times between the resistor corners at ss and 125 C). The sign-off corners pair the slow process with heat and the high resistor corner and the fast one with cold and the low corner, so the terms cancel there (20.0 to 21.4 uA). At the crossings they add. Temperature alone takes up most of the 20 % that the rows allow, so no sizing of a constant-gm core holds them over -40 to 125 C. The two level misses at ss with the low resistor corner come from the same place, because v0's PTAT part is the core current times R, and that product is no longer flat when the resistor and the transistors move apart.

A current that would hold is a V/R one, with a temperature-flat V (v0) across res_high_po. The level loop already forces v0 onto its string, so its pass device carries exactly such a current, and a mirror of it could feed ibias_v2i and ibias_buf. That changes what the converter and the buffer receive over temperature. We tried it, and two other changes, in the next section.

## Attempts at the crossings
We tried three changes to the outputs. Each trial cell is written from spice/bias.spice by `python3 sizing/bias.py --variant NAME FILE`, and the bias bench ran on it at the four crossings and the three corners (`signoff sim CONFIG bias --corner CASE -j 1`, schematic). CONFIG is a scratch configuration under build/vr/ that includes the specification's corners and the bias bench, takes the trial as the bias schematic, and adds the four crossings as corners with the resistor and capacitor corner of the table above. A trial could replace the cell only if every bias row held at the three corners and the ring bench at the three corners (ring extracted, the rest on the schematic) still met every ring row.

| attempt | change | ibias_v2i at the crossings (uA) | ibias_buf at the crossings (uA) | ibias_v2i and ibias_buf at tt, ss_125C, ff_n40C (uA) | power at the crossings and at the corners (uW) | mid and high levels at ss, 125 C, low passives (V) | rows missed besides the levels | ring bench | runs, commit |
|---|---|---|---|---|---|---|---|---|---|
| before | constant-gm outputs | 14.71, 28.43, 29.29, 14.82 | the same | 20.05, 21.35, 20.43 | 252, 455, 466, 285 | 0.962, 1.298 | currents and power at the crossings | band 0 1089 MHz and Kvco ratio 1.211 or less at the corners | the section above and the CI run of d791f49, c12ab3e |
| 1, vr | ibias_v2i, ibias_buf (31/2 each) and the buffer's source Xb5 (77/2, 48 uA) mirror the level loop's pass device, so they carry v0 over the string | 17.74, 21.13, 22.49, 16.83 | the same | 19.24, 16.29, 23.00 | 262, 374, 388, 288 and 326, 283, 392 | 0.961, 1.298 | none | Kvco ratio 1.269 at ss_125C_1v71, missed | build/vr/a1/bias_CASE and ring_ss_125C_1v71, 90d7033 |
| 2, ctat | outputs and Xb5 (40 uA) are 37 % constant-gm and 63 % vgs/R from a self-biased cell (nfet 20/1 in weak inversion across 250 kOhm, about 2 uA, lvt PMOS mirror) | 18.06, 21.13, 22.95, 16.95 | the same | 19.58, 16.76, 22.97 | 262, 368, 384, 322 and 325, 282, 388 | 0.961, 1.298 | pin sensitivity 3.16 % at ss, -40 C, off current 141 nA at ff, 125 C | not run | build/vr/a2/bias_CASE, 90d7033 |
| 3, buf | ibias_buf and Xb5 (72/2, 45 uA) on the V/R line as in attempt 1, ibias_v2i left on the core | 14.71, 28.43, 29.29, 14.82 | 17.74, 21.13, 22.49, 16.83 | 20.05, 21.35, 20.45 and 19.24, 16.29, 23.00 | 252, 381, 393, 279 and 322, 288, 380 | 0.961, 1.298 | ibias_v2i at the crossings | every row as before at all three corners | build/vr/a3/bias_CASE and ring_CORNER, 5146d27; placed in the cell by 99741fe and taken out again |

The crossings are listed as ss, -40 C, high passives, then ff, 125 C, 1.71 V, low, then ss, 125 C, low, then ff, -40 C, 1.89 V, high. The supply rows stay within 0.33 uA of the nominal current in every attempt, and every settling, stray, start-up and iref row held at all seven cases. The slowest settling was 1.03 us at ss_125C_1v71 in attempt 2, against 1.2 us. The two level misses at ss, 125 C with low passives (mid 0.961 V, high 1.298 V) stayed in every attempt.

Attempt 1 holds every current and power row at the crossings, and the level loop keeps 60 to 72 degrees of margin with the extra gate load on gv (loop_gain of the sizing script at the three corners and at ss, -40 C and ff, 125 C, 1.71 V). It fails on the ring. At ss_125C_1v71 ibias_v2i falls from 21.35 to 16.29 uA, because that corner pairs the slow process with the high resistor corner, and the converter then compresses harder at the top of the window, as in the ring notes under "Kvco linearity at the fast hot crossing". Band 0 read 458 MHz/V at mid-window and 361 MHz/V in the top slice. The run was stopped after its nominal sweep, so its mismatch samples and its cold case were not run.

The same limit holds for any current set by res_high_po. The sheet resistance moves 1.33 times between the resistor corners at one process and temperature (5526 and 4144 ohm a string unit at ss and 125 C, DC operating point), while the rows allow 1.5. With the low-resistor crossing at most at 24 uA, ss_125C_1v71 gets at most 18 uA, 16 % under what the converter is centred on. A weighted sum of the V/R current and the constant-gm one that keeps 2.5 % from each limit at every case gives at most 17.0 uA there (DC operating points of attempt 1 and the earlier cell). Attempt 2 gives 16.8 uA, so we did not run the ring bench on it, and its lvt mirrors also miss the pin and off rows. Holding ibias_v2i at the crossings therefore needs a converter whose top-slice compression does not rest on the size of its bias current.

Attempt 3 keeps the converter's current and mends the rest: ibias_buf and the power row hold at every crossing. The ring bench gives the same figures as the CI run at all three corners (`signoff sim` through build/vr/ring_a3.toml, run folders build/vr/a3/ring_CORNER). At ss_125C_1v71 band 0 reaches 1089 MHz, the least tuning is 29.8 % and the Kvco ratio 1.204, and the two pending rows read 1089 MHz and 1.395 as before. At ff_n40C_1v89 the Kvco ratio is 1.212 and 1.227 at the hot crossing. The run at tt also evaluated the crossing rows at tt, which are no rows of the specification there. The preset bench (schematic) holds at ss_125C_1v71 with a settling of 0.48 us and a tap hold of 0.97 mV, and at ff_n40C_1v89 with 0.23 us and 0.59 mV. At tt_025C_1v80 it reads 0.34 us and 0.61 mV. The output buffer's own bench drives it from 20 uA, so we ran its duty and delay rows once at ss_125C_1v71 with 16.3 uA in its place (scratch copy of the deck, run folder build/vr/a3/outbuf_16u3_ss_125C_1v71, schematic). The duty read 45.9 % against 45 to 55 % and the delay sensitivity 0.064 ps/mV.

Attempt 3 is not in the cell. It takes the buffer's current at ss_125C_1v71 from 21.35 to 16.29 uA, which leaves the buffer's duty 0.9 % inside its limit there, and the buffer's own bench, the loop, model, ripple, spur and aggressor benches did not run with it. The crossing itself would still miss on ibias_v2i. We kept the margin at the corners instead, so spice/bias.spice is the cell of the first table, and `python3 sizing/bias.py --variant buf FILE` writes attempt 3 again.

None of the attempts moves the two level misses, because v0 itself rises to 0.816 V at ss, 125 C with low passives, against 0.791 V at ss_125C_1v71. Both of its parts rise at the low resistor corner: the diode's vgs by 18 mV as its current grows 1.37 times, and the drop on the eight PTAT units by 7 mV, since the core current is not quite 1/R (DC operating points of attempt 1). A core in deeper weak inversion would make the PTAT part independent of R, but it changes every tail that the core feeds, and we did not try it.
