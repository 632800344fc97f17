# Clock gate design failures

## gclk fell later than it rose

With the first sizes from the logical-effort estimate in sizing/clkgate.py (NAND2 PMOS 1.5 um, driver 4.5/6.75 um), the clock gate bench put gclk's falling edge 23 to 28 ps later than its rising edge at all three corners. The shortest low pulse at gclk was then 0.93 of clk's at tt_025C_1v80, against the 0.9 the row allows. The NAND's single PMOS on clk sets both the input threshold for falling clk and the charge into the driver's 11 um gate, and the estimate sees neither.

The sizing script now sweeps the NAND's PMOS and the driver's NMOS on the simulated path, with the bench's clk source and the tile pin as load, and takes the pair with the least worst skew. A 2 um PMOS brings the skew within 4 ps at tt, ss and ff, and the low pulse ratio to 0.99 or better (clock gate bench at each corner, schematic).

## A window of eight enable periods gave nine pulses

The first count row expected exactly 8 gclk pulses from each 8-period enable window. At tt_025C_1v80 the windows at 2/16 and 3/16 of a period gave 9, with every pulse full width. The TSPC flop takes a rising d even shortly after ck rises, because its first stage pulls x low through an unclocked NMOS, while a falling d must settle before the edge. An enable edge at those phases is therefore sampled one clk edge earlier when it rises than when it falls, and the synchronised window is one period longer. This is sampling, not a swallowed or extra pulse.

The bench now counts, for each window, the clk edges between the edges of the enable as the first flop sampled it (xdut.s1), and requires exactly that many gclk pulses. A separate row keeps each sampled window within one clk edge of the 8 periods. With the latch bypassed in a scratch copy of the cell, the same bench reported 16 extra pulses and a shortest high pulse of 0.35 of clk's at tt_025C_1v80, so the rows still see a gate that cuts a pulse.

## Clock source faster than the output buffer

The bench drove clk through two kit inverters with 44 to 67 ps edges, three to four times faster than the 184 to 271 ps of a two-stage output buffer that was tried. It now takes clk from the output buffer itself, driven as the ring drives it (sines through the ring's 1 kOhm loads at the lowest common mode and the smallest swing, where its edges are slowest) with its 20 uA bias copy, on the source's own supply. Every row holds at the three corners with the two-stage buffer (commit a76b551, in the clean-clone CI run of commit 8c4ca0c) and with the three-stage buffer of the design (`signoff sim signoff/armoredring.toml clkgate --corner c`, commit f2cd84e, schematic):

| corner | buffer | shortest high pulse ratio | shortest low pulse ratio | pulse errors | window errors |
|---|---|---|---|---|---|
| tt_025C_1v80 | three stages | 1.032 | 0.973 | 0 | 0 |
| ss_125C_1v71 | three stages | 1.013 | 0.986 | 0 | 0 |
| ff_n40C_1v89 | three stages | 1.029 | 0.975 | 0 | 0 |
| tt_025C_1v80 | two stages | 1.046 | 0.962 | 0 | 0 |
| ss_125C_1v71 | two stages | 1.017 | 0.987 | 0 | 0 |
| ff_n40C_1v89 | two stages | 1.048 | 0.957 | 0 | 0 |
