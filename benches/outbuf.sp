outbuf testbench: duty, delay, supply sensitivity and power
* Every copy of the buffer has its own supply, drive and bias mirror. The drive is a
* sine riding on the copy's own supply, as the ring's resistor loads would give, so
* a supply step moves the input common mode with it.

.param vnom={vdd}
.param cmlo=0.45 cmhi=0.25 swlo=0.25 swhi=0.6

* one copy: supply, drive through the ring's 1 kOhm loads, PMOS bias copy, and the
* real divider and clock gate (own supply vd, so that their power is not the buffer's),
* the gate open and loaded by the tile's pin
.subckt drive vs vd per=1n cm=0.35 sw=0.25
Vp sp vs sin({-cm} {sw/2} {1/per} 0 0 0)
Vn sn vs sin({-cm} {sw/2} {1/per} 0 0 180)
Rp sp inp 1k
Rn sn inn 1k
Iref ib 0 20u
XMd ib ib vs vs sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo ibias ib vs vs sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdut vs 0 inp inn ibias clk outbuf
Xdiv vd 0 clk 0 vd 0 vd 0 0 fb divider
Xgate vd 0 clk vd gclk clkgate
Cw_clk clk 0 6f
Cpin gclk 0 50f
.ends drive

* the same with the divider's clock input stage and its 90 fF in place of the whole divider
.subckt drive_input vs vd per=1n cm=0.35 sw=0.25
Vp sp vs sin({-cm} {sw/2} {1/per} 0 0 0)
Vn sn vs sin({-cm} {sw/2} {1/per} 0 0 180)
Rp sp inp 1k
Rn sn inn 1k
Iref ib 0 20u
XMd ib ib vs vs sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo ibias ib vs vs sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdut vs 0 inp inn ibias clk outbuf
Xck0 clk ckb vd 0 divider_inv wn=1.0 wp=1.5
Xck1 ckb ck vd 0 divider_inv wn=4.0 wp=6.0
Cck ck 0 90f
Xgate vd 0 clk vd gclk clkgate
Cw_clk clk 0 6f
Cpin gclk 0 50f
.ends drive_input

* copies
* a, b: 1 GHz, smallest swing at the lowest common mode and largest at the highest
* ap, am, bp, bm: the same at settled supplies 1 % up and down
* sp, sm: supply stepped 1 % up and down at 7 ns and read 1 ns later, before the
* self-bias of the coupled node has moved, as a 100 MHz ripple would see it
* c to h: duty at 500, 1200 and 1600 MHz (1600 MHz is reported only)
Vs_a vs_a 0 {vnom}
Vd_a vd_a 0 {vnom}
Xa vs_a vd_a drive per=1n cm={cmlo} sw={swlo}
Vs_b vs_b 0 {vnom}
Vd_b vd_b 0 {vnom}
Xb vs_b vd_b drive per=1n cm={cmhi} sw={swhi}
Vs_ap vs_ap 0 {vnom*1.01}
Vd_ap vd_ap 0 {vnom*1.01}
Xap vs_ap vd_ap drive_input per=1n cm={cmlo} sw={swlo}
Vs_am vs_am 0 {vnom*0.99}
Vd_am vd_am 0 {vnom*0.99}
Xam vs_am vd_am drive_input per=1n cm={cmlo} sw={swlo}
Vs_bp vs_bp 0 {vnom*1.01}
Vd_bp vd_bp 0 {vnom*1.01}
Xbp vs_bp vd_bp drive_input per=1n cm={cmhi} sw={swhi}
Vs_bm vs_bm 0 {vnom*0.99}
Vd_bm vd_bm 0 {vnom*0.99}
Xbm vs_bm vd_bm drive_input per=1n cm={cmhi} sw={swhi}
Vs_sp vs_sp 0 pwl(0 {vnom} 7n {vnom} 7.05n {vnom*1.01})
Vd_sp vd_sp 0 pwl(0 {vnom} 7n {vnom} 7.05n {vnom*1.01})
Xsp vs_sp vd_sp drive_input per=1n cm={cmlo} sw={swlo}
Vs_sm vs_sm 0 pwl(0 {vnom} 7n {vnom} 7.05n {vnom*0.99})
Vd_sm vd_sm 0 pwl(0 {vnom} 7n {vnom} 7.05n {vnom*0.99})
Xsm vs_sm vd_sm drive_input per=1n cm={cmlo} sw={swlo}
Vs_c vs_c 0 {vnom}
Vd_c vd_c 0 {vnom}
Xc vs_c vd_c drive_input per=2n cm={cmlo} sw={swlo}
Vs_d vs_d 0 {vnom}
Vd_d vd_d 0 {vnom}
Xd vs_d vd_d drive_input per=2n cm={cmhi} sw={swhi}
Vs_e vs_e 0 {vnom}
Vd_e vd_e 0 {vnom}
Xe vs_e vd_e drive_input per=0.833333n cm={cmlo} sw={swlo}
Vs_f vs_f 0 {vnom}
Vd_f vd_f 0 {vnom}
Xf vs_f vd_f drive_input per=0.833333n cm={cmhi} sw={swhi}
Vs_g vs_g 0 {vnom}
Vd_g vd_g 0 {vnom}
Xg vs_g vd_g drive_input per=0.625n cm={cmlo} sw={swlo}
Vs_h vs_h 0 {vnom}
Vd_h vd_h 0 {vnom}
Xh vs_h vd_h drive_input per=0.625n cm={cmhi} sw={swhi}

* edges after a rising input crossing at t0
.meas tran tr_a when v(xa.clk)='vnom/2' rise=1 td=10n
.meas tran tf_a when v(xa.clk)='vnom/2' fall=1 td=10.5n
.meas tran tn_a when v(xa.clk)='vnom/2' rise=1 td=11n
.meas tran rd_a param='tr_a-10e-9'
.meas tran fd_a param='tf_a-10.5e-9'
.meas tran duty_a param='100*(tf_a-tr_a)/(tn_a-tr_a)'
.meas tran tr_b when v(xb.clk)='vnom/2' rise=1 td=10n
.meas tran tf_b when v(xb.clk)='vnom/2' fall=1 td=10.5n
.meas tran tn_b when v(xb.clk)='vnom/2' rise=1 td=11n
.meas tran rd_b param='tr_b-10e-9'
.meas tran fd_b param='tf_b-10.5e-9'
.meas tran duty_b param='100*(tf_b-tr_b)/(tn_b-tr_b)'
.meas tran tr_ap when v(xap.clk)='vnom/2' rise=1 td=10n
.meas tran tf_ap when v(xap.clk)='vnom/2' fall=1 td=10.5n
.meas tran tn_ap when v(xap.clk)='vnom/2' rise=1 td=11n
.meas tran rd_ap param='tr_ap-10e-9'
.meas tran fd_ap param='tf_ap-10.5e-9'
.meas tran tr_am when v(xam.clk)='vnom/2' rise=1 td=10n
.meas tran tf_am when v(xam.clk)='vnom/2' fall=1 td=10.5n
.meas tran tn_am when v(xam.clk)='vnom/2' rise=1 td=11n
.meas tran rd_am param='tr_am-10e-9'
.meas tran fd_am param='tf_am-10.5e-9'
.meas tran tr_bp when v(xbp.clk)='vnom/2' rise=1 td=10n
.meas tran tf_bp when v(xbp.clk)='vnom/2' fall=1 td=10.5n
.meas tran tn_bp when v(xbp.clk)='vnom/2' rise=1 td=11n
.meas tran rd_bp param='tr_bp-10e-9'
.meas tran fd_bp param='tf_bp-10.5e-9'
.meas tran tr_bm when v(xbm.clk)='vnom/2' rise=1 td=10n
.meas tran tf_bm when v(xbm.clk)='vnom/2' fall=1 td=10.5n
.meas tran tn_bm when v(xbm.clk)='vnom/2' rise=1 td=11n
.meas tran rd_bm param='tr_bm-10e-9'
.meas tran fd_bm param='tf_bm-10.5e-9'
.meas tran tr_sp when v(xsp.clk)='vnom/2' rise=1 td=8n
.meas tran tf_sp when v(xsp.clk)='vnom/2' fall=1 td=8.5n
.meas tran tn_sp when v(xsp.clk)='vnom/2' rise=1 td=9n
.meas tran rd_sp param='tr_sp-8e-9'
.meas tran fd_sp param='tf_sp-8.5e-9'
.meas tran tr_sm when v(xsm.clk)='vnom/2' rise=1 td=8n
.meas tran tf_sm when v(xsm.clk)='vnom/2' fall=1 td=8.5n
.meas tran tn_sm when v(xsm.clk)='vnom/2' rise=1 td=9n
.meas tran rd_sm param='tr_sm-8e-9'
.meas tran fd_sm param='tf_sm-8.5e-9'
.meas tran tr_c when v(xc.clk)='vnom/2' rise=1 td=10n
.meas tran tf_c when v(xc.clk)='vnom/2' fall=1 td=11n
.meas tran tn_c when v(xc.clk)='vnom/2' rise=1 td=12n
.meas tran duty_c param='100*(tf_c-tr_c)/(tn_c-tr_c)'
.meas tran tr_d when v(xd.clk)='vnom/2' rise=1 td=10n
.meas tran tf_d when v(xd.clk)='vnom/2' fall=1 td=11n
.meas tran tn_d when v(xd.clk)='vnom/2' rise=1 td=12n
.meas tran duty_d param='100*(tf_d-tr_d)/(tn_d-tr_d)'
.meas tran tr_e when v(xe.clk)='vnom/2' rise=1 td=10n
.meas tran tf_e when v(xe.clk)='vnom/2' fall=1 td=10.4167n
.meas tran tn_e when v(xe.clk)='vnom/2' rise=1 td=10.8333n
.meas tran duty_e param='100*(tf_e-tr_e)/(tn_e-tr_e)'
.meas tran tr_f when v(xf.clk)='vnom/2' rise=1 td=10n
.meas tran tf_f when v(xf.clk)='vnom/2' fall=1 td=10.4167n
.meas tran tn_f when v(xf.clk)='vnom/2' rise=1 td=10.8333n
.meas tran duty_f param='100*(tf_f-tr_f)/(tn_f-tr_f)'
.meas tran tr_g when v(xg.clk)='vnom/2' rise=1 td=10n
.meas tran tf_g when v(xg.clk)='vnom/2' fall=1 td=10.3125n
.meas tran tn_g when v(xg.clk)='vnom/2' rise=1 td=10.625n
.meas tran duty_g param='100*(tf_g-tr_g)/(tn_g-tr_g)'
.meas tran tr_h when v(xh.clk)='vnom/2' rise=1 td=10n
.meas tran tf_h when v(xh.clk)='vnom/2' fall=1 td=10.3125n
.meas tran tn_h when v(xh.clk)='vnom/2' rise=1 td=10.625n
.meas tran duty_h param='100*(tf_h-tr_h)/(tn_h-tr_h)'

* figures
.meas tran dmax param='max(max(max(duty_a,duty_b),max(duty_c,duty_d)),max(duty_e,duty_f))'
.meas tran dmin param='min(min(min(duty_a,duty_b),min(duty_c,duty_d)),min(duty_e,duty_f))'
.meas tran duty_pct param='dmax-50 > 50-dmin ? dmax : dmin'
.meas tran duty_1600_pct param='abs(duty_g-50) > abs(duty_h-50) ? duty_g : duty_h'
.meas tran delay_ps param='1e12*max(rd_a,rd_b)'
.meas tran delay_fall_ps param='1e12*max(fd_a,fd_b)'
.meas tran sens_static param='max(abs(rd_ap-rd_am),abs(rd_bp-rd_bm))*1e12/(0.02*vnom*1000)'
.meas tran sens_step param='abs(rd_sp-rd_sm)*1e12/(0.02*vnom*1000)'
.meas tran delay_sens_ps_per_mv param='max(sens_static,sens_step)'
.meas tran delay_sens_fall_ps_per_mv param='max(max(abs(fd_ap-fd_am),abs(fd_bp-fd_bm)),abs(fd_sp-fd_sm))*1e12/(0.02*vnom*1000)'
.meas tran ia avg i(Vs_a) from=4n to=10n
.meas tran ib avg i(Vs_b) from=4n to=10n
.meas tran power_mw param='-1e3*vnom*min(ia,ib)'

.tran 1p 13n
.options maxstep=2p
.end
