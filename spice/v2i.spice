* v2i: control voltage to the ring's two tail currents
.subckt v2i vdd vss vctrl ibias vtm vtx

* input diode, 20 uA, and 5 uA unit sinks at 16 um so they saturate near 80 mV
XMd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMsp pb ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; gate stays on ibias, its filter is the one on pb
XMsa sa ibias_lp vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=7 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; gm/ID near 24, holds its 35 uA down to about 80 mV at ss and -40 C
XMsb sb ibias_lp vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=7 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMsx pn ibias_lp vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=5 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; cross-current floor, 25 uA

* PMOS reference, 10 uA a unit
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMpr vn pb_lp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMpt vtm pb_lp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=72 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; 720 uA, sum of the two diodes

* bias line filters, both poles near 25 kHz
* The bias's own noise reaches vtm through pb and vtx through the sinks, and the two
* moves nearly cancel in the ring's frequency. The poles must stay equal to keep that,
* so XMsp is fed ahead of the filter and pb is filtered after it. The resistors carry
* only gate current, but both lines start from zero at pwr_en and the tails need
* about 85 us to settle at ss_125C_1v71, so the sequencer must wait that long.
XRfn ibias ibias_lp vss sky130_fd_pr__res_high_po w=0.35 l=267  ; 249 kOhm with 25.6 pF, smaller than on pb because its noise reaches vtx uncancelled
XCfn ibias_lp vss sky130_fd_pr__cap_mim_m3_1 w=110 l=110  ; 24 pF
XRfp pb pb_lp vss sky130_fd_pr__res_high_po w=0.35 l=465  ; 432 kOhm with 14.7 pF
XCfp pb_lp vdd sky130_fd_pr__cap_mim_m3_1 w=60 l=60  ; 7.2 pF to vdd, the sources' rail, beside 7.5 pF of XMpt and XMpr gates

* Steering centre: 10 uA through res_high_po on top of an lvt diode. It does not move
* with vdd, and the diode's fall with temperature offsets the rise of I*R at ss_125C.
XRr vr vq vss sky130_fd_pr__res_high_po w=0.35 l=31  ; 0.75 V at tt, below mid-window, so the steering compresses at the top where the ring's gain rises
XRv vn vr vss sky130_fd_pr__res_high_po w=0.35 l=31.4  ; 30 kOhm, lifts the cascode gate 0.3 V above vr
XCv vn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; 1.8 pF, holds vn and vr against XMpr's drain and the cascode's overlap
XMq vq vq vss vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.35 ad=27.84 as=27.84 pd=192.58 ps=192.58

* degenerated lvt pair; the vctrl side drains straight to vdd to keep headroom at 1.25 V
XMia vdd vctrl sa vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.35 ad=27.84 as=27.84 pd=192.58 ps=192.58  ; shortest lvt at low density, for the least vgs at 0.6 V and -40 C
XMib pn vr sb vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.35 ad=27.84 as=27.84 pd=192.58 ps=192.58
XRs sa sb vss sky130_fd_pr__res_high_po w=0.35 l=13.5  ; 13.4 kOhm, +-20 uA over the window

* cross current: reference-side current plus 25 uA, mirrored 1:4 into the vtx diode
* px must see no capacitance to vss. Any that it has draws a copy of the supply's
* slope through XMpx, and XMpo passes it to vtx; the drains of XMib and XMsx set the
* ring's ripple jitter before they were cascoded.
XMnc px vn pn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; gm/ID near 18 at 50 uA, a small drain on px
XMpx px px vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; gm/ID 12, holds px near 0.7 V above the pair
XMpo vtx px vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; four times XMpx, like the whole diode branch
XMdx vtx vtx vss vss sky130_fd_pr__nfet_01v8 w=9.67 l=1 m=4 ad=2.804 as=2.804 pd=19.92 ps=19.92  ; same L as the tails, 38.7/80 of their width

* main current: 720 uA less a copy of the cross current, so the sum stays fixed.
* The whole branch runs at four times the pair's current, so every tail copies
* its 1/f noise at a quarter of the power that a 1:1 branch would give.
XMcx vtm vtx vss vss sky130_fd_pr__nfet_01v8 w=9.67 l=1 m=4 ad=2.804 as=2.804 pd=19.92 ps=19.92
XMdm vtm vtm vss vss sky130_fd_pr__nfet_01v8 w=9.67 l=1 m=4 ad=2.804 as=2.804 pd=19.92 ps=19.92  ; same L as the tails, 38.7/80 of their width

* wire loads
Cw_pb pb vss 3f
Cw_vr vr vss 5f
Cw_vn vn vss 3f
Cw_pn pn vss 4f
Cw_vq vq vss 2f
Cw_sa sa vss 4f
Cw_sb sb vss 4f
Cw_px px vss 3f
Cw_ibias_lp ibias_lp vss 4f
Cw_pb_lp pb_lp vss 4f
.ends v2i
