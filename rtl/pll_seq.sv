// Start-up, calibration and retune sequencer
//
// After power-up we calibrate every band from the slowest upward at both ends of
// the control window, then retune to the N in the register. A retune chooses the
// band from the table, counts it again at both window ends, sets the pump trim from
// that fresh span, presets vctrl and closes the loop between fb edges. A target
// outside the fresh reach rescales the table by what the counts show and chooses
// once more. A second miss searches band by band from the band just counted, in the
// direction its fresh ends point, and a lock time-out or a loss of lock first counts
// the band again at its release level. The clock gate opens only after lock has held
// for OPEN cycles. The registers of calibration, retune and search run on a gated
// clock, and the lock watch runs on the free one.

module pll_seq #(
    // The converter's filtered bias lines take about 84 us to settle within 0.1 % at
    // ss_125C_1v71 after pwr_en, so the first count waits 100 us.
    parameter int STARTUP = 5000,
    parameter int PRESET  = 60,
    parameter int SWING   = 20,
    parameter int OPEN    = 64,
    parameter int TIMEOUT = 256,
    parameter int PROVE   = 16384,
    parameter int DOUBT   = 512
) (
    input  logic       clk,
    input  logic       rst_n,

    // requests
    input  logic       enable,
    input  logic [4:0] n_target,
    input  logic       n_write,
    input  logic       recal,

    // counts and table
    output logic       count_start,
    output logic [6:0] count_window,
    input  logic       count_done,
    input  logic [8:0] count_value,
    output logic       store_low,
    output logic       store_high,
    output logic [3:0] store_band,
    output logic [3:0] query_band,
    input  logic [8:0] query_low,
    input  logic [8:0] query_high,
    output logic       choose_start,
    output logic [8:0] choose_target,
    output logic [3:0] fastest_band,
    input  logic       choose_done,
    input  logic       choose_found,
    input  logic [3:0] choose_band,
    input  logic [1:0] choose_psel,

    // trim
    output logic       trim_start,
    output logic [4:0] trim_n,
    output logic [8:0] trim_span,
    input  logic       trim_done,
    input  logic [4:0] trim_code,

    // lock, a change of the lock count, and vctrl held outside the control window
    input  logic       locked,
    input  logic       slipped,
    input  logic       railed,

    // analog controls
    output logic [3:0] band,
    output logic [4:0] icp,
    output logic       loop_en,
    output logic       preset,
    output logic [1:0] psel,
    output logic [4:0] n,
    output logic       div_rst,
    output logic       pwr_en,
    output logic       gate_en,

    // status
    output logic       cal_fail,
    output logic       busy
);

    localparam logic [1:0] PSEL_MID = 2'd0, PSEL_LOW = 2'd1, PSEL_HIGH = 2'd2;
    localparam logic [6:0] LONG_WINDOW = 7'd80, SHORT_WINDOW = 7'd40;
    localparam logic [4:0] COUNT_DIVIDE = 5'd10;
    localparam logic [8:0] TOP_COUNT = 9'd160;
    localparam int GUARD = 4;

    // A loop still slipping after SLIP_WAIT cycles of closed loop is timed out at its
    // second slip. A loop that pulls in from the preset stops slipping within about 20.
    localparam int SLIP_WAIT = 64;

    typedef enum logic [3:0] {
        OFF, POWER, CAL_SETTLE, CAL_COUNT, IDLE, CHOOSE, GATE, END_SETTLE, END_COUNT, JUDGE,
        RESCALE, SEARCH_SETTLE, SEARCH_COUNT, TRIM, RELEASE, LOOP
    } state_t;

    state_t      state;
    logic [12:0] timer;
    logic        waiting;
    logic        high_end;
    logic [3:0]  cal_band;
    logic [8:0]  low_count;
    logic        pending_n;
    logic        pending_cal;
    logic [4:0]  goal;
    logic [4:0]  request;
    logic        goal_known;
    logic [3:0]  next_band;
    logic [1:0]  next_psel;
    logic        searched;
    logic        deciding;
    logic        slower;
    logic [3:0]  good_band;
    logic [9:0]  good_count;
    logic [8:0]  good_span;
    logic [1:0]  slips;
    logic        hold;
    logic        was_locked;
    logic [1:0]  strikes;
    logic        doubted;
    logic [$clog2(PROVE)-1:0] held;

    // fresh ends of the band under test, and the rescaled target
    logic [8:0]  fresh_low;
    logic [8:0]  fresh_high;
    logic        second_end;
    logic [1:0]  final_psel;
    logic        rescaled;
    logic        trimmed;
    logic [9:0]  stale_sum;
    logic [9:0]  divisor;
    logic [9:0]  remainder;
    logic [19:0] quotient;
    logic [4:0]  divide_step;
    logic [10:0] trial_remainder;

    // trim span of a search, from the end band's probe
    logic        probed_span;
    logic [8:0]  search_span;

    logic        goal_valid;
    logic [8:0]  fresh_span;
    logic [8:0]  stored_span;
    logic [9:0]  fresh_margin;
    logic [9:0]  goal_count;
    logic        fresh_pass;
    logic        fresh_fast;
    logic [9:0]  probe_count;
    logic [9:0]  level_offset;
    logic        probe_fast;
    logic        probe_slow;
    logic        step_slower;
    logic [9:0]  level_sum;
    logic [9:0]  held_count;
    logic        open_loop;

    assign goal_valid   = n_target >= 5'd10 && n_target <= 5'd20;
    assign query_band   = band;
    assign trim_n       = goal;
    assign fresh_span   = fresh_high > fresh_low ? fresh_high - fresh_low : 9'd0;
    assign trim_span    = probed_span ? search_span : fresh_span;
    assign stored_span  = query_high > query_low ? query_high - query_low : 9'd0;
    assign fresh_margin = {5'b0, fresh_span[8:4]};
    assign goal_count   = {2'b0, goal, 3'b000};

    // The target must lie a sixteenth of the fresh span inside both fresh ends. A
    // target any closer is searched for again at once, because a loop that rails
    // instead would cost a lock time-out first.
    assign fresh_pass = goal_count >= {1'b0, fresh_low} + fresh_margin
                     && goal_count + fresh_margin <= {1'b0, fresh_high};
    assign fresh_fast = goal_count < {1'b0, fresh_low} + fresh_margin;

    assign trial_remainder = {remainder[9:0], quotient[19]};

    // A probe band is too fast when the low end of its reach, estimated from its short
    // count at the held level and its stored span, is not an eighth of the span below
    // the target, and too slow when its high end is not an eighth above. Stepping
    // slower the search ends on the first band that is not too fast, and stepping
    // faster on the first that is not too slow, or on the one before if the next is
    // too fast. We take twice the check's margin because a stale table is off in gain
    // as well as in frequency, and the estimate scales the stored span. A band beyond
    // the last counted one is too fast without a look at its count, as the divider may
    // drop pulses there.
    assign probe_count  = {count_value, 1'b0};
    assign level_offset = psel == PSEL_HIGH ? {1'b0, stored_span}
                        : psel == PSEL_LOW  ? 10'd0 : {2'b0, stored_span[8:1]};
    assign probe_fast   = band < fastest_band
                       || probe_count + {4'b0, stored_span[8:3]} > goal_count + level_offset;
    assign probe_slow   = probe_count + {1'b0, stored_span} < goal_count + level_offset + {4'b0, stored_span[8:3]};
    assign step_slower  = deciding ? probe_fast : slower;

    // The end band's span is the last two-end span times the ratio of the end band's
    // count to that band's fresh count, both at the held level (twice each here).
    assign level_sum = psel == PSEL_HIGH ? {fresh_high, 1'b0}
                     : psel == PSEL_LOW  ? {fresh_low, 1'b0} : {1'b0, fresh_low} + {1'b0, fresh_high};
    assign held_count = psel == PSEL_HIGH ? {1'b0, fresh_high} : {1'b0, fresh_low};

    assign open_loop = state == CHOOSE || state == GATE || state == END_SETTLE || state == END_COUNT
                    || state == JUDGE || state == RESCALE || state == SEARCH_SETTLE
                    || state == SEARCH_COUNT || state == TRIM;

    // lock watch and loop controls, on the free clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= OFF;
            timer        <= '0;
            waiting      <= 1'b0;
            pending_n    <= 1'b0;
            pending_cal  <= 1'b0;
            was_locked   <= 1'b0;
            strikes      <= '0;
            doubted      <= 1'b0;
            held         <= '0;
            searched     <= 1'b0;
            deciding     <= 1'b0;
            slips        <= '0;
            hold         <= 1'b0;
            band         <= 4'd15;
            icp          <= 5'd16;
            loop_en      <= 1'b0;
            preset       <= 1'b0;
            psel         <= PSEL_MID;
            n            <= COUNT_DIVIDE;
            div_rst      <= 1'b1;
            pwr_en       <= 1'b0;
            gate_en      <= 1'b0;
            cal_fail     <= 1'b0;
            busy         <= 1'b0;
        end else begin
            if (timer != 0)
                timer <= timer - 1'b1;
            if (trim_done)
                icp <= trim_code;

            if (!enable) begin
                state   <= OFF;
                loop_en <= 1'b0;
                preset  <= 1'b0;
                div_rst <= 1'b1;
                pwr_en  <= 1'b0;
                gate_en <= 1'b0;
                busy    <= 1'b0;
            end else begin
                case (state)
                    OFF: begin
                        pwr_en <= 1'b1;
                        busy   <= 1'b1;
                        timer  <= 13'(STARTUP);
                        state  <= POWER;
                    end

                    POWER:
                        if (timer == 0)
                            start_calibration();

                    // calibration, band by band from the slowest
                    CAL_SETTLE:
                        if (timer == 0)
                            state <= CAL_COUNT;
                    CAL_COUNT:
                        if (count_done) begin
                            if (!high_end) begin
                                psel  <= PSEL_HIGH;
                                timer <= 13'(PRESET);
                                state <= CAL_SETTLE;
                            end else begin
                                if (low_count > TOP_COUNT || cal_band == 4'd0) begin
                                    pending_n <= 1'b1;
                                    state     <= IDLE;
                                end else begin
                                    band  <= cal_band - 4'd1;
                                    psel  <= PSEL_LOW;
                                    timer <= 13'(PRESET);
                                    state <= CAL_SETTLE;
                                end
                            end
                        end

                    // retune
                    CHOOSE: begin
                        if (!locked)
                            gate_en <= 1'b0;
                        if (choose_done && rescaled) begin
                            // the rescaled table's pick, or a search if it names the band just counted
                            if (choose_found && choose_band != band)
                                state <= GATE;
                            else
                                search_from_ends();
                        end else if (choose_done) begin
                            if (choose_found) begin
                                gate_en <= 1'b0;
                                state   <= GATE;
                            end else begin
                                cal_fail <= 1'b1;
                                if (loop_en)
                                    state <= LOOP;
                                else if (!goal_known || request == goal)
                                    state <= IDLE;
                            end
                        end
                    end
                    GATE: begin
                        band       <= next_band;
                        preset     <= 1'b1;
                        loop_en    <= 1'b0;
                        n          <= COUNT_DIVIDE;
                        searched   <= 1'b0;
                        hold       <= 1'b0;
                        was_locked <= 1'b0;
                        strikes    <= '0;
                        doubted    <= 1'b0;
                        waiting    <= 1'b0;
                        start_ends(next_psel);
                    end

                    // the band's gain, from counts at both window ends, the final level's last
                    END_SETTLE:
                        if (timer == 0)
                            state <= END_COUNT;
                    END_COUNT:
                        if (count_done) begin
                            if (!second_end) begin
                                psel  <= psel == PSEL_HIGH ? PSEL_LOW : PSEL_HIGH;
                                timer <= 13'(SWING);
                                state <= END_SETTLE;
                            end else
                                state <= JUDGE;
                        end
                    JUDGE:
                        if (probed_span)
                            state <= TRIM;
                        else if (fresh_pass) begin
                            if (psel != final_psel) begin
                                psel  <= final_psel;
                                timer <= 13'(PRESET);
                            end
                            state <= TRIM;
                        end else if (!rescaled && fresh_high > fresh_low)
                            state <= RESCALE;
                        else
                            search_from_ends();
                    RESCALE:
                        if (divide_step == 0 && searched)
                            state <= JUDGE;
                        else if (divide_step == 0)
                            state <= CHOOSE;

                    // after a time-out, the band again at its release level
                    SEARCH_SETTLE:
                        if (!waiting) begin
                            gate_en    <= 1'b0;
                            loop_en    <= 1'b0;
                            preset     <= 1'b1;
                            n          <= COUNT_DIVIDE;
                            was_locked <= 1'b0;
                            waiting    <= 1'b1;
                            timer      <= 13'(PRESET);
                        end else if (timer == 0) begin
                            waiting <= 1'b0;
                            timer   <= 13'(GUARD);
                            state   <= SEARCH_COUNT;
                        end

                    // band by band at the held level, each a short count
                    SEARCH_COUNT:
                        if (timer == 1 && !waiting)
                            waiting <= 1'b1;
                        else if (count_done) begin
                            waiting  <= 1'b0;
                            deciding <= 1'b0;
                            if (step_slower) begin
                                if (!probe_fast || band == 4'd15)
                                    end_search(band, probe_count, stored_span);
                                else
                                    probe(band + 4'd1);
                            end else if (!deciding && probe_fast)
                                end_search(good_band, good_count, good_span);
                            else if (!probe_slow && deciding)
                                state <= TRIM;
                            else if (!probe_slow)
                                end_search(band, probe_count, stored_span);
                            else if (band == 4'd0 || band - 4'd1 < fastest_band)
                                end_search(band, probe_count, stored_span);
                            else
                                probe(band - 4'd1);
                        end
                    TRIM:
                        if ((trimmed || trim_done) && timer == 0)
                            state <= RELEASE;

                    // The divider restarts with the loop, so the first fb edge
                    // follows the next reference edge by about one period.
                    RELEASE:
                        if (!div_rst) begin
                            n       <= goal;
                            div_rst <= 1'b1;
                        end else begin
                            div_rst <= 1'b0;
                            preset  <= 1'b0;
                            loop_en <= 1'b1;
                            slips   <= '0;
                            timer   <= 13'(TIMEOUT);
                            state   <= LOOP;
                        end

                    // A loss of lock is taken as a time-out at once, because the next lock
                    // would reload the timer. A lock lost within PROVE cycles may have been
                    // a slip too slow for the detector to see, so the third such loss in a
                    // row gives up instead of searching again.
                    // After a lock lost to the window the gate waits DOUBT cycles of lock,
                    // because a loop that still can't reach climbs to the rail from the
                    // preset level and is declared locked on its way there.
                    LOOP: begin
                        gate_en <= locked && held >= $bits(held)'(OPEN) && !pending_cal && !hold
                                && !(doubted && held < $bits(held)'(DOUBT));
                        if (locked) begin
                            busy       <= 1'b0;
                            searched   <= 1'b0;
                            was_locked <= 1'b1;
                            if (&held) begin
                                strikes <= '0;
                                doubted <= 1'b0;
                            end else
                                held <= held + 1'b1;
                        end else
                            held <= '0;
                        if (locked || hold)
                            timer <= 13'(TIMEOUT);
                        if (slipped && !was_locked && slips != 2'd2
                                && timer <= 13'(TIMEOUT - SLIP_WAIT))
                            slips <= slips + 2'd1;
                        if (pending_cal) begin
                            if (!gate_en)
                                start_calibration();
                        end else if (pending_n)
                            start_retune();
                        else if (!locked && !hold && (was_locked || timer == 0 || slips == 2'd2)) begin
                            if (searched || (was_locked && strikes == 2'd2 && !(&held))) begin
                                cal_fail <= 1'b1;
                                hold     <= 1'b1;
                                busy     <= 1'b0;
                            end else begin
                                if (was_locked && !(&held))
                                    strikes <= strikes + 2'd1;
                                if (was_locked && railed)
                                    doubted <= 1'b1;
                                search_from_release();
                            end
                        end
                    end

                    IDLE:
                        if (pending_cal)
                            start_calibration();
                        else if (pending_n)
                            start_retune();
                        else
                            busy <= 1'b0;

                    default: state <= OFF;
                endcase

                // a newer N takes over while the loop is open, as the gate is closed
                if (open_loop && pending_n && !n_write)
                    start_retune();
            end

            // a write in the cycle that takes the last one is kept
            if (n_write)
                pending_n <= 1'b1;
            if (recal)
                pending_cal <= 1'b1;
        end
    end

    // calibration, retune and search registers
    // The gate is open in every state but LOOP and IDLE, in those two while a
    // calibration or a retune is pending, and for a trim's done. The block follows
    // the state machine above branch for branch, so a change to either must be made
    // in both. Every start and store pulse leads to a state outside LOOP and IDLE,
    // so the next gated edge always comes to clear it.
    logic work_clk;

    clock_gate work_gate (
        .clk       (clk),
        .enable    (state != LOOP && state != IDLE || pending_cal || pending_n || trim_done),
        .gated_clk (work_clk)
    );

    always_ff @(posedge work_clk or negedge rst_n) begin
        if (!rst_n) begin
            high_end      <= 1'b0;
            cal_band      <= 4'd15;
            low_count     <= '0;
            goal          <= 5'd20;
            request       <= 5'd20;
            goal_known    <= 1'b0;
            next_band     <= 4'd15;
            next_psel     <= PSEL_MID;
            slower        <= 1'b0;
            good_band     <= 4'd15;
            good_count    <= '0;
            good_span     <= '0;
            probed_span   <= 1'b0;
            search_span   <= '0;
            fresh_low     <= '0;
            fresh_high    <= '0;
            second_end    <= 1'b0;
            final_psel    <= PSEL_MID;
            rescaled      <= 1'b0;
            stale_sum     <= '0;
            divisor       <= '0;
            remainder     <= '0;
            quotient      <= '0;
            divide_step   <= '0;
            choose_target <= 9'd160;
            fastest_band  <= 4'd0;
            store_band    <= 4'd15;
            count_window  <= LONG_WINDOW;
            count_start   <= 1'b0;
            store_low     <= 1'b0;
            store_high    <= 1'b0;
            choose_start  <= 1'b0;
            trim_start    <= 1'b0;
            trimmed       <= 1'b0;
        end else begin
            count_start  <= 1'b0;
            store_low    <= 1'b0;
            store_high   <= 1'b0;
            choose_start <= 1'b0;
            trim_start   <= 1'b0;
            if (trim_done)
                trimmed <= 1'b1;

            if (enable) begin
                case (state)
                    POWER:
                        if (timer == 0)
                            prepare_calibration();

                    // calibration
                    CAL_SETTLE:
                        if (timer == 0) begin
                            count_window <= LONG_WINDOW;
                            count_start  <= 1'b1;
                        end
                    CAL_COUNT:
                        if (count_done) begin
                            store_band <= cal_band;
                            if (!high_end) begin
                                store_low <= 1'b1;
                                low_count <= count_value;
                                high_end  <= 1'b1;
                            end else begin
                                store_high <= 1'b1;
                                high_end   <= 1'b0;
                                if (low_count > TOP_COUNT || cal_band == 4'd0)
                                    fastest_band <= cal_band;
                                else
                                    cal_band <= cal_band - 4'd1;
                            end
                        end

                    // retune
                    CHOOSE:
                        if (choose_done && rescaled) begin
                            if (choose_found && choose_band != band) begin
                                next_band <= choose_band;
                                next_psel <= choose_psel;
                            end else
                                prepare_search();
                        end else if (choose_done) begin
                            if (choose_found) begin
                                goal       <= request;
                                goal_known <= 1'b1;
                                next_band  <= choose_band;
                                next_psel  <= choose_psel;
                            end else if (!loop_en && goal_known && request != goal) begin
                                // the loop is open, so we go back to the last good N
                                request       <= goal;
                                choose_target <= {1'b0, goal, 3'b000};
                                choose_start  <= 1'b1;
                            end
                        end
                    GATE: begin
                        final_psel  <= next_psel;
                        probed_span <= 1'b0;
                        second_end  <= 1'b0;
                    end

                    // fresh ends
                    END_SETTLE:
                        if (timer == 0) begin
                            count_window <= LONG_WINDOW;
                            count_start  <= 1'b1;
                        end
                    END_COUNT:
                        if (count_done) begin
                            if (psel == PSEL_HIGH)
                                fresh_high <= count_value;
                            else
                                fresh_low <= count_value;
                            if (!second_end)
                                second_end <= 1'b1;
                            else
                                stale_sum <= {1'b0, query_low} + {1'b0, query_high};
                        end
                    JUDGE:
                        if (probed_span || fresh_pass) begin
                            trim_start <= 1'b1;
                            trimmed    <= 1'b0;
                        end else begin
                            if (!rescaled && fresh_high > fresh_low) begin
                                // target x stored / fresh centre, for a second choice on the stale table
                                rescaled    <= 1'b1;
                                divisor     <= {1'b0, fresh_low} + {1'b0, fresh_high};
                                remainder   <= '0;
                                quotient    <= {15'(stale_sum) * 15'(goal), 5'b00000};
                                divide_step <= 5'd18;
                            end else
                                prepare_search();
                        end
                    RESCALE:
                        if (divide_step != 0) begin
                            if (trial_remainder >= {1'b0, divisor}) begin
                                remainder <= 10'(trial_remainder - {1'b0, divisor});
                                quotient  <= {quotient[18:0], 1'b1};
                            end else begin
                                remainder <= 10'(trial_remainder);
                                quotient  <= {quotient[18:0], 1'b0};
                            end
                            divide_step <= divide_step - 5'd1;
                        end else if (searched) begin
                            search_span <= |quotient[19:9] ? 9'h1FF : quotient[8:0];
                            probed_span <= 1'b1;
                        end else begin
                            choose_target <= |quotient[17:9] ? 9'h1FF : quotient[8:0];
                            choose_start  <= 1'b1;
                        end

                    // search
                    SEARCH_COUNT:
                        if (timer == 1 && !waiting) begin
                            count_window <= SHORT_WINDOW;
                            count_start  <= 1'b1;
                        end else if (count_done) begin
                            slower <= step_slower;
                            if (step_slower) begin
                                if (!probe_fast || band == 4'd15)
                                    prepare_divide(probe_count, stored_span);
                            end else if (!deciding && probe_fast)
                                prepare_divide(good_count, good_span);
                            else if (!probe_slow) begin
                                if (!deciding)
                                    prepare_divide(probe_count, stored_span);
                            end else begin
                                good_band  <= band;
                                good_count <= probe_count;
                                good_span  <= stored_span;
                                if (band == 4'd0 || band - 4'd1 < fastest_band)
                                    prepare_divide(probe_count, stored_span);
                            end
                        end

                    LOOP:
                        if (pending_cal) begin
                            if (!gate_en)
                                prepare_calibration();
                        end else if (pending_n)
                            prepare_retune();

                    IDLE:
                        if (pending_cal)
                            prepare_calibration();
                        else if (pending_n)
                            prepare_retune();

                    default: ;
                endcase

                if (open_loop && pending_n && !n_write)
                    prepare_retune();
            end
        end
    end

    // free-clock halves of the tasks
    task automatic start_calibration();
        gate_en     <= 1'b0;
        loop_en     <= 1'b0;
        preset      <= 1'b1;
        psel        <= PSEL_LOW;
        n           <= COUNT_DIVIDE;
        div_rst     <= 1'b0;
        band        <= 4'd15;
        pending_cal <= 1'b0;
        busy        <= 1'b1;
        timer       <= 13'(PRESET);
        state       <= CAL_SETTLE;
    endtask

    // Out-of-range N fails here and leaves the loop and any retune as they are.
    task automatic start_retune();
        pending_n <= 1'b0;
        if (!goal_valid)
            cal_fail <= 1'b1;
        else begin
            busy     <= 1'b1;
            cal_fail <= 1'b0;
            state    <= CHOOSE;
        end
    endtask

    // The search steps away from the band just counted, toward the target that its
    // fresh ends show. A band too slow is kept as the end if the next one is too fast.
    task automatic search_from_ends();
        searched <= 1'b1;
        waiting  <= 1'b0;
        deciding <= 1'b0;
        if (band == 4'd15 && fresh_fast || (band == 4'd0 || band - 4'd1 < fastest_band) && !fresh_fast)
            end_search(band, held_count, fresh_span);
        else if (fresh_fast)
            probe(band + 4'd1);
        else
            probe(band - 4'd1);
    endtask

    // A time-out or a loss of lock presets vctrl to the release level, and the first
    // probe of the band in use decides the direction. A band that still holds the target
    // is closed again at once with the trim and level it had.
    task automatic search_from_release();
        searched <= 1'b1;
        deciding <= 1'b1;
        waiting  <= 1'b0;
        state    <= SEARCH_SETTLE;
    endtask

    task automatic probe(input logic [3:0] next);
        band  <= next;
        timer <= 13'(GUARD);
        state <= SEARCH_COUNT;
    endtask

    // The release level is set while the span is divided out, from the target's place in
    // the reach estimated as in the probe rule.
    task automatic end_search(input logic [3:0] last, input logic [9:0] count, input logic [8:0] span);
        logic [1:0] level;
        level = release_level(count, span);
        band  <= last;
        if (level != psel) begin
            psel  <= level;
            timer <= 13'(PRESET);
        end
        state <= RESCALE;
    endtask

    // The far end from the final level is counted first, so that vctrl ends nearest it.
    task automatic start_ends(input logic [1:0] level);
        psel   <= level == PSEL_LOW ? PSEL_HIGH : PSEL_LOW;
        preset <= 1'b1;
        timer  <= 13'(SWING);
        state  <= END_SETTLE;
    endtask

    // gated-clock halves
    task automatic prepare_calibration();
        cal_band <= 4'd15;
        high_end <= 1'b0;
    endtask

    task automatic prepare_retune();
        if (goal_valid) begin
            request       <= n_target;
            rescaled      <= 1'b0;
            choose_target <= {1'b0, n_target, 3'b000};
            choose_start  <= 1'b1;
        end
    endtask

    task automatic prepare_search();
        slower     <= fresh_fast;
        good_band  <= band;
        good_count <= held_count;
        good_span  <= fresh_span;
        if (band == 4'd15 && fresh_fast || (band == 4'd0 || band - 4'd1 < fastest_band) && !fresh_fast)
            prepare_divide(held_count, fresh_span);
    endtask

    task automatic prepare_divide(input logic [9:0] count, input logic [8:0] span);
        final_psel  <= release_level(count, span);
        divisor     <= level_sum;
        remainder   <= '0;
        quotient    <= {19'(fresh_span) * 19'(count), 1'b0};
        divide_step <= 5'd20;
    endtask

    // 4 x (target - estimated low end) against the span, with levels at 0, 1/2 and 1 of it
    function automatic logic [1:0] release_level(input logic [9:0] count, input logic [8:0] span);
        logic signed [13:0] offset4, span1, span3;
        offset4 = $signed({2'b0, goal_count, 2'b00}) - $signed({2'b0, count, 2'b00})
                + (psel == PSEL_HIGH ? $signed({3'b0, span, 2'b00})
                :  psel == PSEL_LOW  ? 14'sd0 : $signed({4'b0, span, 1'b0}));
        span1 = $signed({5'b0, span});
        span3 = span1 + $signed({4'b0, span, 1'b0});
        if (offset4 < span1)
            release_level = PSEL_LOW;
        else if (offset4 > span3)
            release_level = PSEL_HIGH;
        else
            release_level = PSEL_MID;
    endfunction

endmodule
