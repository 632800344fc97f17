# armoredring datasheet

armoredring is a tile clock generator for SKY130 at 1.8 V plus or minus 5 % over -40 to 125 C. It is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 10 to 20, giving 500 to 1000 MHz, and it retunes whenever the tile's voltage and frequency controller writes a new N. Its oscillator is a three-stage differential ring whose load is fixed MIM capacitance, following Herzel and Razavi (Oscillator Jitter Due to Supply and Substrate Noise), so that supply and substrate noise move its frequency as little as possible. A small controller in SystemVerilog calibrates the ring's bands at power-up, picks a band and a pump current for each N, and stops the tile's clock while it retunes.

The ring with its bank is drawn and extracted, and every bench simulates the extracted ring. The other analog blocks are simulated from their schematics, with junction areas and estimated wire loads. Bandwidth, margin, relock time and jitter come from a phase-domain model fed by those simulations at each corner. Every figure below names its run and its source (model, schematic or extracted layout).

## Block diagram

```
 ref 50 MHz -> pfd -up/dn-> cp -> lpf -vctrl-> v2i -vtm,vtx-> ring -op,on-> outbuf -clk-> clkgate -> clk_out
                ^ loop_en    ^ iref, t[4:0]  ^ preset, vref    ^ b[3:0]               |         ^ gate_en
                |                                                                     v
                +------------ fb <--------- divider (n[4:0], rst) <-------------------+
 bias: constant-gm currents for v2i and outbuf, V/R pump reference iref, buffered preset vref
 pll_ctrl (rtl/, clocked by ref): band, trim, n, preset, psel, enables, gate_en, locked and cal_fail
```

The loop is type II and third order, with R = 14 kOhm, C1 = 21 pF and C2 = 1.0 pF (b = C1/C2 = 21). The crossover sits near 0.93 Icp R Kvco / (2 pi N), and the controller sets the pump current from N and the gain it measured in the chosen band so that the crossover lands near 2 MHz. vctrl is referenced to vss and used between 0.6 and 1.25 V at every corner. The ring's gain at mid-window is 0.49 to 0.57 of f per volt at tt_025C_1v80, 0.40 to 0.47 at ss_125C_1v71 and 0.60 to 0.69 at ff_n40C_1v89 (ring bench, schematic), and the pump trim absorbs that spread.

The oscillator follows vctrl about 6 ns late, because its tail lines settle through the converter's diodes. That lag costs 4 to 5 degrees at the crossover, and the wide b leaves a phase margin near 60 degrees with it. The continuous-time margin ignores the detector's sampling, so the model also computes the margin of the sampled loop exactly (z-domain). It is about 1 degree lower at a crossover of 1/25 of the reference.

| cell | function | notes |
|---|---|---|
| ring | three differential stages with res_high_po loads and a cross-coupled pair, 4-bit binary MIM bank | tuned by steering tail current from the cross-coupled pair into the main pair; drawn and extracted |
| v2i | vctrl to the two tail-gate voltages vtm and vtx | degenerated lvt pair, fixed sum of the two currents, steering centre from a standard-threshold diode under a res_xhigh_po, which falls with temperature so that the compression at the top of the window follows the ring, static bias lines low-passed near 25 kHz, lvt cascode that keeps supply ripple off the cross-current mirror |
| bias | constant-gm core with start-up, iref as 9/20 of vdd over a res_high_po matched to the filter's, buffered preset vref | psel 0 and 3 mid-window, 1 low end, 2 high end |
| outbuf | three current-mode stages with res_high_po loads, AC coupling into one lvt CMOS driver | drives the divider and the clock gate; a standard-threshold header cuts the driver's leakage with the bias off |
| divider | TSPC down-counter that loads N - 1, with registered terminal count and borrows | fb retimed by clk, divides exactly by N at 1.8 GHz at every corner |
| pfd | tristate detector from static flops with a delayed reset | en low holds both flops in reset |
| cp | current-steering pump, cascoded sources, dump node held by a follower, 5-bit geometric trim | about 3.9 % steps over 3.04 to 1 |
| lpf | R in series with C1, C2 in shunt, transmission-gate preset switch | C1 as twelve MIM squares |
| clkgate | enable synchroniser, latch transparent while clk is low, AND with clk | between the divider tap and the tile's clock pin |
| decap | 105 pF of stacked MIM between vdd and vss, 2.2 ohm in series | 0.030 mm2, damped against the package's inductance |
| vwindow | two comparators on vctrl with trip points at 6/24 and 19/24 of vdd from their own res_high_po string | powered with pwr_en, both outputs low when off; 2 fF and no DC path on vctrl |

## Pins

### Analog macro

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
| gate_en | in | clock gate enable, from the controller's reference domain |
| clk | out | ungated output clock, CMOS, also the divider's clock |
| clk_out | out | gated clock to the tile |
| fb | out | divided clock, for the controller's frequency count |
| vctrl | analog | control voltage, for observation |
| vlow | out | vctrl below the control window (under 6/24 of vdd), CMOS, low with pwr_en low |
| vhigh | out | vctrl above the control window (over 19/24 of vdd), CMOS, low with pwr_en low |

pll_ctrl drives every digital input of this table.

### Controller

| pin | direction | width | function |
|---|---|---|---|
| ref_clk | in | 1 | 50 MHz reference, clocks all the logic |
| rst_n | in | 1 | asynchronous reset, active low, released on the reference |
| fb | in | 1 | divider output, up to 200 MHz, asynchronous to ref_clk |
| vlow, vhigh | in | 1 each | from the window comparator, asynchronous to ref_clk, two synchronising flops each |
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
| gate_en | out | 1 | opens the clock gate to the tile |
| locked | out | 1 | lock declared |
| cal_fail | out | 1 | the last request could not be met |
| busy | out | 1 | calibration or retune under way |

After reset every output is known with fb held low: band 15, icp 16, n 10, div_rst high and every enable low.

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

### Reference input

ref drives the detector and clocks pll_ctrl (ref_clk), so it has to suit both. Every bench and the model run at exactly 50 MHz with 50 % duty, and the table gives what the design needs of the source and what each limit rests on.

| parameter | requirement | based on |
|---|---|---|
| frequency | 50 MHz | the controller's counts and waits: a long window of 80 cycles reads 8N for N times the reference, and the power-up wait of 5000 cycles is 100 us |
| accuracy | within 1 % | clk_out is exactly N times ref, so the tile's clock inherits the reference's error in ppm. The band choice, lock detector and pump trim work in reference cycles, and the crossover stays at 1/25 of the reference. The nearest limits lie about 4.5 % above 50 MHz, where the band choice's full-cycle path at the ss_100C_1v60 view runs out of its 0.88 ns in 20 ns (flow bench at commit 325256a), and about 7 % above, where band 0 at ss_125C_1v71, whose top leaves 1072 MHz as the highest target a sixteenth of its span inside (model bench parameter files of the clean-clone CI run of commit 6fa5e60, extracted ring). The lowest band at ff_n40C_1v89 sets the limit below, 17 % under 50 MHz. |
| duty cycle | 47 to 53 % | the detector uses rising edges only, but the controller samples fb on the falling edge, and its worst path from a falling-edge flop to a rising-edge one (the fb count into the sequencer's slip counter) has 0.54 ns to spare in its 10 ns half period at the ss_100C_1v60 view, the worst setup path of that view (flow bench at commit 325256a). The low phase must therefore last at least 9.46 ns. No bench or view runs another duty, so the lower limit is taken as the mirror of the upper. |
| level | CMOS, 0 to vdd | the detector's static flops and the controller's clock tree |
| rise and fall time | at most 150 ps (10 to 90 %) | the detector, spur and loop benches drive ref with 60 to 100 ps ramps through 200 ohm, and the controller's timing takes a 0.15 ns clock transition |
| phase noise | white floor at most -145 dBc/Hz from 10 kHz to 25 MHz, about 1.3 ps rms over that band | the reference floor in the model, which adds 0.50 to 0.56 ps rms at clk_out to the random-jitter estimate against the ring's 20 to 22 ps (model estimate on the same parameter files) |
| period jitter | well under 0.25 ns peak | the setup uncertainty in the controller's timing constraints |

### Output load

clk_out is driven by the clock gate's last inverter (4.5 um NMOS and 6.75 um PMOS), which sizing/clkgate.py sizes at a stage effort of 4.2 for the tile's clock pin. clk is the output buffer's CMOS driver, and its load is kept to the divider and the gate, because the divider's count at 1.8 GHz and the buffer's duty were measured with those edges.

| output | sized for | load in the benches |
|---|---|---|
| clk_out | one sky130_fd_sc_hd__clkbuf_16 input behind 50 fF of wire, 58.9 fF in all | that clkbuf_16 behind 50 fF, its output on 200 fF of clock net (clock gate, loop and model benches); 50 fF alone in the outbuf, ripple and buffer-delay runs |
| clk | the divider's clock input (about 90 fF), the clock gate's clk pin (held to 9 um of gate, about 11 fF) and 6 fF of top-level wire | the whole divider and the gate (outbuf, clock gate, loop and model benches) |

## Operation

Every frequency is measured by counting fb edges against a window of reference cycles, with the divider set to 10. fb is counted in its own clock domain by a Gray counter and sampled on the falling reference edge through two flops, because in lock fb's edge sits on the rising one. A long window of 80 cycles (1.6 us) gives a count of f x 160 ns, so 1000 MHz reads 160 and the target for N reads 8N. A short window of 40 cycles gives half that.

### Reset

rst_n may be asserted and released at any time, with no relation to ref. Its assertion resets every flop of pll_ctrl at once. Its release reaches the reference-domain logic through two synchronising flops (reset_sync), so that logic leaves reset on the second rising ref edge after the release, or on the third when the release falls next to an edge, and ref must be running for it to do so. The fb counter leaves reset straight from the pin. fb is held low in reset (div_rst high), and an fb edge lost near a later release would only offset the count once, which does no harm, because every user of the count takes differences. The timing constraints leave rst_n itself untimed and time the synchroniser's output to every flop that it resets.

The reset test (tests/logic/reset_tb.sv) holds rst_n low for three reference cycles, releases it at a falling ref edge, and checks that every output is known in reset and 20 cycles after the release. It never releases rst_n next to a rising edge, so the behaviour there rests on the synchroniser and is not tested.

With no register write after reset, the controller powers up (CONTROL bit 0 resets to 1), calibrates, retunes to N = 20 (DIVIDE resets to 20), locks and opens the gate at 1000 MHz by itself.

### Power-up

After reset the controller raises pwr_en (CONTROL bit 0 resets to 1) and waits 5000 reference cycles (100 us) before its first count, because the converter's filtered bias lines take about 84 us to settle within 0.1 % at ss_125C_1v71. The clock gate stays closed and busy is set. Writing 0 to CONTROL bit 0 powers the analog blocks down and holds the loop off.

### Cold calibration

Calibration presets vctrl to the low and then the high end of the window (psel 1, then 2) in band 15, with the pump and detector disabled, waits 60 cycles (1.2 us) and takes a long count at each end. It then moves to band 14, and so on toward band 0, and stops after the first band whose low count is above 160. It never counts a band faster than needed, because the divider is not required to follow the top bands, which reach 2 GHz at ff_n40C_1v89. The table holds a low and a high count for each counted band, and the gain of a band is its high count minus its low count. A full calibration takes 80 to 92 us (Start-up timing below) and is made only at power-up or on a write of the recalibrate bit.

### Start-up timing

The time from the release of rst_n to the first pulse at clk_out follows from the sequencer's constants (rtl/pll_seq.sv) and from the number of bands that calibration counts. A band takes 286 cycles: two ends, each a 60-cycle preset (PRESET), a long count of 80 cycles and three cycles to start the count and store it. Calibration stops after the first band whose low end counts above 160 (about 1006 MHz at the low preset level), so it counts every band at tt_025C_1v80 and ss_125C_1v71 and bands 15 to 2 at ff_n40C_1v89, by the model bench's parameter files of the clean-clone CI run of commit 6fa5e60 (extracted ring). Sixteen bands are the most it can count, so tt_025C_1v80 and ss_125C_1v71 give the longest start-up, about 202 us to the open gate.

| step | rule | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| release to pwr_en | reset synchroniser and the first state | 3 cycles | 3 cycles | 3 cycles |
| power-up wait | STARTUP, 5000 cycles | 5001 cycles (100.0 us) | 5001 cycles | 5001 cycles |
| calibration | 286 cycles a band | 16 bands, 4576 cycles (91.5 us) | 16 bands, 4576 cycles (91.5 us) | 14 bands, 4004 cycles (80.1 us) |
| retune to N = 20 | band choice, both ends counted again, preset at the chosen level, release | 300 cycles (6.0 us) | 294 cycles (5.9 us) | 304 cycles (6.1 us) |
| lock declared | 128 cycles without a slip | 129 cycles (2.6 us) | 129 cycles | 129 cycles |
| gate opens | OPEN, 64 cycles of lock | 65 cycles (1.3 us) | 65 cycles | 65 cycles |
| release to gate_en | | 10074 cycles (201.5 us) | 10068 cycles (201.4 us) | 9506 cycles (190.1 us) |
| first pulse at clk_out | the gate's synchroniser | 2 to 3 clk periods later | 2 to 3 clk periods later | 2 to 3 clk periods later |

The cycle counts of each step come from the RTL with the retune's fresh counts (the change after commit 70e7195) closed around the model with those parameter files in Icarus (run folder build/newuser14/coldstart), where the loop locked at once without a search. A loop that has not locked 256 cycles after it was closed starts a search, which adds to these times. The logic bench's cold_start case waits for this lock on tests/cases/params_tt_025C_1v80.json (model bench output at tt_025C_1v80, schematic ring, 15 bands). In the same run folder it reached lock 194.4 us and the open gate 195.7 us after the release. In the clean-clone CI run of commit 6fa5e60, whose retune took a single short count, the whole case, including the 3 us that it holds after lock, ran 194.3 us of simulated time.

### Retune on a write of N

Each write of DIVIDE starts a retune, in these steps:

1. Among the counted bands whose low and high counts hold 8N, the controller chooses the one with the largest margin min(8N / low, high / 8N). A tie goes to the slower band.
2. It picks the preset nearest the target's voltage: low when the target lies in the lowest quarter of the band's counts, high in the top quarter, and mid otherwise.
3. It closes the clock gate and sets the band with the pump and detector disabled. It then counts the band again at both window ends, each a long count 20 cycles after the preset level changes, the end farther from the chosen preset first. The two counts are the band's fresh reach, and their difference its fresh gain.
4. The target passes when 8N lies inside the fresh reach, at least a sixteenth of the fresh span from either end. The pump trim is then computed from the fresh span, and vctrl is preset to the chosen level for 60 cycles (1.2 us) unless the second count was already taken there.
5. It holds the divider in reset for one cycle with the new N loaded. The preset is then released and the loop enabled at the same edge, so the first fb edge follows the next reference edge by about one period.

The fresh counts make the trim follow the band's gain as the die runs now. The table from power-up holds its gains, and a die that crosses the temperature range after power-up would otherwise close its loop with a crossover between 1.1 and 3.7 MHz (model on the parameter files of the clean-clone CI run of commit 6fa5e60, the table taken at the other end of the range). With the fresh gain it stays inside the specification's 1.4 to 2.6 MHz (Results, drift rows). A retune without a search takes about 4.5 to 6 us from the write to the release, the longer when the loop closes from the mid preset.

The pump trim is code = round(31 ln(Icp / 27.4 uA) / ln 3.037), clamped to 0 to 31, for Icp = 2 pi 2 MHz N / (0.93 x 14 kOhm x Kvco), with Kvco taken from the band's fresh counts over 0.65 V. The RTL compares 256 times the count span with N times a 31-entry threshold table in five successive-approximation steps.

When the target lies outside the fresh reach, the table is taken as stale (for example after the die warmed since power-up). The controller scales the target by the ratio of the band's stored centre to its fresh centre (8N x (low + high) / (fresh low + fresh high), by an 18-step division), chooses again on the stored table with the scaled target, and counts the new band at both ends. A second miss or a choice of the same band starts a search from the band just counted, one band at a time in the direction its fresh ends show, with a short count (40 cycles) on each band at the preset level that the last end count left. Each probe estimates the low end of the band's reach from twice its count less the part of the band's stored span below the held level (none at the low end, half at mid-window, all of it at the high end), and the band is too fast when that estimate is not an eighth of the span below 8N, and too slow when the estimated high end is not an eighth above. Stepping slower, the search ends on the first band that is not too fast. Stepping faster, it ends on the first band that is not too slow, or on the band before it when the next one is too fast. The band found is not counted again. Its trim span is the last two-end span times the ratio of the two bands' counts at the held level (a 20-step division), and its release level comes from the target's place in the estimated reach. No lock 256 cycles (5.12 us) after the loop was closed, or a second slip of the lock count once it has been closed for 64 cycles, is a time-out. A time-out or a loss of lock presets vctrl to the release level again and counts the band in use once. A band that still holds the target is closed again with its trim, and otherwise the search goes on from it as above.

A write of N during a calibration is stored and read back at once, and the retune to it starts when the calibration ends. A write while a retune has the loop open restarts the band choice with the new N, since the gate is already closed.

### Lock and loss of lock

Lock is judged from the running difference between the fb count and a reference cycle count, which is never cleared, and from a window comparator on vctrl. Lock is declared once that difference has stayed the same for 128 cycles (2.56 us) with vctrl inside the window, and any change after that is a loss of lock. An oscillator off by 0.8 % or more slips a cycle within every 128, so it is never declared locked (2 % off slips every 50 cycles). A loop that can't reach its target pumps vctrl to a rail, and vctrl outside the window for four reference cycles in a row is also a loss of lock. A loop railed just outside its band is therefore lost long before its first slip (3.1 us after a drift to 400 ppm in the model, where the slip would take 2500 cycles). The comparator trips at 6/24 and 19/24 of vdd, which lie between 0.42 and 0.48 V and between 1.32 and 1.49 V over the corners and crossings (vwindow bench, schematic, after commit d63f06e), outside the 0.6 to 1.25 V in which every lock point lies. A slow frequency step that the loop tracks without slipping a cycle or railing is not a loss of lock. A loss of lock closes the gate and starts the search above. After a loss seen by the window, the gate opens only once lock has held for 512 cycles (10.2 us), because a loop that still can't reach climbs from the preset level toward the rail and would be declared locked on its way.

### Calibration failure

cal_fail is raised at once, and the loop is left exactly as it was, when N is outside 10 to 20 or no counted band reaches it. Such an N is read back from DIVIDE but never becomes the goal, so a later search tunes to the last N that a band held. The search also gives up with cal_fail after a time-out that follows a search with no lock in between, and after a third loss of lock in a row that each came less than 16384 cycles (328 us) after lock was declared. The second case catches a loop whose band can't reach the target. The window loses it at once, the gate stays closed through the short locks that follow, and cal_fail comes 12 to 25 us after the drift in the model (logic bench case drift_outside_band). A lock that holds for 16384 cycles clears that count. After giving up, the loop is left running and the gate stays closed until the next write of N.

### Clock gate

The tile's clock stops during every calibration and retune. During a preset or a band search the oscillator can run far from N times the reference (band 0 reaches 2 GHz at the top of the window at ff_n40C_1v89), so the tile takes its clock through a glitch-free gate after the divider tap. The controller closes gate_en one reference cycle before any band or preset change and opens it once lock has held for 64 cycles (1.28 us) after its declaration, so the tile is clocked only by a settled loop. Lock is declared after 128 cycles without a slip, and by then the model's loop has settled far inside 100 ppm. The extra 64 cycles leave room for a loop slower than the model's. The largest error of the tile clock over a reference period with the gate open is the specification's gate_open_frequency row (Results). The gate opens 10 to 15 us after a write of N. The cell synchronises gate_en to clk with two flops, holds it in a latch that is transparent only while clk is low, and ANDs the latch with clk, so the gate opens and closes only while clk is low and never cuts or adds a pulse. The first pulse at clk_out follows the enable by two to three clk periods.

The clock gate bench (benches/clkgate.sp) drives the gate on the schematic with a 1.2 GHz clock from the output buffer itself, driven as the ring drives it at the lowest common mode and the smallest swing. It steps gate_en through 16 phases of one clock period in both directions, with the tile's clock pin (a kit clkbuf_16 behind 50 fF of wire) as load. The table gives the shortest pulses at clk_out against the ungated clock's, the delay from clk to clk_out and the gate's supply power at 1.2 GHz, from `signoff sim signoff/armoredring.toml clkgate --corner c` at commit f2cd84e. In every window at every corner the pulse count at clk_out matched the enable as the synchroniser sampled it, with no pulse missing or added. The crossings were run only with the bench's earlier source of two kit inverters (after commit c6618d1) and are not repeated here.

| corner | shortest high, ratio | shortest low, ratio | delay rise / fall | power open / closed |
|---|---|---|---|---|
| tt_025C_1v80 | 1.032 | 0.973 | 133 / 144 ps | 429 / 167 uW |
| ss_125C_1v71 | 1.013 | 0.986 | 172 / 177 ps | 392 / 156 uW |
| ff_n40C_1v89 | 1.029 | 0.975 | 104 / 114 ps | 469 / 181 uW |

The gate needs a rail-to-rail clock, which the output buffer gives.

## Power

At 1000 MHz and tt_025C_1v80 the locked loop draws 12.75 mW from vdd on transistors, and the controller beside it 0.39 mW, so the IP draws 13.14 mW against the specification's 14 mW (loop bench, clean-clone CI run of commit 3e3df4f, ring extracted, controller synthesised). The loop bench computes both parts itself. The controller's share comes from its netlist, synthesised by Yosys onto the kit's sky130_fd_sc_hd library at tt_025C_1v80, simulated in Icarus around the model from reset through calibration and lock, and read by OpenSTA over 10 us of the locked state (Controller implementation).

| block | power (mW) | bench, operating point and run |
|---|---|---|
| converter and ring | 8.47 | ring bench, band 2 at 0.925 V, 992.5 MHz, clean-clone CI run of commit 1aeea9c |
| output buffer | 2.67 | outbuf bench, 1 GHz, with its 20 uA bias copy, clean-clone CI run of commit 1aeea9c |
| divider | 0.67 | divider bench, N = 20 at 1 GHz, clean-clone CI run of commit 1aeea9c |
| clock gate, open | 0.43 | clock gate bench, 1.2 GHz, clean-clone CI run of commit 1aeea9c |
| bias | 0.35 | bias bench, clean-clone CI run of commit 1aeea9c |
| window comparator | 0.01 | vwindow bench, clean-clone CI run of commit 1aeea9c |
| detector, pump, filter and the rest | 0.15 | the whole loop less the rows above |
| controller, locked | 0.39 | loop bench, synthesised netlist before its clock tree, activity of its own locked simulation, clean-clone CI run of commit 3e3df4f |

The analog figures are from the schematics with the ring extracted. The converter and ring take two thirds of the power and the output buffer a fifth. A two-stage buffer of 1.07 mW held its own rows but not the ripple bench's model agreement at 300 MHz, where its delay swing nearly cancels the ring's, so it is not in the design (Output buffer: failures met during design).

Most of the controller's flip-flops work only during calibration and retunes, so the band table, the band count and choice, the pump trim, the registers and the sequencer's calibration, retune and search registers are clocked through the kit's integrated clock gates (sky130_fd_sc_hd__dlclkp_1). Before the gates the same method gave 1.57 mW. Of the 0.39 mW, the sequencer's lock watch draws 0.17 mW, the fb counter and the lock detector 0.19 mW, and the gated blocks 0.01 mW. The routed controller draws 0.74 mW at its typical view with the same activity, its clock tree and extracted parasitics included (flow bench, clean-clone CI run of commit 3e3df4f), so the IP with the routed controller would draw 13.49 mW. The loop bench at commit e67131f, before the sequencer's gate, gave 0.67 mW of controller and 13.42 mW in all.

## Results

The table gives every row of the specification with its limit, the worst figure over the corners (and samples, where the row has them), where it occurred, its source and the run that made it. The project's own block rows are in the README.

<!-- results: generated by doc/results.py, do not edit by hand -->
Figures from the clean-clone CI run of commit 3e3df4f (every bench that CI runs); the aggressor bench runs outside CI and was not run on this commit, so its row reads not measured here, and its figures from the tree of commit dcbfe1d are in the datasheet's Aggressor bench section. The source column says whether a figure comes from the model, the schematic or an extracted layout, and the run column which bench and run made it.

| row | limit | worst | unit | where | source | run | status |
|---|---|---|---|---|---|---|---|
| lock_typical_phase | at most 20 | 2.886 | ps | tt_025C_1v80 | schematic, ring extracted | loop bench | met |
| lock_typical_frequency | at most 100 | 3.3 | ppm | tt_025C_1v80 | schematic, ring extracted | loop bench | met |
| range_low | at most 500 | 402.4 | MHz | ff_n40C_1v89 | schematic, ring extracted | ring bench | met |
| range_high | at least 1000 | 1089 | MHz | ss_125C_1v71 | schematic, ring extracted | ring bench | met |
| band_overlap | at least 15 | 50.3 | % | ss_125C_1v71 | schematic, ring extracted | ring bench | met |
| supply_sensitivity | at most 0.25 | 0.0938 | %/% | ff_n40C_1v89 | schematic, ring extracted | ring bench | met |
| supply_sensitivity_mismatch | at most 0.25 | 0.07926 | %/% | tt_025C_1v80 sample 3 | schematic, ring extracted | ring bench | met |
| supply_sensitivity_stretch | at most 0.12 | 0.0938 | %/% | ff_n40C_1v89 | schematic, ring extracted | ring bench | met, stretch |
| ripple_tie | at most 20 | 8.439 | ps | ss_125C_1v71 | schematic, ring extracted | ripple bench | met |
| fm_model_agreement | at most 20 | 17.39 | % | tt_025C_1v80 | schematic, ring extracted | ripple bench | met |
| bandwidth_low | at least 1.4 | 1.621 | MHz | ss_125C_1v71 | model | model bench, model with the logic's codes | met |
| bandwidth_high | at most 2.6 | 2.356 | MHz | ff_n40C_1v89 | model | model bench, model with the logic's codes | met |
| phase_margin | at least 55 | 57.47 | deg | ff_n40C_1v89 | model | model bench, model with the logic's codes | met |
| bandwidth_low_drift | at least 1.4 | 1.598 | MHz | ss_125C_1v71 | model | model bench, model after a retune on the other temperature's table | met |
| bandwidth_high_drift | at most 2.6 | 2.332 | MHz | ff_n40C_1v89 | model | model bench, model after a retune on the other temperature's table | met |
| phase_margin_drift | at least 55 | 57.54 | deg | ff_n40C_1v89 | model | model bench, model after a retune on the other temperature's table | met |
| bandwidth_low_locked_drift | at least 1.4 | 1.162 | MHz | ss_125C_1v71 | model | model bench, model locked since a retune at the other end of the range | missed, pending |
| bandwidth_high_locked_drift | at most 2.6 | 3.574 | MHz | ff_n40C_1v89 | model | model bench, model locked since a retune at the other end of the range | missed, pending |
| phase_margin_locked_drift | at least 55 | 57.63 | deg | ff_n40C_1v89 | model | model bench, model locked since a retune at the other end of the range | met |
| random_jitter | at most 15 | 21.33 | ps | tt_025C_1v80 | model estimate | model bench, model with the logic's codes | missed, pending |
| random_jitter_stretch | at most 12 | 21.33 | ps | tt_025C_1v80 | model estimate | model bench, model with the logic's codes | missed, stretch |
| relock | at most 15 | 14.48 | us | tt_025C_1v80 | model | model bench, logic around the model | met |
| gate_open_frequency | at most 100 | 0.1159 | ppm | ss_125C_1v71 | model | model bench, logic around the model | met |
| reference_spur | at most -35 | -77.86 | dBc | tt_025C_1v80 | schematic, ring extracted | spur bench | met |
| reference_spur_mismatch | at most -35 | -50.3 | dBc | tt_025C_1v80 sample 2 | schematic, ring extracted | spur bench | met |
| lock_corners_phase | at most 20 | 5.39 | ps | ff_n40C_1v89 | schematic, ring extracted and behavioural | model bench, settling run | met |
| lock_corners_frequency | at most 100 | 4.646 | ppm | ss_125C_1v71 | schematic, ring extracted and behavioural | model bench, settling run | met |
| lock_cycles_count | at most 0 | 0 | counts | tt_025C_1v80 | schematic, ring extracted | model bench, ten transistor cycles | met |
| lock_cycles_correction | at least 0.5 and at most 2 | 1.254 |  | ff_n40C_1v89 | schematic, ring extracted against model | model bench, ten transistor cycles | met |
| step_model_agreement | at most 20 | 10.77 | % | ss_125C_1v71 | model against settling run | model bench | met |
| step_model_agreement_transistors | at most 20 | 5.817 | % | tt_025C_1v80 | model against schematic, ring extracted | loop bench, whole transistor loop | met |
| power | at most 14 | 12.75 | mW | tt_025C_1v80 | schematic, ring extracted | loop bench | met |
| power_total | at most 14 | 13.14 | mW | tt_025C_1v80 | schematic, ring extracted, controller synthesised | loop bench, with the controller's locked-state power | met |
| logic_bench | at most 0 | 0 |  | tt_025C_1v80 | RTL in Icarus against the model | logic bench | met |
| logic_reset | at most 0 | 0 |  | tt_025C_1v80 | RTL in Icarus | logic bench, reset test | met |
| flow_violations | at most 0 | 0 |  | tt_025C_1v80 | RTL, routed by the stock flow | flow bench | met |
| flow_setup_slow | at least 0 | 0.5422 | ns | tt_025C_1v80 | RTL, routed by the stock flow | flow bench, ss_100C_1v60 view | met |
| flow_hold_slow | at least 0 | 0.3144 | ns | tt_025C_1v80 | RTL, routed by the stock flow | flow bench, ss_100C_1v60 view | met |
| flow_setup_fast | at least 0 | 3.704 | ns | tt_025C_1v80 | RTL, routed by the stock flow | flow bench, ff_n40C_1v95 view | met |
| flow_hold_fast | at least 0 | 0.1144 | ns | tt_025C_1v80 | RTL, routed by the stock flow | flow bench, ff_n40C_1v95 view | met |
| aggressor_tie | at most 20 | not measured | ps | | | | stretch |
<!-- end of results -->

## Lock

Every lock run starts as a retune does: the band that the controller's rule picks from the measured reach table, the pump trim from N and that band's gain, the preset level applied through the bias's vref and the filter's preset switch, release, and the loop enabled between feedback edges with the first reference edge about 1 ns ahead.

The figures in this section come from the clean-clone CI run of commit 1aeea9c, with the ring extracted and the other blocks from their schematics. The whole loop on transistors locked at 1000 MHz at tt_025C_1v80 from the mid preset (band 2, trim 9, preset 0.926 V against a lock voltage of 0.931 V by the table). Over the last microsecond of its 2.02 us run the reference-to-feedback phase moved 2.89 ps peak to peak, the output frequency was 3.30 ppm from 1000 MHz, and the supply power was 12.75 mW (loop bench). The model's phase-step response follows this run within 5.8 %. At every corner the model bench's settling run (oscillator and divider behavioural, fitted to the corner's measured tuning curve, the bias, detector, pump and filter on transistors) locked at N = 20 and N = 10 within 5.39 ps and 5.31 ppm, and ten cycles of the whole transistor loop started in lock gave exactly N clock edges per feedback period and a correction 1.04 to 1.25 times the model's from a 100 ps offset. The model follows the settling run within 4.0 % at tt_025C_1v80, 10.8 % at ss_125C_1v71 and 3.4 % at ff_n40C_1v89. It takes the pump's current as the detector's pulses deliver it, which the model bench measures at every corner, because at ss_125C_1v71 the pump's down source delivers 5 % less charge in a detector pulse than its DC current says, and a model with the DC current was 34.7 % off there.

The whole transistor loop also ran once at ss_125C_1v71 with the extracted ring (`make loop-slow`, after commit ef4a8c1). It locked from the high preset in band 0, and over the last microsecond of its 3.24 us run the phase moved 3.02 ps peak to peak and the output was 3.96 ppm below 1000 MHz, with 12.05 mW from the supply. The model of that time, with the pump's DC current, was 44.0 % off that run, and the run was not repeated with the pulsed pump in the model.

Every bandwidth, margin and jitter figure takes the band and trim that the controller's RTL settles on, closed around the model at the corner, for every N and both tables, and beside each trim every code that the rounding of the two end counts allows. A band that the RTL picks gets its own fine tuning curve in the model bench. With the corner's own table the model gives a crossover of 1.78 to 2.20 MHz at tt_025C_1v80, 1.62 to 2.06 MHz at ss_125C_1v71 and 1.87 to 2.36 MHz at ff_n40C_1v89, with a phase margin of at least 57.4 degrees. After a retune on a table taken at the other end of the temperature range, with the trim from the fresh counts, it gives 1.76 to 2.21, 1.60 to 2.08 and 1.88 to 2.33 MHz, with at least 57.5 degrees (model bench, clean-clone CI run of commit 3e3df4f). At tt_025C_1v80 the RTL settles N = 10 in band 11 with trim 8, where the model's own rule would take band 10 with trim 4.

The trim is set at a retune and held while the loop stays locked. A die that retunes at one end of the temperature range and stays locked while it crosses to the other keeps its band and trim, while the band's Kvco and the pump's current move with temperature. For such a die the model gives 2.38 to 2.78 MHz at tt_025C_1v80 (retuned at 125 C), 1.16 to 1.29 MHz at ss_125C_1v71 (retuned at -40 C) and 3.11 to 3.57 MHz at ff_n40C_1v89 (retuned at 125 C), with at least 57.6 degrees of margin (same runs). These miss the specification's 1.4 to 2.6 MHz and stand in the pending list. A write of N retunes and brings the crossover back inside the window. At ss_125C_1v71, N = 15 and N = 17 stay locked at 1.255 and 1.281 V, past the control window but below the window comparator's trip, and are counted in these figures.

With the controller's RTL closed around the model, the worst relock to 100 ppm and 20 ps over every path is 14.48 us at tt_025C_1v80, 14.02 us at ss_125C_1v71 and 14.20 us at ff_n40C_1v89. The paths are every change of N on the corner's own table (at worst 7.38, 8.08 and 7.02 us), on the other temperature's table (7.34, 13.36 and 7.10 us), retunes on a misleading table that end in a search (14.48, 14.02 and 14.20 us) and forced lock time-outs with fb held 3 % off (12.00, 12.70 and 11.58 us) (model bench, clean-clone CI run of commit 3e3df4f). The search is the slowest path at every corner, 0.5 to 1.0 us inside the limit. On the misleading tables the rescale still finds a band for a few N (15 and 20 at tt_025C_1v80, five N at ss_125C_1v71, two at ff_n40C_1v89), which then relock without a search. The largest error of the tile clock over a reference period with the gate open is 0.12 ppm, at ss_125C_1v71, against the specification's 100 ppm, and the gate opens 10.1 to 15.2 us after a write of N (model bench, clean-clone CI run of commit 3e3df4f). The oscillator's lag behind vctrl is measured by the model bench at each corner from a 50 mV vctrl step: 5.79 ns at tt_025C_1v80, 6.71 ns at ss_125C_1v71 and 5.10 ns at ff_n40C_1v89.

## Phase noise and random jitter (estimate)

ngspice has no periodic noise analysis and its devices are silent in transient, so every phase-noise and random-jitter figure here is an estimate. The ring's phase noise comes from its impulse sensitivity function, taken from 32 small charge kicks into one output in a single transient against an unkicked run, and from the device noise that `.noise` gives at 16 bias points through the cycle, combined by Hajimiri and Lee's relation. The converter's and the bias's noise reaches all six tails at once through vtm and vtx, so it is taken from `.noise` on those lines and turned into frequency noise with the ring's measured gain on each line. The model carries each source (ring, pump, filter resistor, and stated floors for the reference, divider and buffer) through the corner's own error or noise transfer and integrates from 10 kHz to 25 MHz at the output.

The random-jitter estimate misses the specification's 15 ps. At N = 20 (1000 MHz), which is the specification's row and what the model prints as rj_rms_ps, it reads 21.3 ps rms at tt_025C_1v80, 19.8 at ss_125C_1v71 and 20.6 at ff_n40C_1v89, with the worst of the codes that the RTL settles on and that its count rounding allows (model estimate, model bench, clean-clone CI run of commit 3e3df4f, extracted ring). The model's own rule gave 20.9, 19.0 and 19.7 ps on the same parameter files, because the rounding allows trim 8 beside the RTL's trim 9 at N = 20 at tt_025C_1v80. The worst N reads 21.7 ps at tt_025C_1v80 (N = 10), 20.5 at ss_125C_1v71 (N = 16) and 21.0 at ff_n40C_1v89 (N = 10), printed as rj_worst_ps. Nearly all of it is the ring's. Most of it is the converter's own current noise, which every tail copies at once: 1/f noise in the control-path diodes (XMdx, XMdm, XMcx), shot noise of the sinks and the bias-line filter resistors. A converter whose diode branch is four times wider reached 15.3 to 16.7 ps for 1.2 mW more, which the power limit leaves too little room for, so it is not in the design. The attempts are recorded with the ring-noise notes in doc/failures.

## Supply ripple

The ripple bench runs the open-loop ring and buffer at 1 GHz on transistors, with the divider's clock input stage and the open clock gate as the clock's load and vctrl held by the filter's own capacitors, and puts a 20 mV sine on their common supply. The rest of the divider is left out, because with an ideal supply it reaches the ring and buffer through nothing, and it tripled the cost of every time point. With the ripple at 100 MHz the clock's time interval error is 7.15 ps peak to peak at tt_025C_1v80, 8.44 ps at ss_125C_1v71 and 8.02 ps at ff_n40C_1v89 (clean-clone CI run of commit 1aeea9c, extracted ring), against the specification's 20 ps.

The supply reached the ring mostly through the converter's cross-current mirror. Its gate px carried the drains of the input pair and the floor source, whose capacitance to vss turned supply ripple into current that the mirror copied into the tail line vtx, and the error was 23.9 ps at tt and 30 ps at ff. An lvt cascode under px now keeps those drains off it. The cascode costs headroom at the top of the window at ss and -40 C, where the Kvco ratio rose from 1.43 to 1.48. The steering centre that now falls with temperature brought it back to 1.40, still over 1.25 (listed in the pending list with its attempts).

The model predicts the ring's cycle-to-cycle jitter under ripple from the ring's and the buffer's supply transfers, which a supply-ramp run of the same circuit measures at each corner, evaluated with their phases at 10, 30, 100 and 300 MHz and averaged over each cycle (the sinc(pi fm/f0) factor). It agrees with the transistors within 17.4 % at tt_025C_1v80, 8.8 % at ss_125C_1v71 and 16.0 % at ff_n40C_1v89, worst at 300 MHz at tt and ff (same CI run). With the DC supply gain of the parameter file alone it would be 58 to 61 % low at tt and ff and 669 % high at ss. The bench's numerical floor, cycle-to-cycle jitter with no ripple, is 0.05 to 0.18 fs.

## Aggressor bench

The aggressor bench (benches/aggressor.py, run by `make aggressor` outside CI) puts ten pad drivers beside the open-loop ring and buffer at the N = 20 lock point, with the whole divider and the open clock gate as the clock's load and vctrl held by the filter's own capacitors. Each driver is a taper of the kit's inv_1, inv_4 and inv_16 (Heydari, Analysis of DLL Jitter Due to Substrate Noise) driving 2 pF through a 1 nH package inductance. All ten switch together at 1025 MHz from one source with 60 ps edges through 200 ohm, so they beat with the ring at 25 MHz, far above the loop's bandwidth, and the 40 ns window holds one beat. The IP and the drivers share one package pin for vdd and one for vss (1 nH and 0.1 ohm each). The IP's own decoupling cell sits between its rails, and the substrate is not modelled.

| corner | run | vdd bounce | vss bounce | error at the ring outputs | error at clk | clk with the drivers stopped |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | `make aggressor` on commit 1aeea9c | 644 mV | 649 mV | 1.66 ps | 1.53 ps | 0.12 ps |
| ss_125C_1v71 | `make aggressor` on commit 1aeea9c | 350 mV | 360 mV | 1.03 ps | 1.79 ps | 0.16 ps |
| ff_n40C_1v89 | `make aggressor` on commit 1aeea9c | 939 mV | 941 mV | 2.40 ps | 2.64 ps | 0.16 ps |

Bounces are each rail's against board ground and errors are peak to peak, from transistors with the extracted ring and the other blocks from their schematics. With the drivers stopped, clk's error is under a tenth of the figure at every corner, so the figures are the drivers' own.

The specification's 20 ps (a stretch row) is met at every corner, with 2.64 ps at ff_n40C_1v89 the worst. The cell as it can be drawn (commit dcbfe1d) gives the same figures to six digits at the three corners (`signoff sim` of the aggressor bench, run folders build/aggressor/<corner>), because its change only swaps the order of each layer's series branch. Without the decoupling cell the same bench reads 26.6 ps at clk and 21.4 ps at the ring outputs at ff_n40C_1v89 (`signoff sim` after commit 4000039), because the shared pins then carry the drivers' charging current with nothing on chip to supply it. The cell is 105 pF of stacked MIM (cap_mim_m3_1 with cap_mim_m3_2 on the same 29 squares of 30 um, 0.030 mm2), sized by sizing/decap.py so that the rails sag by no more than 100 mV while it alone supplies the ten drivers' 10.3 pC of one cycle at ff. The two layers share met4 on vdd, and each reaches vss from its outer plate (met3 for cap_mim_m3_1, met5 for cap_mim_m3_2) through 126 ohm of poly, so the stack can be drawn as netlisted and the cell has 2.2 ohm in series, half of sqrt(L/C) with both package pins. That damps its resonance with the package at 347 MHz, which without the resistors tripled the bench's floor. The rails still move by up to 940 mV against board ground, but together, and the IP sees about 42 mV between them. A neighbour clock closer to 1 GHz would give more error, because in open loop the ring's share grows as the inverse of the beat frequency.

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

## Controller implementation

pll_ctrl goes through the kit's stock OpenROAD flow for sky130hd by one short script (flow/run.py, the flow bench, `make flow`). The flow repairs both corners at once (CORNERS = slow fast), with a hold margin and a 5 % derate in the constraints (flow/pll_ctrl.sdc). ref is a 50 MHz clock and fb a 200 MHz clock, asynchronous to it. The kit has no Liberty view at 1.71 V or 125 C, so the slow corner uses ss_100C_1v60 (slower than ss at 125 C and 1.71 V on every arc, by the kit's own voltage and temperature slopes) and the fast corner ff_n40C_1v95. The script times the routed design one view at a time, and also the two crossings. The clock tree is built from clkbuf_4 and clkbuf_8 with no dummy loads, and the kit's integrated clock gates (dlclkp_1) are timed as checks of their enable against the rising clock at every view.

| figure | value |
|---|---|
| die | 150,390 um2 |
| standard cells | 6,395 |
| clock gates | 39 |
| route and antenna violations | 0 (router's last pass, final recheck and antenna nets) |
| setup and hold slack, ss_100C_1v60 | 0.542 ns and 0.314 ns |
| setup and hold slack, ff_n40C_1v95 | 3.705 ns and 0.114 ns |
| clock gate enables, setup and hold, ss_100C_1v60 | 10.81 ns and 1.17 ns |
| clock gate enables, setup and hold, ff_n40C_1v95 | 14.32 ns and 0.51 ns |
| setup slack, cold crossing (ss_n40C_1v60) | -2.41 ns |
| setup slack, hot crossing (ff_100C_1v95) | 3.69 ns |
| power while locked, tt_025C_1v80, routed with its clock tree | 0.74 mW |

The figures come from the flow bench in the clean-clone CI run of commit 3e3df4f, whose RTL is that of commit 325256a (13.7 minutes on 2 cores by `signoff sim` of that commit), routed with the flow's own RC extraction. The routed power takes the activity of the controller's own locked simulation, as the loop bench does, on the routed netlist with its extracted parasitics, and the clock tree that still runs while locked is 0.34 mW of it. The worst slow path is the half cycle from the fb count's falling-edge sample into the sequencer's slip counter. The cold crossing's is in the band choice, from its state through the table read and the shared multiplier to the margin registers. Before the sequencer's own gate (RTL of commit b8eb8ce) the same flow gave 0.804 ns of slow setup slack, -2.37 ns at the cold crossing and 1.23 mW routed. Detailed placement pads every cell by one site, because without it the flow's own final DRC recheck found one spacing violation on li1 beside a flip-flop of the sequencer. The cold crossing misses setup at a view 0.11 V below the specification's lowest supply, which is the only cold ss view the kit has at or below 1.71 V. It moves by some 0.7 ns from one placement to the next and is listed with its attempts. No DRC or LVS is claimed for the controller's layout.

## What changed from the 0.6 um, 3 V design

Herzel and Razavi (Oscillator Jitter Due to Supply and Substrate Noise, section II) studied a three-stage differential ring in a 0.6 um process at 3 V, with 80/0.6 um NMOS pairs, 1 kOhm resistive loads, a 1 mA tail and no added load capacitance, so that the devices' own junctions set its delay. We kept its topology and its main finding, and changed the following for SKY130 at 1.8 V and a 500 to 1000 MHz range.

Supply and headroom. At 1.8 V minus 5 % the stack of load, pair and tail has about half the paper's headroom. The pairs are short nfet_01v8 devices, the tails are 1 um long and run at a vdsat near 0.35 V, and the swing is held near 0.3 V so that pairs and tails stay in saturation at every corner. The converter's input pair, the pump's dump follower and the bias's vref amplifier are nfet_01v8_lvt pairs, and the preset switch's NMOS is lvt too, because a standard device would leave the tail or the switch without headroom at the bottom of the window (0.6 V) at ss and -40 C. The kit allows the lvt device only at L of 0.35 um or more, so these pairs are longer than their standard neighbours.

MIM in place of junction capacitance. The paper shows that supply and substrate noise move the ring through the voltage-dependent junction capacitances (section II), and that a three-stage ring jitters least because its delay comes from fixed capacitance (section V). Our ring therefore takes its load from cap_mim_m3_1, at least two thirds of each output's capacitance in every band. The fixed load is a MIM across the outputs, and each bank bit is a MIM pair across op and on with its switch in the middle, where the switch's junctions see only the common-mode voltage.

res_high_po loads. The paper's 1 kOhm loads become res_high_po resistors of about 370 ohm, whose value does not move with the supply or the swing as a PMOS load's would. Their spread over the corners (together with the devices') moves f = 1/RC by 1.65 to 1.85 times between the slow and the fast corner, which the bands absorb. The pump's reference current is a fraction of vdd across a res_high_po matched to the filter's R, so Icp R, and with it the loop's bandwidth, does not follow the resistor's spread.

Bands and tail steering. The paper's ring runs at one frequency. Ours must cover 500 to 1000 MHz at every corner, so the fixed load gains a 4-bit binary MIM bank, and each band tunes by at least 28 % at the three corners (band 0 tunes 25.2 % with the slow transistors at 125 C and 1.71 V and the passives at their low corner, ring_variant run on the extracted ring at commit c12ab3e) by steering tail current from the main pair into a cross-coupled pair, which cancels part of the load conductance. The converter keeps the sum of the two tail currents constant, so the swing holds across the window.

The reference and the pump. The bias is a constant-gm core, the pump's current is trimmed by 5 bits from N and the band's measured gain, and the loop's bandwidth is therefore set by calibration rather than by the process. vctrl is referenced to vss, so supply noise reaches the ring mainly through the ring itself, the converter and the bias.

## Plots

The plots are redrawn by doc/plots.py from the runs at tt_025C_1v80 of the clean-clone CI run of commit 1aeea9c, which their titles name (`python3 doc/plots.py --build <that run's build folder> --commit 1aeea9c`). The lock transient's lower panel is the phase error over the last microsecond of the loop bench's run, from which the bench reads its 2.89 ps. The phase noise is drawn at N = 20, the specification's random jitter row, and its title gives the integral over the shaded 10 kHz to 25 MHz band.

![Tuning curves of the sixteen bands, ring bench, ring extracted, tt_025C_1v80](plots/tuning_curves.png)

![Lock transient at 1000 MHz with N = 20 from the preset path, loop bench on transistors, ring extracted, tt_025C_1v80](plots/lock_transient.png)

![Output phase noise by source at 1000 MHz, model estimate, tt_025C_1v80](plots/phase_noise.png)
