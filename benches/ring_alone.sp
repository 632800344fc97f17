ring alone: band 0 at the top of the window and band 15 at the bottom

* Tail currents are those of XMdm and XMdx in the bias and converter schematics at
* tt_025C_1v80, with vctrl at 1.25 V and at 0.6 V. They are used at every corner,
* because the converter has no layout. At ss_125C_1v71 the converter itself gives
* 148.4 and 42.6 uA at the top, which puts band 0 about 5 % lower than these do.
.param imain_top=144.9u icross_top=33.3u
.param imain_bottom=113.7u icross_bottom=64.7u
.param bottom=0
.param imain={bottom ? imain_bottom : imain_top}
.param icross={bottom ? icross_bottom : icross_top}

Vdd vdd 0 {vdd}

* bank code through 1 kOhm, 0 or 15
Vb0 b0s 0 {bottom*vdd}
Vb1 b1s 0 {bottom*vdd}
Vb2 b2s 0 {bottom*vdd}
Vb3 b3s 0 {bottom*vdd}
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Rb3 b3s b3 1k

* tail bias
Im vdd vtm {imain}
Ix vdd vtx {icross}
XMdm vtm vtm 0 0 sky130_fd_pr__nfet_01v8 w=9.67 l=1 ad=2.804 as=2.804 pd=19.92 ps=19.92
XMdx vtx vtx 0 0 sky130_fd_pr__nfet_01v8 w=9.67 l=1 ad=2.804 as=2.804 pd=19.92 ps=19.92

Xring vdd 0 vtm vtx b0 b1 b2 b3 op on ring

* buffer stages 1 and 2 with their 20 uA bias diode
Ibuf vdd ibias 20u
XMb ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1t t1 ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1a o1n op t1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1b o1p on t1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1a c1 o1n 0 sky130_fd_pr__res_high_po w=0.35 l=3.05
XR1b c1 o1p 0 sky130_fd_pr__res_high_po w=0.35 l=3.05
XR1c vdd c1 0 sky130_fd_pr__res_high_po w=0.35 l=2.34
XM2t t2 ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2a o2n o1p t2 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2b o2p o1n t2 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR2a c2 o2n 0 sky130_fd_pr__res_high_po w=0.69 l=3.13
XR2b c2 o2p 0 sky130_fd_pr__res_high_po w=0.69 l=3.13
XR2c vdd c2 0 sky130_fd_pr__res_high_po w=0.69 l=1.2

* wire loads, as in the top and the buffer
Cw_vtm vtm 0 5f
Cw_vtx vtx 0 5f
Cw_op op 0 2f
Cw_on on 0 2f
Cw_t1 t1 0 1f
Cw_c1 c1 0 1f
Cw_o1n o1n 0 2f
Cw_o1p o1p 0 2f
Cw_t2 t2 0 1f
Cw_c2 c2 0 1f
Cw_o2n o2n 0 2f
Cw_o2p o2p 0 2f

* a snapshot near the limit cycle, so the ring settles within two periods
.ic v(xring.n1p)={vdd-0.45} v(xring.n1n)={vdd-0.15} v(xring.n2p)={vdd-0.3}
+ v(xring.n2n)={vdd-0.3} v(op)={vdd-0.15} v(on)={vdd-0.45}

.options method=trap

.control
set num_threads=1

* Five periods are timed after four or more have passed. The step keeps at least 50
* points a cycle up to 5 GHz in band 0 and 1 GHz in band 15.
tran 4p 12n 0 4p
let diff = v(op) - v(on)
meas tran band0_first when diff=0 rise=1 td=4n
meas tran band0_last when diff=0 rise=6 td=4n
let band0_top = 5 / (band0_last - band0_first) / 1e6
set band0_top_mhz = "$&band0_top"
destroy all

alterparam bottom=1
reset
tran 20p 60n 0 20p
let diff = v(op) - v(on)
meas tran band15_first when diff=0 rise=1 td=20n
meas tran band15_last when diff=0 rise=6 td=20n
let band15_bottom = 5 / (band15_last - band15_first) / 1e6

echo band0_top_mhz = $band0_top_mhz
echo band15_bottom_mhz = $&band15_bottom
.endc
.end
