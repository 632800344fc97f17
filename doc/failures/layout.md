# Ring layout: failures

layout/ring.py draws the ring with its bank as one flat cell. Each entry below gives what failed, why, and what we changed in the drawing. LVS matched from the first run, so every entry is a DRC finding or a design problem found in the extracted netlist.

## DRC

### Substrate taps too far from the devices (Magic LU.2, 146 errors)

Only the guard ring tapped the substrate, and the core and the bank switches sat more than 15 um from it. We added a tap strip across the cell between the tails and the core, and a vertical strip beside the switches of each stage.

### Via1 enclosure at wire ends (Magic via.5a, 114 errors)

Wires 0.26 um wide ended on a via1 with 0.055 um of met1 on every side, and the rule wants 0.085 um along one axis. Every via1 now gets a 0.32 um pad on met1 and on met2.

### Merged via1 cuts (KLayout via.1a_b, 6 errors)

The connection from each Mtx drain bar up to sx had its via 0.11 um from a drain strap's via, and the two cuts merged into one 0.26 um cut. Both tail connections now sit exactly on a tail drain strap (5.145 um either side of the stage centre).

### Tap strip implant next to the bias resistors (KLayout psdm.1, 3 errors)

When the bias resistors moved to a 1 um pitch, the psdm of the bank tap strip came within 0.29 um of the first resistor's psdm. The tap strip moved 0.15 um toward the switch.

## Wiring capacitance

The first drawing, which was not committed, placed the stages 54 um apart, ran each output on a 1 um met4 trunk for 95 um from its load down to the bottom of the bank, kept the fixed MIM in its own row between the tails and the bank, and spaced the six interstage tracks 1 um apart. Its extraction put 40 to 49 fF on each output beyond the bank plates, and in the ring bench at tt_025C_1v80 band 0 at the top of the window fell from 1718 MHz on the schematic with its estimated wire loads to 1435 MHz (0.836).

We cut the pitch to 40 um by putting the eight bias resistors of a stage at 1 um spacing under one urpm implant per side, moved the fixed MIM between the bank rows, let the top plates carry each output down the bank in place of a separate trunk, and spread the tracks to 2 um. Each output now carries 34 to 42 fF beyond the bank plates, and band 0 at the top of the window reaches 1474 MHz at tt (0.858 of the same schematic). The remaining wiring is mostly the interstage track (about 7 fF for 40 um), the drain straps and bars (about 7 fF), the cross-coupled gate wire (about 3 fF) and the trunk from the loads to the bank.

Two parts of the extracted load come from the MIMs and not from the wires. Magic puts about 0.09 fF/um2 of capm area between the two plates on top of the kit's model (5.5 fF across op and on for the fixed 7.5 x 7.5 um MIM, the same for a kit-generated one), and the met3 bottom plates see the substrate (9 fF from the largest bit's plate node to vss), which loads the outputs in series with each open bit.

| corner | band | vctrl (V) | schematic, no wire loads (MHz) | schematic, estimated wire loads (MHz) | extracted (MHz) | extracted over schematic with wire loads |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0 | 0.60 | 1322.5 | 1255.2 | 1063.9 | 0.848 |
| tt_025C_1v80 | 0 | 1.25 | 1807.7 | 1717.8 | 1474.0 | 0.858 |
| tt_025C_1v80 | 15 | 0.60 | 317.6 | 315.2 | 294.0 | 0.933 |
| tt_025C_1v80 | 15 | 1.25 | 456.8 | 453.2 | 425.5 | 0.939 |
| ss_125C_1v71 | 0 | 0.60 | not run | 933.4 | 803.2 | 0.861 |
| ss_125C_1v71 | 0 | 1.25 | not run | 1208.2 | 1051.0 | 0.870 |
| ss_125C_1v71 | 15 | 0.60 | not run | 228.5 | 215.3 | 0.942 |
| ss_125C_1v71 | 15 | 1.25 | not run | 308.4 | 292.4 | 0.948 |

Every run in this section is the ring bench through `signoff sim` with `--samples 0`, at tt_025C_1v80 unless another corner is named. The extracted runs list the ring's layout in a scratch configuration (the table's from commit 129f155), and the schematic runs name either the present ring schematic or that of commit df8d6be, which still carried its estimated wire loads. At ss_125C_1v71 the extracted ring reaches 1051 MHz in band 0 at 1.25 V, so the range still holds at the slow corner, but with 5 % left. The extracted ss run used the layout of commit ebe4538, which differs from that of 129f155 only in the GDS header date.

## No bench in the ring's own configuration

`signoff run signoff/ring.toml` passed DRC, LVS, extraction, the area row and the layout fault, but its spec check stopped with "no binding row is measured by a bench". An analog configuration needs a row measured by a bench of its own, and there the bench may instance only the drawn ring, because the bias, the converter and the buffer have no layout.

We added the ring_alone deck. Its tails are biased by two diodes of the converter's size (nfet_01v8, 9.67 by 1 um) fed with the converter's currents, and op and on drive copies of the buffer's first two stages. The currents were read from the operating points of XMdm and XMdx in the bias and converter schematics at tt_025C_1v80 (plain ngspice runs of the two schematics with the ring's tail gates as load).

| vctrl (V) | main, XMdm (uA) | cross, XMdx (uA) |
|---|---|---|
| 1.25 | 144.9 | 33.3 |
| 0.60 | 113.7 | 64.7 |

The deck uses these at every corner. At ss_125C_1v71 the converter gives 148.4 and 42.6 uA at the top instead, and with those currents band 0 reaches 1049.5 MHz (plain ngspice run of the deck on the extracted ring), against 1107.2 MHz with the typical ones. So the row on band 0 reads about 5 % high at the slow corner, and the ring bench with the whole converter remains the figure to judge the range by.

With the deck included, `signoff run signoff/ring.toml` passes. The figures below come from that run, on the extracted ring drawn by layout/ring.py of commit c831ebd.

| corner | band 0 at 1.25 V (MHz) | band 15 at 0.6 V (MHz) |
|---|---|---|
| tt_025C_1v80 | 1474.0 | 293.9 |
| ss_125C_1v71 | 1107.2 | 216.0 |
| ff_n40C_1v89 | 1950.8 | 393.2 |

At tt the deck agrees with the ring bench's extracted run of commit 129f155 in the wiring table above (1474.0 and 294.0 MHz).

## Open

The op and on of each stage are drawn as mirror images except for the fixed MIM, whose bottom plate and its tab add about 3.5 fF to one output (n1n 80.7 fF against n1p 77.2 fF in the extraction of commit 129f155). Splitting the MIM into two halves of opposite orientation would balance them, but it changes the schematic.
