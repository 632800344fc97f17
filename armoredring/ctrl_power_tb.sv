// Gate-level pll_ctrl, with its VCD recorded while record is high

module ctrl_power_tb (
    input  wire        ref_clk,
    input  wire        rst_n,
    input  wire        fb,
    input  wire        vlow,
    input  wire        vhigh,
    input  wire [2:0]  addr,
    input  wire [15:0] wdata,
    input  wire        we,
    input  wire        record,
    output wire [15:0] rdata,
    output wire [3:0]  band,
    output wire [4:0]  icp,
    output wire        loop_en,
    output wire        preset,
    output wire [1:0]  psel,
    output wire [4:0]  n,
    output wire        div_rst,
    output wire        pwr_en,
    output wire        gate_en,
    output wire        locked,
    output wire        cal_fail,
    output wire        busy
);

    pll_ctrl dut (
        .ref_clk (ref_clk), .rst_n (rst_n), .fb (fb), .vlow (vlow), .vhigh (vhigh),
        .addr (addr), .wdata (wdata), .we (we), .rdata (rdata),
        .band (band), .icp (icp), .loop_en (loop_en), .preset (preset), .psel (psel), .n (n),
        .div_rst (div_rst), .pwr_en (pwr_en), .gate_en (gate_en),
        .locked (locked), .cal_fail (cal_fail), .busy (busy)
    );

    reg [8*512-1:0] path;

    initial
        if (!$value$plusargs("vcd=%s", path))
            $fatal(1, "no +vcd= file");

    always @(posedge record) begin
        $dumpfile(path);
        $dumpvars(0, dut);
    end

    always @(negedge record)
        $dumpflush;

endmodule
