* armoredring top: the eleven leaf cells and the wires between them
.subckt pll vdd vss ref pwr_en loop_en preset psel0 psel1 b0 b1 b2 b3 n0 n1 n2 n3 n4
+ t0 t1 t2 t3 t4 rst clk fb vctrl gate_en clk_out vlow vhigh

* bias and tuning
xbias vdd vss pwr_en psel0 psel1 ibias_v2i ibias_buf iref vref bias
xv2i vdd vss vctrl ibias_v2i vtm vtx v2i

* oscillator and buffer
xring vdd vss vtm vtx b0 b1 b2 b3 op on ring
xoutbuf vdd vss op on ibias_buf clk outbuf

* tile clock, stopped by the controller while it retunes
xclkgate vdd vss clk gate_en clk_out clkgate

* feedback
xdivider vdd vss clk n0 n1 n2 n3 n4 rst fb divider
xpfd vdd vss loop_en ref fb up upb dn dnb pfd
xcp vdd vss loop_en iref up upb dn dnb t0 t1 t2 t3 t4 vctrl cp
xlpf vdd vss vctrl preset vref lpf

* vctrl outside the control window, for the controller's lock decision
xvwindow vdd vss pwr_en vctrl vlow vhigh vwindow

* supply decoupling, damped against the package
xdecap vdd vss decap

* estimated wire loads between blocks
Cw_ibias_v2i ibias_v2i vss 8f
Cw_ibias_buf ibias_buf vss 8f
Cw_iref iref vss 8f
Cw_vref vref vss 6f
Cw_vtm vtm vss 5f
Cw_vtx vtx vss 5f
Cw_op op vss 2f
Cw_on on vss 2f
Cw_clk clk vss 6f
Cw_gate_en gate_en vss 10f
Cw_clk_out clk_out vss 6f
Cw_fb fb vss 6f
Cw_up up vss 2f
Cw_upb upb vss 2f
Cw_dn dn vss 2f
Cw_dnb dnb vss 2f
Cw_vctrl vctrl vss 10f
Cw_vlow vlow vss 10f
Cw_vhigh vhigh vss 10f
.ends pll
