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

## Calibration counted above the tested rate

The count row held the divider at 1.2 GHz only, while calibration counts faster than that. It walks up from band 15 and keeps every band up to the first whose low end lies above 1000 MHz, so the fastest rate it counts is the top of the last band kept, or the low end of the band that stops it if that is higher. In the ring bench on the schematic (ring and converter of commit e81dfa0) this is band 3 at ff_n40C_1v89, which spans 985 to 1483 MHz, with band 2 starting at 1116 MHz. At ss_125C_1v71 every band is kept and band 0 tops out at 1045 MHz. At the fast crossing (ff_n40C_1v89 run at 125 C and 1.71 V) band 4 reaches 1177 MHz and band 3 stops the walk from 1005 MHz. The divider's 1.9 GHz at ss_125C_1v71 came from a development bisection with N = 10 and 20 alone (sizing/divider_fmax.py), not from a row.

The divider bench now also counts N = 10, 15 and 20 at 1.8 GHz, under the rows divider_count_cal and divider_fb_width_cal at every corner. We chose 1.8 GHz as 1483 MHz plus about 20 %, so the row still holds if the band tops rise by that much in a re-sized ring. A uniform shift of the bands moves the counted rate much less, because a band whose low end sits just under 1000 MHz tops out at 1000 MHz times its tuning ratio (at most 1.52 at ff_n40C_1v89). The row is held at the slow corner too, because the divider has no kit passives and the ring runs faster with slow transistors and fast passives than at ss_125C_1v71. During calibration the controller's fb counter is clocked by fb, so fb must stay at least one clk period wide there (556 ps, against about 0.33 ns of minimum pulse width for the kit's sky130_fd_sc_hd__dfrtp_1 at ss_100C_1v60).

Divider bench on the schematic at 1.8 GHz (`signoff sim signoff/armoredring.toml divider`, bench of commit 22bb9da), with the crossings run once by `--at`:

| corner | count error (counts) | shortest fb pulse (periods) | shortest fb pulse (ps) |
|---|---|---|---|
| tt_025C_1v80 | 0 | 1.124 | 624 |
| ss_125C_1v71 | 0 | 1.216 | 676 |
| ff_n40C_1v89 | 0 | 1.076 | 598 |
| ss_125C_1v71 at -40 C | 0 | 1.156 | 642 |
| ff_n40C_1v89 at 125 C and 1.71 V | 0 | 1.123 | 624 |

The planted fault that loads N fails both count rows (N + 1 counts at 1.2 and 1.8 GHz, ss_125C_1v71).

The development bisection, rerun at ss_125C_1v71 on the same schematic (N = 10 and 20, 25 MHz steps), divides at 1.95 GHz and fails at 1.975 GHz, so the row's rate sits about 8 % under the divider's limit at the slow corner.

## Clock source faster than the output buffer

The bench drove clk through two kit inverters, whose edges (10 to 90 %) were 127 to 195 ps, while the two-stage output buffer that was tried gave 184 to 271 ps. The divider's input stage had therefore never seen clk that slow. The bench now drives clk from straight ramps of 340 ps rising and 300 ps falling (272 and 240 ps from 10 to 90 %), as slow as that buffer's slowest edges at ss_125C_1v71 and slower than the three-stage buffer's, shortened at 1.8 GHz to fit the half period. We did not use a buffer itself, because the two-stage one stops swinging rail to rail above about 1.6 GHz at ss_125C_1v71, where the ring tops out at 1.09 GHz, and the 1.8 GHz rate is there for the divider's margin. With these edges every row holds at the three corners (`signoff sim signoff/armoredring.toml divider --corner tt_025C_1v80,ss_125C_1v71,ff_n40C_1v89`, commit 2c10e74, schematic):

| corner | count error at 1.2 and 1.8 GHz | shortest fb pulse at 1.2 / 1.8 GHz (periods) | power (mW) |
|---|---|---|---|
| tt_025C_1v80 | 0 | 1.081 / 1.124 | 0.670 |
| ss_125C_1v71 | 0 | 1.130 / 1.216 | 0.625 |
| ff_n40C_1v89 | 0 | 1.050 / 1.076 | 0.727 |
