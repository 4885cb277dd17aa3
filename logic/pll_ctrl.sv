`timescale 1ns / 1ps

// Control logic of the PLL, clocked by REF. After reset it powers the bias and the regulator,
// precharges VCTRL and sets the band bits most significant first by counting CNTCLK against 16
// reference cycles, then keeps whichever of the last band and the next slower one counts nearer
// 4N. It releases the loop, asserts LOCK once a 64-cycle DIV window is exact, in phase and free of
// frequency-detector pulses, and falls back or restarts when later windows count wrong. A pulse
// ends the window it lands in and a new one starts, and an acquisition that times out is retried
// once from the precharge before it ends in CAL_FAIL.
// While locked it follows slow drift by stepping the band one code toward the middle of the
// control window whenever a debounced comparator reports VCTRL near one of its edges, dithering
// between the two bands with a rising share of the new one so that the loop sees a ramp.
module pll_ctrl #(
    parameter int BAND_BITS        = 5,
    parameter int BIAS_CYCLES      = 8,
    parameter int PRECHARGE_CYCLES = 50,
    parameter int SETTLE_CYCLES    = 2,
    parameter int SEARCH_WINDOW    = 16,
    parameter int LOCK_WINDOW      = 64,
    parameter int ACK_TIMEOUT      = 32,
    parameter int RELEASE_TIMEOUT  = 250,
    parameter int RETRIES          = 1,
    parameter int END_LIMIT_PCT    = 10,
    parameter int N_RESET          = 20,
    parameter int DEBOUNCE_CYCLES  = 16,
    parameter int TRACK_GLIDE      = 512,
    parameter int TRACK_HOLD       = 768
) (
    input  logic                 ref_clk,
    input  logic                 rst_n,
    input  logic                 cntclk,
    input  logic                 div,
    input  logic                 fd_up,
    input  logic                 fd_dn,
    input  logic                 reg_write,
    input  logic [1:0]           reg_addr,
    input  logic [7:0]           reg_wdata,
    input  logic                 vctrl_hi, vctrl_lo,
    output logic [BAND_BITS+3:0] reg_rdata,
    output logic                 en_bias, en_reg, pre, en_pd, en_fd, cnten,
    output logic [BAND_BITS-1:0] band,
    output logic [3:0]           swallow,
    output logic                 lock, los, cal_done, cal_fail
);

    localparam int COUNT_BITS = 8;
    localparam int BIT_INDEX_BITS = $clog2(BAND_BITS + 1);
    localparam int RETRY_BITS = RETRIES > 0 ? $clog2(RETRIES + 1) : 1;
    localparam logic [BAND_BITS-1:0] BAND_LAST = '1;

    localparam logic [1:0] ADDR_CTRL = 2'd0;
    localparam logic [1:0] ADDR_NDIV = 2'd1;
    localparam logic [1:0] ADDR_BAND_SET = 2'd2;

    typedef enum logic [3:0] {
        ST_OFF,
        ST_BIAS,
        ST_PRECHARGE,
        ST_SEARCH_SETTLE,
        ST_SEARCH_COUNT,
        ST_PAIR_SETTLE,
        ST_PAIR_COUNT,
        ST_CHOOSE,
        ST_ACQUIRE,
        ST_LOCKED,
        ST_RELOCK,
        ST_FAIL
    } state_t;

    typedef enum logic [1:0] {
        MEASURE_IDLE,
        MEASURE_WINDOW,
        MEASURE_WAIT
    } measure_state_t;

    // reset release, REF domain
    logic rst_ref_n;
    pll_ctrl_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(rst_ref_n));

    // registers
    logic [4:0]           ndiv;
    logic [BAND_BITS-1:0] band_set;
    logic                 fd_force, band_override;
    logic                 ndiv_legal, restart_request;

    assign ndiv_legal = reg_wdata >= 8'd16 && reg_wdata <= 8'd24;
    assign restart_request = reg_write && ((reg_addr == ADDR_CTRL && reg_wdata[0])
                                           || (reg_addr == ADDR_NDIV && ndiv_legal));

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            ndiv <= 5'(N_RESET);
            band_set <= '0;
            fd_force <= 1'b0;
            band_override <= 1'b0;
        end else if (reg_write) begin
            case (reg_addr)
                ADDR_CTRL: {band_override, fd_force} <= reg_wdata[2:1];
                ADDR_NDIV: if (ndiv_legal) ndiv <= reg_wdata[4:0];
                ADDR_BAND_SET: band_set <= reg_wdata[BAND_BITS-1:0];
                default: ;
            endcase
        end
    end

    always_comb begin
        reg_rdata = '0;
        case (reg_addr)
            ADDR_CTRL: reg_rdata[2:1] = {band_override, fd_force};
            ADDR_NDIV: reg_rdata[4:0] = ndiv;
            ADDR_BAND_SET: reg_rdata[BAND_BITS-1:0] = band_set;
            default: reg_rdata = {lock, los, cal_done, cal_fail, band};
        endcase
    end

    // counters in the CNTCLK and DIV domains
    logic                  window_request, use_cnt, use_div;
    logic                  window_cnt, window_div;
    logic [COUNT_BITS-1:0] cnt_count, div_count;
    logic                  cnt_ack, div_ack, cnt_phase_miss;

    // Windows open and close on REF's falling edge. In lock DIV rises with REF, so its edges then
    // sit half a period away from every window boundary and jitter cannot move one across.
    always_ff @(negedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            window_cnt <= 1'b0;
            window_div <= 1'b0;
        end else begin
            window_cnt <= window_request && use_cnt;
            window_div <= window_request && use_div;
        end
    end

    pll_ctrl_window_counter #(.WIDTH(COUNT_BITS), .PHASE_CHECK(1'b1)) cnt_counter (
        .clk(cntclk), .rst_n(rst_n), .window(window_cnt), .ref_clk(ref_clk), .div(div),
        .count(cnt_count), .ack(cnt_ack), .phase_miss(cnt_phase_miss)
    );

    pll_ctrl_window_counter #(.WIDTH(COUNT_BITS), .PHASE_CHECK(1'b0)) div_counter (
        .clk(div), .rst_n(rst_n), .window(window_div), .ref_clk(ref_clk), .div(1'b0),
        .count(div_count), .ack(div_ack), .phase_miss()
    );

    // frequency-detector pulse catchers
    logic fd_clear, catch_rst_n, up_seen, dn_seen, fd_seen;

    assign catch_rst_n = rst_n && !fd_clear;

    always_ff @(posedge fd_up or negedge catch_rst_n)
        if (!catch_rst_n) up_seen <= 1'b0;
        else up_seen <= 1'b1;

    always_ff @(posedge fd_dn or negedge catch_rst_n)
        if (!catch_rst_n) dn_seen <= 1'b0;
        else dn_seen <= 1'b1;

    pll_ctrl_sync2 fd_sync (.clk(ref_clk), .rst_n(rst_ref_n), .d(up_seen || dn_seen), .q(fd_seen));

    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) fd_clear <= 1'b0;
        else fd_clear <= fd_seen;

    // measurement: one window, then the handshake
    measure_state_t        measure_state;
    logic                  measure_start, measure_done;
    logic [6:0]            measure_cycles, measure_timer;
    logic                  pulse_ends_window, window_cut;
    logic                  cnt_ack_ref, div_ack_ref;
    logic                  cnt_ack_low, div_ack_low, cnt_got, div_got;
    logic [COUNT_BITS-1:0] cnt_result, div_result;
    logic                  phase_miss_result, fd_pulse_result;

    logic                  cnt_take, div_take;

    assign cnt_take = !cnt_got && cnt_ack_ref && cnt_ack_low;
    assign div_take = !div_got && div_ack_ref && div_ack_low;

    pll_ctrl_sync2 cnt_ack_sync (.clk(ref_clk), .rst_n(rst_ref_n), .d(cnt_ack), .q(cnt_ack_ref));
    pll_ctrl_sync2 div_ack_sync (.clk(ref_clk), .rst_n(rst_ref_n), .d(div_ack), .q(div_ack_ref));

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            measure_state <= MEASURE_IDLE;
            measure_timer <= '0;
            measure_done <= 1'b0;
            window_request <= 1'b0;
            cnt_ack_low <= 1'b0;
            div_ack_low <= 1'b0;
            cnt_got <= 1'b0;
            div_got <= 1'b0;
            cnt_result <= '0;
            div_result <= '0;
            phase_miss_result <= 1'b0;
            fd_pulse_result <= 1'b0;
            window_cut <= 1'b0;
        end else if (restart_request) begin
            measure_state <= MEASURE_IDLE;
            measure_done <= 1'b0;
            window_request <= 1'b0;
            window_cut <= 1'b0;
        end else begin
            measure_done <= 1'b0;
            cnt_ack_low <= cnt_ack_low || !cnt_ack_ref;
            div_ack_low <= div_ack_low || !div_ack_ref;
            fd_pulse_result <= fd_pulse_result || fd_seen;

            case (measure_state)
                MEASURE_IDLE:
                    if (measure_start || window_cut) begin
                        window_request <= 1'b1;
                        measure_timer <= measure_cycles - 1'b1;
                        cnt_ack_low <= 1'b0;
                        div_ack_low <= 1'b0;
                        cnt_got <= !use_cnt;
                        div_got <= !use_div;
                        cnt_result <= '0;
                        div_result <= '0;
                        phase_miss_result <= use_cnt;
                        fd_pulse_result <= 1'b0;
                        window_cut <= 1'b0;
                        measure_state <= MEASURE_WINDOW;
                    end

                // A pulse while the loop pulls in closes the window at once, and once the
                // handshake is over a new window starts without a result for the sequencer.
                MEASURE_WINDOW:
                    if (measure_timer == '0 || (fd_seen && pulse_ends_window)) begin
                        window_request <= 1'b0;
                        window_cut <= measure_timer != '0;
                        measure_timer <= 7'(ACK_TIMEOUT - 1);
                        measure_state <= MEASURE_WAIT;
                    end else begin
                        measure_timer <= measure_timer - 1'b1;
                    end

                // An acknowledge counts only after it was seen low in this window, so a counter
                // whose clock stopped cannot hand over its previous result.
                MEASURE_WAIT: begin
                    if (cnt_take) begin
                        cnt_got <= 1'b1;
                        cnt_result <= cnt_count;
                        phase_miss_result <= cnt_phase_miss;
                    end
                    if (div_take) begin
                        div_got <= 1'b1;
                        div_result <= div_count;
                    end
                    if (((cnt_got || cnt_take) && (div_got || div_take))
                        || measure_timer == '0) begin
                        measure_done <= !window_cut;
                        measure_state <= MEASURE_IDLE;
                    end else begin
                        measure_timer <= measure_timer - 1'b1;
                    end
                end

                default: measure_state <= MEASURE_IDLE;
            endcase
        end
    end

    // VCTRL comparators, synchronised and debounced
    logic vctrl_hi_sync, vctrl_lo_sync, vctrl_hi_steady, vctrl_lo_steady;

    pll_ctrl_sync2 hi_sync (.clk(ref_clk), .rst_n(rst_ref_n), .d(vctrl_hi), .q(vctrl_hi_sync));
    pll_ctrl_sync2 lo_sync (.clk(ref_clk), .rst_n(rst_ref_n), .d(vctrl_lo), .q(vctrl_lo_sync));

    pll_ctrl_debounce #(.CYCLES(DEBOUNCE_CYCLES)) hi_filter (
        .clk(ref_clk), .rst_n(rst_ref_n), .d(vctrl_hi_sync), .q(vctrl_hi_steady)
    );

    pll_ctrl_debounce #(.CYCLES(DEBOUNCE_CYCLES)) lo_filter (
        .clk(ref_clk), .rst_n(rst_ref_n), .d(vctrl_lo_sync), .q(vctrl_lo_steady)
    );

    // sequence
    state_t                    state;
    logic [7:0]                timer;
    logic [8:0]                release_timer;
    logic [RETRY_BITS-1:0]     retries_left;
    logic                      timed_out;
    logic [BIT_INDEX_BITS-1:0] search_bit;
    logic [BAND_BITS-1:0]      band_kept, band_trial, band_c;
    logic [COUNT_BITS-1:0]     count_c, count_next;
    logic                      pair_full, second_miss;
    logic                      los_flag, done_flag, fail_flag;
    logic [COUNT_BITS-1:0]     target;
    logic                      too_fast, on_target, window_good, limit_exceeded;
    logic [COUNT_BITS-1:0]     distance_c, distance_next, distance_pick;
    logic                      pick_next;
    logic [11:0]               track_timer, glide_elapsed, glide_sum;
    logic [BAND_BITS-1:0]      band_from;
    logic                      gliding, glide_new;
    logic                      track_armed_hi, track_armed_lo, window_spoiled;
    logic                      step_faster, step_slower;

    assign target = COUNT_BITS'({ndiv, 2'b00});
    assign too_fast = cnt_result > target;
    assign on_target = div_result == COUNT_BITS'(LOCK_WINDOW);
    assign window_good = on_target && !phase_miss_result && !fd_pulse_result;
    assign timed_out = release_timer >= 9'(RELEASE_TIMEOUT);

    // Once the timeout has passed, windows run to their end again so that their count can be
    // judged. A loop whose detector never stops firing would otherwise never fail.
    assign pulse_ends_window = (state == ST_ACQUIRE || state == ST_RELOCK) && !timed_out;

    assign distance_c = count_c > target ? count_c - target : target - count_c;
    assign distance_next = count_next > target ? count_next - target : target - count_next;
    assign pick_next = pair_full && distance_next < distance_c;
    assign distance_pick = pick_next ? distance_next : distance_c;
    assign limit_exceeded = 16'(distance_pick) * 16'd100 > 16'(target) * 16'(END_LIMIT_PCT);

    // During the glide the new band is used in a share of cycles that rises from 0 to 1, spread
    // by a first-order accumulator, so the ring's mean frequency ramps over TRACK_GLIDE cycles.
    assign glide_elapsed = 12'(TRACK_HOLD - 1) - track_timer;
    assign gliding = state == ST_LOCKED && track_timer != '0
                     && glide_elapsed < 12'(TRACK_GLIDE);

    // After a step each comparator must be seen low before it can step the band again. One stuck
    // high then steps the band once and no further, and a loop that overshoots past the other
    // comparator while it settles on the new band does not step straight back.
    assign step_faster = state == ST_LOCKED && track_timer == '0 && !band_override
                         && vctrl_hi_steady && !vctrl_lo_steady && track_armed_hi
                         && band_trial != '0;
    assign step_slower = state == ST_LOCKED && track_timer == '0 && !band_override
                         && vctrl_lo_steady && !vctrl_hi_steady && track_armed_lo
                         && band_trial != BAND_LAST;

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state <= ST_OFF;
            timer <= '0;
            release_timer <= '0;
            retries_left <= RETRY_BITS'(RETRIES);
            search_bit <= '0;
            band_kept <= '0;
            band_trial <= '0;
            band_c <= '0;
            count_c <= '0;
            count_next <= '0;
            pair_full <= 1'b0;
            second_miss <= 1'b0;
            measure_start <= 1'b0;
            measure_cycles <= '0;
            use_cnt <= 1'b0;
            use_div <= 1'b0;
            los_flag <= 1'b0;
            done_flag <= 1'b0;
            fail_flag <= 1'b0;
            track_timer <= '0;
            track_armed_hi <= 1'b0;
            track_armed_lo <= 1'b0;
            window_spoiled <= 1'b0;
            band_from <= '0;
            glide_sum <= '0;
            glide_new <= 1'b1;
        end else if (restart_request && state != ST_OFF && state != ST_BIAS) begin
            state <= ST_PRECHARGE;
            timer <= '0;
            retries_left <= RETRY_BITS'(RETRIES);
            measure_start <= 1'b0;
            band_trial <= '0;
            los_flag <= 1'b0;
            done_flag <= 1'b0;
            fail_flag <= 1'b0;
            track_timer <= '0;
            window_spoiled <= 1'b0;
            glide_new <= 1'b1;
        end else begin
            measure_start <= 1'b0;
            if (release_timer != '1) release_timer <= release_timer + 1'b1;
            if (track_timer != '0) track_timer <= track_timer - 1'b1;
            if (!vctrl_hi_steady) track_armed_hi <= 1'b1;
            if (!vctrl_lo_steady) track_armed_lo <= 1'b1;
            if (!gliding) begin
                glide_new <= 1'b1;
            end else if (glide_sum + glide_elapsed >= 12'(TRACK_GLIDE)) begin
                glide_sum <= glide_sum + glide_elapsed - 12'(TRACK_GLIDE);
                glide_new <= 1'b1;
            end else begin
                glide_sum <= glide_sum + glide_elapsed;
                glide_new <= 1'b0;
            end

            case (state)
                ST_OFF: begin
                    timer <= '0;
                    state <= ST_BIAS;
                end

                ST_BIAS:
                    if (timer == 8'(BIAS_CYCLES - 1)) begin
                        timer <= '0;
                        state <= ST_PRECHARGE;
                    end else begin
                        timer <= timer + 1'b1;
                    end

                ST_PRECHARGE: begin
                    los_flag <= 1'b0;
                    done_flag <= 1'b0;
                    fail_flag <= 1'b0;
                    second_miss <= 1'b0;
                    if (timer == 8'(PRECHARGE_CYCLES - 1)) begin
                        timer <= '0;
                        if (band_override) begin
                            band_trial <= band_set;
                            done_flag <= 1'b1;
                            release_timer <= '0;
                            state <= ST_ACQUIRE;
                        end else begin
                            search_bit <= BIT_INDEX_BITS'(BAND_BITS - 1);
                            band_kept <= '0;
                            band_trial <= BAND_BITS'(1) << (BAND_BITS - 1);
                            state <= ST_SEARCH_SETTLE;
                        end
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                ST_SEARCH_SETTLE, ST_PAIR_SETTLE:
                    if (timer == 8'(SETTLE_CYCLES - 1)) begin
                        timer <= '0;
                        measure_start <= 1'b1;
                        measure_cycles <= 7'(SEARCH_WINDOW);
                        use_cnt <= 1'b1;
                        use_div <= 1'b0;
                        if (state == ST_SEARCH_SETTLE) state <= ST_SEARCH_COUNT;
                        else state <= ST_PAIR_COUNT;
                    end else begin
                        timer <= timer + 1'b1;
                    end

                // Too fast means more capacitance is needed, so the trial bit stays set.
                ST_SEARCH_COUNT:
                    if (measure_done) begin
                        if (search_bit != '0) begin
                            band_kept <= too_fast ? band_trial : band_kept;
                            band_trial <= (too_fast ? band_trial : band_kept)
                                          | (BAND_BITS'(1) << (search_bit - 1'b1));
                            search_bit <= search_bit - 1'b1;
                            state <= ST_SEARCH_SETTLE;
                        end else if (too_fast) begin
                            band_c <= band_trial;
                            count_c <= cnt_result;
                            pair_full <= band_trial != BAND_LAST;
                            if (band_trial != BAND_LAST) begin
                                band_trial <= band_trial + 1'b1;
                                state <= ST_PAIR_SETTLE;
                            end else begin
                                state <= ST_CHOOSE;
                            end
                        end else begin
                            band_c <= band_kept;
                            count_next <= cnt_result;
                            pair_full <= 1'b1;
                            band_trial <= band_kept;
                            state <= ST_PAIR_SETTLE;
                        end
                    end

                ST_PAIR_COUNT:
                    if (measure_done) begin
                        if (band_trial == band_c) count_c <= cnt_result;
                        else count_next <= cnt_result;
                        state <= ST_CHOOSE;
                    end

                ST_CHOOSE: begin
                    band_trial <= pick_next ? band_c + 1'b1 : band_c;
                    done_flag <= 1'b1;
                    release_timer <= '0;
                    if (limit_exceeded) begin
                        fail_flag <= 1'b1;
                        state <= ST_FAIL;
                    end else begin
                        state <= ST_ACQUIRE;
                    end
                end

                // A window that saw a band step is not judged, and none starts until the loop
                // has had TRACK_HOLD cycles to settle on the new band.
                ST_ACQUIRE, ST_RELOCK, ST_LOCKED:
                    if (measure_done) begin
                        if (state != ST_LOCKED && window_good) begin
                            los_flag <= 1'b0;
                            second_miss <= 1'b0;
                            retries_left <= RETRY_BITS'(RETRIES);
                            state <= ST_LOCKED;
                        end else if (state == ST_ACQUIRE) begin
                            // A slow acquisition can still lock from a fresh search, so a
                            // timeout restarts the sequence while a retry is left.
                            if (!on_target && timed_out) begin
                                if (retries_left != '0) begin
                                    retries_left <= retries_left - 1'b1;
                                    timer <= '0;
                                    band_trial <= '0;
                                    state <= ST_PRECHARGE;
                                end else begin
                                    fail_flag <= 1'b1;
                                    state <= ST_FAIL;
                                end
                            end
                        end else if (!on_target && !window_spoiled) begin
                            los_flag <= 1'b1;
                            second_miss <= 1'b1;
                            if (second_miss) begin
                                timer <= '0;
                                band_trial <= '0;
                                state <= ST_PRECHARGE;
                            end else begin
                                // relock gets its own timeout for windows cut by pulses
                                release_timer <= '0;
                                state <= ST_RELOCK;
                            end
                        end else begin
                            second_miss <= 1'b0;
                        end
                    end else if (step_faster || step_slower) begin
                        band_trial <= step_faster ? band_trial - 1'b1 : band_trial + 1'b1;
                        band_from <= band_trial;
                        glide_sum <= '0;
                        glide_new <= 1'b0;
                        track_armed_hi <= 1'b0;
                        track_armed_lo <= 1'b0;
                        track_timer <= 12'(TRACK_HOLD - 1);
                        window_spoiled <= 1'b1;
                    end else if (!measure_start && measure_state == MEASURE_IDLE
                                 && !window_cut && track_timer == '0) begin
                        measure_start <= 1'b1;
                        measure_cycles <= 7'(LOCK_WINDOW);
                        use_cnt <= state != ST_LOCKED;
                        use_div <= 1'b1;
                        window_spoiled <= 1'b0;
                    end

                ST_FAIL: ;

                default: state <= ST_OFF;
            endcase
        end
    end

    // outputs, registered so that the analog enables never glitch and the status agrees
    logic calibrating, released;

    assign calibrating = state == ST_PRECHARGE || state == ST_SEARCH_SETTLE
                         || state == ST_SEARCH_COUNT || state == ST_PAIR_SETTLE
                         || state == ST_PAIR_COUNT || state == ST_CHOOSE;
    assign released = state == ST_ACQUIRE || state == ST_LOCKED || state == ST_RELOCK
                      || state == ST_FAIL;

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            en_bias <= 1'b0;
            en_reg <= 1'b0;
            pre <= 1'b0;
            cnten <= 1'b0;
            lock <= 1'b0;
            los <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            band <= '0;
            swallow <= '0;
        end else begin
            en_bias <= state != ST_OFF;
            en_reg <= state != ST_OFF && state != ST_BIAS;
            pre <= calibrating;
            cnten <= calibrating || state == ST_ACQUIRE || state == ST_RELOCK;
            lock <= state == ST_LOCKED;
            los <= los_flag;
            cal_done <= done_flag;
            cal_fail <= fail_flag;
            band <= band_override ? band_set : (glide_new ? band_trial : band_from);
            swallow <= 4'(ndiv - 5'd16);
        end
    end

    // The detector enables change on REF's falling edge. Raised on the rising edge they would
    // arrive just after it, and the frequency detector would pair DIV with the next REF edge and
    // pump the wrong way until the phase slipped.
    always_ff @(negedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            en_pd <= 1'b0;
            en_fd <= 1'b0;
        end else begin
            en_pd <= released;
            // The frequency detector is back on through a band step's hold, because a step
            // of several percent saturates the sampling detector within a few cycles.
            en_fd <= released && (state != ST_LOCKED || fd_force || track_timer != '0);
        end
    end

endmodule


// Counts its clock's rising edges while the window is high and raises ack once the window has
// closed. The reset is asserted at once and released on this domain's own clock.
module pll_ctrl_window_counter #(
    parameter int WIDTH       = 8,
    parameter bit PHASE_CHECK = 1'b0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             window,
    input  logic             ref_clk,
    input  logic             div,
    output logic [WIDTH-1:0] count,
    output logic             ack,
    output logic             phase_miss
);

    logic local_rst_n, window_sync, window_last;

    pll_ctrl_reset_sync reset_release (.clk(clk), .rst_n(rst_n), .rst_n_sync(local_rst_n));
    pll_ctrl_sync2 window_stage (.clk(clk), .rst_n(local_rst_n), .d(window), .q(window_sync));

    always_ff @(posedge clk or negedge local_rst_n) begin
        if (!local_rst_n) begin
            window_last <= 1'b0;
            count <= '0;
            ack <= 1'b0;
        end else begin
            window_last <= window_sync;
            if (window_sync) begin
                ack <= 1'b0;
                if (!window_last) count <= WIDTH'(1);
                else if (count != '1) count <= count + 1'b1;
            end else if (window_last) begin
                ack <= 1'b1;
            end
        end
    end

    // Phase window: a REF or DIV edge must find its partner in the same or the next clock
    // cycle. With CNTCLK at N/4 times REF this rejects half a period of error at every N.
    generate
        if (PHASE_CHECK) begin : phase
            logic ref_sync, ref_last, div_sync, div_last, ref_wait, div_wait;
            logic ref_rise, div_rise;

            pll_ctrl_sync2 ref_stage (.clk(clk), .rst_n(local_rst_n), .d(ref_clk), .q(ref_sync));
            pll_ctrl_sync2 div_stage (.clk(clk), .rst_n(local_rst_n), .d(div), .q(div_sync));

            assign ref_rise = ref_sync && !ref_last;
            assign div_rise = div_sync && !div_last;

            always_ff @(posedge clk or negedge local_rst_n) begin
                if (!local_rst_n) begin
                    ref_last <= 1'b0;
                    div_last <= 1'b0;
                    ref_wait <= 1'b0;
                    div_wait <= 1'b0;
                    phase_miss <= 1'b0;
                end else begin
                    ref_last <= ref_sync;
                    div_last <= div_sync;
                    ref_wait <= ref_rise && !div_rise && !div_wait;
                    div_wait <= div_rise && !ref_rise && !ref_wait;
                    if (window_sync && !window_last)
                        phase_miss <= 1'b0;
                    else if (window_sync && ((ref_wait && !div_rise) || (div_wait && !ref_rise)))
                        phase_miss <= 1'b1;
                end
            end
        end else begin : no_phase
            assign phase_miss = 1'b0;
        end
    endgenerate

endmodule


module pll_ctrl_sync2 (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);

    logic stage;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {q, stage} <= 2'b00;
        else {q, stage} <= {stage, d};

endmodule


module pll_ctrl_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_n_sync
);

    logic stage;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_n_sync, stage} <= 2'b00;
        else {rst_n_sync, stage} <= {stage, 1'b1};

endmodule


// Follows d once it has held a new level for CYCLES clock cycles in a row.
module pll_ctrl_debounce #(
    parameter int CYCLES = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);

    logic [$clog2(CYCLES + 1)-1:0] count;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            q <= 1'b0;
            count <= '0;
        end else if (d == q) begin
            count <= '0;
        end else if (count == CYCLES - 1) begin
            q <= d;
            count <= '0;
        end else begin
            count <= count + 1'b1;
        end

endmodule
