# Ripple bench: failures of the bench and of the design

Each entry gives what was seen, the cause and the fix. Figures are from the schematic. The bench runs are `signoff sim` on a scratch configuration that includes the locked limits and benches/ripple.toml, with run folders under build/ripple_try/. Trial decks in build/ripple_try/exp/ used netlists that signoff wrote at tt_025C_1v80.

## Ring supply gain at the ripple frequencies (design, unmet)

The ring's supply gain that 20 mV of ripple sees is far above the one that fresh operating points at plus and minus 1 % of vdd give. The bench fits the phase of the ring's edges and the buffer's delay at each ripple frequency. The table gives the ring's gain in %/% and the buffer's delay sensitivity in ps/V (ripple bench on the schematic, run folders run_tt, run_ss and run_ff, started at commits 476cb06, b7e34e0 and 028423f with the circuits of c2615da).

| ripple | tt ring | tt buffer | ss ring | ss buffer | ff ring | ff buffer |
|---|---|---|---|---|---|---|
| DC | -0.024 | 39.8 | 0.010 | -81.5 | -0.059 | 65.8 |
| 10 MHz | 0.174 | 21.9 | 0.127 | 79.6 | 0.222 | 33.3 |
| 30 MHz | 0.503 | 13.1 | 0.356 | 81.6 | 0.623 | 38.8 |
| 100 MHz | 0.706 | 13.5 | 0.483 | 94.8 | 0.929 | 35.7 |
| 300 MHz | 0.752 | 21.7 | 0.560 | 104.9 | 0.926 | 30.7 |

The DC ring gain comes from fresh operating points at 0.99 and 1.01 of vdd with the divider as load, the DC buffer figure from 5 ns supply plateaus, both as the parameter file defines them. Gains at the ripple frequencies are sizes, without sign.

The time interval error at 100 MHz is 24.3, 21.7 and 30.0 ps peak to peak at clk at tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89, against the specification's 20 ps. At the ring outputs it is already 24.2, 18.0 and 30.2 ps, so the ring's share sets the miss. The buffer adds 0.27 ps of peak delay swing at tt and 0.71 ps at ff. At ss it adds 1.9 ps peak, and its swing falls within 15 degrees of the ring's part there, so it raises the error from 18.0 to 21.7 ps.

At DC the ring's own supply path and the paths through the converter and the bias nearly cancel. A hand split at tt, with separate supplies and vctrl from a source (band 3 at 0.992 V, before the filter's C2 went to 1.0 pF), gave +0.088 %/% for the ring's supply alone, -0.043 %/% for the converter's and -0.050 %/% for the bias's. Above about 1 MHz the bias lines behind their 25 kHz filters no longer take part, and the ripple reaches the tail lines and vctrl capacitively instead. An AC analysis of the bench's circuit at its operating point at tt (ring at rest, vctrl held by the filter) gives the share of the ripple on each node, with the supply of one block at a time carrying it:

| supply with ripple | vtm at 10 MHz | vtx at 10 MHz | vctrl at 10 MHz | vtm at 100 MHz | vtx at 100 MHz | vctrl at 100 MHz |
|---|---|---|---|---|---|---|
| converter (v2i) | 0.66 % | 3.53 % | 1.56 % | 4.70 % | 7.60 % | 2.29 % |
| ring | 0.12 % | 0.90 % | 0.00 % | 2.49 % | 3.10 % | 0.00 % |
| loop filter (lpf) | 0.12 % | 0.27 % | 3.05 % | 0.02 % | 0.07 % | 4.42 % |
| bias, buffer | 0.01 % or less | 0.01 % or less | 0.01 % or less | 0.01 % or less | 0.01 % or less | 0.01 % or less |
| all | 0.61 % | 4.04 % | 4.61 % | 7.17 % | 10.41 % | 6.71 % |

Weighting the tail lines with the ring's frequency against vtm and vtx (tail gates from sources at that operating point, where the ring runs at 1233 MHz) and adding the ring and buffer supply alone (0.12 %/% there) gives 0.17 %/% at 10 MHz, as measured, but only 0.39 %/% at 100 MHz. The split is therefore only qualitative above 10 MHz. It puts most of the gain on the converter's own coupling into vtm and vtx, then the ring's, with the filter's preset switch as the main way onto vctrl.

Not mended, because the circuits are outside this bench. What we would try, in this order:
1. Keep the converter's supply off vtm and vtx above its bandwidth: cascode the PMOS sources XMpt and XMpo, so that their drain junctions to the n-well and their gate-drain overlap no longer face vdd.
2. Check the ring tails' gate-drain overlap from sm and sx, which follow the ring's common mode and so vdd, and the filter's PMOS preset switch, whose n-well junction sits on vctrl. The smaller C2 (1.0 pF) raised the share that reaches vctrl.
3. A MIM from vtm and vtx to vss lowers the coupled ripple but adds to the oscillator's lag behind vctrl and costs phase margin, so it must be traded against the loop rows.
4. Judge the ring's supply sensitivity with supply ripple at 10 to 300 MHz as well as with fresh operating points, so that the figure the model takes is the one ripple sees.

The attempts below found the main path elsewhere, in the converter's cross-current mirror.

## Attempts on ripple_tie

### Where the ripple enters

Each trial was first judged on a screening deck, a short form of the ripple bench's 100 MHz run at tt_025C_1v80 on the extracted ring (band 2, vctrl 0.993 V). It has the bench's circuit without the divider (15 fF on clk in its place), settles for 200 ns at a 20 ps step and then measures three ripple periods at the 2 ps step and reltol 1e-5, with the bench's own edge and TIE code. For the trials below a block or a device group was moved to a quiet 1.8 V supply while the rest kept the ripple. The screening decks and their results stay in the working folder and are not committed. On the unchanged circuit the deck reads 23.66 ps at the ring outputs, against 23.81 ps in the bench's run, so it ranks trials well enough.

| trial (screening deck, tt_025C_1v80) | TIE at the ring outputs, peak to peak |
|---|---|
| unchanged | 23.7 ps |
| ripple on the converter's supply alone | 20.5 ps |
| ripple on every supply but the converter's | 3.1 ps |
| XMpx and XMpo on a quiet supply | 7.3 ps |
| XMpb, XMpr, XMpt and XCfp on a quiet supply | 25.5 ps |
| XMpt without its drain junction | 23.9 ps |
| XMpo without its drain junction | 23.2 ps |
| XMib and XMsx without their drain junctions | 18.1 ps |

The converter's own supply therefore gives nearly all of the error, and within it the cross-current mirror XMpx and XMpo. Its gate node px had the drains of XMib and XMsx on it, whose junctions and gate-drain overlaps are all capacitance to quiet nodes. When vdd moves, px must move with it, so XMpx delivers that capacitance's charging current on top of its DC current, and XMpo copies it into the vtx diode at 1:1. The ring's frequency falls as its cross current rises, so this path acts in full. The main path through XMpt, whose drain junction was the first suspect, hardly matters, and its share partly cancels the rest (25.5 ps with it quiet). A PMOS mirror gate with capacitance to vss is the same fault as a mirror gate filtered to vss.

### Attempt 1: PMOS cascodes on XMpt and XMpo (reverted)

PMOS cascodes (w=5 l=0.5, six fingers for vtm and two for vtx) were placed between XMpt, XMpo and the two diodes. Their gate was held at vss through 200 kOhm of res_high_po and to vdd by a 9.8 pF MIM, so that it follows the supply above about 80 kHz and the sources' drain junctions and overlaps no longer face the ripple. The screening deck read 22.3 ps against 23.7 ps, with the oscillator 2.3 % faster at the same vctrl. The drains of XMpt and XMpo are not where the ripple enters, so the gain is small. The cascode also takes headroom that the PMOS sources do not have, because pfet_01v8 at these densities needs a source-gate voltage of 1.27 V at tt (pb sits at 0.53 V), and at 1.71 V and -40 C the source and its cascode would share about 0.6 V. The change was reverted without a bench run.

### Attempt 2: NMOS cascode under px (kept)

An lvt cascode XMnc (w=20 l=0.35) was placed between px and the drains of XMib and XMsx (node pn), so that the only device capacitance left on px was the cascode's small drain and the PMOS gates. Its gate vn sat 30 kOhm of res_high_po above vr in XMpr's 10 uA, and a 1.8 pF MIM held vn (and through the resistor vr) against XMpr's drain junction and the cascode's overlap. vr and its current stayed as they were. XMib kept 0.18 V across it at tt, 0.14 V at ss and -40 C with vctrl at 0.6 V and 0.09 V with vctrl at 1.25 V, where it carries least current and runs in weak inversion (4 kT/q is 80 mV at -40 C). The cascode kept 0.20 to 0.22 V there (screening settles at ss_125C_1v71 with -40 C and 1.71 V). pn has no slow node and px lost capacitance, so the oscillator's lag behind vctrl should not have grown, but the model bench that measures it was not run on this change. The screening deck read 7.7 ps at tt and 9.7 ps at ff_n40C_1v89 (band 5, vctrl 0.9 V), against 23.7 and 30.4 ps before.

The ripple bench on the extracted ring confirms it at the worst corner. The row's other two corners were not run on the bench.

| figure at ff_n40C_1v89 | before, schematic ring | attempt 2, extracted ring |
|---|---|---|
| TIE at clk, 100 MHz, peak to peak | 30.0 ps | 8.58 ps |
| TIE at the ring outputs | 30.2 ps | 9.58 ps |
| ring gain at 10 MHz | 0.222 %/% | 0.041 %/% |
| ring gain at 30 MHz | 0.623 %/% | 0.114 %/% |
| ring gain at 100 MHz | 0.929 %/% | 0.285 %/% |
| ring gain at 300 MHz | 0.926 %/% | 0.521 %/% |
| ring gain at DC | -0.059 %/% | -0.019 %/% |

The right-hand column is one ripple bench run, `signoff sim signoff/armoredring.toml ripple --corner ff_n40C_1v89 --out build/converter/att1_ripple_ff -j 2` on the circuit of commit 39d24bf (band 5 at 0.962 V). It took 40 minutes beside other work on the machine. The screening deck at tt_025C_1v80 reads 7.7 ps at the ring outputs with the change, against 23.7 ps without it.

With the ring's part down to a third, the buffer's delay swing is no longer small beside it. fm_model_agreement at ff reads 75.2 % from the DC gains (89.8 % before), and 30.2 % with the gains fitted at each ripple frequency (13.7 % before), so the quadrature sum of the ring's and the buffer's parts now matters more than it did (see the section on quadrature below).

The ring bench at ss_125C_1v71 (`signoff sim signoff/armoredring.toml ring --corner ss_125C_1v71 --samples 0 --out build/converter/att2_ring_ss -j 2`, same circuit, extracted ring) held every row at ss_125C_1v71 itself but made the cold crossing worse. The earlier figures come from a ring bench run at ss_125C_1v71 on the same extracted ring before the change.

| ring bench figure | ss_125C_1v71 before | ss_125C_1v71 with the cascode | ss at -40 C before | ss at -40 C with the cascode |
|---|---|---|---|---|
| kvco_ratio_max | 1.234 | 1.235 | 1.429 | 1.484 |
| band 0 Kvco, top slice | | | 474 MHz/V | 460 MHz/V |
| tuning_min_pct | 30.8 | 30.7 | 47.8 | 47.3 |
| step_max_pct | 15.3 | 15.3 | 15.9 | 15.8 |
| overlap_min_pct | 50.9 | 50.9 | 66.6 | 66.3 |
| supply_sens_max | 0.033 | 0.053 | 0.076 | 0.028 |
| fmin_mhz | 215.3 | 217.7 | 230.5 | 234.2 |
| fmax_mhz (band 0 reach) | 1051.0 | 1060.7 | 1269.9 | 1284.0 |
| swing_min_v | 0.417 | 0.413 | 0.227 | 0.223 |

At -40 C and vctrl 1.25 V, XMib carries its least current with 0.09 V across it instead of about 0.33 V, and its threshold rises with the lower drain voltage. A DC sweep of the converter at ss_125C_1v71, -40 C and 1.71 V, with an 80 um tail on each line, shows the cross tail current falling by 12.0 uA over the top 50 mV slice against 12.4 uA before, 3 % less, which is the fall of band 0's top-slice gain above. The cascode was first reverted for that reason. It is kept in the end, because ripple_tie is a binding row of the specification, which the cascode meets with room at its worst corner, while the Kvco linearity at the cold crossing is a budget of the architecture that was already missed and moves from 1.43 to 1.48. The loop's rows that the linearity protects (bandwidth for every N with the local gain, phase margin) are judged by the model at the corners. The runs of the kept circuit are listed after attempt 3.

### Attempt 3: more headroom for XMib under the cascode (not run on the bench)

To give XMib its drain voltage back, the cascode gate was lifted further (40, 45, 50 and 60 kOhm above vr instead of 30), XMsx was moved back onto px, and XMpx and XMpo were doubled in width to raise px. The same DC sweep judged each. The top slice came to 12.1 to 12.2 uA against 12.4 uA before every change, and the whole curve stayed 1 to 6 uA low. At 60 kOhm the cascode's gate would sit about 0.6 V above vr, which by the operating point at 30 kOhm takes the cascode out of saturation at tt, so it would stop shielding px. With the cascode gate held by an ideal source in the sweep (XMpr back on vr), the top slice comes back to 12.4 uA only with the gate at 1.25 V or more at -40 C. There the cascode has left saturation at that crossing, and at tt it would keep under 0.1 V, so it would no longer shield px where the ripple row is judged. Taken from XMpr through a resistor, that gate voltage also starves XMpr and moves vr. None of these restores the cold crossing, so none went to the ring bench.

The third item of the list above, a MIM from vtm and vtx to vss, was not tried. The converter's own path through px is the one to close, and a MIM on vtx would have to be large enough to add to the oscillator's lag, which costs phase margin.

A way to meet ripple_tie without the cost at the cold crossing would be a cascode whose drain voltage on XMib is set at every corner rather than from vr, or a steering centre re-fitted with the cascode in place. Neither was tried.

### The kept circuit

The kept converter (commit a67e95c on main, with the clock gate and its pin on clk as in the top) was run on the extracted ring as follows.

| run | corner | figures |
|---|---|---|
| ripple bench, build/lead/ripple_tt2 | tt_025C_1v80 | TIE at clk 7.04 ps (ring outputs 7.58 ps), fm_error_pct 16.4 %, worst at 300 MHz where the model reads 16 % low; ring gain 0.053, 0.067, 0.222 and 0.433 %/% at 10, 30, 100 and 300 MHz |
| ring bench, build/lead/ring_tt and build/lead/ring_ff | tt_025C_1v80, ff_n40C_1v89 and their crossing rows | every binding ring row held; Kvco max/min 1.222 at tt and 1.209 at ff, 1.256 at ff, 125 C and 1.71 V |
| model bench, build/lead/model_ff | ff_n40C_1v89 | bandwidth 1.91 to 2.36 MHz, phase margin 57.6 degrees, step agreement 3.4 %, relock 9.1 us |

The ripple bench at tt took 42 minutes beside three other benches, most of it in the new supply-ramp run. The ripple bench at ss_125C_1v71 and the model bench at tt_025C_1v80 and ss_125C_1v71 were not run on the kept circuit before the clean-clone CI run.

## Model prediction from the DC gains (design, unmet)

The model's frequency-modulation prediction uses the gains as the parameter file defines them, measured in the same bench run (the DC row of the table above). It reads 66 to 95 % under the transistors at every ripple frequency and corner, and fm_error_pct is 94.6, 92.0 and 89.8 % at tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89, worst at 30 MHz each time. The cause is the ring gain above. The same model with the gains fitted at each ripple frequency in the same runs agrees within 3.5 % at tt, 17.0 % at ss and 13.7 % at ff (printed as fm_error_fitted_gains_pct). That shows that the cycle averaging holds and that nearly all of the miss is the gain. The model needs either a ring whose gain is flat with frequency or a supply gain measured at the ripple frequencies.

## Ring and buffer parts out of quadrature (model form)

The model adds the ring's and the buffer's edge errors in quadrature, which holds while the ring's frequency follows the supply at once. The ring's part of the error instead turns by 167 degrees at tt and 191 degrees at ss from 10 to 300 MHz, so at ss_125C_1v71 and 100 MHz the buffer's delay swing (1.9 ps) lies within 15 degrees of the ring's (9.0 ps) and adds to it. The clk error there is 10.8 ps peak against 9.2 ps in quadrature, and the model with fitted gains reads 15 % low at 100 MHz and 17 % low at 300 MHz. Carrying the phase of both gains would remove this part of the error.

## Slow nodes after the ring starts (bench)

A 200 ns run at the 2 ps step, started from the ring's `.ic` with no ripple, still drifted over its last 100 ns: the buffer's delay by 3.2 ps and the ring's period by 0.036 ps. That gave 1.9 ps of time interval error at clk with no ripple at all, and the run took 644 s. Two slow nodes cause it. The bank's floating midpoints settle through 90 kOhm (about 50 ns), and the buffer's self-bias settles in about 27 ns. Each run now settles for 300 ns at a 20 ps step and reltol 1e-3 with its own ripple already on, and the measuring run starts from every node voltage at the end of it (`.ic` without `uic`, so the devices' internal body nodes solve themselves). In a trial with no ripple the delay then moved by 1 fs and the period by 0.5 fs over 50 ns.

## Cost of the divider (bench)

The divider has 338 transistors against 145 in the other blocks, and at a 2 ps step it raised the cost of a step from about 2.5 ms to 7 ms (ngspice, one thread). It stays, because it is the clock's load in the top. To stay near 15 minutes a corner the measuring windows hold one ripple period at 10 MHz, two at 30 MHz, five at 100 MHz and ten at 300 MHz, and the zero-ripple window is 50 ns.

## Straight-line edge times (measurement)

Linear interpolation between the two samples around a clk crossing moved edges by up to 0.5 fs at the 2 ps step and read a zero-ripple floor of 0.61 fs against 0.21 fs. The edge times are now solved on a cubic through four samples.

## Ideal clock from the end edges (measurement)

Taking the ideal clock's period from the first and last edges tilts the time interval error whenever the two ends sit at different phases of the ripple. A least-squares line still tilts by a few percent of the ripple's amplitude, because a sine over whole periods correlates with a ramp. The ideal clock is now fitted together with a sine at the ripple frequency, and the sine stays in the error.

## Fit over one ripple period (bench)

The period fit first required the edges to span a whole ripple period. The edges inside one period at 10 MHz span 98 ns, and the fit raised an error on the 10 MHz data of the first run at tt, which was stopped and started again. The fit now takes 0.9 of a period or more.
