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
