// Controller of the tile clock generator, clocked by the 50 MHz reference

module pll_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fb,

    // vctrl below and above the control window, from the window comparator
    input  logic        vlow,
    input  logic        vhigh,

    // register bus
    input  logic [2:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // analog controls
    output logic [3:0]  band,
    output logic [4:0]  icp,
    output logic        loop_en,
    output logic        preset,
    output logic [1:0]  psel,
    output logic [4:0]  n,
    output logic        div_rst,
    output logic        pwr_en,
    output logic        gate_en,

    // status
    output logic        locked,
    output logic        cal_fail,
    output logic        busy
);

    localparam int COUNT_WIDTH = 10;
    localparam int OUTSIDE     = 4;

    // reset, asserted at once and released on the reference
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    logic [COUNT_WIDTH-1:0] fb_count;
    logic       enable, n_write, recal;
    logic [4:0] n_target;
    logic       count_start, count_done;
    logic [6:0] count_window;
    logic [8:0] count_value;
    logic       store_low, store_high;
    logic [3:0] store_band, query_band, fastest_band;
    logic [8:0] query_low, query_high;
    logic       choose_start, choose_done, choose_found;
    logic [8:0] choose_target;
    logic [3:0] choose_band;
    logic [1:0] choose_psel;
    logic       trim_start, trim_done;
    logic [4:0] trim_n, trim_code;
    logic [8:0] trim_span;
    logic       count_locked;
    logic       slipped;
    logic       lock_enable;
    logic       declared;
    logic       in_window, left_window;

    fb_counter #(.WIDTH(COUNT_WIDTH)) counter (
        .fb      (fb),
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .count   (fb_count)
    );

    pll_regs regs (
        .clk         (ref_clk),
        .rst_n       (reset_n),
        .addr        (addr),
        .wdata       (wdata),
        .we          (we),
        .rdata       (rdata),
        .enable      (enable),
        .n_target    (n_target),
        .n_write     (n_write),
        .recal       (recal),
        .locked      (locked),
        .cal_fail    (cal_fail),
        .busy        (busy),
        .gate_en     (gate_en),
        .band        (band),
        .psel        (psel),
        .icp         (icp),
        .n           (n),
        .count_value (count_value)
    );

    pll_seq sequencer (
        .clk           (ref_clk),
        .rst_n         (reset_n),
        .enable        (enable),
        .n_target      (n_target),
        .n_write       (n_write),
        .recal         (recal),
        .count_start   (count_start),
        .count_window  (count_window),
        .count_done    (count_done),
        .count_value   (count_value),
        .store_low     (store_low),
        .store_high    (store_high),
        .store_band    (store_band),
        .query_band    (query_band),
        .query_low     (query_low),
        .query_high    (query_high),
        .choose_start  (choose_start),
        .choose_target (choose_target),
        .fastest_band  (fastest_band),
        .choose_done   (choose_done),
        .choose_found  (choose_found),
        .choose_band   (choose_band),
        .choose_psel   (choose_psel),
        .trim_start    (trim_start),
        .trim_n        (trim_n),
        .trim_span     (trim_span),
        .trim_done     (trim_done),
        .trim_code     (trim_code),
        .locked        (locked),
        .slipped       (slipped),
        .railed        (left_window),
        .band          (band),
        .icp           (icp),
        .loop_en       (loop_en),
        .preset        (preset),
        .psel          (psel),
        .n             (n),
        .div_rst       (div_rst),
        .pwr_en        (pwr_en),
        .gate_en       (gate_en),
        .cal_fail      (cal_fail),
        .busy          (busy)
    );

    band_cal #(.WIDTH(COUNT_WIDTH)) search (
        .clk           (ref_clk),
        .rst_n         (reset_n),
        .fb_count      (fb_count),
        .count_start   (count_start),
        .count_window  (count_window),
        .count_done    (count_done),
        .count_value   (count_value),
        .store_low     (store_low),
        .store_high    (store_high),
        .store_band    (store_band),
        .query_band    (query_band),
        .query_low     (query_low),
        .query_high    (query_high),
        .choose_start  (choose_start),
        .target        (choose_target),
        .fastest_band  (fastest_band),
        .choose_done   (choose_done),
        .choose_found  (choose_found),
        .choose_band   (choose_band),
        .choose_psel   (choose_psel)
    );

    bw_trim trim (
        .clk   (ref_clk),
        .rst_n (reset_n),
        .start (trim_start),
        .n     (trim_n),
        .span  (trim_span),
        .code  (trim_code),
        .done  (trim_done)
    );

    // vctrl window, synchronised to the reference
    // A loop railed just outside its band slips too rarely for the count to see, so
    // vctrl outside the window for OUTSIDE cycles in a row holds the detector off,
    // which the sequencer takes as a loss of lock.
    logic [1:0] low_sync, high_sync;
    logic [$clog2(OUTSIDE+1)-1:0] outside_cycles;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            low_sync       <= 2'b00;
            high_sync      <= 2'b00;
            outside_cycles <= '0;
        end else begin
            low_sync  <= {low_sync[0], vlow};
            high_sync <= {high_sync[0], vhigh};
            if (in_window)
                outside_cycles <= '0;
            else if (!left_window)
                outside_cycles <= outside_cycles + 1'b1;
        end
    end
    assign in_window   = !low_sync[1] && !high_sync[1];
    assign left_window = outside_cycles == $bits(outside_cycles)'(OUTSIDE);

    assign lock_enable = loop_en && !left_window;

    lock_detect #(.WIDTH(COUNT_WIDTH)) lock (
        .clk      (ref_clk),
        .rst_n    (reset_n),
        .enable   (lock_enable),
        .fb_count (fb_count),
        .locked   (count_locked),
        .moved    (slipped)
    );

    // Lock is first declared only in a cycle with vctrl inside the window. The flag
    // clears with the loop or the window at once, as the detector's own clears a cycle late.
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            declared <= 1'b0;
        else
            declared <= count_locked && lock_enable && (declared || in_window);
    end
    assign locked = declared && count_locked && lock_enable;

endmodule
