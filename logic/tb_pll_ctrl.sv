`timescale 1ns / 1fs

// Self-checking testbench of pll_ctrl around a behavioural model of the analog side
module tb_pll_ctrl;

    // reference and ring model
    localparam real T_REF = 4.0;
    localparam real F_BAND0 = 6.3;
    localparam real BAND_SLOPE = 0.028;
    localparam real KV = 0.5;
    localparam real V_PRESET = 0.35;
    localparam real V_LOW = 0.15;
    localparam real V_HIGH = 0.55;
    localparam real WINDOW_LOW = 0.20;
    localparam real WINDOW_HIGH = 0.50;

    // detectors and filter, per reference cycle
    localparam real T_LIN = 0.1;
    localparam real FD_THRESHOLD = 0.8;
    localparam real K_PROP = 0.1;
    localparam real K_INT = 0.004;
    localparam real K_FD = 0.003;

    // 200 ns after PRE rises, VCTRL is within 5 mV of the preset from a cold filter
    localparam real PRECHARGE_TAU = 35.0;

    // edge delays of DIV and CNTCLK behind the ring
    localparam real EDGE_DELAY = 0.010;

    // VCTRL comparators of the analog side
    localparam real COMPARE_HIGH = 0.45;
    localparam real COMPARE_LOW = 0.25;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cntclk, div, fd_up = 1'b0, fd_dn = 1'b0;
    logic       reg_write = 1'b0;
    logic [1:0] reg_addr = 2'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       vctrl_hi, vctrl_lo;
    logic [8:0] reg_rdata;
    logic       en_bias, en_reg, pre, en_pd, en_fd, cnten;
    logic [4:0] band;
    logic [3:0] swallow;
    logic       lock, los, cal_done, cal_fail;

    pll_ctrl dut (.*);

    always #(T_REF / 2) ref_clk = ~ref_clk;

    // case settings
    real    scale = 1.0;
    real    jitter = 0.0;
    logic   cntclk_dead = 1'b0;
    logic   freeze = 1'b0;
    logic   hi_stuck = 1'b0;
    integer seed = 1;

    // loop state
    real  v_int = V_PRESET;
    real  v_prop = 0.0;
    real  vctrl = V_PRESET;
    logic vco = 1'b0;
    logic div_ideal = 1'b0;
    logic cntclk_ideal = 1'b0;
    logic cnt_phase = 1'b0;
    logic div_jittered = 1'b0;
    logic cntclk_jittered = 1'b0;
    integer vco_count = 0;
    logic realign = 1'b0;
    real  realign_at = 0.0;

    integer failures = 0;
    real    case_start = 0.0;

    function automatic real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    function automatic real band_ghz(input integer code);
        return scale * F_BAND0 / (1.0 + BAND_SLOPE * code);
    endfunction

    function automatic integer divide_ratio();
        return 16 + swallow;
    endfunction

    function automatic real vco_ghz();
        if (freeze) return divide_ratio() / T_REF;
        return band_ghz(band) * (1.0 + KV * (vctrl - V_PRESET));
    endfunction

    function automatic real edge_delay();
        return EDGE_DELAY + jitter * $dist_uniform(seed, -1000, 1000) / 1000.0;
    endfunction

    // ring, DIV and CNTCLK
    task automatic vco_rise();
        integer ratio;
        ratio = divide_ratio();
        vco_count = vco_count >= ratio - 1 ? 0 : vco_count + 1;
        // DIV high for about 60% of its period
        if (vco_count == 0) div_ideal = 1'b1;
        if (vco_count == (ratio * 3 + 4) / 5) div_ideal = 1'b0;
        cnt_phase = ~cnt_phase;
        if (!cnten) cntclk_ideal = 1'b0;
        else if (cnt_phase) cntclk_ideal = ~cntclk_ideal;
    endtask

    initial begin
        forever begin
            if (!en_reg) begin
                vco = 1'b0;
                div_ideal = 1'b0;
                cntclk_ideal = 1'b0;
                vco_count = 0;
                wait (en_reg);
            end
            if (realign) begin
                #(realign_at - $realtime);
                realign = 1'b0;
                vco_count = -1;
                cnt_phase = 1'b0;
                cntclk_ideal = 1'b0;
                vco = 1'b1;
                vco_rise();
            end
            #(0.5 / vco_ghz());
            vco = ~vco;
            if (vco) vco_rise();
        end
    end

    always @(div_ideal) div_jittered <= #(edge_delay()) div_ideal;
    always @(cntclk_ideal) cntclk_jittered <= #(edge_delay()) cntclk_ideal;

    assign div = div_jittered;
    assign vctrl_hi = hi_stuck || vctrl > COMPARE_HIGH;
    assign vctrl_lo = vctrl < COMPARE_LOW;
    assign cntclk = cntclk_dead ? 1'b0 : cntclk_jittered;

    // detectors and filter
    logic up_pending = 1'b0, dn_pending = 1'b0;
    real  up_start, dn_start;
    real  pulse_width;
    event up_pulse, dn_pulse;

    task automatic detect(input real error);
        real limited, excess;
        if (freeze) return;
        if (en_pd) begin
            limited = clip(error, -T_LIN, T_LIN);
            v_int = v_int + K_INT * limited;
            v_prop = K_PROP * limited;
        end
        if (en_fd && (error > FD_THRESHOLD || error < -FD_THRESHOLD)) begin
            excess = clip(error, -T_REF, T_REF);
            excess = excess > 0 ? excess - FD_THRESHOLD : excess + FD_THRESHOLD;
            v_int = v_int + K_FD * excess;
            pulse_width = (excess > 0 ? excess : -excess) + 0.03;
            if (error > 0) -> up_pulse;
            else -> dn_pulse;
        end
        v_int = clip(v_int, V_LOW, V_HIGH);
        vctrl = clip(v_int + v_prop, V_LOW, V_HIGH);
    endtask

    always @(posedge ref_clk) begin
        if (pre || !(en_pd || en_fd)) begin
            up_pending = 1'b0;
            dn_pending = 1'b0;
        end else if (dn_pending) begin
            dn_pending = 1'b0;
            detect(dn_start - $realtime);
        end else if (!up_pending) begin
            up_pending = 1'b1;
            up_start = $realtime;
        end
    end

    always @(posedge div) begin
        if (pre || !(en_pd || en_fd)) begin
            up_pending = 1'b0;
            dn_pending = 1'b0;
        end else if (up_pending) begin
            up_pending = 1'b0;
            detect($realtime - up_start);
        end else if (!dn_pending) begin
            dn_pending = 1'b1;
            dn_start = $realtime;
        end
    end

    always @(up_pulse) begin
        fd_up = 1'b1;
        #(pulse_width) fd_up = 1'b0;
    end

    always @(dn_pulse) begin
        fd_dn = 1'b1;
        #(pulse_width) fd_dn = 1'b0;
    end

    // precharge buffer, settling from the filter's previous voltage
    always @(posedge ref_clk)
        if (pre) begin
            v_int = v_int + (V_PRESET - v_int) * (1.0 - $exp(-T_REF / PRECHARGE_TAU));
            v_prop = 0.0;
            vctrl = v_int;
        end

    // LOCK only with the loop released and calibration good. The enables change half a cycle
    // ahead of the status, so both are sampled on the falling edge, where they agree.
    always @(negedge ref_clk)
        if (lock === 1'b1)
            check(cal_fail === 1'b0 && pre === 1'b0 && en_pd === 1'b1 && cal_done === 1'b1,
                  "LOCK asserted while calibrating or failed");

    // every search count must see VCTRL at the preset
    always @(posedge dut.window_cnt)
        if (pre)
            check(vctrl > V_PRESET - 0.005 && vctrl < V_PRESET + 0.005,
                  "VCTRL within 5 mV of the preset when a search count starts");

    // observers
    integer lock_rises = 0, lock_falls = 0, los_rises = 0, pre_rises = 0;
    always @(posedge lock) lock_rises = lock_rises + 1;
    always @(negedge lock) lock_falls = lock_falls + 1;
    always @(posedge los) los_rises = los_rises + 1;
    always @(posedge pre) pre_rises = pre_rises + 1;

    // checks and helpers
    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            failures = failures + 1;
            $display("FAIL at %.1f ns: %s", $realtime, what);
        end
    endtask

    task automatic write_register(input logic [1:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_write = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [1:0] address, output logic [8:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        #1 data = reg_rdata;
    endtask

    task automatic start_case(input real ring_scale, input integer case_seed);
        rst_n = 1'b0;
        v_int = 0.0;
        v_prop = 0.0;
        vctrl = 0.0;
        scale = ring_scale;
        jitter = 0.002;
        cntclk_dead = 1'b0;
        freeze = 1'b0;
        hi_stuck = 1'b0;
        realign = 1'b0;
        seed = case_seed;
        repeat (3) @(negedge ref_clk);
        rst_n = 1'b1;
        case_start = $realtime;
        repeat (3) @(negedge ref_clk);
        lock_rises = 0;
        lock_falls = 0;
        los_rises = 0;
        pre_rises = 0;
    endtask

    task automatic wait_cycles(input integer cycles);
        repeat (cycles) @(posedge ref_clk);
    endtask

    task automatic wait_lock(input integer cycles, output integer waited);
        waited = 0;
        while (!lock && waited < cycles) begin
            @(posedge ref_clk);
            waited = waited + 1;
        end
    endtask

    task automatic wait_release(input integer cycles);
        integer waited;
        waited = 0;
        while (!cal_done && waited < cycles) begin
            @(posedge ref_clk);
            waited = waited + 1;
        end
    endtask

    // A chosen band passes if it counts no more than 2 counts further from 4N than the best
    // band does, because each count it compares can read up to one count off.
    function automatic real band_error(input integer code, input integer ratio);
        real error;
        error = 16.0 * band_ghz(code) - 4.0 * ratio;
        return error < 0 ? -error : error;
    endfunction

    function automatic logic band_acceptable(input integer code, input integer ratio);
        real best;
        best = 1.0e9;
        for (int b = 0; b < 32; b++)
            if (band_error(b, ratio) < best) best = band_error(b, ratio);
        return band_error(code, ratio) - best < 2.0;
    endfunction

    task automatic expect_lock(input string name, input integer ratio, input integer limit,
                               input logic in_window = 1'b1);
        integer waited;
        wait_lock(limit, waited);
        check(lock === 1'b1, {name, ": LOCK asserted"});
        check(cal_done === 1'b1 && cal_fail === 1'b0, {name, ": calibration done without failure"});
        check(band_acceptable(band, ratio), {name, ": band nearest the target"});
        check(swallow == ratio - 16, {name, ": swallow code is N - 16"});
        check(pre === 1'b0 && en_pd === 1'b1, {name, ": preset released, detector enabled"});
        wait_cycles(2);
        check(en_fd === 1'b0, {name, ": LOCK disables the frequency detector"});
        if (in_window)
            check(vctrl >= WINDOW_LOW && vctrl <= WINDOW_HIGH, {name, ": VCTRL in its window"});
        $display("case %s: N %0d, band %0d, VCTRL %.3f V, LOCK %.2f us after reset", name, ratio,
                 band, vctrl, ($realtime - case_start) / 1000.0);
    endtask

    task automatic expect_cal_fail(input string name, input integer limit);
        integer waited;
        waited = 0;
        while (!cal_fail && waited < limit) begin
            @(posedge ref_clk);
            waited = waited + 1;
        end
        check(cal_fail === 1'b1, {name, ": CAL_FAIL set"});
        wait_cycles(1000);
        check(lock_rises == 0 && lock === 1'b0, {name, ": LOCK never asserted"});
        check(cal_fail === 1'b1, {name, ": CAL_FAIL held"});
        $display("case %s: CAL_FAIL %.2f us after the start, band %0d", name,
                 ($realtime - case_start - 1000 * T_REF) / 1000.0, band);
    endtask

    // ring scale that puts the target a fraction of a step below band c
    function automatic real scale_between(input integer code, input integer ratio,
                                          input real fraction);
        real upper, lower;
        upper = F_BAND0 / (1.0 + BAND_SLOPE * code);
        lower = F_BAND0 / (1.0 + BAND_SLOPE * (code + 1));
        return ratio / T_REF / (upper - fraction * (upper - lower));
    endfunction

    // Ring drift, slow against the loop: the scale moves so that VCTRL would go from where the
    // loop holds it to v_end on the same band, linearly over the given cycles.
    task automatic drift_to(input real v_end, input integer cycles);
        real first, last;
        first = scale;
        last = scale * (1.0 + KV * (vctrl - V_PRESET)) / (1.0 + KV * (v_end - V_PRESET));
        for (int k = 1; k <= cycles; k++) begin
            scale = first + (last - first) * k / cycles;
            @(posedge ref_clk);
        end
    endtask

    task automatic expect_track(input string name, input real v_end, input integer steps);
        integer start_band;
        start_band = band;
        lock_falls = 0;
        los_rises = 0;
        pre_rises = 0;
        drift_to(v_end, 3000);
        wait_cycles(1000);
        check(band == start_band + steps, $sformatf("%s: band %0d to %0d, %0d steps expected",
                                                    name, start_band, band, steps));
        check(lock === 1'b1 && lock_falls == 0 && los_rises == 0 && pre_rises == 0,
              {name, ": LOCK held without LOS or restart"});
        check(vctrl >= WINDOW_LOW && vctrl <= WINDOW_HIGH, {name, ": VCTRL in its window"});
        $display("case %s: band %0d to %0d, VCTRL %.3f V", name, start_band, band, vctrl);
    endtask

    integer waited;
    logic [8:0] value;
    integer ratios[9] = '{17, 23, 19, 24, 16, 21, 18, 22, 20};
    integer band_before;
    real phase_offset;

    initial begin
        // nominal ratios
        foreach (ratios[i]) begin
            if (ratios[i] == 16 || ratios[i] == 20 || ratios[i] == 24) begin
                start_case(1.0, 10 + i);
                if (ratios[i] != 20) write_register(2'd1, 8'(ratios[i]));
                expect_lock($sformatf("N%0d", ratios[i]), ratios[i], 1500);
            end
        end

        // target beyond band 0's preset frequency, where 12% must fail at the end of the search
        start_case(24 / T_REF / 1.02 / F_BAND0, 21);
        write_register(2'd1, 8'd24);
        expect_lock("beyond_band0_2pct", 24, 1500);
        check(band == 0, "beyond_band0_2pct: band 0");

        start_case(24 / T_REF / 1.08 / F_BAND0, 22);
        write_register(2'd1, 8'd24);
        expect_lock("beyond_band0_8pct", 24, 1500, 1'b0);
        check(band == 0, "beyond_band0_8pct: band 0");

        start_case(24 / T_REF / 1.12 / F_BAND0, 23);
        write_register(2'd1, 8'd24);
        expect_cal_fail("beyond_band0_12pct", 300);

        start_case(16 / T_REF * 1.12 / (F_BAND0 / (1.0 + BAND_SLOPE * 31)), 24);
        write_register(2'd1, 8'd16);
        expect_cal_fail("beyond_band31_12pct", 300);

        // target 0.9 of a step below band c, where the steps are widest
        start_case(scale_between(1, 24, 0.9), 25);
        write_register(2'd1, 8'd24);
        expect_lock("step_0p9_below_c", 24, 1500);
        check(band == 2, "step_0p9_below_c: band c + 1 kept");

        start_case(scale_between(9, 20, 0.9), 26);
        expect_lock("step_0p9_below_c_n20", 20, 1500);

        // CNTCLK held low through and after reset
        start_case(1.0, 27);
        rst_n = 1'b0;
        cntclk_dead = 1'b1;
        wait_cycles(5);
        rst_n = 1'b1;
        expect_cal_fail("cntclk_dead", 3000);
        check(pre === 1'b0, "cntclk_dead: sequence ended, preset released");

        // CNTCLK stopping between two counts must not hand over a stale result
        start_case(1.0, 28);
        wait (pre === 1'b1);
        repeat (2) @(band);
        cntclk_dead = 1'b1;
        expect_cal_fail("cntclk_stops", 3000);

        // loss of lock: a short slow-down of the ring, then recovery
        start_case(1.0, 30);
        expect_lock("los_before", 20, 1500);
        band_before = band;
        scale = 0.95;
        wait_cycles(60);
        scale = 1.0;
        wait_cycles(1000);
        check(los_rises >= 1, "los_recovery: LOS asserted");
        check(lock === 1'b1 && los === 1'b0, "los_recovery: LOCK back, LOS cleared");
        check(pre_rises == 1, "los_recovery: no restart");
        $display("case los_recovery: LOS %0d times, LOCK %0d times, band %0d", los_rises,
                 lock_rises, band);

        // loss of lock beyond the tuning range restarts the sequence
        scale = 0.85;
        wait_cycles(3000);
        check(los_rises >= 2, "los_restart: LOS asserted");
        check(pre_rises >= 2, "los_restart: sequence restarted");
        check(lock === 1'b1 && band < band_before, "los_restart: locked again on a faster band");
        $display("case los_restart: band %0d to %0d, restarts %0d", band_before, band,
                 pre_rises - 1);

        // NDIV written during each step of the sequence
        for (int step = 0; step < 9; step++) begin
            start_case(1.0, 40 + step);
            wait (pre === 1'b1);
            wait_cycles(10);
            if (step >= 1 && step <= 6)
                repeat (step) @(band);
            else if (step == 7)
                wait (en_pd === 1'b1);
            else if (step == 8)
                wait_lock(1500, waited);
            wait_cycles(8);
            write_register(2'd1, 8'(ratios[step]));
            wait_cycles(3);
            check(pre === 1'b1 && cal_done === 1'b0 && lock === 1'b0,
                  $sformatf("ndiv_step%0d: NDIV write restarts", step));
            expect_lock($sformatf("ndiv_step%0d", step), ratios[step], 1500);
        end

        // refused NDIV values leave N and the lock alone
        start_case(1.0, 50);
        write_register(2'd1, 8'd23);
        expect_lock("ndiv_refused", 23, 1500);
        pre_rises = 0;
        write_register(2'd1, 8'd15);
        write_register(2'd1, 8'd25);
        write_register(2'd1, 8'd0);
        write_register(2'd1, 8'd255);
        read_register(2'd1, value);
        check(value == 9'd23, "ndiv_refused: NDIV still 23");
        check(swallow == 4'd7 && lock === 1'b1 && pre_rises == 0,
              "ndiv_refused: swallow, LOCK and sequence unchanged");

        // register read-back
        write_register(2'd2, 8'd13);
        write_register(2'd0, 8'b010);
        read_register(2'd2, value);
        check(value == 9'd13, "registers: BAND_SET reads back");
        read_register(2'd0, value);
        check(value == 9'b010, "registers: CTRL reads back fd_force");
        read_register(2'd3, value);
        check(value == {lock, los, cal_done, cal_fail, band}, "registers: STATUS matches outputs");
        wait_cycles(2);
        check(en_fd === 1'b1, "registers: fd_force keeps the frequency detector on in lock");

        // Band override skips the search. Band 13 is far from N = 23's band, so the acquisition
        // times out, is retried once and then ends in CAL_FAIL.
        write_register(2'd0, 8'b101);
        case_start = $realtime;
        pre_rises = 0;
        lock_rises = 0;
        wait_cycles(3);
        check(band == 13 && pre === 1'b1, "band_override: BAND_SET drives BAND");
        wait_cycles(60);
        check(band == 13 && cal_done === 1'b1, "band_override: no search");
        expect_cal_fail("band_override", 2000);
        check(pre_rises == 2 && band == 13, "band_override: one retry, still on band 13");

        // jitter around zero phase error, held in lock
        start_case(1.0, 60);
        jitter = 0.008;
        expect_lock("jitter", 20, 1500);
        pre_rises = 0;
        wait_cycles(5000);
        check(los_rises == 0 && pre_rises == 0 && lock === 1'b1,
              "jitter: no loss of lock and no restart over 20 us");

        // band tracking: drift across each edge of the window steps once toward the middle
        start_case(1.0, 80);
        expect_lock("track_high_lock", 20, 1500);
        expect_track("track_high", 0.48, -1);

        start_case(1.0, 81);
        expect_lock("track_low_lock", 20, 1500);
        expect_track("track_low", 0.22, 1);

        // no step past the end bands
        start_case(24 / T_REF / 1.02 / F_BAND0, 82);
        write_register(2'd1, 8'd24);
        expect_lock("track_band0_lock", 24, 1500);
        check(band == 0, "track_band0_lock: band 0");
        expect_track("track_band0", 0.48, 0);

        start_case(16 / T_REF * 1.02 / (F_BAND0 / (1.0 + BAND_SLOPE * 31)), 83);
        write_register(2'd1, 8'd16);
        expect_lock("track_band31_lock", 16, 1500);
        check(band == 31, "track_band31_lock: band 31");
        expect_track("track_band31", 0.22, 0);

        // a comparator stuck high steps the band once and no further
        start_case(1.0, 84);
        expect_lock("track_stuck_lock", 20, 1500);
        band_before = band;
        lock_falls = 0;
        hi_stuck = 1'b1;
        wait_cycles(5000);
        check(band == band_before - 1, $sformatf("track_stuck: band %0d to %0d, one step",
                                                 band_before, band));
        check(lock === 1'b1 && lock_falls == 0, "track_stuck: LOCK held");
        $display("case track_stuck: band %0d to %0d, VCTRL %.3f V", band_before, band, vctrl);

        // half a period of phase error, frequency exact, detectors idle
        for (int trial = 0; trial < 6; trial++) begin
            start_case(1.0, 70 + trial);
            if (trial >= 3) write_register(2'd1, 8'd16);
            wait_release(1000);
            @(posedge ref_clk);
            freeze = 1'b1;
            phase_offset = trial % 3 == 0 ? 0.5 : (trial % 3 == 1 ? 0.45 : 0.0);
            realign_at = $realtime + T_REF + phase_offset * T_REF;
            realign = 1'b1;
            wait_cycles(750);
            if (phase_offset > 0)
                check(lock_rises == 0 && cal_fail === 1'b0,
                      $sformatf("half_period_%0d: LOCK held off at %.2f of a period", trial,
                                phase_offset));
            else
                check(lock === 1'b1, $sformatf("half_period_%0d: LOCK in phase", trial));
        end

        $display("failures = %0d", failures);
        $finish;
    end

    // a hung run fails rather than ends
    initial begin
        #2.0e6;
        $display("FAIL: time limit reached");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
