// Register block on a synchronous bus

module pll_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    output logic        enable,
    output logic [4:0]  n_target,
    output logic        n_write,
    output logic        recal,

    input  logic        locked,
    input  logic        cal_fail,
    input  logic        busy,
    input  logic        gate_en,
    input  logic [3:0]  band,
    input  logic [1:0]  psel,
    input  logic [4:0]  icp,
    input  logic [4:0]  n,
    input  logic [8:0]  count_value
);

    localparam logic [2:0] CONTROL = 3'd0, DIVIDE = 3'd1, STATUS = 3'd2,
                           SETTING = 3'd3, COUNT = 3'd4;

    // the control registers are clocked only for a write and the cycle after it
    logic control_clk;

    clock_gate control_gate (
        .clk       (clk),
        .enable    (we || n_write || recal),
        .gated_clk (control_clk)
    );

    always_ff @(posedge control_clk or negedge rst_n) begin
        if (!rst_n) begin
            enable   <= 1'b1;
            n_target <= 5'd20;
            n_write  <= 1'b0;
            recal    <= 1'b0;
        end else begin
            n_write <= 1'b0;
            recal   <= 1'b0;
            if (we && addr == CONTROL) begin
                enable <= wdata[0];
                recal  <= wdata[1];
            end
            if (we && addr == DIVIDE) begin
                n_target <= wdata[4:0];
                n_write  <= 1'b1;
            end
        end
    end

    // Read data is clocked only when it changes, which in lock is almost never.
    logic [15:0] read_value;
    logic        read_clk;

    always_comb
        case (addr)
            CONTROL: read_value = {15'd0, enable};
            DIVIDE:  read_value = {11'd0, n_target};
            STATUS:  read_value = {12'd0, gate_en, busy, cal_fail, locked};
            SETTING: read_value = {n, icp, psel, band};
            COUNT:   read_value = {7'd0, count_value};
            default: read_value = '0;
        endcase

    clock_gate read_gate (
        .clk       (clk),
        .enable    (read_value != rdata),
        .gated_clk (read_clk)
    );

    always_ff @(posedge read_clk or negedge rst_n)
        if (!rst_n)
            rdata <= '0;
        else
            rdata <= read_value;

endmodule
