* vwindow: window comparator on vctrl, vlow below 1/4 of vdd and vhigh above 19/24 (sizes from sizing/vwindow.py)
.subckt vwindow vdd vss en vctrl vlow vhigh

* enable
Xin_en enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xip_en enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold string
* 24 units of the bias's iref divider resistor, taps at 6/24 and 19/24 of vdd.
* The window's ends are fixed voltages, so the supply's 5 % moves each threshold
* toward the window at one end and away from it at the other.
Xpt_en tsw enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; long against leakage when off, 0.5 % of the string when on
Xrt0 tsw th23 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrt1 th23 th22 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrt2 th22 th21 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrt3 th21 th20 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrt4 th20 thigh vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrt5 thigh th18 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrt6 th18 th17 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrt7 th17 th16 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrt8 th16 th15 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrt9 th15 th14 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrt10 th14 th13 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrt11 th13 th12 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrt12 th12 th11 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrt13 th11 th10 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrt14 th10 th9 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrt15 th9 th8 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrt16 th8 th7 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrt17 th7 tlow vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrt18 tlow th5 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrt19 th5 th4 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrt20 th4 th3 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrt21 th3 th2 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrt22 th2 th1 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrt23 th1 vss vss sky130_fd_pr__res_high_po w=0.35 l=39.18

* bias current, about 1.9 uA from vdd through fifteen string units
Xpb_en rb0 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; long against leakage when off
Xrb0 rb0 rb1 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrb1 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrb2 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrb3 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrb4 rb4 rb5 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrb5 rb5 rb6 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrb6 rb6 rb7 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrb7 rb7 rb8 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrb8 rb8 rb9 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrb9 rb9 rb10 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrb10 rb10 rb11 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrb11 rb11 rb12 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrb12 rb12 rb13 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrb13 rb13 rb14 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrb14 rb14 nb vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xmb_diode nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; long, so the copies match at every drain voltage
Xmb_pd nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmb_sink pb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; half the bias in every copy
Xmb_pdiode pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmb_pu pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* high comparator, NMOS pair for the 1.35 to 1.5 V threshold
* o1 rises when vctrl passes thigh, the PMOS stage then pulls o2 low and vhigh rises.
Xh_tail ht nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xh_in hd vctrl ht vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; small gate on vctrl
Xh_ref o1 thigh ht vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xh_diode hd hd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xh_mirror o1 hd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xh_gain o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; twice the mirror, pulls o2 up against the sink at balance
Xh_sink o2 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xh_pd o1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xh_outn vhigh o2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xh_outp vhigh o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; long against leakage with the output low

* low comparator, PMOS pair for the 0.43 to 0.47 V threshold
* o3 rises when vctrl falls below tlow, the NMOS stage then pulls o4 low and vlow rises.
Xl_tail lt pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xl_in o3 vctrl lt vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; small gate on vctrl
Xl_ref ld tlow lt vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl_diode ld ld vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl_mirror o3 ld vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl_gain o4 o3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; twice the mirror, pulls o4 down against the source at balance
Xl_source o4 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xl_pd o3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xl_pu o4 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl_outn vlow o4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xl_outp vlow o4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; long against leakage with the output low

* wire loads
Cw_enb enb vss 2f
Cw_tsw tsw vss 1f
Cw_thigh thigh vss 2f
Cw_tlow tlow vss 2f
Cw_nb nb vss 2f
Cw_pb pb vss 2f
Cw_ht ht vss 1f
Cw_hd hd vss 1f
Cw_o1 o1 vss 1f
Cw_o2 o2 vss 1f
Cw_lt lt vss 1f
Cw_ld ld vss 1f
Cw_o3 o3 vss 1f
Cw_o4 o4 vss 1f
.ends vwindow
