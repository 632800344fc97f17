outbuf input capacitance at 1 GHz, and the idle state with the bias off
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/main/spice/outbuf.spice
.param vn=1.8 cm=0.35
Vs vs 0 {vn}
Vp sp 0 dc {vn-cm} ac 1
Vn sn 0 dc {vn-cm}
Rp sp inp 1k
Rn sn inn 1k
Iref ib 0 20u
XMd ib ib vs vs sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo ibias ib vs vs sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdut vs 0 inp inn ibias clk outbuf
Cpin clk 0 65f
.control
set num_threads=1
ac lin 1 1g 1g
let y = (1 - v(inp)) / 1k / v(inp)
let cin = imag(y) / (2 * pi * 1e9)
print cin
op
print v(clk) v(xdut.ga)
print -i(Vs)
alter Iref dc=0
op
print v(clk) v(xdut.ga)
print -i(Vs)
.endc
.end
