* pfd: tristate phase-frequency detector with a delayed reset (sizes from sizing/pfd.py)

* gates
.subckt pfd_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_inv

.subckt pfd_nand2 a b y vdd vss wn=0.84 wp=0.84
Xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_nand2

.subckt pfd_nor2 a b y vdd vss wn=0.42 wp=1.68
Xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_nor2

* transmission gate, conducting while g is high
.subckt pfd_tg a y g gb vdd vss wn=0.42 wp=0.84
Xn a g y vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp a gb y vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_tg

* rising-edge flop with its data tied high and an asynchronous reset
* The master takes the 1 through a lone PMOS while the clock is low, so the
* reset NAND and NOR must clear both latches, or the flop would set again as
* soon as the reset lifts while the clock is still high.
.subckt pfd_flop clk rst rstb q vdd vss
xck0 clk ckb vdd vss pfd_inv wn=0.42 wp=0.84  $ least load on ref and fb
xck1 ckb ck vdd vss pfd_inv wn=0.42 wp=0.84

* master
Xpu m1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ sets m1 within the 10 ns low time
xm2 m1 rstb m2 vdd vss pfd_nand2 wn=0.84 wp=0.84
xmf m2 m2b vdd vss pfd_inv wn=0.42 wp=0.42  $ keepers at minimum
xmt m2b m1 ck ckb vdd vss pfd_tg wn=0.42 wp=0.42

* slave
xst m2 s1 ck ckb vdd vss pfd_tg wn=0.84 wp=0.84  $ clock-to-output path, twice minimum
xsq s1 rst q vdd vss pfd_nor2 wn=0.84 wp=2.52  $ drives q, the reset NAND and both output paths
xsf q qb vdd vss pfd_inv wn=0.42 wp=0.42
xsk qb s1 ckb ck vdd vss pfd_tg wn=0.42 wp=0.42

* wire loads
Cw_ckb ckb vss 1f
Cw_ck ck vss 2f
Cw_m1 m1 vss 0.5f
Cw_m2 m2 vss 0.8f
Cw_m2b m2b vss 0.5f
Cw_s1 s1 vss 0.8f
Cw_qb qb vss 0.5f
.ends pfd_flop

* complementary output pair
* The true output goes through two inverters and the complement through an
* always-on gate and one inverter, so both cross mid-supply together. A weak
* cross-coupled pair pulls the two crossings closer still.
.subckt pfd_drive q out outb vdd vss
xi0 q qi vdd vss pfd_inv wn=0.84 wp=1.68  $ delay matched by xt0
xt0 q qt vdd vss vdd vss pfd_tg wn=1.47 wp=1.47  $ least skew over corners and crossings in the sweep
xi1 qi out vdd vss pfd_inv wn=1.5 wp=3  $ 10 fF pump gate, 10 to 90 % in 91 ps at ss_125C_1v71
xi2 qt outb vdd vss pfd_inv wn=1.5 wp=3
xk0 out outb vdd vss pfd_inv wn=0.84 wp=0.84  $ cross-coupled, pulls the two crossings together
xk1 outb out vdd vss pfd_inv wn=0.84 wp=0.84
Cw_qi qi vss 0.5f
Cw_qt qt vss 0.5f
.ends pfd_drive

.subckt pfd vdd vss en ref fb up upb dn dnb

* flops
xfu ref rst rstb qu vdd vss pfd_flop
xfd fb rst rstb qd vdd vss pfd_flop

* reset: both set, delayed, or disabled
* The loop from both flops set back to both cleared sets the least pulse width,
* which must cover the pump's switching time plus 150 ps at ss_125C_1v71.
xr0 qu qd both vdd vss pfd_nand2 wn=0.84 wp=0.84
xr1 both d1 vdd vss pfd_inv wn=0.42 wp=0.84  $ two stages give a 487 ps pulse at ss_125C_1v71, 283 ps at ff_n40C_1v89
xr2 d1 d2 vdd vss pfd_inv wn=0.42 wp=0.84
xr3 d2 en rst vdd vss pfd_nand2 wn=0.84 wp=0.84
xr4 rst rstb vdd vss pfd_inv wn=0.84 wp=1.68  $ rst and rstb each fan out to both flops

* outputs
xou qu up upb vdd vss pfd_drive
xod qd dn dnb vdd vss pfd_drive

* wire loads
Cw_qu qu vss 2f
Cw_qd qd vss 2f
Cw_both both vss 1f
Cw_d1 d1 vss 0.5f
Cw_d2 d2 vss 1f
Cw_rst rst vss 3f
Cw_rstb rstb vss 3f
.ends pfd
