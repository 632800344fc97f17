// Lock and loss of lock from a running fb-minus-reference count
//
// The difference between the fb count and a reference cycle count is never
// cleared. Lock is declared once it has held still for SETTLE reference cycles,
// and any later change is a loss of lock. An oscillator off by 1/SETTLE or more
// slips a cycle within every SETTLE window, so it is never declared locked.

module lock_detect #(
    parameter int WIDTH  = 10,
    parameter int SETTLE = 128
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic [WIDTH-1:0] fb_count,
    output logic             locked,
    output logic             moved
);

    logic [WIDTH-1:0] ref_count;
    logic [WIDTH-1:0] difference;
    logic [WIDTH-1:0] last_difference;
    logic [$clog2(SETTLE+1)-1:0] still;

    assign difference = fb_count - ref_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_count       <= '0;
            last_difference <= '0;
            still           <= '0;
            locked          <= 1'b0;
        end else begin
            ref_count       <= ref_count + 1'b1;
            last_difference <= difference;
            if (!enable) begin
                still  <= '0;
                locked <= 1'b0;
            end else if (difference != last_difference) begin
                still  <= '0;
                locked <= 1'b0;
            end else if (still == $bits(still)'(SETTLE - 1)) begin
                locked <= 1'b1;
            end else begin
                still <= still + 1'b1;
            end
        end
    end

    assign moved = enable && difference != last_difference;

endmodule
