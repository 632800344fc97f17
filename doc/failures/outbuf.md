# Output buffer: failures met during design

Each entry gives what was seen, the cause and the fix. Figures are from the schematic, in dev decks at tt (nominal supply unless stated) or from `signoff sim signoff/armoredring.toml outbuf`.

## Skewed inverter on a CML output never reached vdd

A PMOS-heavy inverter (3 um over 0.5 um) driven from the second stage's output (0.84 to 1.41 V) topped out at 1.17 V and gave 21 % duty. The low input level left the NMOS conducting in both states. Skewing cannot fix it, because a CML output referenced to vdd never comes within one threshold of either rail. The inverters were dropped in favour of a stage that does not need a rail-to-rail input.

## Latch stronger than the pseudo-differential inverters

Two inverters on o2p and o2n with a cross-coupled latch between their outputs (latch 0.84 over 0.42 um, inverters 1.2 over 0.6 um) held the previous state until the input had nearly finished its swing, then flipped slowly: 42 % duty and 640 ps of delay. With inputs that stay between 0.7 and 1.2 V the inverters have little overdrive left to beat the latch. Widening the inverters and weakening the latch gave 40 % with 300 ps edges, still too slow.

## DCVS level shifter: slow edge and supply sensitivity

An NMOS-input DCVS shifter (NMOS gates on the CML outputs, cross-coupled PMOS) switched, but its rising output waited for the other side's fall, so the two edges differed by about 70 ps (43 % duty). Worse, the fast edge moved 8 ps for a 36 mV supply change, because the flip happened near the top of the CML swing where the slope is small and the NMOS gate drive moves with vdd. Total delay sensitivity was 0.29 ps/mV. A PMOS-input version did not flip at all: sky130's PMOS threshold (about 0.85 V) leaves only 30 uA/um at the 1.1 V of gate drive that a CML level allows.

## AC coupling: step sensitivity above the settled one

With the CML output AC-coupled into a self-biased inverter and two more inverters, the settled plus and minus 1 % supply runs gave 0.13 ps/mV but a supply step read 1 ns later gave 0.23 ps/mV. The coupling capacitor carries the CML common mode, which follows vdd one for one, while the inverter threshold follows about 0.42 of it, so the coupled node crosses early on its rising edge. The bench now reports the worse of the settled and the stepped figure. The fix was to drop the inverter chain and drive clk from the AC-coupled node directly with one self-biased driver. The rising clk edge then comes from the falling crossing of the coupled node, where the offset opposes the CMOS speed-up, and the driver's PMOS sees gate and source move together (step sensitivity 0.08 ps/mV at tt).

## Self-bias settling in short benches

With ramp inputs that start at one rail the coupled node took several of its 15 to 20 ns time constants to centre, and 10 ns runs read 46 % duty. The bench drives sines that start at the common mode, so the operating point is already centred.

## Self-biased driver idling at its switching point

Without a ring signal the coupled node rests at the replica's level, so the driver sits at its switching point. With the bias off that would have cost milliamps and left clk at mid-rail. The replica's NMOS now returns through a 4 um NMOS gated by ibias: with the bias off vm rises to vdd and clk is held low. The outbuf_idle bench keeps this case as the outbuf_off_supply row. With the low-threshold driver (next section) it reads 28 nA at tt, 510 nA at ss_125C_1v71 and 6 nA at ff_n40C_1v89 on the schematic (build/outbuf/idle_CORNER). The standard-threshold driver gave 68 nA at ss_125C_1v71, so most of the rise there is the off low-threshold PMOS. The driver header of the last section brings these to 0.34, 20 and 0.29 nA. With the bias on and no ring signal, clk rests between 0.32 and 0.49 V and the block draws 1.4 to 2.1 mA at the three corners with the header (build/outbuf/a1_CORNER), so the divider must be held in reset until the ring runs. The series device raises vm by a few tens of mV, which costs about half a point of duty.

## Supply sensitivity at slow and cold

We ran the buffer's bench once at the crossings of the ranges, on the schematic, with its bias mirror also fed the current that the bias block itself gives there. At ss and -40 C (1.71 V) the bias gives 14.7 uA, and the buffer read 42.0 % duty at 1.2 GHz and 0.42 ps/mV of delay sensitivity. With the bench's own 20 uA at the same crossing the duty was 47.3 %, but the sensitivity still read 0.26 ps/mV against 0.2.

A probe deck with four copies of the buffer (the divider's input stage as load, build/outbuf/probe.sp, not kept in the project) showed where the edge moves at that crossing with 20 uA. Between the plus and minus 1 % supplies the third stage's crossing and ga's crossing of vm each moved by less than 1 ps, but clk moved 7.8 ps, all of it in the driver (117 ps from ga crossing vm to clk at half supply, against 124 ps). With standard devices, Vtn + |Vtp| at ss and -40 C comes close to the 1.71 V supply, so at the switching point both driver devices are barely on. The edge then waits for ga to go well past vm, and that wait shrinks quickly as vdd rises.

The driver and its replica are now low-threshold devices (pfet_01v8_lvt and nfet_01v8_lvt at their 0.35 um minimum length, same widths). In the same probe deck, the low-threshold NMOS alone gave 0.20 ps/mV on the stepped supply, the PMOS alone 0.17 and both 0.125. A wider PMOS (36 um) gave 0.11 but loads the third stage more, so the 28/8 ratio stays. The longer gate is about 75 fF against 40 fF and takes 17 % of the coupled swing. A 19 um coupling MIM, which would bring that back to 10 %, changed the delay by 1 ps, so the 14 um one stays and only the balancing MIM on o3p grows to 7 um. The cost is about 30 ps more delay at tt and ss_125C, more idle current with the bias on, and more leakage with it off at 125 C.

Results of the outbuf bench with this driver, on the schematic, with the circuit of commit 9439f6c (run folders under build/outbuf/):

| case | bias current (uA) | duty (%) | delay sensitivity (ps/mV) | delay (ps) | power (mW) | run |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 20 | 49.2 | 0.071 | 241 | 2.75 | tt_025C_1v80 |
| ss_125C_1v71 | 20 | 48.7 | 0.122 | 293 | 2.37 | ss_125C_1v71 |
| ff_n40C_1v89 | 20 | 49.5 | 0.054 | 197 | 3.29 | ff_n40C_1v89 |
| ss, -40 C, 1.71 V | 20 | 51.0 | 0.128 | 249 | 2.26 | x_ss_n40C_1v71 |
| ss, -40 C, 1.71 V, bias block's current | 14.7 | 47.6 | 0.107 | 273 | 1.81 | x_ss_n40C_1v71_i |
| ff, 125 C, 1.71 V, low passives | 20 | 51.7 | 0.093 | 236 | 2.86 | x_ff_125C_1v71 |

With the bias block's own 14.7 uA the buffer now meets its duty and sensitivity rows at the cold crossing as well. The slow and cold crossing is kept as two rows (outbuf_delay_sensitivity_cold and outbuf_duty_cold) on the ss_125C_1v71 corner at -40 C. The power row holds at the typical corner only, so the figures elsewhere are shown for the budget. The delay stays under the 340 ps that the ripple budget allows the buffer. The 14.7 uA case is run with a scratch copy of the bench whose 20 uA source is a parameter, since the bench itself feeds 20 uA. The other two crossings with the bias's own current (ss at 125 C with low passives, 29.3 uA, and ff at -40 C and 1.89 V with high passives, 14.8 uA) were run only with the earlier standard-threshold driver, where they passed.

## Leakage with the bias off at ff, 125 C

The outbuf_idle bench at ff, 125 C and 1.71 V with low passives read 15.1 uA from the supply with the bias off (build/outbuf/base_idle_hot, schematic, commit dd4da75), against the 1000 nA that outbuf_off_supply allows. The standard-threshold driver had given 3.08 uA there (build/bias/x_outbuf_idle_ff_125C_1v71), also over. An operating-point deck of the same case (build/outbuf/probe_off.sp) put 15.05 uA of it in the driver, with vm and ga within 0.5 mV of vdd. The low-threshold PMOS is therefore as far off as its gate can take it and still leaks 0.54 uA/um into the NMOS that holds clk low. A firmer hold of its gate cannot help, so the path has to be cut.

The hot crossing is ff_n40C_1v89 moved to 125 C and 1.71 V, because the fast corner already takes the low passives. It is now the row outbuf_off_supply_hot_crossing, run with `at` on that corner. A scratch configuration with a corner of its own at ff, 125 C, 1.71 V and low passives gave the same 402.39 nA as the row (build/outbuf/a1_idle_hot and a1_idle_row).

### Attempt 1: standard-threshold header under the driver PMOS (kept)

A standard-threshold PMOS (XMh) now sits between vdd and the driver PMOS's source (vx), with a MIM decapacitor on vx. Its gate hg is pulled low by a mirror of ibias while the bias runs and pulled to vdd by a weak always-on PMOS when it stops. With the bias off, vx falls to about 1.50 V at the hot crossing, so the driver's gate sits 0.2 V above its source and the stack leaks little. The replica stays on vdd, which keeps vm and ga at the rail and clk at 0.09 mV.

The header's resistance adds to the rising edge's delay and, through it, to the supply sensitivity. We sized it in a trimmed copy of the outbuf bench (copies a, ap, am, sp and sm) at ss, -40 C and 1.71 V (build/outbuf/t_*_ssc.sp, run with ngspice on the schematic):

| header | delay (ps) | stepped sensitivity (ps/mV) | settled sensitivity (ps/mV) | duty of copy a (%) |
|---|---|---|---|---|
| none | 249.5 | 0.128 | 0.116 | 50.4 |
| 56 um | 260.5 | 0.147 | 0.132 | 49.2 |
| 112 um | 254.9 | 0.137 | 0.124 | 49.8 |
| 112 um, 32 um MIM on vx | 252.1 | 0.132 | 0.119 | 50.0 |
| 200 um | 252.5 | 0.133 | 0.120 | 50.1 |

The delay added by the bare header scales as 1/W and fits an effective clk load of 190 fF. sizing/outbuf.py takes the header's resistance from the standard PMOS table at ss (0.3 V of drop, gate at vss) and sets 5 ps of added RC, which gives 123 um, and a decapacitor of ten times the clk load, 31 by 31 um. A wider header costs leakage. In the operating-point deck at the hot crossing, the stack drew 204, 371 and 617 nA with 56, 112 and 200 um of standard header. A high-threshold header (pfet_01v8_hvt) drew 9 and 10 nA at 112 and 200 um, but the gm/ID tables hold no such device, so the standard one is used. Moving the replica's PMOS onto vx as well, so that vm would see the header's drop, raised the off supply to 1.40 uA in the same deck, because vm and ga then fall with vx and no longer reverse the driver's gate. The replica therefore stays on vdd.

Results with the circuit of commit f1de4d2 on the schematic, from `signoff sim signoff/armoredring.toml outbuf outbuf_idle --corner CORNER` (run folders build/outbuf/a1_CORNER). The slow and cold row is part of the ss_125C_1v71 run. The hot crossing's outbuf bench ran in the scratch configuration's own corner (build/outbuf/a1_x_ff_125C_1v71), and the 14.7 uA case in the scratch copy of the bench with its source as a parameter (build/outbuf/a1_x_ss_n40C_1v71_i). The figures before the header are those of the table in the previous section (commit 9439f6c), and at tt the run build/outbuf/base_tt of commit dd4da75 repeats them exactly.

| case | duty (%) | delay sensitivity (ps/mV) | delay (ps) | power (mW) | off supply (nA) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 48.5 (49.2) | 0.069 (0.071) | 245 (241) | 2.75 (2.75) | 0.34 (28) |
| ss_125C_1v71 | 48.3 (48.7) | 0.125 (0.122) | 297 (293) | 2.37 (2.37) | 20 (510) |
| ff_n40C_1v89 | 49.0 (49.5) | 0.050 (0.054) | 201 (197) | 3.28 (3.29) | 0.29 (6) |
| ss, -40 C, 1.71 V | 49.4 (51.0) | 0.132 (0.128) | 252 (249) | 2.26 (2.26) | not run |
| ss, -40 C, 1.71 V, bias block's current | 46.8 (47.6) | 0.109 (0.107) | 277 (273) | 1.81 (1.81) | not run |
| ff, 125 C, 1.71 V | 49.3 (51.7) | 0.091 (0.093) | 242 (236) | 2.84 (2.86) | 402 (15056) |

The figures in parentheses are those before the header. Every row of the outbuf benches holds, and the off supply at the hot crossing falls 37 times. The delay sensitivity rises by 3 % at ss_125C_1v71 and at ss and -40 C and falls by 3 and 7 % at tt and ff, and the delay grows by about 4 ps. The duty falls by 0.4 to 0.8 points at the three corners and with the bias block's 14.7 uA, and by 1.6 and 2.4 points at the two crossings with 20 uA, where it had been above 50 %. We take that to be the header's average drop, which the driver sees and the replica on vdd does not, but no run has isolated it. At 1600 MHz, which is reported only, the duty reads 47.6 % at tt, 46.8 % at ss_125C_1v71 and 44.7 % at ss and -40 C with 14.7 uA.

## Ring swing at ss and -40 C

The ring's least single-ended swing at ss, -40 C and 1.71 V is 0.224 V, against the 0.25 V the buffer was designed for. It is least at the top of the window in bands 3 to 9, and in band 8 at 1.25 V it reads 0.2244 V at 555.6 MHz, with the outputs' common mode 0.209 V under vdd (ring bench on the extracted ring in bands 3 to 9, `RING_BANDS=3,4,5,6,7,8,9 signoff sim signoff/armoredring.toml ring --corner ss_125C_1v71 --at temp=-40 --samples 0 --out build/cross/swing_ssc -j 1`, circuit of commit c12ab3e). We ran the buffer at that point in two ways, both on the schematic of the buffer, divider and clock gate.

The outbuf bench can take the swing, but not from `signoff sim --at swlo=0.224`. signoff puts that parameter ahead of the deck, and the deck's own `.param` line that follows wins, so that run (build/cross/outbuf_ssc_sw224) read the bench at its usual 0.25 V. We therefore edited the `.param` line in the deck that signoff wrote there and ran it with ngspice (build/cross/outbuf_sw/cm0.45.sp and cm0.209.sp), once at the bench's low common mode and once at the ring's own.

The buffer was also driven by the extracted ring itself, in band 8 at 1.25 V, with the bias block, converter and ring of the ring bench and the bench's load (real divider, clock gate and 50 fF pin). Its bias then comes from the bias block, 14.7 uA at this crossing. The coupled node settles from the operating point with a time constant near 28 ns, so the scratch decks (build/cross/buf_ring/b08_up.sp and b08_down.sp, not kept in the project) run 300 ns. They read duty and delay over 170 to 200 ns and step the supply 1 % up or down at 200 ns. The stepped delay is that of the first rising clk edge after 201 ns, and the settled one is averaged over 280 to 300 ns, about three time constants after the step. The delay is taken from the ring's differential zero crossing to clk at half supply.

| case | drive | duty (%) | rising delay (ps) | delay sensitivity (ps/mV) | run |
|---|---|---|---|---|---|
| outbuf bench as in the rows | 0.25 V at 0.45 V under vdd, 20 uA | 49.26 | 223.9 | 0.087 | build/cross/outbuf_ssc_sw224 |
| outbuf bench, ring's least swing | 0.224 V at 0.45 V under vdd, 20 uA | 49.26 | 224.0 | 0.087 | build/cross/outbuf_sw/cm0.45 |
| outbuf bench, ring's swing and common mode | 0.224 V at 0.209 V under vdd, 20 uA | 49.21 | 224.0 | 0.088 | build/cross/outbuf_sw/cm0.209 |
| driven by the ring, band 8, 1.25 V, 555.6 MHz | 0.2255 V from the ring, 14.7 uA | 48.7 | 254.6 | 0.077 settled, 0.037 stepped | build/cross/buf_ring |

The bench figures are those the rows read (duty farthest from 50 % over 500 to 1200 MHz, worse of the settled and stepped sensitivity), and the driven case has one frequency only. Every figure is inside the rows' 45 to 55 % and 0.2 ps/mV, so the buffer holds its rows with the ring's least swing and that case is closed. The delay stays under the 340 ps that the ripple budget allows the buffer.

## Power at 1 GHz

The three-stage buffer (100, 300 and 800 uA) drew 2.67 mW at tt_025C_1v80, 2.16 mW of it in the current-mode stages, while its rows held with wide margin (0.085 ps/mV, 49 % duty). The outbuf_power row now allows 1.2 mW. The buffer keeps the first stage (100 uA, 0.4 V swing, 0.33 V shift through XR1c) and drops the third, so a second stage of 240 uA drives the coupling capacitor directly. The driver shrinks to 4/16 um of low-threshold devices at 0.35 um, which lets a smaller coupling MIM keep the same share of the swing. The header, the replica enable and the vx decapacitor stay as described above.

The attempts were sized in a trimmed copy of the outbuf bench (copies a, ap, am, sp, sm at 1 GHz, c at 500 MHz, e and f at 1200 MHz, every copy with the divider's input stage as load and a 20 uA source that is a parameter), run with ngspice on the schematic in build/dev. It reads within 0.05 points of the full bench's duty at tt. The cases are the three corners, ss at -40 C and 1.71 V with 20 uA (ssc) and with the bias block's 14.7 uA (ssci), and ff at 125 C and 1.71 V with low passives (ffh). In the tables, duty e and f are the 1200 MHz copies at the smallest and the largest swing.

### Attempt 1: 100 and 240 uA stages, 0.88 V swing, replica of the driver's ratio

The second stage had 0.88 V of swing (3.67 kOhm, w = 0.69, l = 6.66), the coupling MIM XCa was 11 by 11 um, the balance MIM XCb 5 by 5 um, XRg w = 0.35, l = 56, the header 33 um in two fingers of 16.5 um and the vx MIM 16 by 16 um. The replica was 0.42/1.68 um, the driver's own ratio. The full bench at tt (`signoff sim signoff/armoredring.toml outbuf outbuf_idle --corner tt_025C_1v80 -j 4`, commit 87c37f0, build/outbuf_runs/a1_tt_025C_1v80, schematic) read 1.071 mW, 0.093 ps/mV and 44.5 % duty, so outbuf_duty already missed at tt. The rising clk edge came 42 ps after the falling one (265 against 223 ps).

| case | duty a (%) | duty e (%) | duty f (%) | duty c (%) | rising delay (ps) | falling delay (ps) | stepped sensitivity (ps/mV) |
|---|---|---|---|---|---|---|---|
| tt | 45.8 | 44.5 | 45.3 | 47.7 | 265 | 223 | 0.093 |
| ssci | 42.9 | 40.7 | 40.5 | 46.7 | 299 | 228 | 0.156 |
| ss_125C_1v71 | 42.9 | 40.8 | 42.8 | 46.4 | 317 | 246 | 0.027 |
| ff_n40C_1v89 | 47.4 | 46.6 | 46.8 | 48.4 | 222 | 195 | 0.120 |

Even at 500 MHz the duty stayed under 48 %, so the high phase is short by an offset between vm and the level at which the driver actually switches, not by slow edges alone.

### Attempt 2: header, vx decapacitor and the second stage's swing

With the driver's rising edge drawing its charge through the header, a weak header or a small vx MIM lowers the PMOS's source during the edge. We widened both and raised the second stage's swing, at ssci:

| change from attempt 1 | duty a (%) | duty e (%) | duty f (%) | rising delay (ps) | stepped sensitivity (ps/mV) |
|---|---|---|---|---|---|
| none | 42.9 | 40.7 | 40.5 | 299 | 0.156 |
| vx MIM 24 by 24 um | 43.1 | 41.0 | 40.8 | 296 | 0.153 |
| and header 66 um in four fingers | 44.0 | 42.2 | 42.0 | 292 | 0.144 |
| vx MIM 24 um, driver PMOS 20 um, replica 0.42/2.1 | 41.9 | 39.4 | 39.3 | 308 | 0.163 |
| vx MIM 24 um, header 66 um, 1.0 V swing (XR2a and XR2b l = 7.72) | 44.5 | 42.7 | 42.4 | 297 | 0.125 |

Each helped by about a point, and a wider PMOS, with its replica scaled alike, made things worse, because it loads ga and shrinks the swing against the same offset. A header of 264 um with a 40 um vx MIM, as a check of how much the header can give, read 43.4 to 45.3 % at ssci and 50.0 to 50.8 % at ffh, so the header accounts for only about one point at ssci.

### Attempt 3: replica ratio and its enable switch (kept)

The replica sets vm where its own output sits at half supply, but its NMOS returns through the enable switch XMre. At the lowest bias XMre's gate is only the mirror's gate voltage, so its drop raises vm above the driver's switching point, and the driver then holds clk low for longer. We widened XMre and gave the replica's PMOS a little less than the driver's ratio, which puts vm just under the driver's switching point. Starting from the last row of attempt 2 (1.0 V swing, 66 um header, 24 um vx MIM):

| change | case | duty a (%) | duty e (%) | duty f (%) | duty c (%) |
|---|---|---|---|---|---|
| replica PMOS 1.47 um (ratio 3.5) | ssci | 46.9 | 45.6 | 45.3 | 48.9 |
| | tt | 49.9 | 49.5 | 49.9 | 50.1 |
| | ffh | 52.8 | 53.0 | 53.4 | 51.7 |
| replica PMOS 1.26 um (ratio 3.0) | ssci | 49.8 | 49.1 | 48.8 | 50.4 |
| | tt | 52.9 | 53.1 | 53.5 | 51.8 |
| replica PMOS 1.40 um, XCa 13 um, XCb 6 um | ssci | 48.1 | 46.9 | 46.6 | 49.6 |
| | ff_n40C_1v89 | 52.4 | 52.5 | 52.7 | 51.4 |
| | ffh | 54.3 | 54.8 | 54.9 | 52.7 |
| XMre 16 um, replica of the driver's ratio | ssci | 46.6 | 45.2 | 44.9 | 48.7 |
| | ffh | 51.6 | 51.6 | 52.2 | 51.0 |
| XMre 16 um, replica PMOS 1.47 um | ssci | 48.9 | 48.1 | 47.8 | 50.0 |
| | ffh | 55.6 | 56.3 | 56.2 | 53.5 |

The skew moves every case by about the same few points, so it cannot narrow the spread of about 7 points between ssci and ffh. It only centres it. The kept circuit has XMre at 16 um and the replica's PMOS at 1.58 um (ratio 3.76, 6 % short of the driver's), with XCa at 13 um so that the driver's gate takes 12 % of the swing:

| case | duty a (%) | duty e (%) | duty f (%) | duty c (%) | rising delay (ps) | falling delay (ps) | stepped sensitivity (ps/mV) | power (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 50.4 | 50.0 | 50.4 | 50.4 | 253 | 256 | 0.070 | 1.07 |
| ssci | 47.9 | 46.8 | 46.5 | 49.6 | 283 | 263 | 0.118 | 0.76 |
| ss_125C_1v71 | 47.6 | 46.5 | 48.0 | 49.2 | 304 | 280 | 0.002 | 1.02 |
| ff_n40C_1v89 | 52.3 | 52.4 | 52.5 | 51.3 | 208 | 231 | 0.096 | 1.16 |
| ssc | 50.6 | 50.0 | 50.2 | 50.7 | 257 | 263 | 0.040 | 0.87 |
| ffh | 53.5 | 53.8 | 54.1 | 52.2 | 228 | 263 | 0.096 | 1.30 |

These trimmed runs had XCb at 6 um. The committed circuit takes the sizing script's 5 um, and the full bench below ran on that. With the bias block's 14.7 uA the 1200 MHz copies now read 46.5 % against 40.5 % in attempt 1, and ffh, the other end, reads 54.1 %. Both sit 0.9 to 1.5 points inside the 45 to 55 % of the duty rows, so the spread itself is what is left to improve.

Results of the outbuf and outbuf_idle benches with the circuit of commit 9ed012b on the schematic, from `signoff sim signoff/armoredring.toml outbuf outbuf_idle --corner CORNER -j 4 --out build/outbuf_runs/CORNER`. Each run also evaluates the rows that carry `at` at its own corner, so the cold crossing is the ss_125C_1v71 run's copy at -40 C and the hot crossing of the idle bench is the ff_n40C_1v89 run's copy at 125 C and 1.71 V. The 14.7 uA case (x_ssci) is the ss run's deck at -40 C with both bias sources set to 14.7 uA, and ffh (x_ffh) is the ff run's deck at 125 C and 1.71 V, both run with ngspice in build/outbuf_runs.

| case | duty (%) | duty at 1600 MHz (%) | delay sensitivity (ps/mV) | rising delay (ps) | falling delay (ps) | power (mW) | off supply (nA) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 51.2 | 49.0 | 0.072 | 252 | 256 | 1.070 | 0.15 |
| ss_125C_1v71 | 47.5 | 44.9 | 0.081 | 304 | 288 | 0.900 | 11.0 |
| ff_n40C_1v89 | 52.2 | 52.0 | 0.099 | 206 | 226 | 1.347 | 0.10 |
| ss, -40 C, 1.71 V | 51.8 | 49.4 | 0.079 | 258 | 270 | 0.773 | not run |
| ss, -40 C, 1.71 V, 14.7 uA | 47.5 | 44.7 | 0.091 | 284 | 271 | 0.649 | not run |
| ff, 125 C, 1.71 V | 54.5 | 55.1 | 0.097 | 230 | 268 | 1.143 | 224 |

Every row of the two benches holds. The power row applies at the typical corner only, and ff_n40C_1v89's 1.35 mW is shown for the budget. The duty at ff, 125 C and 1.71 V is the least margin, 0.5 points under the 55 % that the duty rows would give there, although no row runs the outbuf bench at that crossing. With the bias on and no ring signal clk now rests at 0.64 V at tt, 0.43 V at ss_125C_1v71 and 0.91 V at ff_n40C_1v89 (idle_clk_v), because vm sits under the driver's switching point, and the divider must still be held in reset until the ring runs.

The netlist also runs on the kit's binned library (libs.tech/ngspice/sky130.lib.spice), whose bins end at 100 um of width. An operating-point deck of the idle bench's circuit (build/outbuf_runs/binned, ngspice, commit 9ed012b) read 702.9 uA with the bias on and 0.143 nA with it off at tt, 580.3 uA and 7.39 nA at ss and 125 C, and 889.1 uA and 0.095 nA at ff and -40 C, with no model that could not be found. The same deck on the combined library gave the idle bench's 694.4 uA and 0.146 nA at tt.

### Clock edges at the clock gate and the divider

The clkgate and divider benches drove clk from a pulse with 60 ps edges through two kit inverters, not from this buffer. Their rows hold at the three corners with the circuit of commit 9ed012b (`signoff sim signoff/armoredring.toml clkgate divider --corner CORNER -j 4`, build/outbuf_runs/gate_div_CORNER). A trimmed deck with both benches' sources and loads beside two copies of the buffer with the whole divider and clock gate as load (build/dev/edge_body.sp, ngspice, schematic) compared the 10 to 90 % edges:

| case | buffer rising (ps) | buffer falling (ps) | clock gate bench rising (ps) | divider bench rising (ps) |
|---|---|---|---|---|
| tt_025C_1v80 | 217 to 224 | 184 to 197 | 54 | 151 |
| ss_125C_1v71 | 244 to 271 | 219 to 242 | 67 | 177 |
| ff_n40C_1v89 | 202 to 204 | 179 to 188 | 44 | 127 |
| ss, -40 C, 1.71 V, 14.7 uA | 207 to 213 | 164 to 169 | 64 | 195 |

The falling edges of the two bench sources read 45 to 53 ps and 87 to 111 ps at ss_125C_1v71 and at ss and -40 C, and the deck's measure missed them at tt and ff. The buffer's edges are three to four times slower than the clock gate bench's and up to twice the divider bench's, so neither bench's source represents clk from this buffer. Both benches now take clk as slow as this buffer gives it. The clock gate bench is driven by the buffer itself, and the divider bench by straight ramps as slow as the buffer's slowest edges, because the buffer stops swinging rail to rail above about 1.6 GHz at ss_125C_1v71 and the divider's rows run at 1.8 GHz ("Clock source faster than the output buffer" in the clock gate's and the divider's design notes).

### The two-stage buffer in the whole flow (not in the design)

The two-stage buffer above (commit 9ed012b) went through the clean-clone CI run of commit 8c4ca0c. Its own rows held there, and the whole loop at tt_025C_1v80 drew 11.14 mW against 12.75 mW with three stages. Three things broke elsewhere:

- The ripple bench's agreement between the model's cycle-to-cycle jitter under supply ripple and the transistors (fm_model_agreement) read 24.4 to 41.1 % at the three corners, 41.1 % at ss_125C_1v71, against 20 % (18.4 % with three stages).
- At ff_n40C_1v89 the operating point of every deck with the buffer's idle clk on the whole divider failed gmin and source stepping, and ngspice's transient fallback dropped the `.ic` on vctrl. The model bench's ten-cycle run hung there for its whole 90 minutes, and the aggressor bench started at 800 MHz. Holding clk low through a switch that opens 1 ps into the run (blocks.clk_hold, commit 9a22ace) makes the operating point converge. The model bench at ff_n40C_1v89 then ran whole, with exactly N clock edges in every period of the ten cycles and a correction 1.33 times the model's (`signoff sim signoff/armoredring.toml model --corner ff_n40C_1v89 --samples 0`, commit 9a22ace, 45 minutes), and the aggressor bench read 2.66, 2.38 and 4.12 ps at the three corners (`signoff sim benches/aggressor_sweep.toml aggressor --corner c`, commit 9a22ace).
- At ss_125C_1v71 the model bench's free run before the ten cycles saw one fb edge after reset where it needs two. The top starts the ring from 0.3 V of differential preset, so the coupling capacitor starts far from its running charge, and with the smaller swing the driver probably does not toggle until the self-bias has recovered. This was not confirmed by a run.

With the three-stage buffer and clk held for the first picosecond, the model bench at ss_125C_1v71 ran whole, with exactly N clock edges in every period of the ten cycles, a correction 1.04 times the model's and every built row met (`signoff sim signoff/armoredring.toml model --corner ss_125C_1v71 --samples 0`, commit 0aa75e9). The buffer is therefore back to three stages on main, with the header split into six fingers of 20.5 um (an operating point on the kit's binned library at tt, ss and ff ran with no missing model, build/outbuf_binned, commit f2cd84e). The two-stage buffer stays on the branch outbuf, and its power row (1.2 mW) stays on the pending list until the three faults above are mended and a whole CI run holds.

### Attempt 4: the two-stage buffer's supply response under ripple (not in the design)

This attempt took up the two faults that kept the two-stage buffer out: fm_model_agreement and the model bench's free run at ss_125C_1v71. The circuit is on the branch lean (commit 69923bf).

**Where the agreement was lost.** From the ripple runs of the clean-clone CI run of commit 8c4ca0c, we fitted the ring's time interval error and the buffer's delay at each ripple frequency as phasors and added them. The sum gives the measured clk cycle-to-cycle jitter within 0.2 % at every corner and frequency, except at ss_125C_1v71 and 30 MHz (-11 %), where the two parts cancel. The model's form (the ring's edge error plus the buffer's delay, then second differences) therefore holds, and the miss lies in the supply transfers that the model takes from the 3 ns supply ramp. Those transfers agree with the fitted phasors within 4 % at 10 to 100 MHz. At 300 MHz the ring's reads 8 to 13 % low and the buffer's 9 to 31 % high. At ss_125C_1v71 and 30 MHz the ring's part is 1.69 ps at -72 degrees and the buffer's 1.59 ps at 103 degrees. They leave 0.17 ps, so a few percent on either part moves the figure by tens of percent.

**What moves the buffer's delay.** We ran the ripple bench's open-loop oscillator at ss_125C_1v71 and 30 MHz with changed copies of the buffer (scratch decks in build/lean/dev, schematic, ngspice):

| copy | buffer's delay swing (ps, 20 mV ripple) | phase (deg) |
|---|---|---|
| as 9ed012b, bias from the bias block | 1.58 | 103 |
| an ideal 20 uA into the bias diode | 0.91 | -116 |
| the driver's source held by an ideal source | 6.20 | -94 |

Most of the buffer's part at ss came from the bias block's current, which follows the ripple above its own filters and which each tail copies into the stages' common mode. The driver's own speed-up with the supply opposes the larger offset of the coupled node. That node takes the current-mode output's common mode, which follows vdd one for one, while the driver's switching point follows about half of it.

**Bias filter.** A 99 kOhm res_high_po strip and a 32 by 32 um MIM (0.79 MHz) now sit between the bias diode and the mirror gates (sizing/outbuf.py). The ripple bench on that circuit (`signoff sim signoff/armoredring.toml ripple --corner CORNER --samples 0 -j 3`, build/lean/ripple_CORNER, schematic with the ring extracted) read:

| corner | TIE at 100 MHz (ps) | TIE without the filter (ps), CI run of 8c4ca0c | model error 10 to 100 MHz (%) | model error 300 MHz (%) | fm_model_agreement (%) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2.81 | 5.90 | within 1.5 | +65.0 | 65.0 |
| ss_125C_1v71 | 7.50 | 9.75 | within 6.1 | +33.5 | 33.5 |
| ff_n40C_1v89 | 5.71 | 7.48 | within 2.5 | +28.6 | 28.6 |

The clock's time interval error under ripple falls by 23 to 52 %, and at 300 MHz its cycle-to-cycle jitter falls from 3.5 ps to 0.96 ps at tt_025C_1v80. The cancellation at 30 MHz is gone. With a clean bias, however, the buffer's delay follows the supply by 124 to 168 ps/V at 10 to 300 MHz at tt and ff (28 to 104 ps/V at ss), nearly opposite the ring's part at 300 MHz, so at tt and ff clk's error there is again a small difference of two large parts. The step transfers' misses at 300 MHz then set the figure.

**Other routes tried.** Each is a single trial at the named point.
- On top of the filter, a MIM from the coupled node to vss (8, 11 and 14 um) lowers the share of the ripple that reaches the driver's gate. It lowers the signal by the same share, so the driver slowed to 367 to 475 ps and its delay followed the supply by 528 to 2158 ps/V at tt and 300 MHz.
- A 1 ns supply ramp instead of 3 ns, refitted from a rerun of the step deck of commit 8c4ca0c (build/stepfast), left the ring's part at 300 MHz 13 % low at tt. At ss_125C_1v71 the fit no longer held, with the ring's gain at 10 MHz 44 % high.
- Four poles in the ring's fit instead of three cut its residual from 54 to 7 fs. The ring's part at 300 MHz was still 7 to 11 % low.
- The ring's error at 300 MHz is the same on its rising and its falling differential crossings (within 1.3 %), so it is not a term that changes sign over the ring's cycle. Its cause was not found.

**Free run at ss.** The model and loop top now starts the ring from a kick on its first stage, with op, on and the second stage level (benches/model.py on the branch). The buffer then starts balanced, and its coupling capacitor holds its running charge. The model bench at ss_125C_1v71 with the buffer of commit 9ed012b and this start met every built row: ten cycles with 0 count error, a correction 1.01 times the model's, and step_model_agreement 10.8 % (`signoff sim signoff/armoredring.toml model --corner ss_125C_1v71 --samples 0 -j 2`, build/lean/model_ss). That fault was therefore the start, as suspected.

**Result.** The buffer stays at three stages, and outbuf_power_lean stays on the pending list. The agreement at 300 MHz needs one of two things. One is a supply transfer, for the ring and the buffer alike, that is measured up to 300 MHz by a stimulus other than the bench's own sine, such as short supply pulses at several phases of the ring's cycle. The other is a stage between the current-mode output and the driver whose common mode does not follow vdd, so that the buffer's part stays well under the ring's. Both are larger than this attempt, and neither was run.
