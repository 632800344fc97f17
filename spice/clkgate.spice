* clkgate: glitch-free clock gate, en synchronised to clk (sizes from sizing/clkgate.py)

* gates
* Unit NMOS 0.5 um with P/N 1.5, the divider's ratio for equal edges at ss_125C_1v71.
.subckt clkgate_inv a y vdd vss wn=0.5 wp=0.75
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgate_inv

.subckt clkgate_nand2 a b y vdd vss wn=1.0 wp=0.75
Xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgate_nand2

* TSPC flop as in the divider, q = not d at the last rising clk edge
* q is dynamic while clk is low, so every q here feeds a static inverter.
.subckt clkgate_tspc d clk q vdd vss
Xp1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2 x clk a vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2 y x b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xn3 b clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp4 q y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xn4 q clk c vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn5 c y vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_x x vss 0.3f
Cw_y y vss 0.3f
.ends clkgate_tspc

* static latch, q = d while clk is low, held while clk is high
.subckt clkgate_latch d clk clkb q vdd vss
* input stage, two-high stacks at twice unit
Xpd pa d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xpc x clk pa vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnc x clkb na vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnd na d vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output, twice unit for the NAND input and the keeper
Xqn q x vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqp q x vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* keeper, minimum width because it only holds x while clk is high
Xkp pk q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkpc x clkb pk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xknc x clk nk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkn nk q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_x x vss 0.5f
Cw_pa pa vss 0.2f
Cw_na na vss 0.2f
Cw_pk pk vss 0.2f
Cw_nk nk vss 0.2f
.ends clkgate_latch

.subckt clkgate vdd vss clk en gclk

* local clocks
* The synchroniser runs on ck, two inverters after clk, so its output always
* changes after the latch has closed on the same edge.
Xck0 clk ckb vdd vss clkgate_inv wn=1.0 wp=1.5
Xck1 ckb ck vdd vss clkgate_inv wn=1.0 wp=1.5

* synchroniser
* en comes from the controller's reference domain. The inverter between the
* flops adds hold margin, because a TSPC q can fall one gate after ck.
Xs1 en ck s1b vdd vss clkgate_tspc
Xs1i s1b s1 vdd vss clkgate_inv
Xs2 s1 ck s2b vdd vss clkgate_tspc
Xs2i s2b sync vdd vss clkgate_inv wn=1.0 wp=1.5

* enable latch and AND
Xlatch sync clk ckb le vdd vss clkgate_latch
* NAND twice unit, its PMOS widened from 1.5 to 2 um for equal rise and fall delays
* to gclk at all three corners (skew within 4 ps against 25 ps)
Xand clk le gateb vdd vss clkgate_nand2 wn=2.0 wp=2.0
* pin driver, stage effort 4.2 into the tile's clkbuf_16 and 50 fF of wire
Xdrv gateb gclk vdd vss clkgate_inv wn=4.5 wp=6.75

* wire loads
Cw_ckb ckb vss 1f
Cw_ck ck vss 2f
Cw_s1b s1b vss 0.5f
Cw_s1 s1 vss 0.5f
Cw_s2b s2b vss 0.5f
Cw_sync sync vss 0.5f
Cw_le le vss 1f
Cw_gateb gateb vss 1f
Cw_gclk gclk vss 2f
.ends clkgate
