# armoredring datasheet

armoredring is a tile clock generator for SKY130 at 1.8 V plus or minus 5 % over -40 to 125 C. It is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 10 to 20, giving 500 to 1000 MHz, and it retunes whenever the tile's voltage and frequency controller writes a new N. The ring with its bank is drawn and extracted, and every bench simulates the extracted ring. The other blocks are simulated from their schematics, with junction areas and estimated wire loads. The loop's bandwidth, margin, relock time and jitter come from the phase-domain model fed by those simulations, and each figure names its run and its source.

## Signal path

```
 ref 50 MHz -> pfd -up/dn-> cp -> lpf -vctrl-> v2i -vtm,vtx-> ring -op,on-> outbuf -> clk
                ^ loop_en    ^ iref, t[4:0]  ^ preset, vref    ^ b[3:0]              |
                |                                                                    v
                +------------ fb <--------- divider (n[4:0], rst) <------------------+
 bias: constant-gm currents for v2i and outbuf, V/R pump reference iref, buffered preset vref
 pll_ctrl (rtl/, clocked by ref): band, trim, n, preset, psel, enables, lock and cal_fail
```

The loop is type II and third order, with R = 14 kOhm, C1 = 21 pF and C2 = 1.0 pF (b = C1/C2 = 21). The crossover sits near 0.93 Icp R Kvco / (2 pi N), and the controller sets the pump current from N and the gain it measured in the chosen band so that the crossover lands near 2 MHz. The oscillator follows vctrl about 6 ns late (its tail lines settle through the converter's diodes), which costs 4 to 5 degrees there, and the wide b leaves a phase margin near 60 degrees with that lag in. The controller's constant of 0.93 was set for b = 13, so the crossover lands about 2 % above its target. The ring's gain at mid-window is 0.49 to 0.57 of f per volt at tt_025C_1v80, 0.40 to 0.47 at ss_125C_1v71 and 0.60 to 0.69 at ff_n40C_1v89 (ring bench, schematic), above the 0.38 that the loop was first planned for, and the pump trim absorbs the difference. vctrl is referenced to vss and used between 0.6 and 1.25 V at every corner.

The continuous-time margin ignores the detector's sampling. The model also computes the margin of the sampled loop exactly (z-domain), which is about 1 degree lower at a crossover of 1/25 of the reference. The common rule of a half-period delay would put it 7 degrees lower, but it does not describe a charge pump whose correction arrives at the sampling edge.

## Blocks

| cell | function | notes |
|---|---|---|
| ring | three differential stages with res_high_po loads and a cross-coupled pair, 4-bit binary MIM bank | tuned by steering tail current from the cross-coupled pair into the main pair; band 0 reaches 1.05 GHz at the top of the window at ss_125C_1v71 on the extracted ring (1.21 GHz on the schematic) |
| v2i | vctrl to the two tail-gate voltages vtm and vtx | degenerated lvt pair, fixed sum of the two currents, supply-independent steering centre, static bias lines low-passed near 25 kHz |
| bias | constant-gm core with start-up, iref as 9/20 of vdd over a res_high_po matched to the filter's, buffered preset vref | psel 0 and 3 mid-window, 1 low end, 2 high end |
| outbuf | three current-mode stages with res_high_po loads, AC coupling into one lvt CMOS driver | drives the divider and the clock pin |
| divider | TSPC down-counter that loads N - 1, with registered terminal count and borrows | fb retimed by clk, divides exactly by N at 1.8 GHz at every corner |
| pfd | tristate detector from static flops with a delayed reset | en low holds both flops in reset |
| cp | current-steering pump, cascoded sources, dump node held by a follower, 5-bit geometric trim | about 3.9 % steps over 3.04 to 1 |
| lpf | R in series with C1, C2 in shunt, transmission-gate preset switch | C1 as twelve MIM squares |

## Ring layout

The ring is drawn by a short gdstk script (layout/ring.py) as one flat cell of 124 by 118 um (14,646 um2). The three stages stand side by side at a 40 um pitch, each with its loads and bias resistors at the top, the pairs and tails below them and the bank underneath, and a guard ring with substrate taps around the cell and between the core and the bank. The op and on of every stage are drawn as mirror images, so the two outputs see the same wiring, except for the fixed MIM, whose bottom plate adds about 3.5 fF to one side. `make layout` writes build/layout/ring.gds, which is never committed.

The ring passes the kit's KLayout deck and Magic's full rules with no error, matches its schematic in LVS, and its capacitance-only extraction puts 844 fF of wiring in the cell (77 to 85 fF on each stage output, of which about 43 fF goes to the output's own bank plates). signoff/ring.toml signs it off alone, with a deck that biases its tails as the converter does and loads it with copies of the buffer's input stages. A deliberate test bug that drops the via on each bank switch's gate is caught by LVS.

The extraction slows the ring by 13 to 20 % in band 0 and 5 to 11 % in band 15 against the schematic with its estimated wire loads, most at ff_n40C_1v89, where the devices' own capacitance is least. Band 0 at the top of the window falls from 1208 to 1051 MHz at ss_125C_1v71, which still covers 1000 MHz by 5 %. The table gives every band at both ends of the window. It was written by doc/extraction.py from the ring bench of the clean-clone CI run of commit a1e736c (schematic, estimated wire loads) and that of commit 7ba9c9c (extracted), and frequencies are in MHz.

| corner | band | 0.6 V schematic | extracted | ratio | 1.25 V schematic | extracted | ratio |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0 | 1255.1 | 1063.7 | 0.847 | 1717.8 | 1474.0 | 0.858 |
| tt_025C_1v80 | 1 | 1063.5 | 918.4 | 0.864 | 1483.5 | 1293.3 | 0.872 |
| tt_025C_1v80 | 2 | 916.8 | 802.2 | 0.875 | 1293.2 | 1140.6 | 0.882 |
| tt_025C_1v80 | 3 | 803.6 | 712.6 | 0.887 | 1142.5 | 1020.4 | 0.893 |
| tt_025C_1v80 | 4 | 715.5 | 637.7 | 0.891 | 1020.8 | 916.1 | 0.897 |
| tt_025C_1v80 | 5 | 642.7 | 578.1 | 0.899 | 920.1 | 833.3 | 0.906 |
| tt_025C_1v80 | 6 | 583.1 | 527.8 | 0.905 | 836.3 | 762.1 | 0.911 |
| tt_025C_1v80 | 7 | 532.8 | 485.7 | 0.912 | 765.4 | 702.4 | 0.918 |
| tt_025C_1v80 | 8 | 493.0 | 449.3 | 0.911 | 707.7 | 649.3 | 0.917 |
| tt_025C_1v80 | 9 | 456.2 | 418.0 | 0.916 | 655.5 | 604.6 | 0.922 |
| tt_025C_1v80 | 10 | 425.0 | 390.6 | 0.919 | 610.7 | 565.2 | 0.925 |
| tt_025C_1v80 | 11 | 397.0 | 366.5 | 0.923 | 570.8 | 530.7 | 0.930 |
| tt_025C_1v80 | 12 | 374.0 | 345.7 | 0.924 | 537.5 | 500.1 | 0.930 |
| tt_025C_1v80 | 13 | 352.0 | 326.5 | 0.927 | 506.0 | 472.5 | 0.934 |
| tt_025C_1v80 | 14 | 332.9 | 309.4 | 0.929 | 478.5 | 447.8 | 0.936 |
| tt_025C_1v80 | 15 | 315.2 | 293.9 | 0.932 | 453.2 | 425.4 | 0.939 |
| ss_125C_1v71 | 0 | 933.5 | 803.4 | 0.861 | 1208.2 | 1051.0 | 0.870 |
| ss_125C_1v71 | 1 | 789.4 | 691.3 | 0.876 | 1041.3 | 919.4 | 0.883 |
| ss_125C_1v71 | 2 | 678.5 | 601.8 | 0.887 | 904.0 | 807.5 | 0.893 |
| ss_125C_1v71 | 3 | 592.4 | 532.2 | 0.898 | 795.2 | 718.9 | 0.904 |
| ss_125C_1v71 | 4 | 526.5 | 475.5 | 0.903 | 707.5 | 642.8 | 0.909 |
| ss_125C_1v71 | 5 | 471.4 | 429.5 | 0.911 | 635.5 | 582.5 | 0.917 |
| ss_125C_1v71 | 6 | 426.9 | 391.3 | 0.917 | 576.1 | 531.2 | 0.922 |
| ss_125C_1v71 | 7 | 389.0 | 358.9 | 0.923 | 525.7 | 488.0 | 0.928 |
| ss_125C_1v71 | 8 | 360.7 | 332.7 | 0.922 | 486.7 | 451.7 | 0.928 |
| ss_125C_1v71 | 9 | 333.0 | 308.7 | 0.927 | 449.7 | 419.5 | 0.933 |
| ss_125C_1v71 | 10 | 309.8 | 288.1 | 0.930 | 418.3 | 391.4 | 0.936 |
| ss_125C_1v71 | 11 | 288.8 | 269.7 | 0.934 | 390.2 | 366.7 | 0.940 |
| ss_125C_1v71 | 12 | 272.2 | 254.4 | 0.935 | 367.4 | 345.5 | 0.941 |
| ss_125C_1v71 | 13 | 255.8 | 239.8 | 0.938 | 345.2 | 325.8 | 0.944 |
| ss_125C_1v71 | 14 | 241.7 | 227.1 | 0.940 | 326.2 | 308.4 | 0.946 |
| ss_125C_1v71 | 15 | 228.5 | 215.3 | 0.942 | 308.4 | 292.4 | 0.948 |
| ff_n40C_1v89 | 0 | 1735.9 | 1395.0 | 0.804 | 2533.7 | 2031.8 | 0.802 |
| ff_n40C_1v89 | 1 | 1471.2 | 1209.4 | 0.822 | 2196.0 | 1790.3 | 0.815 |
| ff_n40C_1v89 | 2 | 1267.4 | 1058.9 | 0.835 | 1919.0 | 1584.0 | 0.825 |
| ff_n40C_1v89 | 3 | 1112.6 | 944.6 | 0.849 | 1700.0 | 1423.2 | 0.837 |
| ff_n40C_1v89 | 4 | 982.6 | 841.1 | 0.856 | 1501.5 | 1267.8 | 0.844 |
| ff_n40C_1v89 | 5 | 885.1 | 765.8 | 0.865 | 1358.9 | 1159.0 | 0.853 |
| ff_n40C_1v89 | 6 | 803.9 | 700.9 | 0.872 | 1237.9 | 1063.5 | 0.859 |
| ff_n40C_1v89 | 7 | 736.2 | 647.2 | 0.879 | 1136.3 | 984.3 | 0.866 |
| ff_n40C_1v89 | 8 | 675.9 | 594.9 | 0.880 | 1039.7 | 902.4 | 0.868 |
| ff_n40C_1v89 | 9 | 627.1 | 555.4 | 0.886 | 966.3 | 843.9 | 0.873 |
| ff_n40C_1v89 | 10 | 584.8 | 520.0 | 0.889 | 901.9 | 790.8 | 0.877 |
| ff_n40C_1v89 | 11 | 547.4 | 489.3 | 0.894 | 845.2 | 745.0 | 0.882 |
| ff_n40C_1v89 | 12 | 514.5 | 460.6 | 0.895 | 793.3 | 700.6 | 0.883 |
| ff_n40C_1v89 | 13 | 485.1 | 436.1 | 0.899 | 748.6 | 664.0 | 0.887 |
| ff_n40C_1v89 | 14 | 459.2 | 413.9 | 0.901 | 708.8 | 630.4 | 0.889 |
| ff_n40C_1v89 | 15 | 435.4 | 393.9 | 0.905 | 672.5 | 600.3 | 0.893 |

![Ring layout, drawn by layout/ring.py](plots/layout.png)

## Top-level ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V plus or minus 5 % |
| ref | in | 50 MHz reference, CMOS |
| pwr_en | in | bias enable, active high |
| loop_en | in | detector and pump enable, active high; low holds the detector in reset and steers the pump to its dump node |
| preset | in | ties vctrl to vref, active high |
| psel0, psel1 | in | preset level |
| b0 to b3 | in | band code, 0 is the fastest band |
| n0 to n4 | in | division ratio N, 10 to 20 |
| t0 to t4 | in | pump trim code |
| rst | in | divider reset, active high |
| clk | out | output clock, CMOS |
| fb | out | divided clock, for the controller's frequency count |
| vctrl | analog | control voltage, for observation |

pll_ctrl drives the digital inputs of this table. Its pins and registers follow.

## Controller

pll_ctrl runs the loop from the 50 MHz reference. After reset it powers the analog blocks, calibrates the bands and retunes to the N in its register, and from then on every write of N starts a retune. The RTL is under rtl/, one module a file: pll_ctrl (top), pll_regs, pll_seq, band_cal, bw_trim, lock_detect and fb_counter. The clock to the tile stops during a retune, because the gate enable is closed before any preset or band change and opened only at lock (the gate cell itself is not built yet).

### Operation

Every frequency is measured by counting fb edges against a window of reference cycles, with the divider set to 10. fb is counted in its own clock domain by a Gray counter and sampled on the falling reference edge through two flops, because in lock fb's edge sits on the rising one. A long window of 80 cycles (1.6 us) gives a count of f x 160 ns, so 1000 MHz reads 160 and the target for N reads 8N. A short window of 40 cycles gives half that.

After pwr_en rises, the sequencer waits 5000 cycles (100 us) before its first count, because the converter's filtered bias lines take about 84 us to settle within 0.1 % at ss_125C_1v71. Cold calibration then presets vctrl to the low and then the high end of the window (psel 1, then 2) in band 15, waits 60 cycles (1.2 us) and takes a long count at each end. It then moves to band 14, and so on toward band 0, and stops after the first band whose low count is above 160. The table holds a low and a high count for each counted band, and the gain of a band is its high count minus its low count.

A retune takes these steps:

1. It chooses, among the counted bands whose low and high counts hold 8N, the one with the largest margin min(8N / low, high / 8N). A tie goes to the slower band.
2. It picks the preset nearest the target's voltage, taken as low when the target lies in the lowest quarter of the band's counts, high in the top quarter, and mid otherwise.
3. It closes the clock gate, then sets the band and preset with the pump and detector disabled. The pump trim is computed during the 60-cycle preset.
4. It takes one short count and shifts the band's stored reach by the offset that this count shows. The check passes when 8N still lies inside the shifted reach, at least a sixteenth of the band's span from either end.
5. It holds the divider in reset for one cycle with the new N loaded. The preset is then released and the loop enabled at the same edge, so the first fb edge follows the next reference edge by about one period.

When the check fails, when lock has not come 256 cycles (5.12 us) after the loop was closed, or when a declared lock is lost, we bisect the bands at mid-window (psel 0) with four short counts. Each probe estimates the low end of the band's reach as twice its count less half the band's stored span, and the band is too fast when that estimate is not an eighth of the span below 8N. The search ends on the fastest band that is not too fast, and a band beyond the last counted one is always too fast. For example, with bands of 28 % tuning range 22 % apart and 500 MHz just below the low end of band 14 (500.2 MHz), the search ends on band 15, which spans 410 to 525 MHz. The stored gain of the chosen band sets the trim, and the loop is closed as above. A full calibration is only made at power-up or on a write of the recalibrate bit.

The search gives up and raises cal_fail in two cases: a time-out after a bisection with no lock in between, and a third loss of lock in a row that each came less than 16384 cycles (328 us) after lock was declared. The second case catches a loop railed just outside its band, which slips a cycle too rarely for the lock detector (every 2500 cycles at 400 ppm) and would otherwise be declared locked again after each slip. A lock that holds for 16384 cycles clears the count. After giving up, the loop is left running and the gate stays closed until the next write of N.

The pump trim is code = round(31 ln(Icp / 27.4 uA) / ln 3.037), clamped to 0 to 31, for Icp = 2 pi 2 MHz N / (0.93 x 14 kOhm x Kvco), with Kvco taken from the band's counts over 0.65 V. The RTL compares 256 times the count span with N times a 31-entry threshold table, in five successive-approximation steps.

Lock is judged from the running difference between the fb count and a reference cycle count, which is never cleared. Lock is declared once that difference has stayed the same for 128 cycles (2.56 us), and any change after that is a loss of lock. An oscillator off by 0.8 % or more slips a cycle within every 128, so it is never declared locked (2 % off slips every 50 cycles). A smaller error can be declared locked between its slips, and the gate then opens on it until the search gives up as described above. Note that a slow frequency step which the loop tracks without slipping a cycle is not a loss of lock. The clock gate opens one cycle after lock is declared and closes one cycle after a loss, and it is always closed one cycle before any band or preset change.

An N outside 10 to 20, or one that no counted band reaches, raises cal_fail at once and leaves the loop exactly as it was, locked or not. Such an N is read back from DIVIDE but never becomes the goal, so a later search after a loss of lock tunes to the last N that a band held. A write of N during a calibration is stored and read back at once, and the retune to it starts when the calibration ends. A write while a retune has the loop open (from the band choice to the trim) restarts the band choice at once with the new N, since the gate is already closed. If that N has no band, the retune goes back to the last good N.

### Registers

The bus is synchronous to the reference. A write takes effect on the rising edge where we is high. rdata is registered and shows the register addressed in the previous cycle.

| address | name | access | bits | reset | function |
|---|---|---|---|---|---|
| 0 | CONTROL | read and write | 0: enable | 1 | 0 powers the analog blocks down and holds the loop off; 1 powers up and calibrates |
| | | write only | 1: recalibrate | 0 | writing 1 starts a full calibration, then a retune to N |
| 1 | DIVIDE | read and write | 4:0: N | 20 | target multiple of the reference; each write starts a retune |
| 2 | STATUS | read only | 0: locked, 1: cal_fail, 2: busy, 3: gate_en | 0 | busy is set from a request until lock or cal_fail |
| 3 | SETTING | read only | 3:0: band, 5:4: psel, 10:6: icp, 15:11: n | | codes driven to the analog blocks |
| 4 | COUNT | read only | 8:0: count | 0 | fb count of the last window |

### Pins

| pin | direction | width | function |
|---|---|---|---|
| ref_clk | in | 1 | 50 MHz reference, clocks all the logic |
| rst_n | in | 1 | asynchronous reset, active low, released on the reference |
| fb | in | 1 | divider output, up to 200 MHz, asynchronous to ref_clk |
| addr | in | 3 | register address |
| wdata | in | 16 | write data |
| we | in | 1 | write enable |
| rdata | out | 16 | read data |
| band | out | 4 | bank code to the ring, 0 is the fastest band |
| icp | out | 5 | pump trim t0 to t4 |
| loop_en | out | 1 | enables the detector and the pump |
| preset | out | 1 | closes the filter's preset switch |
| psel | out | 2 | preset level: 0 mid (0.925 V), 1 low (0.60 V), 2 high (1.25 V), 3 mid |
| n | out | 5 | divider modulus (10 while counting) |
| div_rst | out | 1 | holds the divider in reset |
| pwr_en | out | 1 | enables the bias and the analog blocks |
| gate_en | out | 1 | enables the clock gate to the tile |
| locked | out | 1 | lock declared |
| cal_fail | out | 1 | the last request could not be met |
| busy | out | 1 | calibration or retune under way |

After reset every output is known with fb held low: band 15, icp 16, n 10, div_rst high and every enable low.

## Phase noise and random jitter

ngspice has no periodic noise analysis and its devices are silent in transient, so every phase-noise and jitter figure here is an estimate. The ring's phase noise comes from its impulse sensitivity, taken from 32 small charge kicks into one output in a single transient against an unkicked run, and from the device noise that `.noise` gives at 16 bias points through the cycle, combined by Hajimiri and Lee's relation. The converter's and bias's noise reaches all six tails at once through vtm and vtx, so it is taken from `.noise` on those lines and turned into frequency noise with the ring's measured gain on each line. The model carries each source (ring, pump, filter resistor, and stated floors for the reference, divider and buffer) through the corner's own error or noise transfer and integrates from 10 kHz to 25 MHz at the output.

The random-jitter estimate misses the specification's 15 ps. It reads 22.0 ps rms at tt_025C_1v80, 20.2 at ss_125C_1v71 and 23.1 at ff_n40C_1v89 (model bench, clean-clone CI run of commit 7ba9c9c, extracted ring), nearly all of it the ring's. The extracted ring's wiring capacitance raises its charge swing, so the estimate is 1 to 4 ps lower than on the schematic ring, and before the converter's static bias lines were low-passed it read 30.3 ps at tt. The ring's phase noise at 1 MHz is still well over the budget of -91 dBc/Hz (about 12 dB on the schematic ring in the run of commit 938f117), and most of what remains is 1/f noise in the converter's control-path diodes (XMdx, XMdm, XMcx), which every tail copies at once. The attempts are recorded with the ring-noise notes in doc/failures.

## Supply ripple

The ripple bench runs the open-loop ring and buffer at 1 GHz on transistors, with the divider as the clock's load and vctrl held by the filter's own capacitors, and puts a 20 mV sine on their common supply. With the ripple at 100 MHz the clock's time interval error is 23.9 ps peak to peak at tt_025C_1v80 on the extracted ring (`signoff sim` after commit fcae0f6), 23.8 ps of it already at the ring's outputs, against the specification's 20 ps. On the schematic ring it was 24.3, 21.7 and 30.0 ps at tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89. The miss is the ring's. Its supply gain at 100 MHz is 0.68 %/%, against -0.055 %/% from operating points at 0.99 and 1.01 of vdd, because above the 25 kHz pole of the bias filters the supply reaches the tail lines vtm and vtx through the converter's PMOS sources and the ring's own devices.

The model predicts the cycle-to-cycle jitter under ripple from the ring's supply gain and the buffer's delay sensitivity, averaged over each cycle (the sinc(pi fm/f0) factor). With the gains measured at DC, as the parameter file holds them, it reads 71 to 90 % under the transistors at 10 to 300 MHz (tt_025C_1v80, extracted ring). With the gains fitted at each ripple frequency in the same runs it agrees within 3.4 %, so the prediction's form holds and the DC gain is what misses. Both rows stand in the pending list. The bench's numerical floor, cycle-to-cycle jitter with no ripple, is 0.23 fs.

## Lock

Every lock run starts as a retune does: the band that the controller's rule picks from the measured reach table, the pump trim from N and that band's gain, the preset level applied through the bias's vref and the filter's preset switch, release, and the loop enabled between feedback edges with the first reference edge about 1 ns ahead.

The figures in this section come from the clean-clone CI run of commit 7ba9c9c, with the ring extracted and the other blocks from their schematics. The whole loop on transistors locked at 1000 MHz at tt_025C_1v80 from the mid preset (band 2, 3.5 % slow by the table). Over the last microsecond of its 2.42 us run the reference-to-feedback phase moved 1.55 ps peak to peak, the output frequency was 1.54 ppm from 1000 MHz, and the supply power was 12.45 mW (loop bench). The model's phase-step response follows this run within 16.7 %. At every corner the model bench's settling run (oscillator and divider behavioural, fitted to the corner's measured tuning curve, the bias, detector, pump and filter on transistors) locked at N = 20 and N = 10 within 4.70 ps and 4.95 ppm, and ten cycles of the whole transistor loop started in lock gave exactly N clock edges per feedback period and a correction 1.09 to 1.20 times the model's from a 100 ps offset. The model follows the settling run within 10.9 % at tt_025C_1v80 and 12.0 % at ff_n40C_1v89, but 34.7 % at ss_125C_1v71, which misses the specification's 20 % and is listed. There the extracted ring locks 1000 MHz near the top of band 0, the loop starts from the high preset 5 % fast, and the transistor loop swings 7 % further out than the model before it turns (doc/failures/loop.md).

The whole transistor loop also ran once at ss_125C_1v71 with the extracted ring (`make loop-slow`, after commit ef4a8c1). It locked from the high preset in band 0, and over the last microsecond of its 3.24 us run the phase moved 3.02 ps peak to peak and the output was 3.96 ppm below 1000 MHz, with 12.05 mW from the supply. The model is 44.0 % off that run, for the reason above.

The model gives a crossover of 1.65 to 2.39 MHz over every N and corner, including the local gain across the window, a phase margin of at least 57.8 degrees, and a worst relock of 8.82 us to 100 ppm and 20 ps with the controller's RTL closed around it, the stale-table case included. The oscillator's lag behind vctrl is in the model. The model bench measures it at each corner from a 50 mV vctrl step, and it is 6.15 ns at tt_025C_1v80, 7.12 ns at ss_125C_1v71 and 4.97 ns at ff_n40C_1v89. The pump's pulsed charge, about 3.5 % under its DC table, is not in it yet.

## What changed from 0.6 um at 3 V

Herzel and Razavi (Oscillator Jitter Due to Supply and Substrate Noise, section II) studied a differential ring in a 0.6 um process at 3 V, with 80/0.6 um pairs, 1 kOhm loads, a 1 mA tail and no added load capacitance. Three things had to change for this design.

The supply fell to 1.8 V, so the stack of load, pair and tail has about half the headroom. Our pairs are short nfet_01v8 devices, the tails are 1 um long and sit at a few hundred millivolts, and the swing is kept near 0.3 V so that both stay in saturation.

The paper's ring was tuned around one frequency. Ours must cover 500 to 1000 MHz at every corner while f = 1/RC itself moves 1.65 to 1.85 times between the slow and the fast corner, so the fixed load becomes a fixed MIM capacitor plus a 4-bit switched MIM bank, and each band is tuned by steering tail current into a cross-coupled pair, which cancels part of the load conductance.

The paper's main point carries over unchanged. Supply and substrate noise move the oscillator through junction capacitances (section V.A), so at least two thirds of each output's capacitance is MIM in every band, and each bank bit is a MIM pair across the outputs with its switch in the middle, where the switch's junctions see only the common-mode voltage.

## Plots

The plots are redrawn by doc/plots.py from the runs at tt_025C_1v80 of the clean-clone CI run of commit 7ba9c9c, which their titles name. The layout's picture is in the section on the ring's layout.

![Tuning curves of the sixteen bands, ring bench, ring extracted, tt_025C_1v80](plots/tuning_curves.png)

![Lock transient at 1000 MHz with N = 20 from the preset path, loop bench on transistors, ring extracted, tt_025C_1v80](plots/lock_transient.png)

![Output phase noise by source at 1000 MHz, model estimate, tt_025C_1v80](plots/phase_noise.png)

## Aggressor bench

The specification asks for a recorded aggressor bench: ten tapered sky130_fd_sc_hd inverters, each driving 2 pF through a 1 nH package, beside the open-loop ring and buffer (Heydari, Analysis of DLL Jitter Due to Substrate Noise). It is not built yet and stands in the pending list.

## Results

The table of every row, with the worst figure over the corners, its source and the run that made it, opens the README. It is generated from a sign-off run by doc/results.py.
