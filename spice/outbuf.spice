* outbuf: ring outputs to the CMOS tile clock (sizes from sizing/outbuf.py)
.subckt outbuf vdd vss inp inn ibias clk

* bias diode, 20 uA
XMb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 1, 100 uA
* Small pair to keep the ring's load near 4 fF a side; the shift resistor drops the
* common mode 0.33 V so that stage 2 keeps its tail in saturation.
XM1t t1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1a o1n inp t1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1b o1p inn t1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1a c1 o1n vss sky130_fd_pr__res_high_po w=0.35 l=3.05
XR1b c1 o1p vss sky130_fd_pr__res_high_po w=0.35 l=3.05
XR1c vdd c1 vss sky130_fd_pr__res_high_po w=0.35 l=2.34

* stage 2, 300 uA, 0.6 V swing, 0.33 V shift
XM2t t2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2a o2n o1p t2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2b o2p o1n t2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR2a c2 o2n vss sky130_fd_pr__res_high_po w=0.69 l=3.13
XR2b c2 o2p vss sky130_fd_pr__res_high_po w=0.69 l=3.13
XR2c vdd c2 vss sky130_fd_pr__res_high_po w=0.69 l=1.2

* stage 3, 800 uA, 0.88 V swing
* Low load resistance for fast edges into the coupling capacitor, which sets the
* driver's slope and so most of the supply sensitivity.
XM3t t3 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3a o3n o2p t3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3b o3p o2n t3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XR3a vdd o3n vss sky130_fd_pr__res_high_po w=0.69 l=1.22
XR3b vdd o3p vss sky130_fd_pr__res_high_po w=0.69 l=1.22

* coupling and self-bias
* ga is AC-coupled and held at the driver's own switching point by a 1/19 replica
* through about 50 kOhm (corner near 8 MHz), so the duty does not depend on where
* the CML common mode sits against the driver threshold. XCb balances o3p.
XCa o3n ga sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCb o3p vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMrp vm vm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.47 l=0.35 ad=0.426 as=0.426 pd=3.52 ps=3.52
XMrn vm vm vr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCm vm vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRg vm ga vss sky130_fd_pr__res_high_po w=0.35 l=50

* replica enable
* With the bias off the replica lets vm rise to vdd, so the driver holds clk low
* instead of idling at its switching point with milliamps of crowbar current.
XMre vr ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* driver, 28/8 for equal edges into the divider and pin
* Low-threshold devices, because with the standard ones Vtn + |Vtp| nearly equals vdd at
* ss and -40 C, so both sit near threshold at the switching point and the rising edge
* moved 0.26 ps/mV. The replica above uses the same devices to keep vm on the driver.
XM4p clk ga vx vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58
XM4n clk ga vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* driver header, 5 ps of added rising delay at ss
* With the bias off the low-threshold driver PMOS leaks about 15 uA at ff and 125 C even
* with its gate at vdd, so a standard-threshold header cuts its source. The pair then
* leaks a few hundred nA, because vx falls below the driver's gate. The replica stays on
* vdd to keep ga, and with it the clk pull-down, at the rail.
* 123 um in six fingers of 20.5 um, within the kit's model bins
XMh1 vx hg vdd vdd sky130_fd_pr__pfet_01v8 w=20.5 l=0.15 ad=5.945 as=5.945 pd=41.58 ps=41.58
XMh2 vx hg vdd vdd sky130_fd_pr__pfet_01v8 w=20.5 l=0.15 ad=5.945 as=5.945 pd=41.58 ps=41.58
XMh3 vx hg vdd vdd sky130_fd_pr__pfet_01v8 w=20.5 l=0.15 ad=5.945 as=5.945 pd=41.58 ps=41.58
XMh4 vx hg vdd vdd sky130_fd_pr__pfet_01v8 w=20.5 l=0.15 ad=5.945 as=5.945 pd=41.58 ps=41.58
XMh5 vx hg vdd vdd sky130_fd_pr__pfet_01v8 w=20.5 l=0.15 ad=5.945 as=5.945 pd=41.58 ps=41.58
XMh6 vx hg vdd vdd sky130_fd_pr__pfet_01v8 w=20.5 l=0.15 ad=5.945 as=5.945 pd=41.58 ps=41.58
* ten times the clk load, so each rising edge draws its charge from here
XCx vx vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* header gate, low while ibias flows (the mirror sinks 14 times the pull-up)
XMhn hg ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhp hg vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
Cw_t1 t1 vss 1f
Cw_c1 c1 vss 1f
Cw_o1n o1n vss 2f
Cw_o1p o1p vss 2f
Cw_t2 t2 vss 1f
Cw_c2 c2 vss 1f
Cw_o2n o2n vss 2f
Cw_o2p o2p vss 2f
Cw_t3 t3 vss 1f
Cw_o3n o3n vss 3f
Cw_o3p o3p vss 3f
Cw_ga ga vss 2f
Cw_vm vm vss 2f
Cw_vr vr vss 1f
Cw_vx vx vss 3f
Cw_hg hg vss 1f
.ends outbuf
