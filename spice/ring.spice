* ring: three-stage differential oscillator with its 4-bit MIM bank
.subckt ring vdd vss vtm vtx b0 b1 b2 b3 op on

* the ring closes through the swap at the first stage's input
Xs1 vdd vss vtm vtx b0 b1 b2 b3 on op n1p n1n ring_stage
Xs2 vdd vss vtm vtx b0 b1 b2 b3 n1p n1n n2p n2n ring_stage
Xs3 vdd vss vtm vtx b0 b1 b2 b3 n2p n2n op on ring_stage

.ends ring

.subckt ring_stage vdd vss vtm vtx b0 b1 b2 b3 inp inn op on

* loads, about 530 ohm with the head
XRp vdd op vss sky130_fd_pr__res_high_po w=5.73 l=8.0
XRn vdd on vss sky130_fd_pr__res_high_po w=5.73 l=8.0

* main pair and cross-coupled pair
XMa on inp sm vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58  ; gm/ID near 11, gain for 0.25 V swing at the window top
XMb op inn sm vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMc on op sx vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; gm/ID near 10 at the window bottom
XMd op on sx vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tails, 16/3 of the converter's diodes; 1 um keeps their flicker down
XMtm sm vtm vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; vdsat near 0.4 V, flicker current set by L, not W
XMtx sx vtx vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fixed load, 87 fF across the outputs (174 fF a side differentially)
XCf op on sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45  ; with the bank off, 0.66 to 0.68 of the output load by the delay fit

* bank, binary, 52 fF a side per unit; the first step is 20 % of band 0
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
* by 90 kOhm, far above the 4 kOhm of the smallest MIM at 1 GHz.
.subckt ring_bit_1 vdd vss bit op on
XCa op ma sky130_fd_pr__cap_mim_m3_1 w=4.94 l=4.94
XCb on mb sky130_fd_pr__cap_mim_m3_1 w=4.94 l=4.94
XMs ma bit mb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRa ma vss vss sky130_fd_pr__res_high_po w=0.35 l=96
XRb mb vss vss sky130_fd_pr__res_high_po w=0.35 l=96
Cw_ma ma vss 1f
Cw_mb mb vss 1f
.ends ring_bit_1

.subckt ring_bit_2 vdd vss bit op on
XCa op ma sky130_fd_pr__cap_mim_m3_1 w=4.94 l=10.03
XCb on mb sky130_fd_pr__cap_mim_m3_1 w=4.94 l=10.03
XMs ma bit mb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRa ma vss vss sky130_fd_pr__res_high_po w=0.35 l=96
XRb mb vss vss sky130_fd_pr__res_high_po w=0.35 l=96
Cw_ma ma vss 1f
Cw_mb mb vss 1f
.ends ring_bit_2

.subckt ring_bit_4 vdd vss bit op on
XCa op ma sky130_fd_pr__cap_mim_m3_1 w=10.03 l=10.03
XCb on mb sky130_fd_pr__cap_mim_m3_1 w=10.03 l=10.03
XMs ma bit mb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRa ma vss vss sky130_fd_pr__res_high_po w=0.35 l=96
XRb mb vss vss sky130_fd_pr__res_high_po w=0.35 l=96
Cw_ma ma vss 2f
Cw_mb mb vss 2f
.ends ring_bit_4

.subckt ring_bit_8 vdd vss bit op on
XCa op ma sky130_fd_pr__cap_mim_m3_1 w=10.03 l=20.21
XCb on mb sky130_fd_pr__cap_mim_m3_1 w=10.03 l=20.21
XMs ma bit mb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRa ma vss vss sky130_fd_pr__res_high_po w=0.35 l=96
XRb mb vss vss sky130_fd_pr__res_high_po w=0.35 l=96
Cw_ma ma vss 3f
Cw_mb mb vss 3f
.ends ring_bit_8
