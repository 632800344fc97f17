* cp: current-steering charge pump with a 5-bit geometric trim (sizes from sizing/cp.py)

* gates
.subckt cp_inv a y vdd vss wn=0.42 wp=0.84
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends cp_inv

.subckt cp_nand2 a b y vdd vss wn=0.84 wp=0.84
Xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends cp_nand2

.subckt cp_nor2 a b y vdd vss wn=0.42 wp=1.68
Xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends cp_nor2

.subckt cp_nand3 a b c y vdd vss
Xna y a m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends cp_nand3

.subckt cp_nor3 a b c y vdd vss
Xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpc y c m2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends cp_nor3

* y = not(a or (b and c))
.subckt cp_aoi21 a b c y vdd vss
Xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnb y b m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnc m1 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpa m2 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpb y b m2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpc y c m2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends cp_aoi21

* y = not(a and (b or c))
.subckt cp_oai21 a b c y vdd vss
Xna y a m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnb m1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnc m1 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpb y b m2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpc m2 c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends cp_oai21

.subckt cp vdd vss en iref up upb dn dnb t0 t1 t2 t3 t4 vctrl

* steering logic
* Each switch gate is one gate delay from its own input (up or upb, dn or dnb),
* so the two switches of a pair cross together as the detector's outputs do.
xen en enb vdd vss cp_inv
xuv up en gupv vdd vss cp_nand2 wn=1 wp=1
xud upb enb gupd vdd vss cp_nor2 wn=0.5 wp=2
xdv dnb enb gdnv vdd vss cp_nor2 wn=0.5 wp=2
xdd dn en gdnd vdd vss cp_nand2 wn=1 wp=1

* trim decode, t4 t3 t2 to a thermometer
xf0 t0 t0b vdd vss cp_inv
xf1 t1 t1b vdd vss cp_inv
xd1 t2 t3 t4 c1b vdd vss cp_nor3
xe1 c1b c1 vdd vss cp_inv
xd2 t3 t4 c2b vdd vss cp_nor2
xe2 c2b c2 vdd vss cp_inv
xd3 t4 t3 t2 c3b vdd vss cp_aoi21
xe3 c3b c3 vdd vss cp_inv
xd5 t4 t3 t2 c5b vdd vss cp_oai21
xe5 c5b c5 vdd vss cp_inv
xd6 t4 t3 c6b vdd vss cp_nand2
xe6 c6b c6 vdd vss cp_inv
xd7 t4 t3 t2 c7b vdd vss cp_nand3
xe7 c7b c7 vdd vss cp_inv

* iref sink, coarse unit nfet 1/4
Xn0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=62 ad=0.29 as=0.29 pd=2.58 ps=2.58

* coarse legs into p1, whole units (base 57, then 9 10 12 14 16 18 21)
* Switch widths follow the unit counts, so every leg drops the same voltage. The
* base leg carries an always-on switch for the same reason.
Xcb nb iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=57 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsb p1 vdd nb vss sky130_fd_pr__nfet_01v8 w=5.7 l=0.5 ad=1.653 as=1.653 pd=11.98 ps=11.98
Xc1 n1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs1 p1 c1 n1 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38
Xc2 n2 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2 p1 c2 n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc3 n3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs3 p1 c3 n3 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xc4 n4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs4 p1 t4 n4 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xc5 n5 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs5 p1 c5 n5 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xc6 n6 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs6 p1 c6 n6 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xc7 n7 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=21 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs7 p1 c7 n7 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78

* coarse current diode, fine unit pfet 1.54/2
Xp1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.54 l=2 m=26 ad=0.4466 as=0.4466 pd=3.66 ps=3.66

* fine legs into the down reference, base 26 units, t0 one, t1 two, switches scaled alike
Xfb qb p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.54 l=2 m=26 ad=0.4466 as=0.4466 pd=3.66 ps=3.66
Xgb vgn vss qb vdd sky130_fd_pr__pfet_01v8 w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xf0 q0 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.54 l=2 ad=0.4466 as=0.4466 pd=3.66 ps=3.66
Xg0 vgn t0b q0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xf1 q1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.54 l=2 m=2 ad=0.4466 as=0.4466 pd=3.66 ps=3.66
Xg1 vgn t1b q1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* down reference, a cascoded unit whose gate sits on the cascode drain
Xrc vgn vcn rs vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xr rs vgn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* down output, three units
Xd ds vgn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 m=3 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xdc dsw vcn ds vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 m=3 ad=4.35 as=4.35 pd=30.58 ps=30.58

* up reference, one down unit copied into a cascoded PMOS unit
Xl ls vgn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xlc vgp vcn ls vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xpc vgp vcp ps vdd sky130_fd_pr__pfet_01v8 w=45 l=0.5 ad=13.05 as=13.05 pd=90.58 ps=90.58
Xp ps vgp vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58

* up output, three units
Xu us vgp vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 m=3 ad=13.05 as=13.05 pd=90.58 ps=90.58
Xuc usw vcp us vdd sky130_fd_pr__pfet_01v8 w=45 l=0.5 m=3 ad=13.05 as=13.05 pd=90.58 ps=90.58

* cascode gate bias
Xbnp vcn p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.54 l=2 m=26 ad=0.4466 as=0.4466 pd=3.66 ps=3.66
Xbn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xbpn vcp vgn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xbp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* steering switches
Xsuv vctrl gupv usw vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsud dump gupd usw vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsdv vctrl gdnv dsw vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsdd dump gdnd dsw vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* dump follower
* lvt input pair so that the tail keeps some headroom at the bottom of the window
Xat atail iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=124 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa1 a1 vctrl atail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xa2 dump dump atail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xa3 a1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xa4 dump a1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcd dump vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* wire loads
Cw_enb enb vss 2f
Cw_gupv gupv vss 2f
Cw_gupd gupd vss 2f
Cw_gdnv gdnv vss 2f
Cw_gdnd gdnd vss 2f
Cw_t0b t0b vss 2f
Cw_t1b t1b vss 2f
Cw_c1 c1 vss 1f
Cw_c2 c2 vss 1f
Cw_c3 c3 vss 1f
Cw_c5 c5 vss 1f
Cw_c6 c6 vss 1f
Cw_c7 c7 vss 1f
Cw_c1b c1b vss 0.3f
Cw_c2b c2b vss 0.3f
Cw_c3b c3b vss 0.3f
Cw_c5b c5b vss 0.3f
Cw_c6b c6b vss 0.3f
Cw_c7b c7b vss 0.3f
Cw_p1 p1 vss 5f
Cw_nb nb vss 0.5f
Cw_n1 n1 vss 0.5f
Cw_n2 n2 vss 0.5f
Cw_n3 n3 vss 0.5f
Cw_n4 n4 vss 0.5f
Cw_n5 n5 vss 0.5f
Cw_n6 n6 vss 0.5f
Cw_n7 n7 vss 0.5f
Cw_qb qb vss 0.5f
Cw_q0 q0 vss 0.5f
Cw_q1 q1 vss 0.5f
Cw_vgn vgn vss 5f
Cw_vcn vcn vss 4f
Cw_vgp vgp vss 5f
Cw_vcp vcp vss 4f
Cw_rs rs vss 0.5f
Cw_ds ds vss 1f
Cw_dsw dsw vss 2f
Cw_ls ls vss 0.5f
Cw_ps ps vss 0.5f
Cw_us us vss 1f
Cw_usw usw vss 2f
Cw_dump dump vss 4f
Cw_atail atail vss 1f
Cw_a1 a1 vss 1f
.ends cp
