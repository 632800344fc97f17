# Divider design failures

## Load path too long for a plain down-counter

The first plan was a plain synchronous down-counter. It decoded zero from the count, then loaded N - 1 through a mux, with the borrow for each bit taken from a NAND of the lower bits. A logical-effort estimate in sizing/divider.py put its register-to-register path at ss_125C_1v71 near 810 ps against the 833 ps period at 1.2 GHz, with no room for calibration near 1.65 GHz. This was an estimate and was never simulated.

The fix moves both decodes one edge earlier. The terminal count flop is set from count 1 (and from rst), so it is asserted during count 0 and the load mux select comes straight from a flop. Each borrow (bits below k all zero) is a flop too, set from the low bits reading 1 or from the load value. A bit's next state is then one XOR and one load mux after its flops, about 600 ps by the same estimate.

## fb delay dominated by the clock buffer

In the first simulation at tt_025C_1v80 (divider bench) fb rose 421 ps after clk. The second clock inverter (2 um NMOS) drove all ten flops, about 90 fF, and took 134 ps on its own. Both clock inverters were made twice as wide, and the delay fell to 350 ps at tt.

## Bench overrode the corner supply

The bench's first .param line also set vdd = 1.8, which replaces the value that signoff gives for the corner, so ss_125C_1v71 would have run at 1.8 V. The deck now takes vdd from signoff only.

## Planted fault not measured

With the planted load of N, the counter divides by N + 1 and the third fb edge fell after the end of the run, so the row read "not measured" instead of failing on the count. The count runs now last 2N + 9 clk periods, which leaves room for two extra edges a fb period.

## fb pulse narrower than one clk period

fb rose through the NOR's PMOS stack and fell through a single NMOS, so at mid-supply it was high for 0.97 of a clk period at every corner. The NOR's PMOS was widened and its NMOS made narrower, and the inverter before it favours its falling edge.
