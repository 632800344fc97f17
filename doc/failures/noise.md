# Ring phase noise: method and failures

## Method

ngspice has no periodic noise analysis and its devices are silent in transient, so the ring's phase noise is an estimate. We combine the impulse sensitivity function (ISF, Gamma) of one output, measured with charge kicks in a transient, with device noise from `.noise` at the bias points that the cycle visits, and add them up by Hajimiri and Lee's relation. `benches/ringnoise.py` does this for the oscillator as the ring bench builds it (bias, converter, ring with its bank, output buffer as load) at one band and control voltage. The model bench calls it at the N = 20 lock point of every corner, and the arithmetic lives in `armoredring/isf.py`.

**Impulse sensitivity.** One transient carries 32 kicks of 2 fC into op, four periods apart, each at a different phase of its cycle (golden-ratio steps, so that any leading part of the train covers the cycle), followed by 8 kicks into on. A kick is a trapezoid of current 1.5 % of the period wide. The same deck runs once with the kicks at zero, so both runs share their breakpoints and stay identical up to the first kick. The zero crossings of op minus on give the edge delay of the kicked run against the unkicked one, and each kick's step is the change in the mean delay between the settled windows before and after it, two periods after the kick. Then Gamma = -2 pi dt / T * qmax / dq (an earlier edge is a phase advance). isf_rms and isf_dc come from the trapezoid rule over the sorted phases. The bench checks the result three ways:

- the first 12 kicks are repeated at 4 fC, and Gamma must move by less than a tenth of its peak;
- the kicks into on must match Gamma at op half a period later;
- the edge delays inside every settled window must stay flat (settle_ps).

**qmax.** qmax is the node capacitance times the peak-to-peak swing of v(op). The capacitance is the kick's charge over the step it leaves in v(op) against the unkicked run (moved by the phase that earlier kicks gained), median over the kicks. The load discharges the node a little during the kick, so this reads a few percent high. Note that the estimate depends only on Gamma / qmax, which the kicks measure directly, so the choice of qmax scales Gamma and qmax together and leaves the phase noise unchanged.

**Noise of the stage itself.** One instance of the stage that drives op and on is fed from the same bias and converter, with its inputs and outputs held by sources at the voltages of 16 points through the cycle. `.noise` gives each generator's share of the short-circuit current at op, at on and at the two together, and the last one sets the sign of on against op. The current of each generator at the two outputs is weighted by Gamma at op and at on (Gamma at on is Gamma at op half a period later, which the on kicks check). A white generator counts the cycle mean of the square of that weighted sum, and a 1/f generator the square of its cycle mean, because only the cycle average turns baseband noise into phase. Three stages give three times this.

**Noise of the tail bias.** The converter's and the bias's generators move all six tails at once through vtm and vtx, and the tails' gate load filters them far below f0. We take their noise on the two lines from `.noise` with the whole oscillator at its operating point (with the sign of vtx against vtm from the noise of the sum), and turn it into frequency noise with the ring's gain on each line. The gains come from two short transients with 1 uA into vtm and into vtx, which move both lines. This path counts at baseband only.

**Checks on the chain.** The held stage and Gamma predict the frequency steps of the two nudges (1 uA into vtm, 1 uA into vtx) from the held outputs' operating-point currents, and the transients simulate them. The ratios are printed as held_over_main and held_over_cross, and the bench fails outside 0.5 to 2. The sum of the generators in every `.noise` file must equal ngspice's total.

**Fit and parameter file.** The weighted sum N(f) is fitted with W + F / f between 100 kHz and 10 MHz and folded into one output's figures, so that the model's form

L(f) = nodes (isf_rms^2 white + isf_dc^2 flicker / f) / (2 qmax^2 (2 pi f)^2)

with nodes = 6 gives the sum back: white_a2_hz = W / (6 isf_rms^2) and flicker_a2 = F / (6 isf_dc^2). Gamma of one output of a symmetric differential stage averages to nearly zero, so isf_dc is small and flicker_a2 is large. Only their product is used, and it carries the tails' 1/f noise, which reaches the phase by moving the frequency rather than through isf_dc of the node. The bench also prints the node's own noise (node_white_a2_hz and node_flicker_a2, the cycle mean at op) and the level read straight from N(f) at 100 kHz and 1 MHz (pn_100khz_direct_dbc, pn_1mhz_direct_dbc), which differ from the fit by up to about 1 dB.

## Results

Schematic of bias, converter, ring and buffer at commit 9ae9420, each corner at the band and control voltage where the controller's rule puts the N = 20 lock point (largest margin min(f_t / f_low, f_high / f_t), then vctrl for 1000 MHz), run by `signoff sim` with a scratch configuration that calls `python3 benches/ringnoise.py BAND VCTRL`. The phase noise is an estimate, given at 1 GHz from the fitted parameters, with the level read straight from the weighted sum in parentheses.

| corner | band, vctrl | f0 (MHz) | qmax (fC) | isf_rms | isf_dc | white_a2_hz | flicker_a2 | L at 100 kHz (dBc/Hz) | L at 1 MHz (dBc/Hz) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 3, 0.987 V | 999.5 | 63.6 | 0.264 | 0.00130 | 7.29e-21 | 2.32e-10 | -50.8 (-51.3) | -77.7 (-77.3) |
| ss_125C_1v71 | 0, 0.763 V | 999.3 | 96.9 | 0.340 | 0.00103 | 1.09e-20 | 7.51e-10 | -51.3 (-51.8) | -77.8 (-77.3) |
| ff_n40C_1v89 | 6, 0.904 V | 999.8 | 60.2 | 0.239 | 0.00157 | 8.77e-21 | 2.19e-10 | -49.1 (-49.6) | -76.6 (-76.2) |

The checks in the same runs: Gamma moved by 0.4 to 1.3 % of its peak when the kick doubled, the on kicks matched Gamma at op to 0.8 to 4 % of its rms, the held stage predicted the vtm and vtx nudges at 1.05 to 1.06 and 0.99 to 1.01 of their simulated steps, and the fit missed by 19 to 23 % at its worst point. The tail bias carries 98 % of the weighted noise at both offsets. A corner took 147 to 203 s on one thread while the machine ran six to seven other simulations.

### Tail-bias noise by path

Each generator's noise on vtm and vtx goes through the two line gains on its own, so the tail-bias term can be split by path. The table gives the shares of the whole weighted sum for the schematic at commit b4f91be, tt_025C_1v80, band 3 at 0.979 V (the N = 20 lock point). The static lines carry no control signal: ibias into the sinks, and pb into XMpt and XMpr. The control path is the diodes XMdx and XMdm with the copy XMcx, and the cross-current mirror XMpx and XMpo.

| path | 100 kHz | 1 MHz |
|---|---|---|
| reference sink and its diode (XMsp, XMpb), static | 29.8 % | 39.7 % |
| drains of the sinks XMsa, XMsb, XMsx, static | 10.0 % | 12.6 % |
| bias core, XMd, XMpt and XMpr, static | 1.5 % | 3.3 % |
| control diodes XMdx, XMdm, XMcx | 52.8 % | 35.9 % |
| cross-current mirror XMpx, XMpo | 4.3 % | 5.9 % |
| rest of the converter, and the ring's own devices | 1.6 % | 2.6 % |

The static lines give 41 % at 100 kHz and 56 % at 1 MHz, and the control path 57 % and 42 %. Note that the bias core hardly shows. Its noise moves ibias, which raises every sink at once: vtm rises through XMsp and pb, vtx through XMsx, and the two lines pull the frequency in opposite directions. The net is under 1 % of the sum, where either line alone would carry 74 to 131 % of it. XMsp's own noise reaches only pb, so it gets no such help.

## Failures on the way

### Last kick of the linearity run misread

The double-size run stopped four periods after its last kick. The last window then ran into the final steps before the stop time, which ngspice takes coarsely, and one edge read 1.2 ps off, so that kick's Gamma moved by 18 % of the peak and the linearity check failed. Both kicked runs now run a period longer than their last window, and edges in the final period of a run are left out.

### Interpolated Gamma read its rms low

Integrating the square of the linear interpolant of 32 samples of a sine read the rms 0.3 % low, because the interpolant cuts the peaks. The trapezoid rule on the sampled Gamma squared is exact for a uniformly sampled sine, and the bench now uses it.

### Tail bias read at half its weight through the held stage

At first every generator was weighted through the held stage, including the converter's and the bias's. Their flicker dominated, but the result was 0.42 to 0.54 times (in power) what the bias lines give at tt_025C_1v80. `.noise` only reports the size of each transfer. The tail bias steers current between the main and cross-coupled pairs, so its current into op changes sign through the cycle, and the cycle mean of the sizes is wrong. The held stage itself is right: with signed operating-point currents it predicts the vtm and vtx nudges to within a few percent. The tail bias now goes through the measured line gains, and only the stage's own generators (loads, pairs, tails) go through the held stage, whose 1/f sources keep their sign through the cycle.

### Held currents lost in the log

The held stage's operating-point currents were echoed into the ngspice log and read back from it. On the re-sized ring a few bias points needed gmin stepping, and ngspice's note about it, written on stderr, landed in the middle of an echoed line, so the bench failed at tt_025C_1v80 for want of one current. The currents now go to a file of their own, and every line of it must parse.

### Converter nudge dropped as a check

A third nudge, 0.2 uA into the converter's input, was predicted at 0.71 to 0.95 of its simulated step while the vtm and vtx nudges agreed within 6 %. It moves both lines the same way, and their gains have opposite signs, so its step is a small difference of two large terms and magnifies their errors. It was dropped.

### White plus 1/f fits loosely

The tail bias's noise falls off above a few megahertz, where the tails' gate capacitance and the converter's diodes form a pole, so N(f) is not quite white plus 1/f. Between 100 kHz and 10 MHz the fit misses by 21 to 28 % of the value at its worst point. The bench fails only above 50 %, as a guard against garbled input, and prints the residual and the direct levels beside the fitted ones.

### Ring over its phase-noise budget

Without the bias line filters, the estimate misses the ring's budget of -91 dBc/Hz at 1 MHz by 13.2 to 14.4 dB, worst at ff_n40C_1v89, and its 100 kHz budget of -60.5 dBc/Hz by 9.2 to 11.4 dB. About 98 % of it comes from the tail bias, which every tail copies at once at about eight times the diode's width. By path (see Tail-bias noise by path) the static lines give 41 to 56 %, mostly the reference sink XMsp and its diode XMpb, and the control diodes XMdx, XMdm and XMcx give 36 to 53 %. The ring's own devices give about 2 %. A filter on vtm and vtx would help only above its pole, which must stay well above the 2 MHz loop bandwidth, so we filter the static lines instead (below). The control diodes need longer mirror devices, whose 1/f current noise falls as 1/L^2 at a fixed current, or a smaller mirror ratio.

### Filtered bias lines

The static lines can be low-passed inside the converter, because they carry only gate current: a res_high_po in series with the gate line and a MIM to the devices' own rail. We tried four forms at tt_025C_1v80, band 3 at 0.979 V, each on a copy of commit b4f91be, run by `signoff sim` with a scratch configuration whose command bench (bias, v2i, ring, outbuf) calls `measure` in benches/ringnoise.py. The phase noise is an estimate at 1 GHz from the fitted parameters, with the direct level in parentheses. The random-jitter estimate comes from `python3 -m armoredring.model` on the parameter file of the model bench's tt_025C_1v80 run, with the new ring_noise entry put in, worst over N = 10 to 20.

| form | L at 100 kHz (dBc/Hz) | L at 1 MHz (dBc/Hz) | random jitter, estimate (ps) | kept |
|---|---|---|---|---|
| no filter | -50.5 (-51.1) | -77.4 (-77.0) | 29.1 | |
| A: all four sinks and pb, 5 pF each, 75 kHz | -49.2 (-50.9) | -78.1 (-78.5) | 25.1 | no |
| B: as A with 12.8 pF, 25 kHz | -50.9 (-50.2) | -79.1 (-79.2) | 23.2 | no |
| C: XMsp ahead of the filter, 12.8 pF, 25 kHz | -51.0 (-50.5) | -79.1 (-79.2) | 23.2 | no |
| D: as C with 24 pF on the sink line | -51.4 (-51.2) | -79.3 (-79.2) | 22.9 | yes |

Form A fails the bench. Above its 75 kHz pole the filtered noise falls as 1/f^2, so the weighted sum is no longer white plus 1/f and the fit missed by 55 %, over the 50 % guard (its figures above were read with the guard opened). Its 300 kOhm resistors also put more 4kTR on the gates at 100 kHz than they took away. Forms B and C have a pole at 25 kHz and a 12.8 pF MIM on each line. The reference sink's share at 1 MHz drops to nothing, but at 100 kHz the resistor on the sink line takes a third of the sum. In B the bias core also loses part of its cancellation (from 0.6 to 5.5 % of the sum at 100 kHz), because its noise reaches vtm through two poles (the sink line, then pb) and vtx through one. C feeds XMsp ahead of the sink filter, so both paths see one pole each. D keeps that and gives the sink line 24 pF and 249 kOhm, because that resistor's noise reaches vtx with nothing to cancel it. The two poles must stay equal, and they track over the corners, since each is a res_high_po against a MIM that holds most of the capacitance.

Form D is in the converter, sized in sizing/v2i.py. The operating point of bias, converter and ring is the same with it as without it to within 1e-8 % (vtm, vtx and all six tail currents, band 3 at 0.6, 0.979 and 1.25 V at tt_025C_1v80, band 0 at 0.6, 0.763 and 1.25 V at ss_125C_1v71), because the kit's devices draw no gate current here, and f0 at the lock points moved by 1 ppm. The ring bench at tt_025C_1v80 with its two crossings gives every row as before to within 0.2 %, the one already missed among them (Kvco linearity at the slow and cold crossing, 1.280) included. It was not rerun at ss_125C_1v71 or ff_n40C_1v89. The table compares the deck with and without it at the N = 20 lock points of tt_025C_1v80 and ff_n40C_1v89 (band 6 at 0.904 V).

| corner | L at 100 kHz, without | with | L at 1 MHz, without | with |
|---|---|---|---|---|
| tt_025C_1v80 | -50.5 (-51.1) | -51.4 (-51.2) | -77.4 (-77.0) | -79.3 (-79.2) |
| ff_n40C_1v89 | -49.1 (-49.6) | -49.8 (-49.5) | -76.6 (-76.2) | -78.2 (-78.2) |

With the filter in, the control diodes XMdx, XMdm and XMcx give 53 to 55 % of the sum at 100 kHz and 59 to 64 % at 1 MHz, the sink drains 9 to 10 % and 18 to 21 %, and the filter resistors 27 to 30 % and about 2 %. The ring stays 11.7 to 12.8 dB over its budget at 1 MHz and 9.1 to 10.7 dB at 100 kHz, worst at ff_n40C_1v89.

The price is start-up. Both filtered lines start from zero when pwr_en is asserted. A transient of bias, converter and the six tails from pwr_en gives these settling times of the slower tail:

| corner | within 1 % | within 0.1 % |
|---|---|---|
| tt_025C_1v80, no filter | 0.3 us | 0.9 us |
| tt_025C_1v80 | 51 us | 68 us |
| ss_125C_1v71 | 64 us | 84 us |

The sequencer waits 64 reference cycles (1.28 us) after pwr_en before the cold calibration, and at that point the filtered tails carry no current yet. With this filter the wait must be about 90 us (4500 cycles, more than its 9-bit timer holds), or the calibration counts a ring that has not started.

### Longer control diodes and tails

XMdx, XMdm, XMcx and the ring's tails were tried at L = 1.5 um with 1.5 times the width (2.25 times the gate area at the same mirror ratio), without the filter, on a copy of commit b4f91be at tt_025C_1v80, band 3 at 0.979 V. The estimate was -52.0 (-52.6) dBc/Hz at 100 kHz and -78.5 (-77.8) dBc/Hz at 1 MHz, and 26.1 ps of random jitter (model estimate). The line gains moved (2.77 and -3.37 GHz/V against 3.26 and -2.92), and the bias core's cancellation with them, so it came back at 17 to 23 % of the sum. It was not kept: it changes the ring's tails, so the ring bench rows at the three corners and the vtm and vtx poles must be rerun first, and they were not.

### Wider diode branch

Every tail copies the converter's diode branch (XMdm, XMdx and XMcx, fed by XMpt and XMpo), and with 240 um of tail on 9.67 um of diode each line copied it about 24.8 times. We widened the whole branch four times at the same length and current density. XMpt went from 18 to 72 fingers (720 uA), XMpo from 6 to 24 fingers, so the cross-current mirror is now 1:4, and XMdm, XMdx and XMcx from one to four fingers of 9.67 um. The branch's own 1/f current grows four times while its gain into the tails falls four times, so its noise at the tails falls by four in power. The steering pair, XMpx, the sinks and the filters are unchanged, and they reach the tails with the same gain as before. XMpt's gates add 5.5 pF to the PMOS bias line, so that line's MIM went from 12.8 to 7.2 pF to hold its 25 kHz pole. Four is the largest factor that the power limit leaves room for (see the cost below). The sizes come from sizing/v2i.py, and the change is commit 2af5308.

Every device of the branch scales by exactly four, so the operating point does not move. At tt_025C_1v80, vtm and vtx agree to seven digits with the old converter at vctrl of 0.6 and 1.25 V, and the N = 20 lock point in band 2 moved from 0.9658 to 0.9643 V.

The runs follow the method of the filtered lines, on the extracted ring (build/layout/ring.gds). A scratch configuration with a command bench of bias, v2i, ring and outbuf calls `measure_noise` in benches/ringnoise.py, run by `signoff sim ... -j 1`, at the N = 20 lock points of the clean-clone CI run of commit 96b13d8, whose circuits are those of commit e8f99a9. The old converter ran as a copy of spice/v2i.spice at e8f99a9 (run folder build/rj/base_tt), the new one at commit 2af5308 (build/rj/k4_tt, k4_ss and k4_ff). The random-jitter estimate comes from `python3 -m armoredring.model` on the parameter file of that CI run's model bench at each corner with the new ring_noise entry put in, worst over N = 10 to 20. The phase noise is an estimate at 1 GHz from the fitted parameters, with the direct level in parentheses.

| corner, lock point | converter | L at 100 kHz (dBc/Hz) | L at 1 MHz (dBc/Hz) | random jitter, estimate (ps) | ring's part (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80, band 2 at 0.966 V | old | -51.6 (-51.4) | -79.5 (-79.4) | 22.3 at N = 10 | 22.2 |
| | wider branch | -54.6 (-53.8) | -82.1 (-82.2) | 16.7 at N = 10 | 16.6 |
| ss_125C_1v71, band 0 at 1.101 V | old (CI run) | -53.8 | -81.1 | 20.7 at N = 12 | 20.5 |
| | wider branch | -57.1 (-56.5) | -83.9 (-83.9) | 15.3 at N = 12 | 15.1 |
| ff_n40C_1v89, band 5 at 0.962 V | old (CI run) | -50.5 | -78.9 | 21.2 at N = 16 | 21.1 |
| | wider branch | -53.4 (-52.3) | -81.6 (-81.8) | 15.8 at N = 16 | 15.7 |

The old figures at ss_125C_1v71 and ff_n40C_1v89 come from the CI run's own ring_noise entries, which were measured the same way (its parameter file keeps no direct level). On the committed typical parameter file (tests/cases/params_tt_025C_1v80.json, schematic ring, band 3) the same two ring_noise entries give 22.4 and 16.8 ps. The oscillator's lag behind vctrl falls with the wider branch (below), and with the measured lag put in as well the typical estimate is 16.4 ps and the least phase margin rises from 59.5 to 61.1 degrees. The checks held in every run: Gamma moved by under 1 % of its peak when the kick doubled, the on kicks matched to 0.5 to 2.6 %, and the held stage predicted the vtm and vtx nudges at 1.09 to 1.21 and 0.98 to 1.03. The fit missed by 17 % at its worst point at tt_025C_1v80 and 23 % at ff_n40C_1v89, against 6 % with the old converter, because the filter resistors' noise, which falls above its 25 kHz pole, now carries a larger share at 100 kHz. A corner took 271 to 348 s on one thread.

The table splits the weighted sum of each run by path at tt_025C_1v80. The sum itself fell by 2.4 dB at 100 kHz and 2.9 dB at 1 MHz.

| path | 100 kHz, old | 100 kHz, wider | 1 MHz, old | 1 MHz, wider |
|---|---|---|---|---|
| control diodes XMdx, XMdm, XMcx | 52.5 % | 22.2 % | 56.7 % | 26.8 % |
| filter resistors XRfn, XRfp | 26.5 % | 45.1 % | 1.8 % | 3.4 % |
| drains of the sinks XMsa, XMsb, XMsx | 11.4 % | 19.6 % | 22.7 % | 43.7 % |
| cross-current mirror XMpx, XMpo | 4.9 % | 5.3 % | 10.8 % | 12.9 % |
| bias core, XMd, XMpt and XMpr | 2.2 % | 3.7 % | 3.6 % | 4.9 % |
| reference sink and its diode | 0.8 % | 1.2 % | 0.0 % | 0.0 % |
| rest of the converter | 0.3 % | 0.4 % | 1.3 % | 2.6 % |
| the ring's own devices | 1.5 % | 2.5 % | 3.0 % | 5.7 % |

The control diodes' own noise fell 4.1 times in power at both offsets, as the analysis expected. At ss_125C_1v71 and ff_n40C_1v89 the split is alike: the sink drains give 42 to 47 % at 1 MHz and the filter resistors 40 to 49 % at 100 kHz.

The cost, from scratch runs of bias, converter, ring and buffer at tt_025C_1v80 (build/rj/base_extra_tt and k4_extra_tt), with the lag measured by `oscillator_lag` in benches/blocks.py at the N = 20 lock point:

| figure | old | wider branch |
|---|---|---|
| converter supply current at vctrl 0.6 V, at lock, at 1.25 V | 361, 346, 334 uA | 1087, 1018, 966 uA |
| converter power at lock | 0.62 mW | 1.83 mW |
| oscillator lag behind a vctrl step | 5.84 ns | 3.30 ns |

The loop bench's 12.45 mW at tt_025C_1v80 (clean-clone CI run of commit 7ba9c9c) plus the 1.21 mW gives about 13.7 mW against the specification's 14 mW. The loop bench was not rerun with the change. The ring bench at tt_025C_1v80 with the wider branch (`signoff sim signoff/armoredring.toml ring --corner tt_025C_1v80 --out build/rj/k4_ring_tt -j 2`, commit 2af5308) gives every row within 0.3 % of the CI run of commit 96b13d8 except the supply sensitivity. That rose from 0.016 to 0.061 %/% (0.057 to 0.064 over the five mismatch samples, 0.013 to 0.020 before), in every band alike, against 0.25 and the stretch row's 0.12. The static operating points are the same, so we think the change comes from the oscillating ring's own pull on vtm and vtx, which the stronger diodes now resist better. This was not traced further. At ss_125C_1v71 (build/rj/k4_ring_ss, same command) every row is within 0.2 % of that CI run except the supply sensitivity, 0.067 %/% against 0.053 (0.058 to 0.069 over five mismatch samples). The two rows already missed there are unchanged: band 0 reaches 1060 MHz against 1061, and at the slow and cold crossing (ss_125C_1v71 at -40 C) the Kvco ratio is 1.494, against 1.484 in the run on commit 39d24bf, with a supply sensitivity of 0.072 %/%. At ff_n40C_1v89 (build/rj/k4_ring_ff, without the mismatch samples) every row is within 0.7 % of the run on commit a67e95c, which had the same converter before this change, except the supply sensitivity, 0.061 %/% against 0.040. At the fast and hot crossing (125 C, 1.71 V) the Kvco ratio is 1.254, against 1.256 there, so that row is still missed by a hair, and the supply sensitivity is 0.080 %/% against 0.062.

With --corner tt_025C_1v80 the two crossing rows also ran with the typical process, at -40 C and at 125 C and 1.71 V, which are not the crossings. They gave Kvco ratios of 1.316 and 1.232 against 1.25, and there is no run of the old converter there to compare with.

The wider XMpo puts four times its gate-drain overlap on px, and px must see as little capacitance to quiet nodes as it can, because XMpx charges it when the supply moves (see the ripple bench's failure notes). A short form of the ripple bench's 100 MHz run (its `ripple_run` alone, 20 mV at 100 MHz, band 5 at 0.962 V at ff_n40C_1v89, the worst corner, extracted ring) gives 11.55 ps peak to peak at clk and 10.93 ps at the ring outputs with the wider branch (build/rj/k4_tie_ff), against 8.37 and 9.57 ps with the old converter (build/rj/base_tie_ff). That is still under the specification's 20 ps. The whole ripple bench, and with it the model's agreement on cycle-to-cycle jitter, was not rerun, nor was the 100 MHz run at the other two corners.

The change is not in the design. It takes 5.4 to 5.6 ps off the estimate at every corner and cuts the oscillator's lag from 5.8 to 3.3 ns, but it does not meet the row at any corner, it leaves about 0.3 mW under the power limit by the estimate above, it adds 3 ps of ripple error at ff_n40C_1v89, and every bench that simulates the converter would have to run again at every corner with it. The steering centre that now follows temperature (doc/failures/ring.md) went into the converter at the same time, and the two were not run together. The branch's circuit stays on record at commit 2af5308 and is the first change to take up again, together with a power budget that leaves it room.

### What is still needed

The estimate is still over 15 ps at every corner, worst at tt_025C_1v80 (16.7 ps). Scaling the fitted ring_noise terms in that parameter file shows what the model needs: half the flicker term alone gives 15.0 ps, 0.7 of the white term alone 15.2 ps, and 0.8 of both 15.0 ps. The ring's phase noise must therefore come down by about another 1 dB over the band.

Two more changes were tried on scratch copies of the converter at commit 2af5308, at tt_025C_1v80 on the same lock point, and neither is in the design either:

| trial | L at 100 kHz (dBc/Hz) | L at 1 MHz (dBc/Hz) | random jitter, estimate (ps) |
|---|---|---|---|
| wider branch (commit 2af5308) | -54.6 (-53.8) | -82.1 (-82.2) | 16.7 |
| and XMd, XMsp and the sinks at L = 2 um, W = 23.9 um a unit (build/rj/sinks_tt) | -55.3 (-54.3) | -82.5 (-82.6) | 16.2 |
| and both filter resistors halved, with MIMs of 46 and 22 pF to hold the poles (build/rj/sinksfilt_tt) | -56.0 (-55.5) | -82.8 (-82.7) | 16.0 (15.7 with the measured lag) |

By the gm/ID tables the sinks' 1/f noise falls about three times at L = 2 um, but at 1 MHz their noise is mostly shot noise, 2qI at the current they carry, which no sizing at that current changes, so they still give 39 % of the sum there. Halving the filter resistors at the same poles takes their share at 100 kHz from 50 to 34 %, for about 40 pF more MIM. What is left at 1 MHz is the converter's own current noise: sinks 39 %, control diodes 30 %, cross-current mirror 15 %. The shot noise falls only as the converter's current rises, and the diodes' 1/f noise falls further only with longer diodes and tails, which the second attempt found to move the line gains and the bias core's cancellation with them. The most direct way to the last 1 dB is the whole converter, pair side included, at about 1.25 times its current. That is about 0.45 mW more, and by the estimate above it would take the loop past the specification's 14 mW. Within the power limit the row therefore needs power taken from another block, or a ring that gets more of its range from the bank and less from its tail current, so that the line gains of 2.7 and -3.5 GHz/V fall.
