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
XMa on inp sm vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58  ; gm/ID near 10.5, swing of 0.25 V or more at the window top at ff_n40C
XMb op inn sm vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58
XMc on op sx vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  ; gm/ID near 9.5, narrow for the MIM share; sets the 28 % tuning at ss_125C
XMd op on sx vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58

* tails, 80/9.67 of the converter's diodes; 1 um keeps their flicker down
XMtm sm vtm vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; vdsat near 0.35 V, so they stay saturated at ss with the loads at their low corner
XMtx sx vtx vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fixed load, 117 fF across the outputs (234 fF a side differentially)
XCf op on sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5  ; with the bank off, about 0.7 of the output load by the delay fit

* bank, binary, 66 fF a side per unit; the first step is about 20 % of band 0
Xk0 vdd vss b0 op on ring_bit_1
Xk1 vdd vss b1 op on ring_bit_2
Xk2 vdd vss b2 op on ring_bit_4
Xk3 vdd vss b3 op on ring_bit_8
.ends ring_stage

* A bank bit is two MIMs in series across the outputs with the switch between them,
* so the switch sits at the differential virtual ground. The midpoints are held at vss
* by 90 kOhm of res_xhigh_po, far above the 2.4 kOhm of the smallest MIM at 1 GHz; a
* res_high_po of that value would put 7 fF more on each output in band 0. Switches are
* 1.5 um a unit, because their loss in the middle bands sets the least swing at
* ff_n40C, and narrower ones also raised the supply sensitivity.
.subckt ring_bit_1 vdd vss bit op on
XCa op ma sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XCb on mb sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XMs ma bit mb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRa ma vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=13.2
XRb mb vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=13.2
.ends ring_bit_1

.subckt ring_bit_2 vdd vss bit op on
XCa op ma sky130_fd_pr__cap_mim_m3_1 w=5.6 l=11.35
XCb on mb sky130_fd_pr__cap_mim_m3_1 w=5.6 l=11.35
XMs ma bit mb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRa ma vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=13.2
XRb mb vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=13.2
.ends ring_bit_2

.subckt ring_bit_4 vdd vss bit op on
XCa op ma sky130_fd_pr__cap_mim_m3_1 w=11.35 l=11.35
XCb on mb sky130_fd_pr__cap_mim_m3_1 w=11.35 l=11.35
XMs ma bit mb vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRa ma vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=13.2
XRb mb vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=13.2
.ends ring_bit_4

.subckt ring_bit_8 vdd vss bit op on
XCa op ma sky130_fd_pr__cap_mim_m3_1 w=11.35 l=22.85
XCb on mb sky130_fd_pr__cap_mim_m3_1 w=11.35 l=22.85
XMs ma bit mb vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRa ma vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=13.2
XRb mb vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=13.2
.ends ring_bit_8
