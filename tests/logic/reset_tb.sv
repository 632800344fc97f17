// Reset test: every output of pll_ctrl known after reset, fb and the window bits held low
`timescale 1ns / 1ps

module reset_tb;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        fb = 1'b0;
    logic        vlow = 1'b0;
    logic        vhigh = 1'b0;
    logic [2:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic        we = 1'b0;
    logic [15:0] rdata;
    logic [3:0]  band;
    logic [4:0]  icp;
    logic        loop_en, preset, div_rst, pwr_en, gate_en, locked, cal_fail, busy;
    logic [1:0]  psel;
    logic [4:0]  n;

    pll_ctrl dut (.*);

    always #10 ref_clk = ~ref_clk;

    function automatic int unknown_bits();
        logic [39:0] outputs;
        int count;
        outputs = {rdata, band, icp, loop_en, preset, psel, n, div_rst, pwr_en, gate_en,
                   locked, cal_fail, busy};
        count = 0;
        foreach (outputs[i])
            if ($isunknown(outputs[i]))
                count++;
        return count;
    endfunction

    int unknowns = 0;

    initial begin
        // in reset, then after release with fb still low
        repeat (3) @(negedge ref_clk);
        unknowns += unknown_bits();
        rst_n = 1'b1;
        repeat (20) @(negedge ref_clk);
        unknowns += unknown_bits();
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
