divider clk input capacitance from the charge of one clk edge at tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/divider.spice
.temp 25
.param vdd=1.8

Vdd vdd 0 {vdd}
Vss vss 0 0
Vsrc src 0 pulse(0 {vdd} 0.3n 60p 60p 440p 1n)
Rsrc src clk 200
Vn0 n0 0 0
Vn1 n1 0 0
Vn2 n2 0 {vdd}
Vn3 n3 0 0
Vn4 n4 0 {vdd}
Vrst rst 0 pwl(0 {vdd} 2.5n {vdd} 2.6n 0)
Xdut vdd vss clk n0 n1 n2 n3 n4 rst fb divider
Cfb fb 0 10f

.control
set num_threads=1
tran 2p 26n 0 8p
* charge taken by the pin on one rising source edge, over its high half period
meas tran qrise integ i(vsrc) from=20.3n to=20.75n
let cin_ff = -qrise / 1.8 * 1e15
echo "clk_input_ff = $&cin_ff"
.endc
.end
