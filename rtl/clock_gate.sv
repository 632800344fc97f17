// Integrated clock gate: the enable is latched while the clock is low

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 kit_gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );
`else
    logic latched;

    always_latch
        if (!clk)
            latched = enable;

    assign gated_clk = clk && latched;
`endif

endmodule
