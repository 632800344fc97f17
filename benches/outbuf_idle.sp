outbuf idle bench: input capacitance at 1 GHz, and the idle state with the bias on and off

.param cm=0.35
Vs vs 0 {vdd}
Vp sp 0 dc {vdd-cm} ac 1
Vn sn 0 dc {vdd-cm}
Rp sp inp 1k
Rn sn inn 1k
Iref ib 0 20u
XMd ib ib vs vs sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo ibias ib vs vs sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdut vs 0 inp inn ibias clk outbuf
Cpin clk 0 65f

.control
set num_threads=1

* input capacitance of one side through the ring's 1 kOhm
ac lin 1 1g 1g
let y = (1 - v(inp)) / 1k / v(inp)
let cin = imag(y) / (2 * pi * 1e9) * 1e15
echo input_cap_ff = $&cin

* bias on, no ring signal
op
let clk_v = v(clk)
let idd_ua = -i(Vs) * 1e6
echo idle_clk_v = $&clk_v
echo idle_supply_ua = $&idd_ua

* bias off
alter Iref dc=0
op
let clk_v = v(clk)
let idd_na = -i(Vs) * 1e9
echo off_clk_v = $&clk_v
echo off_supply_na = $&idd_na
.endc
.end
