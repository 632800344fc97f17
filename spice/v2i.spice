* v2i: control voltage to the ring's two tail currents
.subckt v2i vdd vss vctrl ibias vtm vtx

* input diode, 20 uA, and 5 uA unit sinks
XMd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsp pb ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsa sa ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; gm/ID 18, vdsat under 0.1 V at the window bottom
XMsb sb ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; gm/ID 18
XMsx px ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; cross-current floor, keeps Kvco from rising in the slow bands

* PMOS reference, 10 uA a unit
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMpr vr pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMpt vtm pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=18 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; 180 uA, sum of the two diodes

* Steering centre: 10 uA through res_high_po on top of an lvt diode. It does not move
* with vdd, and the diode's fall with temperature offsets the rise of I*R at ss_125C.
XRr vr vq vss sky130_fd_pr__res_high_po w=0.35 l=30  ; 0.77 V at tt, below mid-window, so the steering compresses at the top where the ring's gain rises
XMq vq vq vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58

* degenerated lvt pair; the vctrl side drains straight to vdd to keep headroom at 1.25 V
XMia vdd vctrl sa vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58  ; wide for a low vgs, so its sink stays saturated at 0.6 V
XMib px vr sb vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
XRs sa sb vss sky130_fd_pr__res_high_po w=0.35 l=14  ; 14 kOhm, +-18 uA over the window

* cross current: reference-side current plus 30 uA, mirrored 1:1 into the vtx diode
XMpx px px vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; gm/ID 12, holds px near 0.7 V above the pair
XMpo vtx px vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdx vtx vtx vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; same L as the tails, 1/5.33 of their width

* main current: 180 uA less a copy of the cross current, so the sum stays fixed
XMcx vtm vtx vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdm vtm vtm vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; same L as the tails, 1/5.33 of their width

* wire loads
Cw_pb pb vss 3f
Cw_vr vr vss 5f
Cw_vq vq vss 2f
Cw_sa sa vss 4f
Cw_sb sb vss 4f
Cw_px px vss 3f
.ends v2i
