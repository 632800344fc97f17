outbuf probe: stage crossing times at three settled supplies
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/main/spice/outbuf.spice
.include /work/main/spice/divider.spice
.param vn=1.8
.param cm=0.45 sw=0.25
.subckt drive vs per=1n cm=0.35 sw=0.25 vdd=1.8
Vp sp 0 sin({vdd-cm} {sw/2} {1/per} 0 0 0)
Vn sn 0 sin({vdd-cm} {sw/2} {1/per} 0 0 180)
Rp sp inp 1k
Rn sn inn 1k
Iref ib 0 20u
XMd ib ib vs vs sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo ibias ib vs vs sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdut vs 0 inp inn ibias clk outbuf
Xck0 clk ckb vs 0 divider_inv wn=1.0 wp=1.5
Xck1 ckb ck vs 0 divider_inv wn=4.0 wp=6.0
Cck ck 0 90f
Cpin clk 0 50f
.ends drive
Vs1 v1 0 {0.99*vn}
Vs2 v2 0 {vn}
Vs3 v3 0 {1.01*vn}
X1 v1 drive vdd={0.99*vn} cm={cm} sw={sw}
X2 v2 drive vdd={vn} cm={cm} sw={sw}
X3 v3 drive vdd={1.01*vn} cm={cm} sw={sw}
.control
set num_threads=1
option maxstep=2p
tran 1p 8n
meas tran i1 when v(x1.inp)=v(x1.inn) rise=1 td=4.5n
meas tran o1 when v(x1.xdut.o3p)=v(x1.xdut.o3n) rise=1 td=5n
meas tran g1 when v(x1.xdut.ga)=v(x1.xdut.vm) fall=1 td=5n
meas tran c1 when v(x1.clk)=0.9 rise=1 td=5n
meas tran cf1 when v(x1.clk)=0.9 fall=1 td=5.5n
meas tran cn1 when v(x1.clk)=0.9 rise=2 td=5n
meas tran i2 when v(x2.inp)=v(x2.inn) rise=1 td=4.5n
meas tran o2 when v(x2.xdut.o3p)=v(x2.xdut.o3n) rise=1 td=5n
meas tran g2 when v(x2.xdut.ga)=v(x2.xdut.vm) fall=1 td=5n
meas tran c2 when v(x2.clk)=0.9 rise=1 td=5n
meas tran cf2 when v(x2.clk)=0.9 fall=1 td=5.5n
meas tran cn2 when v(x2.clk)=0.9 rise=2 td=5n
meas tran i3 when v(x3.inp)=v(x3.inn) rise=1 td=4.5n
meas tran o3 when v(x3.xdut.o3p)=v(x3.xdut.o3n) rise=1 td=5n
meas tran g3 when v(x3.xdut.ga)=v(x3.xdut.vm) fall=1 td=5n
meas tran c3 when v(x3.clk)=0.9 rise=1 td=5n
meas tran cf3 when v(x3.clk)=0.9 fall=1 td=5.5n
meas tran cn3 when v(x3.clk)=0.9 rise=2 td=5n
print (o1-i1)*1e12 (g1-i1)*1e12 (c1-i1)*1e12
print (o3-i3)*1e12 (g3-i3)*1e12 (c3-i3)*1e12
print 100*(cf2-c2)/(cn2-c2)
print ((c3-i3)-(c1-i1))*1e12/(0.02*1000*1.8)
meas tran iav avg i(Vs2) from=3n to=7n
.endc
.end
