* ring: three-stage differential oscillator with its 4-bit MIM bank
.subckt ring vdd vss vtm vtx b0 b1 b2 b3 op on

* the ring closes through the swap at the first stage's input
Xs1 vdd vss vtm vtx b0 b1 b2 b3 on op n1p n1n ring_stage
Xs2 vdd vss vtm vtx b0 b1 b2 b3 n1p n1n n2p n2n ring_stage
Xs3 vdd vss vtm vtx b0 b1 b2 b3 n2p n2n op on ring_stage

.ends ring

.subckt ring_stage vdd vss vtm vtx b0 b1 b2 b3 inp inn op on

* loads, about 373 ohm with the head
XRp vdd op vss sky130_fd_pr__res_high_po w=5.73 l=5.3  ; 0.44 V at 80 % of the 1.49 mA stage current
XRn vdd on vss sky130_fd_pr__res_high_po w=5.73 l=5.3

* main pair and cross-coupled pair
XMa on inp sm vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58  ; gm/ID near 10, full switching at the window top at ff_n40C
XMb op inn sm vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMc on op sx vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; negative conductance near 1/R at the window bottom, narrow for the MIM share
XMd op on sx vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tails, 48/5.8 of the converter's diodes; 1 um keeps their flicker down
XMtm sm vtm vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; vdsat near 0.4 V, flicker current set by L, not W
XMtx sx vtx vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fixed load, 117 fF across the outputs (234 fF a side differentially)
XCf op on sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5  ; with the bank off, 0.68 to 0.71 of the output load by the delay fit at ss_125C

* bank, binary, 68 fF a side per unit; the first step is about 20 % of band 0
Xk0 vdd vss b0 op on ring_bit_1
Xk1 vdd vss b1 op on ring_bit_2
Xk2 vdd vss b2 op on ring_bit_4
Xk3 vdd vss b3 op on ring_bit_8

* wire loads
Cw_op op vss 10f
Cw_on on vss 10f
Cw_sm sm vss 3f
Cw_sx sx vss 3f
.ends ring_stage

* A bank bit is two MIMs in series across the outputs with the switch between them,
* so the switch sits at the differential virtual ground. The midpoints are held at vss
* by 90 kOhm, far above the 3 kOhm of the smallest MIM at 1 GHz. Switches are 1.5 um
* a unit, because their resistance moves with the bit's drive level and with it the
* frequency, and narrower ones raised the supply sensitivity.
.subckt ring_bit_1 vdd vss bit op on
XCa op ma sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7
XCb on mb sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7
XMs ma bit mb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRa ma vss vss sky130_fd_pr__res_high_po w=0.35 l=96
XRb mb vss vss sky130_fd_pr__res_high_po w=0.35 l=96
Cw_ma ma vss 1f
Cw_mb mb vss 1f
.ends ring_bit_1

.subckt ring_bit_2 vdd vss bit op on
XCa op ma sky130_fd_pr__cap_mim_m3_1 w=5.7 l=11.55
XCb on mb sky130_fd_pr__cap_mim_m3_1 w=5.7 l=11.55
XMs ma bit mb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRa ma vss vss sky130_fd_pr__res_high_po w=0.35 l=96
XRb mb vss vss sky130_fd_pr__res_high_po w=0.35 l=96
Cw_ma ma vss 1f
Cw_mb mb vss 1f
.ends ring_bit_2

.subckt ring_bit_4 vdd vss bit op on
XCa op ma sky130_fd_pr__cap_mim_m3_1 w=11.55 l=11.55
XCb on mb sky130_fd_pr__cap_mim_m3_1 w=11.55 l=11.55
XMs ma bit mb vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRa ma vss vss sky130_fd_pr__res_high_po w=0.35 l=96
XRb mb vss vss sky130_fd_pr__res_high_po w=0.35 l=96
Cw_ma ma vss 2f
Cw_mb mb vss 2f
.ends ring_bit_4

.subckt ring_bit_8 vdd vss bit op on
XCa op ma sky130_fd_pr__cap_mim_m3_1 w=11.55 l=23.25
XCb on mb sky130_fd_pr__cap_mim_m3_1 w=11.55 l=23.25
XMs ma bit mb vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRa ma vss vss sky130_fd_pr__res_high_po w=0.35 l=96
XRb mb vss vss sky130_fd_pr__res_high_po w=0.35 l=96
Cw_ma ma vss 3f
Cw_mb mb vss 3f
.ends ring_bit_8
