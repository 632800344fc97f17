* bias: constant-gm currents, V/R pump reference, buffered preset level
.subckt bias vdd vss en psel0 psel1 ibias_v2i ibias_buf iref vref

* enable
Xip_en enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xin_en enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* beta-multiplier core, K = 4
Xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; moderate inversion, about 10 uA
Xmn2 vp vn ns vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  ; K = 4
Xr1 ns vss vss sky130_fd_pr__res_high_po w=1.41 l=18.87  ; one string unit, so vref tracks the core
Xmp1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmp2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* start-up
Xms_load st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak pull-up, under 2 uA
Xms_sense st vn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; copy of mn1, outpulls the load once vn is up
Xms_kick vp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xms_off st enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
Xpd_vp vp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpd_vn vn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpd_gi gi en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpd_di di en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpd_gv gv en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpd_dv dv en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpd_vpc vpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpd_h1 h1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpd_g2 g2 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpd_vd vd enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpd_vref vref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias outputs
Xmo_v2i ibias_v2i vp vdd vdd sky130_fd_pr__pfet_01v8 w=28.5 l=2 ad=8.265 as=8.265 pd=57.58 ps=57.58
Xmo_buf ibias_buf vp vdd vdd sky130_fd_pr__pfet_01v8 w=28.5 l=2 ad=8.265 as=8.265 pd=57.58 ps=57.58

* iref divider, 9/20 of vdd
* The fraction sits 3.6 % under Icp R's centre, so that iref stays inside 7.5 to
* 12.5 uA at the resistor's low corner at 1.89 V and its high corner at 1.71 V.
Xrd0 vdd dv1 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrd1 dv1 dv2 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrd2 dv2 dv3 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrd3 dv3 dv4 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrd4 dv4 dv5 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrd5 dv5 dv6 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrd6 dv6 dv7 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrd7 dv7 dv8 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrd8 dv8 dv9 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrd9 dv9 dv10 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrd10 dv10 dv11 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrd11 dv11 dv12 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrd12 dv12 dv13 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrd13 dv13 dv14 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrd14 dv14 dv15 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrd15 dv15 dv16 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrd16 dv16 dv17 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrd17 dv17 dv18 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrd18 dv18 dv19 vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xrd19 dv19 dfoot vss sky130_fd_pr__res_high_po w=0.35 l=39.18
Xmd_foot dfoot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* iref amplifier and V/R
Xti_tail ti vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 4 uA
Xai1 di si ti vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xai2 gi dv11 ti vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xai3 di di vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xai4 gi di vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xci gi vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40  ; 3.2 pF to vdd, 57 degrees or more with the string's pole
Xpi_pass si gi vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xpi_out iref gi vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 18 units of the filter's resistor segment, 83 kOhm for 9.75 uA from 0.81 V
Xrr0 si ri1 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrr1 ri1 ri2 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrr2 ri2 ri3 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrr3 ri3 ri4 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrr4 ri4 ri5 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrr5 ri5 ri6 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrr6 ri6 ri7 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrr7 ri7 ri8 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrr8 ri8 ri9 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrr9 ri9 ri10 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrr10 ri10 ri11 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrr11 ri11 ri12 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrr12 ri12 ri13 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrr13 ri13 ri14 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrr14 ri14 ri15 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrr15 ri15 ri16 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrr16 ri16 ri17 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrr17 ri17 vss vss sky130_fd_pr__res_high_po w=1.41 l=18.87

* level reference, Vgs plus PTAT
Xpv_ptat v0 vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrv0 v0 rv1 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrv1 rv1 rv2 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrv2 rv2 rv3 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrv3 rv3 rv4 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrv4 rv4 rv5 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrv5 rv5 rv6 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrv6 rv6 rv7 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrv7 rv7 vd vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xmd_vgs vd vd vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; weak inversion, CTAT against the 8 PTAT units

* level string
* The amplifier forces v0 onto r17, so the 27 units carry v0/17 and the taps r13, r20
* and r27 give 0.60, 0.925 and 1.25 V as ratios of v0.
Xtv_tail tv vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xav1 dv r17 tv vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xav2 gv v0 tv vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xav3 dv dv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xav4 gv dv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Miller capacitor with a nulling resistor across the pass device. A capacitor from gv
* to vdd left the string's pole inside the loop (2 degrees of margin at ff_n40C_1v89).
Xcv gv cvz sky130_fd_pr__cap_mim_m3_1 w=20 l=25  ; 1 pF, crossover 2.7 to 4.7 MHz
Xrvz1 cvz rvz vss sky130_fd_pr__res_high_po w=1.41 l=18.87  ; two string units, above 1/gm of the pass device
Xrvz2 rvz r27 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xpv_pass r27 gv vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xrs27 r27 r26 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs26 r26 r25 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs25 r25 r24 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs24 r24 r23 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs23 r23 r22 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs22 r22 r21 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs21 r21 r20 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs20 r20 r19 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs19 r19 r18 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs18 r18 r17 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs17 r17 r16 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs16 r16 r15 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs15 r15 r14 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs14 r14 r13 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs13 r13 r12 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs12 r12 r11 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs11 r11 r10 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs10 r10 r9 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs9 r9 r8 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs8 r8 r7 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs7 r7 r6 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs6 r6 r5 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs5 r5 r4 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs4 r4 r3 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs3 r3 r2 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs2 r2 r1 vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xrs1 r1 vss vss sky130_fd_pr__res_high_po w=1.41 l=18.87

* code decode
Xdp0 p0b psel0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdn0 p0b psel0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdp1 p1b psel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdn1 p1b psel1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnlpa nlx psel1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnlpb sl p0b nlx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnlna sl psel1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnlnb sl p0b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnhpa nhx psel0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnhpb sh p1b nhx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnhna sh psel0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnhnb sh p1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnmpa nmx sl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnmpb sm sh nmx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnmna sm sl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnmnb sm sh vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xslip slb sl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xslin slb sl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xship shb sh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xshin shb sh vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsmip smb sm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsmin smb sm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tap switches
Xtn_sl r13 sl bin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtp_sl r13 slb bin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtn_sm r20 sm bin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtp_sm r20 smb bin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtn_sh r27 sh bin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtp_sh r27 shb bin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vref buffer, folded-cascode first stage
Xtb_tail tb vn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; 10 uA
Xb1 f1 vref tb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; lvt pair for the 0.6 V input
Xb2 f2 bin tb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbf1 f1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=14.3 l=2 ad=4.147 as=4.147 pd=29.18 ps=29.18  ; 10 uA
Xbf2 f2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=14.3 l=2 ad=4.147 as=4.147 pd=29.18 ps=29.18
Xbc1 h1 vpc f1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbc2 g2 vpc f2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbm1 h1 h1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbm2 g2 h1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbcb vpc vpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; one eighth of the cascode, leaves about 0.25 V across bf1 and bf2
Xbcs vpc vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; 5 uA
Xb5 vref vp vdd vdd sky130_fd_pr__pfet_01v8 w=86 l=2 ad=24.94 as=24.94 pd=172.58 ps=172.58  ; 60 uA source, covers the filter's peak current
Xb6 vref g2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xrz g2 cz vss sky130_fd_pr__res_high_po w=1.41 l=18.87
Xcc cz vref sky130_fd_pr__cap_mim_m3_1 w=45 l=45  ; 4 pF, 2 pF rang at ff_n40C through the lpf switch

* wire loads
Cw_enb enb vss 2f
Cw_vn vn vss 2f
Cw_vp vp vss 2f
Cw_ns ns vss 2f
Cw_st st vss 2f
Cw_gi gi vss 2f
Cw_di di vss 2f
Cw_gv gv vss 2f
Cw_dv dv vss 2f
Cw_vpc vpc vss 2f
Cw_h1 h1 vss 2f
Cw_f1 f1 vss 2f
Cw_f2 f2 vss 2f
Cw_g2 g2 vss 2f
Cw_vd vd vss 2f
Cw_v0 v0 vss 2f
Cw_dfoot dfoot vss 2f
Cw_ti ti vss 2f
Cw_si si vss 2f
Cw_ri1 ri1 vss 2f
Cw_ri2 ri2 vss 2f
Cw_ri3 ri3 vss 2f
Cw_ri4 ri4 vss 2f
Cw_ri5 ri5 vss 2f
Cw_ri6 ri6 vss 2f
Cw_ri7 ri7 vss 2f
Cw_ri8 ri8 vss 2f
Cw_ri9 ri9 vss 2f
Cw_ri10 ri10 vss 2f
Cw_ri11 ri11 vss 2f
Cw_ri12 ri12 vss 2f
Cw_ri13 ri13 vss 2f
Cw_ri14 ri14 vss 2f
Cw_ri15 ri15 vss 2f
Cw_ri16 ri16 vss 2f
Cw_ri17 ri17 vss 2f
Cw_tv tv vss 2f
Cw_tb tb vss 2f
Cw_bin bin vss 2f
Cw_cz cz vss 2f
Cw_cvz cvz vss 2f
Cw_rvz rvz vss 2f
Cw_p0b p0b vss 2f
Cw_p1b p1b vss 2f
Cw_sl sl vss 2f
Cw_sh sh vss 2f
Cw_sm sm vss 2f
Cw_slb slb vss 2f
Cw_shb shb vss 2f
Cw_smb smb vss 2f
Cw_nlx nlx vss 2f
Cw_nhx nhx vss 2f
Cw_nmx nmx vss 2f
Cw_dv1 dv1 vss 2f
Cw_dv2 dv2 vss 2f
Cw_dv3 dv3 vss 2f
Cw_dv4 dv4 vss 2f
Cw_dv5 dv5 vss 2f
Cw_dv6 dv6 vss 2f
Cw_dv7 dv7 vss 2f
Cw_dv8 dv8 vss 2f
Cw_dv9 dv9 vss 2f
Cw_dv10 dv10 vss 2f
Cw_dv11 dv11 vss 2f
Cw_dv12 dv12 vss 2f
Cw_dv13 dv13 vss 2f
Cw_dv14 dv14 vss 2f
Cw_dv15 dv15 vss 2f
Cw_dv16 dv16 vss 2f
Cw_dv17 dv17 vss 2f
Cw_dv18 dv18 vss 2f
Cw_dv19 dv19 vss 2f
Cw_rv1 rv1 vss 2f
Cw_rv2 rv2 vss 2f
Cw_rv3 rv3 vss 2f
Cw_rv4 rv4 vss 2f
Cw_rv5 rv5 vss 2f
Cw_rv6 rv6 vss 2f
Cw_rv7 rv7 vss 2f
Cw_r1 r1 vss 2f
Cw_r2 r2 vss 2f
Cw_r3 r3 vss 2f
Cw_r4 r4 vss 2f
Cw_r5 r5 vss 2f
Cw_r6 r6 vss 2f
Cw_r7 r7 vss 2f
Cw_r8 r8 vss 2f
Cw_r9 r9 vss 2f
Cw_r10 r10 vss 2f
Cw_r11 r11 vss 2f
Cw_r12 r12 vss 2f
Cw_r13 r13 vss 2f
Cw_r14 r14 vss 2f
Cw_r15 r15 vss 2f
Cw_r16 r16 vss 2f
Cw_r17 r17 vss 2f
Cw_r18 r18 vss 2f
Cw_r19 r19 vss 2f
Cw_r20 r20 vss 2f
Cw_r21 r21 vss 2f
Cw_r22 r22 vss 2f
Cw_r23 r23 vss 2f
Cw_r24 r24 vss 2f
Cw_r25 r25 vss 2f
Cw_r26 r26 vss 2f
Cw_r27 r27 vss 2f
.ends bias
