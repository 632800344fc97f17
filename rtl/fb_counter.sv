// Feedback edge counter, Gray-coded in the fb domain

module fb_counter #(
    parameter int WIDTH = 10
) (
    input  logic             fb,
    input  logic             ref_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] sample;
    logic [WIDTH-1:0] sample_sync;

    // The fb domain leaves reset without a synchroniser. An edge lost near the release
    // only offsets the count, and every user takes differences of it.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end
    end

    // In lock fb's edge sits on the rising reference edge, so we sample on the
    // falling one, half a period away, to keep the sign of a small error.
    // The Gray code is decoded between the two sampling flops, which leaves the
    // first about 16 ns to resolve at ss_100C_1v60 and takes the decoder out of the
    // half-cycle paths to the rising-edge logic.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            sample      <= '0;
            sample_sync <= '0;
        end else begin
            sample      <= gray;
            sample_sync <= gray_to_binary(sample);
        end
    end

    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] code);
        logic [WIDTH-1:0] value;
        value[WIDTH-1] = code[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            value[i] = value[i+1] ^ code[i];
        return value;
    endfunction

    assign count = sample_sync;

endmodule
