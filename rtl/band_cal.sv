// Band counting, reach table and band choice
//
// A count takes the fb edges in a window of reference cycles, from the sampled
// Gray counter. Calibration stores each band's count at the low and the high end
// of the window (f x 160 ns with the divider at 10), and a choice scans the
// counted bands for the one that holds the target count with the largest
// margin min(target / low, high / target), with one shared multiplier. The count,
// each table entry and the choice run on gated clocks, so that none of them is
// clocked while the loop is locked.

module band_cal #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] fb_count,

    // window count
    input  logic             count_start,
    input  logic [6:0]       count_window,
    output logic             count_done,
    output logic [8:0]       count_value,

    // table
    input  logic             store_low,
    input  logic             store_high,
    input  logic [3:0]       store_band,
    input  logic [3:0]       query_band,
    output logic [8:0]       query_low,
    output logic [8:0]       query_high,

    // choice
    input  logic             choose_start,
    input  logic [8:0]       target,
    input  logic [3:0]       fastest_band,
    output logic             choose_done,
    output logic             choose_found,
    output logic [3:0]       choose_band,
    output logic [1:0]       choose_psel
);

    localparam logic [1:0] PSEL_MID = 2'd0, PSEL_LOW = 2'd1, PSEL_HIGH = 2'd2;

    // window count
    logic [WIDTH-1:0] start_count;
    logic [6:0]       remaining;
    logic             counting;
    logic             count_clk;

    clock_gate count_gate (
        .clk       (clk),
        .enable    (count_start || counting || count_done),
        .gated_clk (count_clk)
    );

    always_ff @(posedge count_clk or negedge rst_n) begin
        if (!rst_n) begin
            start_count <= '0;
            remaining   <= '0;
            counting    <= 1'b0;
            count_done  <= 1'b0;
            count_value <= '0;
        end else begin
            count_done <= 1'b0;
            if (count_start) begin
                start_count <= fb_count;
                remaining   <= count_window - 7'd1;
                counting    <= 1'b1;
            end else if (counting) begin
                remaining <= remaining - 7'd1;
                if (remaining == 7'd0) begin
                    counting    <= 1'b0;
                    count_done  <= 1'b1;
                    count_value <= 9'(fb_count - start_count);
                end
            end
        end
    end

    // reach table
    // Every entry has a gate of its own under one gate for all stores, so that an
    // entry's flops take count_value with no hold multiplexer and the entry gates
    // see no clock between stores.
    logic [8:0] low_table  [16];
    logic [8:0] high_table [16];
    logic       table_clk;

    clock_gate table_gate (
        .clk       (clk),
        .enable    (store_low || store_high),
        .gated_clk (table_clk)
    );

    for (genvar b = 0; b < 16; b++) begin : entry
        logic low_clk, high_clk;

        clock_gate low_gate (
            .clk       (table_clk),
            .enable    (store_low && store_band == 4'(b)),
            .gated_clk (low_clk)
        );

        clock_gate high_gate (
            .clk       (table_clk),
            .enable    (store_high && store_band == 4'(b)),
            .gated_clk (high_clk)
        );

        always_ff @(posedge low_clk or negedge rst_n)
            if (!rst_n)
                low_table[b] <= '0;
            else
                low_table[b] <= count_value;

        always_ff @(posedge high_clk or negedge rst_n)
            if (!rst_n)
                high_table[b] <= '0;
            else
                high_table[b] <= count_value;
    end

    // choice
    typedef enum logic [2:0] {
        IDLE, SQUARE, SCAN, SIDE, LEFT, RIGHT
    } choose_state_t;

    choose_state_t state;
    logic [3:0]  index;
    logic [8:0]  scan_low, scan_high;
    logic [8:0]  numerator, denominator;
    logic [8:0]  best_numerator, best_denominator;
    logic [17:0] target_square;
    logic [17:0] left_product;
    logic [8:0]  factor_a, factor_b;
    logic [17:0] product;

    // one read port, shared by the scan and the sequencer's queries
    logic [3:0] read_band;

    assign read_band  = state == IDLE ? query_band : index;
    assign scan_low   = low_table[read_band];
    assign scan_high  = high_table[read_band];
    assign query_low  = scan_low;
    assign query_high = scan_high;
    assign product    = factor_a * factor_b;

    logic choose_clk;

    clock_gate choose_gate (
        .clk       (clk),
        .enable    (choose_start || state != IDLE || choose_done),
        .gated_clk (choose_clk)
    );

    always_comb begin
        case (state)
            SQUARE:  begin factor_a = target;         factor_b = target;           end
            SIDE:    begin factor_a = scan_low;       factor_b = scan_high;        end
            LEFT:    begin factor_a = numerator;      factor_b = best_denominator; end
            default: begin factor_a = best_numerator; factor_b = denominator;      end
        endcase
    end

    always_ff @(posedge choose_clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= IDLE;
            index            <= 4'd15;
            numerator        <= '0;
            denominator      <= '0;
            best_numerator   <= '0;
            best_denominator <= '0;
            target_square    <= '0;
            left_product     <= '0;
            choose_done      <= 1'b0;
            choose_found     <= 1'b0;
            choose_band      <= 4'd15;
            choose_psel      <= PSEL_MID;
        end else begin
            choose_done <= 1'b0;
            // a new start abandons any choice under way
            if (choose_start) begin
                index        <= 4'd15;
                choose_found <= 1'b0;
                state        <= SQUARE;
            end else case (state)
                SQUARE: begin
                    target_square <= product;
                    state         <= SCAN;
                end
                SCAN:
                    if (scan_low <= target && target <= scan_high)
                        state <= SIDE;
                    else if (index == fastest_band) begin
                        choose_done <= 1'b1;
                        state       <= IDLE;
                    end else
                        index <= index - 4'd1;

                // margin is target / low below the band's geometric centre, else high / target
                SIDE: begin
                    if (target_square <= product) begin
                        numerator   <= target;
                        denominator <= scan_low;
                    end else begin
                        numerator   <= scan_high;
                        denominator <= target;
                    end
                    state <= LEFT;
                end
                LEFT: begin
                    left_product <= product;
                    state        <= RIGHT;
                end
                RIGHT: begin
                    if (!choose_found || left_product > product) begin
                        choose_found     <= 1'b1;
                        choose_band      <= index;
                        best_numerator   <= numerator;
                        best_denominator <= denominator;
                        choose_psel      <= psel_for(scan_low, scan_high, target);
                    end
                    if (index == fastest_band) begin
                        choose_done <= 1'b1;
                        state       <= IDLE;
                    end else begin
                        index <= index - 4'd1;
                        state <= SCAN;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

    // Preset level nearest the target's voltage, with levels at 0, 1/2 and 1 of the span
    function automatic logic [1:0] psel_for(input logic [8:0] low, input logic [8:0] high,
                                            input logic [8:0] goal);
        logic [10:0] offset4, span, span3;
        offset4 = {goal - low, 2'b00};
        span    = {2'b00, high - low};
        span3   = span + {span[9:0], 1'b0};
        if (offset4 < span)
            psel_for = PSEL_LOW;
        else if (offset4 > span3)
            psel_for = PSEL_HIGH;
        else
            psel_for = PSEL_MID;
    endfunction

endmodule
