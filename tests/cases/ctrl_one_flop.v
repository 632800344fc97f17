// One flop and one buffer below it, for the controller power script's tests

module inner (a, y);
  input a;
  output y;
  sky130_fd_sc_hd__buf_1 _1_ (.A(a), .X(y));
endmodule

module pll_ctrl (ref_clk, fb, d, q);
  input ref_clk;
  input fb;
  input d;
  output q;
  wire y;
  inner stage (.a(d), .y(y));
  sky130_fd_sc_hd__dfxtp_1 _2_ (.CLK(ref_clk), .D(y), .Q(q));
endmodule
