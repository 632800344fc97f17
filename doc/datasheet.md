# armoredring datasheet

armoredring is a tile clock generator for SKY130 at 1.8 V plus or minus 5 % over -40 to 125 C. It is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 10 to 20, giving 500 to 1000 MHz, and it retunes whenever the tile's voltage and frequency controller writes a new N. Every figure on this page is from the schematic (transistors with junction areas and estimated wire loads); nothing is drawn or extracted yet, and no figure comes from the phase-domain model, which is not built yet.

## Signal path

```
 ref 50 MHz -> pfd -up/dn-> cp -> lpf -vctrl-> v2i -vtm,vtx-> ring -op,on-> outbuf -> clk
                ^ loop_en    ^ iref, t[4:0]  ^ preset, vref    ^ b[3:0]              |
                |                                                                    v
                +------------ fb <--------- divider (n[4:0], rst) <------------------+
 bias: constant-gm currents for v2i and outbuf, V/R pump reference iref, buffered preset vref
```

The loop is type II and third order, with R = 14 kOhm, C1 = 21 pF and C2 = 1.6 pF (b = C1/C2 = 13). The crossover sits near 0.93 Icp R Kvco / (2 pi N), about 2 MHz with Icp near 50 uA and Kvco near 0.38 f per volt, where the phase margin is 60 degrees. vctrl is referenced to vss and used between 0.6 and 1.25 V at every corner.

## Blocks

| cell | function | notes |
|---|---|---|
| ring | three differential stages with res_high_po loads and a cross-coupled pair, 4-bit binary MIM bank | tuned by steering tail current from the cross-coupled pair into the main pair |
| v2i | vctrl to the two tail-gate voltages vtm and vtx | degenerated lvt pair, fixed sum of the two currents, supply-independent mid-window reference |
| bias | constant-gm core with start-up, iref as a fraction of vdd over a res_high_po matched to the filter's, buffered preset vref | psel 00 and 11 mid-window, 01 low end, 10 high end |
| outbuf | three current-mode stages with res_high_po loads, AC coupling into one self-biased CMOS driver | drives the divider and the clock pin |
| divider | TSPC down-counter that loads N - 1, with registered terminal count and borrows | fb retimed by clk, divides correctly to 1.9 GHz at ss_125C_1v71 |
| pfd | tristate detector from static flops with a delayed reset | en low holds both flops in reset |
| cp | current-steering pump, cascoded sources, dump node held by a follower, 5-bit geometric trim | about 3.9 % steps over 3.04 to 1 |
| lpf | R in series with C1, C2 in shunt, transmission-gate preset switch | C1 as twelve MIM squares |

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

The controller that drives these ports follows the Control sequence rules, which sit beside this datasheet, and is not built yet.

## What changed from 0.6 um at 3 V

Herzel and Razavi (Oscillator Jitter Due to Supply and Substrate Noise, section II) studied a differential ring in a 0.6 um process at 3 V, with 80/0.6 um pairs, 1 kOhm loads, a 1 mA tail and no added load capacitance. Three things had to change for this design.

The supply fell to 1.8 V, so the stack of load, pair and tail has about half the headroom. Our pairs are short nfet_01v8 devices, the tails are 1 um long and sit at a few hundred millivolts, and the swing is kept near 0.3 V so that both stay in saturation.

The paper's ring was tuned around one frequency. Ours must cover 500 to 1000 MHz at every corner while f = 1/RC itself moves 1.65 to 1.85 times between the slow and the fast corner, so the fixed load becomes a fixed MIM capacitor plus a 4-bit switched MIM bank, and each band is tuned by steering tail current into a cross-coupled pair, which cancels part of the load conductance.

The paper's main point carries over unchanged. Supply and substrate noise move the oscillator through junction capacitances (section V.A), so at least two thirds of each output's capacitance is MIM in every band, and each bank bit is a MIM pair across the outputs with its switch in the middle, where the switch's junctions see only the common-mode voltage.

## Plots

The tuning curves come from the CI run of commit e81dfa0 (signoff run on a clean clone) and the lock transient from the loop bench run of the final bench (`signoff sim ... loop` at the three corners), both at tt_025C_1v80 on the schematic, redrawn by doc/plots.py.

![Tuning curves of the sixteen bands, ring bench, schematic, tt_025C_1v80](plots/tuning_curves.png)

![Lock transient at 1000 MHz with N = 20 from a 1 ns phase error, loop bench on transistors, schematic, tt_025C_1v80](plots/lock_transient.png)

In that loop run the loop locked at every corner from a 1 ns phase error. Over the last microsecond of the 2 us run the reference-to-feedback phase moved 0.82 ps peak to peak at tt_025C_1v80, 4.07 ps at ss_125C_1v71 and 0.62 ps at ff_n40C_1v89, with a static offset of 14 to 18 ps from the pump's net charge per cycle, and the output frequency was within 4.4 ppm of 1000 MHz. The supply power of the locked loop at tt_025C_1v80 was 9.45 mW.

## Aggressor bench

The specification asks for a recorded aggressor bench: ten tapered sky130_fd_sc_hd inverters, each driving 2 pF through a 1 nH package, beside the open-loop ring and buffer (Heydari, Analysis of DLL Jitter Due to Substrate Noise). It is not built yet and stands in the pending list.

## Random jitter

Random jitter and phase noise will come from the phase-domain model, from simulated impulse sensitivities and .noise densities, and will always be given as an estimate. ngspice's devices are silent in transient, so no transient run here gives random jitter. The model is not built yet.

## Results

The table of every row, with the worst figure over the corners and the run that made it, opens the README. It is generated from a sign-off run by doc/results.py. The block figures quoted above come from `signoff sim` runs of each block's bench on the schematic at tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89.
