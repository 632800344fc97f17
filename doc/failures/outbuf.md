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

Without a ring signal the coupled node rests at the replica's level, so the driver sits at its switching point. With the bias off that would have cost milliamps and left clk at mid-rail. The replica's NMOS now returns through a 4 um NMOS gated by ibias: with the bias off vm rises to vdd and clk is held low (19 nA from the supply at tt, 76 nA at ff_n40C_1v89, from the outbuf_idle bench on the schematic, which keeps this case as the outbuf_off_supply row). With the bias on and no ring signal, clk rests near 0.36 V and the block draws 1.5 mA, so the divider must be held in reset until the ring runs. The series device raises vm by a few tens of mV, which costs about half a point of duty.

## Supply sensitivity at slow and cold

We ran the buffer's bench once at the crossings of the ranges, on the schematic, with its bias mirror fed the current that the bias block itself gives there (a scratch copy of the bench with the 20 uA source as a parameter). At ss and -40 C (1.71 V) the bias gives 14.7 uA, and the buffer missed two rows: 42.0 % duty at 1.2 GHz and 0.42 ps/mV of delay sensitivity. With the bench's own 20 uA at the same crossing the duty is back to 47.3 %, but the sensitivity still reads 0.26 ps/mV against 0.2. Slow devices at -40 C have the highest thresholds, so the self-biased driver switches on the flattest part of the coupled node's edge, and the smaller swing from the lower current makes it worse. This is not mended yet and is listed as not met. The other crossings pass with the bias's own current:

| case | bias current (uA) | duty (%) | delay sensitivity (ps/mV) | delay (ps) | power (mW) |
|---|---|---|---|---|---|
| ss, -40 C, 1.71 V, high resistor corner | 14.7 | 42.0 | 0.42 | 307 | 1.71 |
| same, bench current | 20 | 47.3 | 0.26 | 259 | 2.20 |
| ff, 125 C, 1.71 V, low resistor corner | 28.4 | 48.8 | 0.092 | 187 | 3.03 |
| ss, 125 C, 1.71 V, low resistor corner | 29.3 | 46.0 | 0.18 | 235 | 2.78 |
| ff, -40 C, 1.89 V, high resistor corner | 14.8 | 46.9 | 0.091 | 199 | 2.15 |

The power row holds at the typical corner only, so the 3.03 mW at the hot crossing is shown for the budget and is not a miss.
