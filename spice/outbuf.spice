* outbuf: ring outputs to the CMOS tile clock (sizes from sizing/outbuf.py)
.subckt outbuf vdd vss inp inn ibias clk

* bias diode, 20 uA
XMb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias filter, about 100 kOhm and 2 pF (0.8 MHz)
* The bias block's current follows supply ripple above its own filters, and each tail
* would copy it into the stages' common mode and so into ga. The mirror's gates take the
* diode's voltage through a low-pass, so only the diode sees it. It carries no DC current.
XRbf ibias ibf vss sky130_fd_pr__res_high_po w=0.35 l=98
XCbf ibf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* stage 1, 100 uA
* Small pair to keep the ring's load near 4 fF a side; the shift resistor drops the
* common mode 0.33 V so that stage 2 keeps its tail in saturation.
XM1t t1 ibf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1a o1n inp t1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1b o1p inn t1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1a c1 o1n vss sky130_fd_pr__res_high_po w=0.35 l=3.05
XR1b c1 o1p vss sky130_fd_pr__res_high_po w=0.35 l=3.05
XR1c vdd c1 vss sky130_fd_pr__res_high_po w=0.35 l=2.34

* stage 2, 240 uA, 1.0 V swing
* Drives the coupling capacitor directly. The swing is what the driver's gate needs at
* the lowest bias (0.74 V at 14.7 uA), so its duty stays off the row's edge there.
XM2t t2 ibf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2a o2n o1p t2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2b o2p o1n t2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR2a vdd o2n vss sky130_fd_pr__res_high_po w=0.69 l=7.72
XR2b vdd o2p vss sky130_fd_pr__res_high_po w=0.69 l=7.72

* coupling and self-bias
* ga is AC-coupled and held near the driver's own switching point by a replica through
* about 57 kOhm (corner near 7 MHz), so the duty does not depend on where the CML common
* mode sits against the driver threshold. The coupling MIM loses 12 % of the swing to
* the driver's gate. XCb balances o2p.
XCa o2n ga sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XCb o2p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMrp vm vm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.58 l=0.35 ad=0.458 as=0.458 pd=3.74 ps=3.74
XMrn vm vm vr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCm vm vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRg vm ga vss sky130_fd_pr__res_high_po w=0.35 l=56

* replica enable
* With the bias off the replica lets vm rise to vdd, so the driver holds clk low
* instead of idling at its switching point with crowbar current. It is wide because its
* drop raises vm, which cost 2.5 points of duty at 4 um with the lowest bias.
XMre vr ibf vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* driver, 4/16
* Low-threshold devices, because with the standard ones Vtn + |Vtp| nearly equals vdd at
* ss and -40 C and the rising edge follows the supply. The replica uses the same devices
* with its PMOS 6 % short of the driver's ratio, which puts vm just under the driver's
* switching point and centres the duty between ss at -40 C and ff at 125 C.
XM4p clk ga vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM4n clk ga vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* driver header, 66 um in four fingers, 9 ps of added rising delay at ss
* With the bias off the low-threshold driver PMOS leaks even with its gate at vdd, so a
* standard-threshold header cuts its source. The replica stays on vdd to keep ga, and
* with it the clk pull-down, at the rail.
XMh1 vx hg vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58
XMh2 vx hg vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58
XMh3 vx hg vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58
XMh4 vx hg vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58
* six times the clk load, so each rising edge draws its charge from here
XCx vx vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* header gate, low while ibias flows (the mirror sinks 14 times the pull-up)
XMhn hg ibf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhp hg vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
Cw_t1 t1 vss 1f
Cw_c1 c1 vss 1f
Cw_o1n o1n vss 2f
Cw_o1p o1p vss 2f
Cw_t2 t2 vss 1f
Cw_o2n o2n vss 3f
Cw_o2p o2p vss 3f
Cw_ga ga vss 2f
Cw_vm vm vss 2f
Cw_vr vr vss 1f
Cw_vx vx vss 3f
Cw_hg hg vss 1f
.ends outbuf
