`timescale 1ns / 1ps

module lowland_ctrl #(
    parameter bit       START_TRACK  = 1'b0,
    parameter bit [4:0] START_N      = 5'd16,
    parameter bit [3:0] START_BAND   = 4'd8,
    parameter bit [3:0] START_COARSE = 4'd8,
    parameter bit [5:0] START_FINE   = 6'd32,
    parameter bit [5:0] START_STEPS  = 6'd31
) (
    input  logic        ref_clk,
    input  logic        fb,
    input  logic        rst_n,
    // the port name is fixed by the analog side
    /* verilator lint_off SYMRSVDWORD */
    input  logic        near,
    /* verilator lint_on SYMRSVDWORD */
    input  logic        miss,
    input  logic        late,
    input  logic        bus_wr,
    input  logic [2:0]  bus_addr,
    input  logic [7:0]  bus_wdata,
    output logic [7:0]  bus_rdata,
    output logic [3:0]  band,
    output logic [4:0]  n,
    output logic [3:0]  coarse,
    output logic [5:0]  fine,
    output logic        pump_en,
    output logic        pump_low,
    output logic        preset,
    output logic        inj_en,
    output logic        pd,
    output logic        locked,
    output logic        ref_lost,
    output logic        cal_fail,
    output logic [2:0]  state
);

    typedef enum logic [2:0] {
        RESET  = 3'd0,
        BAND   = 3'd1,
        LOCK   = 3'd2,
        CAL    = 3'd3,
        TRACK  = 3'd4,
        HOLD   = 3'd5,
        RELOCK = 3'd6
    } state_t;

    typedef enum logic [1:0] {
        WALK      = 2'd0,
        FINE_HERE = 2'd1,
        FINE_NEXT = 2'd2
    } cal_phase_t;

    localparam int RESET_CYCLES   = 64;
    localparam int SETTLE_CYCLES  = 8;
    localparam int BAND_WINDOW    = 64;
    localparam int LOCK_WINDOW    = 32;
    localparam int NEAR_CYCLES    = 16;
    localparam int TIMEOUT_CYCLES = 500;
    localparam int VOTE_SETTLE    = 3;
    localparam int CAL_VOTES      = 16;
    localparam int TRACK_VOTES    = 32;
    localparam int TRACK_STEP     = 8;
    localparam int PUMP_LOW_MAX_N = 14;

    localparam state_t START_STATE = START_TRACK ? TRACK : RESET;

    // band 0 at the preset runs at most 1.92 GHz (ff), 1,967 ring cycles in a band window. 2,304 leaves 17%
    // for the silicon, and at N = 16 its limit of 144 fb cycles still throws away the 167 counted across a 2 us gap
    localparam int BAND_RING_LIMIT = 2304;

    // reset release
    logic ref_rst_n;

    lowland_reset_sync ref_reset (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .sync_rst_n (ref_rst_n)
    );

    // registers
    logic       enable;
    logic       force_band;
    logic       force_codes;
    logic       inj_allowed;
    logic [4:0] n_value;
    logic [3:0] forced_band;
    logic [3:0] forced_coarse;
    logic [5:0] forced_fine;
    logic [3:0] lock_windows;
    logic       n_written;
    logic       band_released;
    logic       steps_written;
    logic [5:0] steps_wdata;

    wire write_n = bus_wr && bus_addr == 3'd1;
    wire n_ok    = bus_wdata >= 8'd12 && bus_wdata <= 8'd18;
    wire n_new   = bus_wdata[4:0] != n_value;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            enable <= 1'b1;
            force_band <= 1'b0;
            force_codes <= 1'b0;
            inj_allowed <= 1'b1;
            n_value <= START_N;
            forced_band <= START_BAND;
            forced_coarse <= START_COARSE;
            forced_fine <= START_FINE;
            lock_windows <= 4'd2;
            n_written <= 1'b0;
            band_released <= 1'b0;
            steps_written <= 1'b0;
            steps_wdata <= START_STEPS;
        end else begin
            n_written <= write_n && n_ok && n_new;
            band_released <= bus_wr && bus_addr == 3'd0 && force_band && !bus_wdata[1];
            steps_written <= 1'b0;
            if (bus_wr) begin
                case (bus_addr)
                    3'd0: {inj_allowed, force_codes, force_band, enable} <= bus_wdata[3:0];
                    3'd1: if (n_ok) n_value <= bus_wdata[4:0];
                    3'd2: forced_band <= bus_wdata[3:0];
                    3'd3: forced_coarse <= bus_wdata[3:0];
                    3'd4: forced_fine <= bus_wdata > 8'd63 ? 6'd63 : bus_wdata[5:0];
                    3'd6: lock_windows <= bus_wdata[3:0] == 4'd0 ? 4'd1 : bus_wdata[3:0];
                    3'd7: begin
                        steps_wdata <= bus_wdata > 8'd63 ? 6'd63 : bus_wdata[5:0];
                        steps_written <= 1'b1;
                    end
                    default: ;
                endcase
            end
        end
    end

    // input synchronisers
    logic       miss_pending;
    logic [1:0] near_sync;
    logic [1:0] miss_sync;
    logic [1:0] late_sync;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            near_sync <= '0;
            miss_sync <= '0;
            late_sync <= '0;
        end else begin
            near_sync <= {near_sync[0], near};
            miss_sync <= {miss_sync[0], miss || miss_pending};
            late_sync <= {late_sync[0], late};
        end
    end

    wire near_seen = near_sync[1];
    wire miss_seen = miss_sync[1];
    wire late_seen = late_sync[1];

    // fb count windows
    // snapshots of the fb edge count are requested exactly one window apart, so their difference is the count over the window
    logic       window_restart;
    logic [6:0] window_length;
    logic [6:0] window_cycle;
    logic       window_chain;
    logic       window_stale;
    logic [8:0] window_start;
    logic       count_done;
    logic [8:0] count;
    logic       snapshot_ready;
    logic       snapshot_valid;
    logic [8:0] snapshot;

    wire window_edge = window_restart || window_cycle == window_length - 7'd1;

    lowland_fbcount counter (
        .ref_clk   (ref_clk),
        .fb        (fb),
        .rst_n     (rst_n),
        .ref_rst_n (ref_rst_n),
        .request   (window_edge),
        .ready     (snapshot_ready),
        .valid     (snapshot_valid),
        .value     (snapshot)
    );

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            window_cycle <= '0;
            window_chain <= 1'b0;
            window_stale <= 1'b0;
            window_start <= '0;
            count_done <= 1'b0;
            count <= '0;
        end else begin
            count_done <= 1'b0;
            window_cycle <= window_cycle + 7'd1;

            if (snapshot_valid) begin
                if (window_stale) begin
                    window_stale <= 1'b0;
                    window_chain <= 1'b0;
                end else begin
                    if (window_chain) begin
                        count_done <= 1'b1;
                        count <= snapshot - window_start;
                    end
                    window_start <= snapshot;
                    window_chain <= 1'b1;
                end
            end

            // a snapshot still out at a window edge means fb has stalled, which reads as a count of zero
            if (window_edge) begin
                window_cycle <= '0;
                if (window_restart) begin
                    window_chain <= 1'b0;
                    count_done <= 1'b0;
                end
                if (!snapshot_ready) begin
                    window_stale <= 1'b1;
                    window_chain <= 1'b0;
                    if (!window_restart) begin
                        count_done <= 1'b1;
                        count <= '0;
                    end
                end
            end
        end
    end

    // state machine
    state_t     state_now;
    cal_phase_t cal_phase;
    logic [8:0] timer;
    logic [4:0] step_cycle;
    logic [4:0] votes;
    logic signed [5:0] vote_sum;
    logic [3:0] good_windows;
    logic [4:0] near_run;
    logic       codes_valid;
    logic       calibration_failed;
    logic       band_counting;
    logic       band_missed;
    logic [1:0] band_bit;
    logic [3:0] band_found;
    logic [3:0] band_trial;
    logic [8:0] fast_count;
    logic [8:0] slow_count;
    logic       have_fast;
    logic       have_slow;
    logic [3:0] coarse_code;
    logic [5:0] fine_code;
    logic [5:0] steps_per_tap;
    logic       first_vote;
    logic       first_late;
    logic       walk_up;
    logic [6:0] search_low;
    logic [6:0] search_high;
    logic [6:0] fine_here;
    logic       pump_on;
    logic       preset_on;
    logic       inject_on;
    logic       locked_on;
    logic       power_down;

    // the carry reloads fine with the measured steps per tap, at least 1
    wire [5:0] carry_steps = steps_per_tap == 6'd0 ? 6'd1 : steps_per_tap;
    wire       count_right = count == 9'(LOCK_WINDOW);
    wire       count_lost  = count < 9'(LOCK_WINDOW - 1) || count > 9'(LOCK_WINDOW + 1);
    wire [4:0] late_votes  = votes + {4'd0, late_seen};
    wire       vote_late   = late_votes > 5'(CAL_VOTES / 2);

    function automatic logic [8:0] distance(input logic [8:0] value);
        distance = value > 9'(BAND_WINDOW) ? value - 9'(BAND_WINDOW) : 9'(BAND_WINDOW) - value;
    endfunction

    function automatic logic [8:0] band_count_limit(input logic [4:0] divide);
        band_count_limit = 9'(BAND_RING_LIMIT / 12);
        for (int k = 13; k <= 18; k++)
            if (divide == 5'(k))
                band_count_limit = 9'(BAND_RING_LIMIT / k);
    endfunction

    function automatic logic [5:0] halfway(input logic [6:0] low, input logic [6:0] high);
        halfway = 6'((low + high) >> 1);
    endfunction

    function automatic logic [5:0] from_mid(input logic [5:0] code);
        from_mid = code > 6'd32 ? code - 6'd32 : 6'd32 - code;
    endfunction

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin : sequencer
        state_t            next;
        logic              enter;
        logic              failed;
        logic [3:0]        result;
        logic [6:0]        low;
        logic [6:0]        high;
        logic              here_found;
        logic              next_found;
        logic signed [5:0] sum;
        logic              heading_up;
        next = RESET;
        enter = 1'b0;
        failed = 1'b0;
        result = '0;
        low = '0;
        high = '0;
        here_found = 1'b0;
        next_found = 1'b0;
        sum = '0;
        heading_up = 1'b0;
        if (!ref_rst_n) begin
            state_now <= START_STATE;
            cal_phase <= WALK;
            timer <= '0;
            step_cycle <= '0;
            votes <= '0;
            vote_sum <= '0;
            good_windows <= '0;
            near_run <= '0;
            codes_valid <= START_TRACK;
            calibration_failed <= 1'b0;
            band_counting <= 1'b0;
            band_missed <= 1'b0;
            band_bit <= 2'd3;
            band_found <= START_BAND;
            band_trial <= START_BAND;
            fast_count <= '0;
            slow_count <= '0;
            have_fast <= 1'b0;
            have_slow <= 1'b0;
            coarse_code <= START_COARSE;
            fine_code <= START_FINE;
            steps_per_tap <= START_STEPS;
            first_vote <= 1'b1;
            first_late <= 1'b0;
            walk_up <= 1'b0;
            search_low <= '0;
            search_high <= '0;
            fine_here <= '0;
            window_restart <= 1'b0;
            window_length <= 7'(LOCK_WINDOW);
            pump_on <= START_TRACK;
            preset_on <= !START_TRACK;
            inject_on <= START_TRACK;
            locked_on <= START_TRACK;
            power_down <= 1'b0;
        end else begin
            next = state_now;
            enter = 1'b0;
            failed = calibration_failed;
            window_restart <= 1'b0;
            band_missed <= band_missed || miss_seen;
            timer <= timer + 9'd1;
            step_cycle <= step_cycle + {4'd0, step_cycle != 5'd31};
            if (steps_written)
                steps_per_tap <= steps_wdata;

            case (state_now)
                RESET: begin
                    if (!enable)
                        timer <= '0;
                    else if (timer == 9'(RESET_CYCLES - 1))
                        next = BAND;
                end

                // binary search from the msb: a count over the window means too fast, so the trial bit (more capacitance) is kept
                BAND: begin
                    if (force_band) begin
                        next = LOCK;
                    end else if (!band_counting) begin
                        if (step_cycle == 5'(SETTLE_CYCLES - 1)) begin
                            window_restart <= 1'b1;
                            band_counting <= 1'b1;
                            band_missed <= 1'b0;
                        end
                    end else if (count_done && (band_missed || miss_seen || count > band_count_limit(n_value))) begin
                        // a window across a lost reference has counted fb for the whole gap, so the step settles
                        // and counts again
                        band_counting <= 1'b0;
                        step_cycle <= '0;
                    end else if (count_done) begin
                        result = band_found;
                        if (count > 9'(BAND_WINDOW)) begin
                            result = band_trial;
                            fast_count <= count;
                            have_fast <= 1'b1;
                        end else begin
                            slow_count <= count;
                            have_slow <= 1'b1;
                        end
                        band_found <= result;
                        band_counting <= 1'b0;
                        step_cycle <= '0;
                        if (band_bit == 2'd0) begin
                            // the last fast and the last slow trial are the two codes that bracket the target
                            if (count > 9'(BAND_WINDOW)) begin
                                if (have_slow && distance(slow_count) < distance(count))
                                    band_found <= result + 4'd1;
                            end else begin
                                if (have_fast && distance(count) < distance(fast_count))
                                    band_found <= result + 4'd1;
                            end
                            next = LOCK;
                        end else begin
                            band_bit <= band_bit - 2'd1;
                            band_trial <= result | (4'd1 << (band_bit - 2'd1));
                        end
                    end
                end

                LOCK: begin
                    if (count_done)
                        good_windows <= count_right ? good_windows + {3'd0, good_windows != 4'd15} : 4'd0;
                    if (good_windows >= lock_windows)
                        near_run <= near_seen ? near_run + {4'd0, near_run != 5'd31} : 5'd0;
                    if (near_run >= 5'(NEAR_CYCLES) && force_codes)
                        next = TRACK;
                    else if (near_run >= 5'(NEAR_CYCLES))
                        next = CAL;
                    else if (timer == 9'(TIMEOUT_CYCLES - 1))
                        next = BAND;
                end

                // coarse walk from tap 8 toward the first sign change, then a fine search there and at the tap before it
                CAL: begin
                    if (count_done && count_lost) begin
                        next = BAND;
                    end else if (step_cycle >= 5'(VOTE_SETTLE)) begin
                        votes <= late_votes;
                        if (step_cycle == 5'(VOTE_SETTLE + CAL_VOTES - 1)) begin
                            votes <= '0;
                            step_cycle <= '0;
                            case (cal_phase)
                                // a late vote means the pulse centre is ahead of the crossing, so more delay
                                WALK: begin
                                    heading_up = first_vote ? vote_late : walk_up;
                                    if (first_vote || vote_late == first_late) begin
                                        first_vote <= 1'b0;
                                        first_late <= first_vote ? vote_late : first_late;
                                        walk_up <= heading_up;
                                        if (heading_up ? coarse_code == 4'd15 : coarse_code == 4'd0) begin
                                            failed = 1'b1;
                                            next = TRACK;
                                        end else if (heading_up) begin
                                            coarse_code <= coarse_code + 4'd1;
                                        end else begin
                                            coarse_code <= coarse_code - 4'd1;
                                        end
                                    end else begin
                                        cal_phase <= FINE_HERE;
                                        search_low <= vote_late ? 7'd33 : 7'd0;
                                        search_high <= vote_late ? 7'd64 : 7'd32;
                                        fine_code <= vote_late ? 6'd48 : 6'd16;
                                    end
                                end

                                // smallest fine code whose vote is no longer late, from 0 to 32 at the later tap and from
                                // 33 to 64 at the earlier, as the walk's votes at code 32 bound it
                                default: begin
                                    low = search_low;
                                    high = search_high;
                                    if (vote_late)
                                        low = {1'b0, fine_code} + 7'd1;
                                    else
                                        high = {1'b0, fine_code};
                                    search_low <= low;
                                    search_high <= high;
                                    fine_code <= halfway(low, high);
                                    if (low == high && cal_phase == FINE_HERE) begin
                                        fine_here <= low;
                                        coarse_code <= walk_up ? coarse_code - 4'd1 : coarse_code + 4'd1;
                                        cal_phase <= FINE_NEXT;
                                        search_low <= walk_up ? 7'd33 : 7'd0;
                                        search_high <= walk_up ? 7'd64 : 7'd32;
                                        fine_code <= walk_up ? 6'd48 : 6'd16;
                                    end else if (low == high) begin
                                        // a search that ends at code 0 of the later tap or at 64 of the earlier has
                                        // no aligned code there. With a fine span under two taps one of the two can
                                        // miss, so the other is kept and the steps per tap are left as they were
                                        here_found = walk_up ? fine_here != 7'd0 : fine_here != 7'd64;
                                        next_found = walk_up ? low != 7'd64 : low != 7'd0;
                                        if (here_found && next_found)
                                            steps_per_tap <= walk_up ? 6'(low - fine_here) : 6'(fine_here - low);
                                        if (!here_found && !next_found) begin
                                            failed = 1'b1;
                                        end else if (here_found && (!next_found
                                                     || from_mid(fine_here[5:0]) < from_mid(low[5:0]))) begin
                                            coarse_code <= walk_up ? coarse_code + 4'd1 : coarse_code - 4'd1;
                                            fine_code <= fine_here[5:0];
                                        end else begin
                                            fine_code <= low[5:0];
                                        end
                                        next = TRACK;
                                    end
                                end
                            endcase
                        end
                    end
                end

                // fine steps by the vote sum, with a carry between taps worth the measured steps per tap
                TRACK: begin
                    if (count_done && count_lost) begin
                        next = BAND;
                    end else if (!force_codes && !failed && step_cycle >= 5'(VOTE_SETTLE)) begin
                        sum = vote_sum + (late_seen ? 6'sd1 : -6'sd1);
                        vote_sum <= sum;
                        votes <= votes + 5'd1;
                        if (sum >= 6'(TRACK_STEP)) begin
                            if (fine_code < 6'd63) begin
                                fine_code <= fine_code + 6'd1;
                            end else if (coarse_code < 4'd15) begin
                                coarse_code <= coarse_code + 4'd1;
                                fine_code <= 6'(7'd64 - {1'b0, carry_steps});
                            end
                        end else if (sum <= -6'(TRACK_STEP)) begin
                            if (fine_code > 6'd0) begin
                                fine_code <= fine_code - 6'd1;
                            end else if (coarse_code > 4'd0) begin
                                coarse_code <= coarse_code - 4'd1;
                                fine_code <= carry_steps - 6'd1;
                            end
                        end
                        if (sum >= 6'(TRACK_STEP) || sum <= -6'(TRACK_STEP) || votes == 5'(TRACK_VOTES - 1)) begin
                            vote_sum <= '0;
                            votes <= '0;
                            step_cycle <= '0;
                        end
                    end
                end

                HOLD: begin
                    if (!miss_seen && codes_valid)
                        next = RELOCK;
                    else if (!miss_seen)
                        next = LOCK;
                end

                RELOCK: begin
                    if (count_done && count_right)
                        good_windows <= 4'd1;
                    if (good_windows != 4'd0)
                        near_run <= near_seen ? near_run + {4'd0, near_run != 5'd31} : 5'd0;
                    if (near_run >= 5'(NEAR_CYCLES))
                        next = TRACK;
                    else if (timer == 9'(TIMEOUT_CYCLES - 1))
                        next = BAND;
                end

                default: next = RESET;
            endcase

            // overrides, strongest last
            if (miss_seen && (next == LOCK || next == CAL || next == TRACK || next == RELOCK)
                    && state_now != RESET && state_now != BAND)
                next = HOLD;
            if ((n_written || band_released) && state_now != RESET) begin
                next = BAND;
                enter = 1'b1;
            end
            if (!enable)
                next = RESET;

            // entry
            if (next != state_now || enter) begin
                timer <= '0;
                step_cycle <= '0;
                votes <= '0;
                vote_sum <= '0;
                good_windows <= '0;
                near_run <= '0;
                case (next)
                    BAND: begin
                        codes_valid <= 1'b0;
                        band_counting <= 1'b0;
                        band_bit <= 2'd3;
                        band_found <= 4'd0;
                        band_trial <= 4'd8;
                        have_fast <= 1'b0;
                        have_slow <= 1'b0;
                        window_length <= 7'(BAND_WINDOW);
                    end
                    LOCK, RELOCK: begin
                        window_restart <= 1'b1;
                        window_length <= 7'(LOCK_WINDOW);
                    end
                    CAL: begin
                        cal_phase <= WALK;
                        failed = 1'b0;
                        first_vote <= 1'b1;
                        coarse_code <= 4'd8;
                        fine_code <= 6'd32;
                    end
                    TRACK: begin
                        codes_valid <= 1'b1;
                        if (failed && state_now == CAL) begin
                            coarse_code <= 4'd8;
                            fine_code <= 6'd32;
                        end
                    end
                    default: ;
                endcase
            end

            state_now <= next;
            pump_on <= next == LOCK || next == CAL || next == TRACK || next == RELOCK;
            preset_on <= next == RESET || next == BAND || next == HOLD;
            calibration_failed <= failed;
            inject_on <= next == TRACK && inj_allowed && !failed;
            locked_on <= next == TRACK;
            power_down <= !enable;
        end
    end

    // miss acts without a clock, because the state machine stops with the reference
    // a rise of miss toggles a flop clocked by miss itself, and the loss stays pending until the state machine has
    // taken it in HOLD, so the controls stay off after miss falls again when the reference returns
    wire  miss_armed = state_now != RESET && state_now != BAND;
    wire  miss_set   = miss && miss_armed;
    logic miss_toggle;
    logic [1:0] toggle_sync;
    logic toggle_taken;

    always_ff @(posedge miss_set or negedge ref_rst_n) begin
        if (!ref_rst_n)
            miss_toggle <= 1'b0;
        else
            miss_toggle <= ~miss_toggle;
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            toggle_sync <= '0;
            toggle_taken <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[0], miss_toggle};
            if (!miss_armed || state_now == HOLD)
                toggle_taken <= toggle_sync[1];
        end
    end

    assign miss_pending = miss_toggle != toggle_taken;

    wire lost_now = miss_set || (miss_pending && miss_armed);

    assign pump_en  = pump_on && !lost_now;
    assign preset   = preset_on || lost_now;
    assign inj_en   = inject_on && !lost_now;
    assign locked   = locked_on && !lost_now;
    assign ref_lost = state_now == HOLD || lost_now;
    assign cal_fail = calibration_failed;
    assign state    = state_now;
    assign pd       = power_down;
    assign n        = n_value;

    // quarter of the pump current off at low N, where Kvco/N is highest
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            pump_low <= (START_N <= 5'(PUMP_LOW_MAX_N));
        else
            pump_low <= (n_value <= 5'(PUMP_LOW_MAX_N));
    end

    // codes in use
    logic [3:0] band_use;
    logic [3:0] coarse_use;
    logic [5:0] fine_use;

    always_comb begin
        band_use = force_band ? forced_band : (state_now == BAND ? band_trial : band_found);
        coarse_use = force_codes ? forced_coarse : coarse_code;
        fine_use = force_codes ? forced_fine : fine_code;
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            band <= START_BAND;
        else
            band <= band_use;
    end

    // delay codes change on the falling edge, after the rising edge has left the line
    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            coarse <= START_COARSE;
            fine <= START_FINE;
        end else begin
            coarse <= coarse_use;
            fine <= fine_use;
        end
    end

    // bus read
    always_comb begin
        case (bus_addr)
            3'd0: bus_rdata = {4'd0, inj_allowed, force_codes, force_band, enable};
            3'd1: bus_rdata = {3'd0, n_value};
            3'd2: bus_rdata = {4'd0, band_use};
            3'd3: bus_rdata = {4'd0, coarse_use};
            3'd4: bus_rdata = {2'd0, fine_use};
            3'd5: bus_rdata = {2'd0, ref_lost, cal_fail, locked, state_now};
            3'd6: bus_rdata = {4'd0, lock_windows};
            default: bus_rdata = {2'd0, steps_per_tap};
        endcase
    end

endmodule
