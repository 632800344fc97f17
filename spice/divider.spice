* divider: TSPC programmable down-counter, loads N - 1 and divides clk by N (sizes from sizing/divider.py)

* gates
* Unit NMOS 0.5 um with P/N 1.5 (balanced edges at ss_125C_1v71), stacks widened by their height.
.subckt divider_inv a y vdd vss wn=0.5 wp=0.75
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends divider_inv

.subckt divider_nand2 a b y vdd vss wn=1.0 wp=0.75
Xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends divider_nand2

.subckt divider_nand3 a b c y vdd vss wn=1.5 wp=0.75
Xna y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends divider_nand3

.subckt divider_nand4 a b c d y vdd vss wn=2.0 wp=0.75
Xna y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnc m2 c m3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnd m3 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpd y d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends divider_nand4

.subckt divider_nor2 a b y vdd vss wn=0.5 wp=1.5
Xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends divider_nor2

* y = not (a and b or c and d)
.subckt divider_aoi22 a b c d y vdd vss wn=1.0 wp=1.5
Xna y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb m1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnc y c m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnd m2 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb p1 b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpc y c p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpd y d p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends divider_aoi22

* y = not ((a or b) and c)
.subckt divider_oai21 a b c y vdd vss wn=1.0 wp=1.5
Xna y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb y b m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnc m1 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb y b p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp/2} l=0.15 ad={wp*0.145} as={wp*0.145} pd={2*(wp/2+0.29)} ps={2*(wp/2+0.29)}
.ends divider_oai21

* TSPC flop, q = not d at the last rising clk edge
* q is dynamic while clk is low. It dips for a moment at a rising edge that
* keeps it high, because y is still falling when the clocked NMOS turns on. The
* dip settles long before the next edge, and the fb flop's q is never high at
* two edges in a row. Stage 1 is unit P/N with the PMOS doubled for its stack,
* and the stage 2 stack is three times unit to keep the dip short.
.subckt divider_tspc d clk q vdd vss wd=1.0 w2=1.5 wn3=1.0 wp3=1.5
Xp1 a d vdd vdd sky130_fd_pr__pfet_01v8 w={wd} l=0.15 ad={wd*0.29} as={wd*0.29} pd={2*(wd+0.29)} ps={2*(wd+0.29)}
Xp2 x clk a vdd sky130_fd_pr__pfet_01v8 w={wd} l=0.15 ad={wd*0.29} as={wd*0.29} pd={2*(wd+0.29)} ps={2*(wd+0.29)}
Xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2 y x b vss sky130_fd_pr__nfet_01v8 w={w2} l=0.15 ad={w2*0.29} as={w2*0.29} pd={2*(w2+0.29)} ps={2*(w2+0.29)}
Xn3 b clk vss vss sky130_fd_pr__nfet_01v8 w={w2} l=0.15 ad={w2*0.29} as={w2*0.29} pd={2*(w2+0.29)} ps={2*(w2+0.29)}
Xp4 q y vdd vdd sky130_fd_pr__pfet_01v8 w={wp3} l=0.15 ad={wp3*0.29} as={wp3*0.29} pd={2*(wp3+0.29)} ps={2*(wp3+0.29)}
Xn4 q clk c vss sky130_fd_pr__nfet_01v8 w={wn3} l=0.15 ad={wn3*0.29} as={wn3*0.29} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)}
Xn5 c y vss vss sky130_fd_pr__nfet_01v8 w={wn3} l=0.15 ad={wn3*0.29} as={wn3*0.29} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)}
Cw_x x vss 0.3f
Cw_y y vss 0.3f
.ends divider_tspc

.subckt divider vdd vss clk n0 n1 n2 n3 n4 rst fb

* clock buffer
* The first inverter alone loads the output buffer. ck carries ten flops
* (about 90 fF), so fb's delay from clk is mostly this buffer.
Xck0 clk ckb vdd vss divider_inv wn=1.0 wp=1.5
Xck1 ckb ck vdd vss divider_inv wn=4.0 wp=6.0

* load value m = N - 1, static
Xnb0 n0 nb0 vdd vss divider_inv
Xnb1 n1 nb1 vdd vss divider_inv
Xnb2 n2 nb2 vdd vss divider_inv
Xnb3 n3 nb3 vdd vss divider_inv
Xnz2 nb0 nb1 nzb2 vdd vss divider_nand2
Xnz3 nb0 nb1 nb2 nzb3 vdd vss divider_nand3
Xnz4 nb0 nb1 nb2 nb3 nzb4 vdd vss divider_nand4
Xnzi2 nzb2 nz2 vdd vss divider_inv
Xnzi3 nzb3 nz3 vdd vss divider_inv
Xnzi4 nzb4 nz4 vdd vss divider_inv
Xnb4 n4 nb4 vdd vss divider_inv
Xm1 n1 nb0 nb1 n0 m1 vdd vss divider_aoi22
Xm2 n2 nz2 nb2 nzb2 m2 vdd vss divider_aoi22
Xm3 n3 nz3 nb3 nzb3 m3 vdd vss divider_aoi22
Xm4 n4 nz4 nb4 nzb4 m4 vdd vss divider_aoi22

* low bits of the load all zero, for the borrow look-ahead
Xmb1 m1 mb1 vdd vss divider_inv
Xmb2 m2 mb2 vdd vss divider_inv
Xmb3 m3 mb3 vdd vss divider_inv
Xlz2 n0 mb1 lzb2 vdd vss divider_nand2
Xlz3 n0 mb1 mb2 lzb3 vdd vss divider_nand3
Xlz4 n0 mb1 mb2 mb3 lzb4 vdd vss divider_nand4

* terminal count
* tc is asserted while the count is 0 and during rst, so the next edge loads.
* It is registered one edge early from count 1, which takes the zero detect
* out of the load path.
Xone3 q0 qb1 qb2 oneb3 vdd vss divider_nand3
Xhigh qb3 qb4 highb vdd vss divider_nand2
Xtcd oneb3 highb rstb dtc vdd vss divider_oai21
* tcb and tc each drive eight mux selects, so their stages are 2 and 3 times unit
Xtcf dtc ck tcb vdd vss divider_tspc wn3=2.0 wp3=3.0
Xtci tcb tc vdd vss divider_inv wn=1.5 wp=2.25

* borrow look-ahead
* borb_k is low while bits below k are all zero. It is registered from the
* low bits reading 1 (or from the load value), so a bit's next state is one
* XOR and one load mux after its flops.
Xone2 q0 qb1 oneb2 vdd vss divider_nand2
Xone4 q0 qb1 qb2 qb3 oneb4 vdd vss divider_nand4
Xbd2 tc lzb2 tcb oneb2 dbor2 vdd vss divider_aoi22
Xbd3 tc lzb3 tcb oneb3 dbor3 vdd vss divider_aoi22
Xbd4 tc lzb4 tcb oneb4 dbor4 vdd vss divider_aoi22
Xbf2 dbor2 ck borb2 vdd vss divider_tspc
Xbf3 dbor3 ck borb3 vdd vss divider_tspc
Xbf4 dbor4 ck borb4 vdd vss divider_tspc
Xbi2 borb2 bor2 vdd vss divider_inv
Xbi3 borb3 bor3 vdd vss divider_inv
Xbi4 borb4 bor4 vdd vss divider_inv

* count bits
Xd0 tc nb0 tcb qb0 d0 vdd vss divider_aoi22
Xx1 q1 qb0 qb1 q0 dec1 vdd vss divider_aoi22
Xd1 tc m1 tcb dec1 d1 vdd vss divider_aoi22
Xx2 q2 bor2 qb2 borb2 dec2 vdd vss divider_aoi22
Xd2 tc m2 tcb dec2 d2 vdd vss divider_aoi22
Xx3 q3 bor3 qb3 borb3 dec3 vdd vss divider_aoi22
Xd3 tc m3 tcb dec3 d3 vdd vss divider_aoi22
Xx4 q4 bor4 qb4 borb4 dec4 vdd vss divider_aoi22
Xd4 tc m4 tcb dec4 d4 vdd vss divider_aoi22
Xf0 d0 ck q0 vdd vss divider_tspc
Xf1 d1 ck q1 vdd vss divider_tspc
Xf2 d2 ck q2 vdd vss divider_tspc
Xf3 d3 ck q3 vdd vss divider_tspc
Xf4 d4 ck q4 vdd vss divider_tspc
* qb0 to qb3 fan out to four or five gates, twice unit
Xqb0 q0 qb0 vdd vss divider_inv wn=1.0 wp=1.5
Xqb1 q1 qb1 vdd vss divider_inv wn=1.0 wp=1.5
Xqb2 q2 qb2 vdd vss divider_inv wn=1.0 wp=1.5
Xqb3 q3 qb3 vdd vss divider_inv wn=1.0 wp=1.5
Xqb4 q4 qb4 vdd vss divider_inv

* output flop
* fb follows tc by one edge, so it rises on the edge that loads and stays high
* one period. rst also clears fb directly, without a clock.
Xrsi rst rstb vdd vss divider_inv
Xfbd tc rstb dfb vdd vss divider_nand2
Xfbf dfb ck fbq vdd vss divider_tspc
* Both stages favour the rising edge, so fb stays high a full period.
Xfbi fbq fbqb vdd vss divider_inv wn=1.0 wp=0.75
Xfbo fbqb rst fb vdd vss divider_nor2 wn=0.6 wp=4.0

* wire loads
Cw_ckb ckb vss 1f
Cw_ck ck vss 4f
Cw_nb0 nb0 vss 1f
Cw_nb1 nb1 vss 1f
Cw_nb2 nb2 vss 1f
Cw_nb3 nb3 vss 0.5f
Cw_nb4 nb4 vss 0.5f
Cw_nzb2 nzb2 vss 0.5f
Cw_nzb3 nzb3 vss 0.5f
Cw_nzb4 nzb4 vss 0.5f
Cw_nz2 nz2 vss 0.5f
Cw_nz3 nz3 vss 0.5f
Cw_nz4 nz4 vss 0.5f
Cw_m1 m1 vss 1f
Cw_m2 m2 vss 1f
Cw_m3 m3 vss 1f
Cw_m4 m4 vss 1f
Cw_mb1 mb1 vss 0.5f
Cw_mb2 mb2 vss 0.5f
Cw_mb3 mb3 vss 0.5f
Cw_lzb2 lzb2 vss 1f
Cw_lzb3 lzb3 vss 1f
Cw_lzb4 lzb4 vss 1f
Cw_oneb2 oneb2 vss 0.5f
Cw_oneb3 oneb3 vss 1f
Cw_oneb4 oneb4 vss 0.5f
Cw_highb highb vss 0.5f
Cw_dtc dtc vss 0.5f
Cw_tc tc vss 3f
Cw_tcb tcb vss 3f
Cw_dbor2 dbor2 vss 0.5f
Cw_dbor3 dbor3 vss 0.5f
Cw_dbor4 dbor4 vss 0.5f
Cw_borb2 borb2 vss 1f
Cw_borb3 borb3 vss 1f
Cw_borb4 borb4 vss 1f
Cw_bor2 bor2 vss 0.5f
Cw_bor3 bor3 vss 0.5f
Cw_bor4 bor4 vss 0.5f
Cw_dec1 dec1 vss 0.5f
Cw_dec2 dec2 vss 0.5f
Cw_dec3 dec3 vss 0.5f
Cw_dec4 dec4 vss 0.5f
Cw_d0 d0 vss 0.5f
Cw_d1 d1 vss 0.5f
Cw_d2 d2 vss 0.5f
Cw_d3 d3 vss 0.5f
Cw_d4 d4 vss 0.5f
Cw_q0 q0 vss 2f
Cw_q1 q1 vss 2f
Cw_q2 q2 vss 1.5f
Cw_q3 q3 vss 1.5f
Cw_q4 q4 vss 1f
Cw_qb0 qb0 vss 1.5f
Cw_qb1 qb1 vss 2f
Cw_qb2 qb2 vss 2f
Cw_qb3 qb3 vss 1.5f
Cw_qb4 qb4 vss 1f
Cw_rstb rstb vss 1f
Cw_dfb dfb vss 0.5f
Cw_fbq fbq vss 0.5f
Cw_fbqb fbqb vss 0.5f
.ends divider
