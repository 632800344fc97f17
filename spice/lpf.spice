* lpf: second-order loop filter with its preset switch (sizes from sizing/lpf.py)
* MIM ports: c0 is the top plate (capm) and c1 the met3 bottom plate, so c1 goes to vss.
.subckt lpf vdd vss vctrl preset vref

* R = 14 kOhm: three copies of the bias's iref unit, so that Icp R tracks
* The bodies add 9.4 fF to vss along the resistor, which moves neither the zero nor the pole.
Xr0 vctrl r1 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xr1 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xr2 r2 zero vss sky130_fd_pr__res_high_po w=1.41 l=18.87

* C1 = 21 pF as twelve 29.4 um squares
Xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4 m=12

* C2 = 1.0 pF, C1/21: the oscillator's 4 to 7 ns lag behind vctrl costs 4 to 5 degrees at 2 MHz
Xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* preset switch, under 2 kOhm from 0.6 to 1.25 V at every corner and at slow and cold
* The NMOS is lvt because at ss and -40 C a standard pair leaves both devices
* nearly off around 0.95 V (13 kOhm); the PMOS is three times as wide for the
* upper half of the window, where its body effect is smallest.
Xpn vctrl preset vref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpp vctrl presetb vref vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xin presetb preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xip presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
Cw_r1 r1 vss 1f
Cw_r2 r2 vss 1f
Cw_zero zero vss 10f
Cw_presetb presetb vss 1f
.ends lpf
