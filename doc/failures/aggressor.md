# Aggressor bench: failures and the datasheet record

The aggressor bench runs the open-loop ring and buffer at 1 GHz, with the same blocks and loads as the ripple bench, beside ten pad drivers that share the package's supply and ground pins with them. Each entry below gives what was seen, the cause and the fix. Trial decks were built from the bench's own decks with the extracted ring and run in a scratch folder, at tt_025C_1v80 unless an entry says otherwise.

## Settling with the aggressors switching took too long

The first version copied the ripple bench's scheme. It settled for 320 ns at a 20 ps step with the aggressors already switching, then restarted at the measuring step from the node voltages at the end. That settling run had not finished after 12 minutes at tt_025C_1v80. A trial deck took 59 s of analysis for 30 ns of it, against about 3 s for 10 ns with the aggressors stopped. The 420 transistors of the aggressors triple the cost of every time point, and their edges shorten the steps.

The second version settled for 320 ns with the aggressors stopped (9 minutes with the machine fully loaded) and restarted from there. The restarted ring ran 3 % fast. Its period fell from 989 ps to 970.6 ps within 8 ns of the restart and stayed there for the 20 ns window, while the settling deck itself ran at 999.7 to 1000.2 ps for 200 ns without a restart. Trial restarts with the package inductors shorted, with the codes driven from ground as in the ripple bench, or without the aggressors' nodes in the starting point all ran fast in the same way. The ripple bench's own deck with the stopped aggressors added restarted at 998.7 ps, as it should. Our deck restarted from the ripple bench's snapshot drifted from 999 to 994 ps in 7 ns. The cause was not found. The difference that is left is the on-chip ground behind the package, which the starting point leaves free.

The bench now runs each case once from the ripple bench's initial guesses, with the buffer balanced (next entry), at the measuring step throughout, with 20 ns of settling before the window. The window is one beat (40 ns) at a 5 ps maximum step and a reltol of 1e-4, which gives 200 steps a cycle. At reltol 1e-5 a 10 ns trial took 84 s of analysis against 49 s. In the 200 ns trial without a restart the ring's period moved by 0.3 ps from 10 to 40 ns and by less than 0.1 ps a period after that. The floor run measures what this drift and the IP's own bounce leave, and the bench fails if that floor is not under a tenth of the figure.

## The clock's floor was the buffer settling

With the aggressors stopped, clk showed 8.29 ps of peak-to-peak error over its 20 ns window, while the ring outputs showed 0.68 ps (tt_025C_1v80, extracted ring, `signoff sim` after commit ac960f1). At ss_125C_1v71 it was 14.7 ps at clk and 0.68 ps at the ring outputs (commit 8c622d6). Averaged over 5 ns in the tt run's traces, clk's period rose from 977 ps after 7 ns to 997 ps after 32 ns, while the ring's stayed at 998.6 ps, so the buffer's delay was still moving by some 50 ps over the window. With the aggressors running the clock's error had the same drift under the beat. The bench failed its floor check and printed no aggressor.tie_pp_s.

The cause was the ring's starting kick, which the bench took from the ripple bench. It sets op 0.3 V above on, so the operating point at the start has every stage of the buffer switched to one side. At tt_025C_1v80 o3n started at 0.96 V, near the bottom of its 0.88 V swing, against 1.39 V with the buffer balanced (the starting points printed in the logs of the floor runs before and after the fix). ga sits at vm through the self-bias resistor, so the coupling capacitor between o3n and ga started 0.43 V from the charge that it holds while the ring runs. The self-bias (about 50 kOhm onto that capacitor, a corner near 8 MHz) takes tens of nanoseconds to remove the difference, and the 20 ns of settling left most of it in the window.

The bench now sets op and on level at the start, at the level that the kick gives n2, and keeps the kick on the first stage, from which the ring starts just as well. The buffer then starts balanced. On average each side of a symmetric pair carries half its tail current, so o3n's mean while the ring runs is its balanced level, and ga's mean is vm. The coupling capacitor thus starts at its running charge. This costs no run time. We did not try the other two ways. A settling time long enough for the self-bias, about 150 ns, would have added some 24 minutes to each of the two runs at the measuring step, which took 11 s a nanosecond here. A restart from a settled snapshot would have been cheap, but it still runs fast for the cause that was not found (above).

With the fix, the floor is 0.43 ps at clk and 0.80 ps at the ring outputs at tt_025C_1v80, and clk's period settles with the ring's, to 998.6 ps from 12 ns on. The floor at clk is 0.65 ps at ss_125C_1v71 and 0.58 ps at ff_n40C_1v89, and the bench passes its floor check at all three corners (table below). The clock's error with the drivers running fell from 30.3 to 18.4 ps at tt and from 47.2 to 11.2 ps at ss. The runs before the fix also predate the converter's cascode and other circuit changes (the lock point at tt moved from 0.993 to 0.966 V of vctrl), so not all of that change is the settling.

## The clock misses 20 ps at ff_n40C_1v89 (unmet)

At ff_n40C_1v89 clk shows 28.1 ps of peak-to-peak error with the drivers running, against the stretch row's 20 ps, and the ring outputs 24.3 ps (`signoff sim` after commit d4bed2a). The drivers are strongest there, and vdd bounces by 983 mV on the shared pin. The ring outputs alone would miss the row even behind a perfect buffer, so a faster or stiffer buffer would not mend it. The fix lies outside the bench, in separate supply pins or on-chip decoupling for the ring, converter and buffer. On-chip decoupling has been tried (next section). Damped, it brings the error to 2.59 ps at ff and 1.61 ps at tt_025C_1v80, and it has not been run at ss_125C_1v71.

A trial deck ran the bench's ff deck with the drivers running for two beats (to 101.5 ns, build/aggr/trial_twobeats, plain ngspice on the netlists of the ff run). The first beat gave 26.9 ps at clk and 23.7 ps at the ring outputs, the second 24.2 and 23.9 ps, and both beats together 27.6 and 26.2 ps. The error's shape repeats from one beat to the next within a few picoseconds, so little settling is left in the window. The bench's own run read 28.1 ps over the same first beat, in a deck that differs only in its stop time, so a single figure carries 1 to 2 ps of numerical spread. Every beat is above 20 ps at ff.

## Attempts at ff_n40C_1v89

The first attempt gives the IP its own decoupling, a cell of stacked MIM between vdd and vss (spice/decap.spice, written by sizing/decap.py). The sizing script runs one pad driver from an ideal supply at ff_n40C_1v89, where it draws 1.03 pC a cycle, so the ten draw 10.3 pC. For the rails to sag by no more than 100 mV while the decoupling alone supplies one cycle, that needs 103 pF. The cell is 29 squares of 30 um, each a cap_mim_m3_1 with a cap_mim_m3_2 stacked on the same footprint, 105 pF in all. At a 32 um pitch it takes 0.030 mm2, about twice the ring's cell. With both package pins in series it resonates at 347 MHz, and by the script's estimate it brings the rails' impedance at 1025 MHz from 12.9 to 1.7 ohm.

The cell was placed between the on-chip rails of the bench's deck alone, not in the top, for these runs. Each run is `signoff sim benches/aggressor_sweep.toml aggressor --corner CORNER --out DIR -j 1`, from transistors with the extracted ring and the other blocks from their schematics. The bounce is each rail's against board ground, as the bench prints it, with the peak-to-peak voltage between the rails in parentheses (read from the run's traces).

| attempt | change | area | vdd bounce | error at ring outputs | error at clk | floor at clk | run folder | commit |
|---|---|---|---|---|---|---|---|---|
| 1, ff | 105 pF of ideal MIM | 0.030 mm2 | stopped at the drivers' first edge | | | | build/decap/att1_ideal_ff | 09b7efe |
| 1, ff | each layer in series with its plate's own 10 mOhm | 0.030 mm2 | 948 mV (21.5 mV) | 2.05 ps | 2.26 ps | 0.55 ps, check failed | build/decap/att1_ff | b1a986b |
| 1, ff | the same, with the bench's kick centred (entry on the floor below) | 0.030 mm2 | stopped at 4.9 ns | | | 0.22 ps, from the traces | build/decap/att1b_ff | 8adca8b |
| 1, ff | each layer through a 1 by 10 um strap (0.4 ohm) | 0.030 mm2 | 949 mV (20.4 mV) | 2.63 ps | 2.50 ps | 0.22 ps | build/decap/att1c_ff | 96bd1cc |
| 1, tt | the same | 0.030 mm2 | 647 mV (11.2 mV) | 0.98 ps | 0.96 ps | 0.21 ps, check failed | build/decap/att1c_tt | 96bd1cc |
| 1, ss | the same | 0.030 mm2 | 350 mV (6.9 mV) | 0.41 ps | 0.71 ps | 0.34 ps, check failed | build/decap/att1c_ss | 96bd1cc |
| 2, ff | each layer through 126 ohm of res_generic_po, 2.2 ohm for the cell | 0.030 mm2 | 940 mV (42.2 mV) | 2.76 ps | 2.59 ps | 0.14 ps | build/decap/att2_ff | 52a564e |
| 2, tt | the same | 0.030 mm2 | 644 mV (27.3 mV) | 1.66 ps | 1.61 ps | 0.13 ps | build/decap/att2_tt | 52a564e |
| 2, ss | the same | 0.030 mm2 | 349 mV | 0.99 ps | 1.82 ps | 0.17 ps | build/decap/att2_ss | 52a564e |
| 2 as drawn, ff | the same, with m3_2's resistor on its cap2m plate (entry below) | 0.030 mm2 | 939 mV (42.5 mV) | 2.40 ps | 2.64 ps | 0.16 ps | build/aggressor/ff_n40C_1v89 | dcbfe1d (the cell as drawn; the runs were made on its working tree before the commit) |
| 2 as drawn, tt | the same | 0.030 mm2 | 644 mV (27.7 mV) | 1.66 ps | 1.53 ps | 0.12 ps | build/aggressor/tt_025C_1v80 | dcbfe1d (the cell as drawn; the runs were made on its working tree before the commit) |
| 2 as drawn, ss | the same | 0.030 mm2 | 350 mV (24.1 mV) | 1.03 ps | 1.79 ps | 0.16 ps | build/aggressor/ss_125C_1v71 | dcbfe1d (the cell as drawn; the runs were made on its working tree before the commit) |

At ff_n40C_1v89 the decoupling brings clk's error from 28.1 to 2.50 ps, and the bench prints it, since its floor is under a tenth of it. The rails still move by some 950 mV against board ground, but together: between them the IP sees about 20 mV. At tt_025C_1v80 the error falls from 18.4 to 0.96 ps, but the floor of 0.21 ps is more than a tenth of that, so the bench fails its floor check and prints no figure. At ss_125C_1v71 it falls from 11.2 to 0.71 ps against a floor of 0.34 ps, and the check fails there too. The floor with the bank settled (entry below) is no longer a drift. The ring's period wanders by a few hundredths of a picosecond from cycle to cycle, and neither a cubic fit through the samples nor a quadratic fit over the window takes it out. The tt decks run again at a reltol of 1e-5 read a floor of 0.215 ps and 0.94 ps at clk with the drivers running (build/decap/trial_tt_reltol, plain ngspice on the netlists of the tt run), so the floor is not the integration's tolerance either. The 20 ns window holds exactly one count of the divider at N = 20, so the floor may be the divider's own current and load repeating with its count, but we did not confirm it.

Without the decoupling the floor at ff is 0.075 ps (entry on the floor below), a third of its value with it, so the cell seems to ring with the package at 347 MHz under the IP's own current. The second attempt damps it. Each layer reaches vss from its outer plate through 126 ohm of res_generic_po (w = 2 um, l = 5.26 um), so the cell has 2.2 ohm in series, half of sqrt(L/C) with both package pins. This raises the rails' impedance at 1 GHz, and so the error, but the floor fell further, to 0.14 ps at ff and 0.13 ps at tt. clk's error is 2.59 ps at ff_n40C_1v89 and 1.61 ps at tt_025C_1v80, and the bench passes its floor check and prints both. At ss_125C_1v71 it reads 1.82 ps with a floor of 0.17 ps (run in a separate checkout of commit 52a564e, same command, 734 s), so the row is met at every corner.

The second attempt is now part of the IP. spice/pll.spice places the cell between vdd and vss, so every deck built on the top (the model and loop benches) carries it, and the aggressor bench places it on the on-chip rails beside the blocks it wires itself. The model bench's free-run deck on the top with the cell, at ff_n40C_1v89, gave the same clk period within 0.25 ps as without it (plain ngspice on the netlists of `signoff sim` after commit 0c3dcfc, build/checks/decap_top). The ripple and spur benches wire their blocks on an ideal supply and leave the cell out, where it would only draw current from the source. A local supply behind a series element was the other candidate, and it would take a drop from the ring's headroom.

The ideal capacitors stopped ngspice at the drivers' first edge with "Timestep too small; trouble with node vdd", and so did a trial with gear integration. In the last step that converged both rails had jumped by some 33 mV together, and we did not look further. Each layer's own 10 mOhm in series let the first edge through, but a later run stopped at the sixth edge (4.9 ns). In the first attempt's last runs each layer reached its rail through a strap of its bottom plate's metal, 1 um wide and 10 um long, about 7 mOhm for the whole cell, which costs nothing at 1 GHz. The second attempt's poly resistors take its place.

## The stacked cell could not be drawn as netlisted

The second attempt's cell had cap_mim_m3_1 with capm on vdd and its met3 plate on a resistor to vss, and cap_mim_m3_2 with cap2m on vss and its met4 plate on a resistor to vdd. The kit's subcircuits take the top plate first and the bottom plate second (capm and met3 for m3_1, cap2m and met4 for m3_2), and magic's extraction of the kit's generated cells lists them in the same order. On one footprint, m3_1's capm is contacted through via3 to the met4 that forms m3_2's bottom plate. Drawn that way, met4 is vdd and m3_2's 126 ohm is shorted, so half of the cell would have run undamped against the package, as in the first attempt.

The shared met4 is now vdd for both layers, and each layer's resistor sits on its outer plate. m3_1 has capm on vdd and reaches vss from met3, and m3_2 has met4 on vdd and reaches vss from cap2m, which is contacted through via4 to met5. The sizes are unchanged (29 squares of 30 um, and 126 ohm of res_generic_po with w = 2 um and l = 5.26 um on each layer). One stacked pair of the kit's generated cells, drawn in a scratch folder (build/decap14/magic), passes magic's full DRC and extracts as `high vdd` for m3_2 and `vdd low` for m3_1, the nodes of the netlist. The generated m3_1 brings its met3 plate up to met4 through a via3 strip at one edge, which under m3_2's met4 plate shorts the lower layer, so the drawn cell has to leave that strip out. The pair has no resistors or routing yet, and the cell has no layout in the IP.

Each m3_2 still sits in series with its own resistor between the rails, only in the other order, and neither model has a terminal to a third node, so the schematic behaves the same. `make aggressor`'s command, run at the three corners at once, gives the same figures as `make aggressor` on commit 1aeea9c, which the datasheet carries (rows 2 as drawn, table above). Between the rails the IP sees 42.5 mV at ff_n40C_1v89, 27.7 mV at tt_025C_1v80 and 24.1 mV at ss_125C_1v71 (read from each run's traces).

## The floor carried the bank's slow settling

With the error down to 2 ps, the floor of 0.55 ps at ff_n40C_1v89 (run b1a986b above) was no longer under a tenth of the figure. A trial floor deck of 80 ns (build/decap/trial, plain ngspice on that run's netlists) showed the ring's period still creeping from 997.93 to 998.31 ps between 20 and 70 ns, while vctrl, the converter's outputs and the bias stood still. The ring's outputs run at a mean of vdd - 0.234 V at ff, but the kick started them at vdd - 0.3 V, so every bank MIM started 66 mV from its running charge. The plates of the switched-off bits go to vss through about 75 kOhm of res_xhigh_po, which takes tens of nanoseconds to remove that. A trial that started those plates at their running charge held the period within 0.1 ps from 20 ns on.

The bench now finds the ring's balanced level from an operating point of the same deck without the kick, with vctrl held by a source in that deck alone, and moves the whole kick so that n2, op and on start there. Each side of a symmetric pair carries half its tail current on average, so this is the outputs' running mean (1.6565 V at ff, against means of 1.655 and 1.657 V on op and on in the trial). The settling time before the window is now 30 ns. The floor with the decoupling fell to 0.22 ps at ff and 0.21 ps at tt. Without it, the bench in this form reads 26.6 ps at clk and 21.4 ps at the ring outputs at ff_n40C_1v89, with 977 mV of bounce on vdd and a floor of 0.075 ps (build/decap/final_ff, after commit 4000039), against 28.1 and 24.3 ps from the bench before.

## A deck with nothing between the rails stopped at its first step

A trial deck with the package but without the aggressors stopped at the first time point with "Timestep too small; initial timepoint: trouble with node vdd". Behind 1 nH the on-chip rails then carry only the junctions and wires of the IP. We did not look further. The floor run keeps the stopped aggressors in its deck, so that both runs see the same rails.

## The pads swing only 0.4 V

inv_16 is the kit's largest inverter, and 2 pF is about 140 times its input. At 1025 MHz it moves its pad between 0 and 0.40 V (trial deck, 20 to 30 ns after the start), and the pads sit near ground because the NMOS is stronger than the high-threshold PMOS. This is the aggressor that the specification names, so it is kept. A full-swing pad at this frequency would need several inv_16 in parallel, which would disturb the rails more.

## vctrl started at 0.65 V at ff_n40C_1v89 with the two-stage buffer

With the two-stage output buffer, `make aggressor` at commit 9c24977 read 2.58 ps at tt_025C_1v80 and 2.37 ps at ss_125C_1v71, but stopped at ff_n40C_1v89 with 17 ring edges in the floor's 20 ns window. The ring ran at 800 MHz instead of 1000. At that corner the operating point with the whole divider on the buffer's idle clk defeated gmin and source stepping, and ngspice fell back to a transient operating point, which dropped the `.ic` that holds vctrl on the filter's capacitors, so vctrl started at 0.65 V instead of 0.956 V. Removing the ring's starting levels or changing the convergence options (gmin, itl1, itl6, srcsteps, reltol, rshunt) did not make the operating point converge. Each run now holds vctrl with a source through a switch that opens 1 ps into the run. In the same deck at ff_n40C_1v89 the fallback still runs, but vctrl starts at 0.956 V and the ring's outputs at their balanced level.
