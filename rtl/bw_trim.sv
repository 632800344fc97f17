// Pump trim code from N and the band's measured gain
//
// The code is the rounded 31 ln(Icp / 27.4 uA) / ln 3.037 for the current that
// puts the crossover at 2 MHz, Icp = 2 pi 2 MHz N / (0.93 14 kOhm Kvco). With
// Kvco given as the band's count span over the window (counts of f x 160 ns
// over 0.65 V), code >= c + 1 exactly when 256 span <= N THRESHOLD[c], and a
// five-step successive approximation finds the code.

module bw_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [4:0] n,
    input  logic [8:0] span,
    output logic [4:0] code,
    output logic       done
);

    // 256 x 3.66338 x exp(-(c + 0.5) / 27.906), c = 0 to 30
    function automatic logic [9:0] threshold(input logic [4:0] c);
        case (c)
            5'd0:  threshold = 10'd921;
            5'd1:  threshold = 10'd889;
            5'd2:  threshold = 10'd857;
            5'd3:  threshold = 10'd827;
            5'd4:  threshold = 10'd798;
            5'd5:  threshold = 10'd770;
            5'd6:  threshold = 10'd743;
            5'd7:  threshold = 10'd717;
            5'd8:  threshold = 10'd692;
            5'd9:  threshold = 10'd667;
            5'd10: threshold = 10'd644;
            5'd11: threshold = 10'd621;
            5'd12: threshold = 10'd599;
            5'd13: threshold = 10'd578;
            5'd14: threshold = 10'd558;
            5'd15: threshold = 10'd538;
            5'd16: threshold = 10'd519;
            5'd17: threshold = 10'd501;
            5'd18: threshold = 10'd483;
            5'd19: threshold = 10'd466;
            5'd20: threshold = 10'd450;
            5'd21: threshold = 10'd434;
            5'd22: threshold = 10'd419;
            5'd23: threshold = 10'd404;
            5'd24: threshold = 10'd390;
            5'd25: threshold = 10'd376;
            5'd26: threshold = 10'd363;
            5'd27: threshold = 10'd350;
            5'd28: threshold = 10'd338;
            5'd29: threshold = 10'd326;
            default: threshold = 10'd314;
        endcase
    endfunction

    logic [4:0]  bit_mask;
    logic [5:0]  trial;
    logic [14:0] product;
    logic        busy;
    logic        trim_clk;

    assign trial   = {1'b0, code} + {1'b0, bit_mask};
    assign product = n * threshold(trial[4:0] - 5'd1);

    clock_gate gate (
        .clk       (clk),
        .enable    (start || busy || done),
        .gated_clk (trim_clk)
    );

    always_ff @(posedge trim_clk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= 5'd16;
            bit_mask <= 5'd0;
            busy     <= 1'b0;
            done     <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                code     <= 5'd0;
                bit_mask <= 5'd16;
                busy     <= 1'b1;
            end else if (busy) begin
                if (trial <= 6'd31 && {span, 8'd0} <= {2'b0, product})
                    code <= trial[4:0];
                bit_mask <= bit_mask >> 1;
                if (bit_mask == 5'd1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
