`timescale 1ns / 1fs

// Directed testbench of pll_ctrl at its count and cycle boundaries, with ideal CNTCLK and DIV
module tb_pll_ctrl_boundaries;

    localparam real T_REF = 4.0;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cntclk = 1'b0, div = 1'b0, fd_up = 1'b0, fd_dn = 1'b0;
    logic       reg_write = 1'b0;
    logic [1:0] reg_addr = 2'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       vctrl_hi = 1'b0, vctrl_lo = 1'b0;
    logic [8:0] reg_rdata;
    logic       en_bias, en_reg, pre, en_pd, en_fd, cnten;
    logic [4:0] band;
    logic [3:0] swallow;
    logic       lock, los, cal_done, cal_fail;

    pll_ctrl dut (.*);

    always #(T_REF / 2) ref_clk = ~ref_clk;

    integer failures = 0;

    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            failures = failures + 1;
            $display("FAIL at %.1f ns: %s", $realtime, what);
        end
    endtask

    // Times are kept in whole fs, so that each CNTCLK edge lands at an exact offset from the
    // last rate change and any 64 ns window holds exactly the set count.
    function automatic longint now_fs();
        return longint'($realtime * 1.0e6);
    endfunction

    task automatic wait_until_fs(input longint at);
        #((at - now_fs()) / 1.0e6);
    endtask

    // CNTCLK: counts[b] rising edges in 16 reference cycles on band b, gated by CNTEN
    integer counts[32];

    function automatic integer cntclk_rate();
        return cnten === 1'b1 ? counts[band] : 0;
    endfunction

    initial begin : cntclk_source
        longint base, toggle;
        integer rate;
        forever begin
            rate = cntclk_rate();
            if (rate == 0) begin
                cntclk = 1'b0;
                @(posedge ref_clk);
            end else begin
                // 1.337 ps keeps the edges off REF's edges
                base = now_fs() + 1337;
                toggle = 0;
                while (cntclk_rate() == rate) begin
                    toggle = toggle + 1;
                    wait_until_fs(base + toggle * 64'd32000000 / rate);
                    cntclk = toggle[0];
                end
            end
        end
    end

    // DIV: off, rising 10 ps after every REF edge, or free-running at div_period
    typedef enum logic [1:0] {DIV_OFF, DIV_LOCKED, DIV_FREE} div_mode_t;
    div_mode_t div_mode = DIV_OFF;
    longint    div_period = 0;

    initial begin : div_source
        longint base, toggle;
        forever begin
            case (div_mode)
                DIV_LOCKED: begin
                    @(posedge ref_clk);
                    #0.010 div = 1'b1;
                    #(T_REF / 2) div = 1'b0;
                end
                DIV_FREE: begin
                    base = now_fs();
                    toggle = 0;
                    while (div_mode == DIV_FREE) begin
                        toggle = toggle + 1;
                        wait_until_fs(base + toggle * div_period / 2);
                        div = toggle[0];
                    end
                end
                default: begin
                    div = 1'b0;
                    @(posedge ref_clk);
                end
            endcase
        end
    end

    // fd_up pulsing 1 ns after every rising REF edge
    logic fd_pulsing = 1'b0;
    always @(posedge ref_clk)
        if (fd_pulsing) begin
            #1.0 fd_up = 1'b1;
            #0.5 fd_up = 1'b0;
        end

    // observers
    integer lock_rises = 0, lock_falls = 0, fd_rises = 0, pre_rises = 0;
    realtime fd_rise_at;
    always @(posedge lock) lock_rises = lock_rises + 1;
    always @(negedge lock) lock_falls = lock_falls + 1;
    always @(posedge pre) pre_rises = pre_rises + 1;
    always @(posedge en_fd) begin
        fd_rises = fd_rises + 1;
        fd_rise_at = $realtime;
    end

    // Every change of EN_PD and EN_FD out of reset must come on a falling REF edge. The
    // falling edge's own process runs before the flip-flops' outputs change.
    realtime ref_fall_at = -1.0;
    integer  enable_changes = 0, enable_changes_off_edge = 0;
    always @(negedge ref_clk) ref_fall_at = $realtime;
    always @(en_pd or en_fd)
        if (rst_n === 1'b1) begin
            enable_changes = enable_changes + 1;
            if ($realtime != ref_fall_at) begin
                enable_changes_off_edge = enable_changes_off_edge + 1;
                $display("EN_PD %b, EN_FD %b changed at %.3f ns, off REF's falling edge", en_pd,
                         en_fd, $realtime);
            end
        end

    // helpers
    task automatic write_register(input logic [1:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_write = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_write = 1'b0;
    endtask

    task automatic set_counts(input integer first, input integer slope);
        for (int b = 0; b < 32; b++) counts[b] = first - slope * b;
    endtask

    // DIV is stopped for longer than its slowest half period first, so that a free-running DIV
    // always starts on the same REF edge whatever the case before it left.
    task automatic start_case(input integer first, input integer slope, input div_mode_t mode);
        rst_n = 1'b0;
        vctrl_hi = 1'b0;
        vctrl_lo = 1'b0;
        div_mode = DIV_OFF;
        set_counts(first, slope);
        repeat (10) @(negedge ref_clk);
        div_mode = mode;
        @(negedge ref_clk);
        lock_rises = 0;
        lock_falls = 0;
        pre_rises = 0;
        rst_n = 1'b1;
    endtask

    // Band codes shown while PRE is high, each new code once, up to the first cycle with
    // CAL_DONE set.
    task automatic record_search(output string codes);
        logic [4:0] last;
        codes = "";
        wait (pre === 1'b1);
        last = band;
        while (cal_done !== 1'b1) begin
            @(negedge ref_clk);
            if (band !== last) begin
                if (codes.len() == 0) codes = $sformatf("%0d", band);
                else codes = {codes, " ", $sformatf("%0d", band)};
                last = band;
            end
        end
    endtask

    task automatic search_case(input string name, input integer first, input integer slope,
                               input string expected, input logic fail_expected);
        string codes;
        start_case(first, slope, DIV_LOCKED);
        record_search(codes);
        check(codes == expected, $sformatf("%s: search bands %s, expected %s", name, codes,
                                           expected));
        check(cal_fail === fail_expected, $sformatf("%s: CAL_FAIL %b, expected %b", name,
                                                    cal_fail, fail_expected));
        $display("case %s: bands %s, CAL_FAIL %b", name, codes, cal_fail);
    endtask

    // Cycles from release (PRE low, CAL_DONE high) to the end of an acquisition that times out,
    // which is either a retry (PRE rises) or CAL_FAIL.
    task automatic time_out(output integer cycles, output logic retried);
        integer rises;
        wait (pre === 1'b0 && cal_done === 1'b1);
        rises = pre_rises;
        @(negedge ref_clk);
        cycles = 0;
        while (cal_fail !== 1'b1 && pre_rises == rises && cycles < 400) begin
            @(negedge ref_clk);
            cycles = cycles + 1;
        end
        retried = pre_rises != rises;
    endtask

    // release timeout, ending in a retry
    task automatic release_case(input string name, input integer period_ps,
                                input integer expected);
        integer cycles;
        logic retried;
        div_period = longint'(period_ps) * 1000;
        start_case(99, 2, DIV_FREE);
        time_out(cycles, retried);
        check(retried && cal_fail === 1'b0 && cycles == expected,
              $sformatf("%s: retry %b, CAL_FAIL %b, %0d cycles after CAL_DONE, expected a retry at %0d",
                        name, retried, cal_fail, cycles, expected));
        check(lock_rises == 0, {name, ": LOCK never asserted"});
        $display("case %s: retry %0d cycles after CAL_DONE", name, cycles);
    endtask

    // A second timeout in a row ends in CAL_FAIL, after a full new search.
    task automatic retry_fail_case(input string name);
        integer cycles;
        logic retried;
        string codes;
        wait (cal_done === 1'b0);
        record_search(codes);
        check(codes == "16 8 12 10 9 10 9", {name, ": new search bands ", codes});
        time_out(cycles, retried);
        check(!retried && cal_fail === 1'b1 && cycles >= 250 && cycles < 400,
              $sformatf("%s: retry %b, CAL_FAIL %b, %0d cycles after CAL_DONE", name, retried,
                        cal_fail, cycles));
        repeat (500) @(negedge ref_clk);
        check(lock_rises == 0 && pre_rises == 2 && cal_fail === 1'b1,
              {name, ": CAL_FAIL held, no LOCK and no further retry"});
        $display("case %s: bands %s, CAL_FAIL %0d cycles after CAL_DONE", name, codes, cycles);
    endtask

    // After a retry, a register restart or a good lock gives the next timeout its retry back.
    task automatic retry_restored_case(input string name, input logic by_lock);
        integer cycles;
        logic retried;
        div_period = 64'd19700000;
        start_case(99, 2, DIV_FREE);
        time_out(cycles, retried);
        check(retried, {name, ": first timeout retries"});
        if (by_lock) begin
            // lock, then DIV at 19.7 ns again, whose two wrong windows restart the sequence
            div_mode = DIV_LOCKED;
            wait (lock === 1'b1);
            div_mode = DIV_FREE;
            wait (pre === 1'b1);
        end else begin
            wait (pre === 1'b0 && cal_done === 1'b1);
            repeat (20) @(negedge ref_clk);
            write_register(2'd0, 8'b001);
            wait (pre === 1'b1);
        end
        time_out(cycles, retried);
        check(retried && cal_fail === 1'b0 && pre_rises == 4,
              $sformatf("%s: next timeout retries again (retry %b, CAL_FAIL %b, PRE %0d times)",
                        name, retried, cal_fail, pre_rises));
        $display("case %s: PRE %0d times, retry %b after %0d cycles", name, pre_rises, retried,
                 cycles);
    endtask

    // A detector that never stops firing still times out, because windows run to their end
    // again once the timeout has passed.
    task automatic pulsing_case(input string name);
        integer cycles;
        logic retried;
        div_period = 64'd19700000;
        start_case(99, 2, DIV_FREE);
        fd_pulsing = 1'b1;
        time_out(cycles, retried);
        fd_pulsing = 1'b0;
        check(retried && cycles > 250 + 64 && cycles < 400,
              $sformatf("%s: retry %b, %0d cycles after CAL_DONE", name, retried, cycles));
        $display("case %s: retry %0d cycles after CAL_DONE", name, cycles);
    endtask

    // Enables at release and at LOCK, from a falling REF edge. The first detector edge after
    // release is then REF's rising edge half a cycle later.
    task automatic enable_case(input string name);
        realtime pd_at, write_end;
        start_case(99, 2, DIV_LOCKED);
        wait (en_pd === 1'b1);
        pd_at = $realtime;
        check(pd_at == ref_fall_at && en_fd === 1'b1 && ref_clk === 1'b0,
              {name, ": EN_PD and EN_FD rise together on a falling REF edge"});
        wait (en_fd === 1'b0);
        check($realtime == ref_fall_at && en_pd === 1'b1,
              {name, ": EN_FD falls on a falling REF edge at LOCK"});
        wait (lock === 1'b1);
        @(negedge ref_clk);
        fd_rises = 0;
        write_register(2'd0, 8'b010);
        write_end = $realtime;
        repeat (3) @(negedge ref_clk);
        check(fd_rises == 1 && fd_rise_at == write_end,
              {name, ": fd_force raises EN_FD on the falling edge after the write"});
        write_register(2'd0, 8'b000);
        repeat (3) @(negedge ref_clk);
        check(en_fd === 1'b0, {name, ": fd_force cleared"});
        $display("case %s: EN_PD at %.1f ns, on a falling REF edge", name, pd_at);
    endtask

    // Frequency-detector pulses during the first lock window, each 1 ns after a rising REF
    // edge the given number of cycles after EN_PD rose. LOCK follows the last pulse by a clean
    // window and its handshakes.
    task automatic pulse_at(input integer cycles, output realtime edge_at);
        repeat (cycles) @(posedge ref_clk);
        edge_at = $realtime;
        #1.0 fd_up = 1'b1;
        #0.5 fd_up = 1'b0;
    endtask

    task automatic window_case(input string name, input integer first, input integer second,
                               input integer expected);
        realtime edge_at;
        integer cycles;
        start_case(99, 2, DIV_LOCKED);
        wait (en_pd === 1'b1);
        pulse_at(first, edge_at);
        if (second > first) pulse_at(second - first, edge_at);
        wait (lock === 1'b1);
        cycles = integer'(($realtime - edge_at) / T_REF);
        check($realtime - edge_at == cycles * T_REF && cycles == expected,
              $sformatf("%s: LOCK %.1f cycles after the last pulse's REF edge, expected %0d",
                        name, ($realtime - edge_at) / T_REF, expected));
        $display("case %s: LOCK %0d cycles after the last pulse's REF edge", name, cycles);
    endtask

    // The same in relock, after DIV lost three edges in a lock window
    task automatic relock_case(input string name, input integer expected);
        realtime edge_at;
        integer cycles;
        start_case(99, 2, DIV_LOCKED);
        wait (lock === 1'b1);
        repeat (20) @(negedge ref_clk);
        div_mode = DIV_OFF;
        repeat (3) @(negedge ref_clk);
        div_mode = DIV_LOCKED;
        wait (los === 1'b1);
        pulse_at(30, edge_at);
        wait (lock === 1'b1);
        cycles = integer'(($realtime - edge_at) / T_REF);
        check($realtime - edge_at == cycles * T_REF && cycles == expected && pre_rises == 1,
              $sformatf("%s: LOCK %.1f cycles after the pulse's REF edge, expected %0d",
                        name, ($realtime - edge_at) / T_REF, expected));
        $display("case %s: LOCK %0d cycles after the pulse's REF edge", name, cycles);
    endtask

    // Comparator pulses in lock. A step shows on EN_FD 19 cycles after the comparator rises
    // at a falling REF edge: two synchroniser stages, 16 cycles of debounce, the state
    // register, then EN_FD's own register on the next falling edge.
    task automatic comparator_pulse(input string name, input logic high_side,
                                    input integer cycles, input logic step_expected);
        realtime start;
        logic [4:0] band_before;
        band_before = band;
        fd_rises = 0;
        @(negedge ref_clk);
        start = $realtime;
        if (high_side) vctrl_hi = 1'b1;
        else vctrl_lo = 1'b1;
        repeat (cycles) @(negedge ref_clk);
        vctrl_hi = 1'b0;
        vctrl_lo = 1'b0;
        repeat (40) @(negedge ref_clk);
        if (step_expected) begin
            if (fd_rises == 0)
                check(1'b0, {name, ": no band step"});
            else
                check(fd_rises == 1 && fd_rise_at - start == 19.0 * T_REF,
                      $sformatf("%s: band step %.1f cycles after the comparator rose, expected 19",
                                name, (fd_rise_at - start) / T_REF));
            wait (en_fd === 1'b0);
            check(band == (high_side ? band_before - 1 : band_before + 1),
                  $sformatf("%s: band %0d to %0d", name, band_before, band));
        end else begin
            check(fd_rises == 0 && band == band_before,
                  $sformatf("%s: no band step (band %0d to %0d)", name, band_before, band));
        end
        check(lock === 1'b1 && lock_falls == 0, {name, ": LOCK held"});
        $display("case %s: %s high for %0d cycles, band %0d to %0d", name,
                 high_side ? "vctrl_hi" : "vctrl_lo", cycles, band_before, band);
    endtask

    initial begin
        // too fast means strictly above 4N = 80: a band counting 80 drops its bit
        search_case("too_fast_equal_first", 96, 1, "16 8 12 14 15 16", 1'b0);
        search_case("too_fast_equal_last", 95, 1, "16 8 12 14 15 14 15", 1'b0);

        // a tie between bands c and c + 1 keeps c, whichever of the two was counted last
        search_case("tie_c_counted_first", 99, 2, "16 8 12 10 9 10 9", 1'b0);
        search_case("tie_c_counted_last", 97, 2, "16 8 12 10 9 8", 1'b0);

        // 8 counts off 80 is exactly 10% and passes, 9 counts fails
        search_case("end_band31_8_counts", 119, 1, "16 24 28 30 31", 1'b0);
        search_case("end_band31_9_counts", 120, 1, "16 24 28 30 31", 1'b1);
        search_case("end_band0_8_counts", 72, 1, "16 8 4 2 1 0", 1'b0);
        search_case("end_band0_9_counts", 71, 1, "16 8 4 2 1 0", 1'b1);

        // A window that ends off target 250 cycles after release times out, one at 249 does
        // not. DIV free-running at 19.7 ns (13 counts a window) ends the third window at 250,
        // and at 20.8 ns (12 counts) at 249, so that the retry waits for the fourth at 333.
        release_case("release_timeout_250", 19700, 251);
        retry_fail_case("retry_then_fail");
        release_case("release_timeout_249", 20800, 334);
        retry_restored_case("retry_restored_by_restart", 1'b0);
        retry_restored_case("retry_restored_by_lock", 1'b1);
        pulsing_case("release_timeout_pulsing");

        // detector enables on REF's falling edge
        enable_case("enables_on_falling_edge");

        // A pulse restarts the window, so LOCK follows the pulse cycle by cycle.
        window_case("window_pulse_30", 30, 0, 82);
        window_case("window_pulse_31", 31, 0, 82);
        window_case("window_pulse_twice", 20, 60, 82);
        relock_case("relock_pulse", 82);

        // A comparator must hold for 16 cycles before the band steps. Each pair of pulses starts
        // 10 cycles after LOCK rises or a step's hold ends, which puts the step between the ends
        // of two lock windows. A window ending in the step's cycle would delay it by one.
        start_case(99, 2, DIV_LOCKED);
        wait (lock === 1'b1);
        lock_falls = 0;
        repeat (10) @(negedge ref_clk);
        comparator_pulse("debounce_hi_15", 1'b1, 15, 1'b0);
        comparator_pulse("debounce_hi_16", 1'b1, 16, 1'b1);
        repeat (10) @(negedge ref_clk);
        comparator_pulse("debounce_lo_15", 1'b0, 15, 1'b0);
        comparator_pulse("debounce_lo_16", 1'b0, 16, 1'b1);

        check(enable_changes > 20 && enable_changes_off_edge == 0,
              $sformatf("EN_PD and EN_FD changed %0d times, %0d of them off REF's falling edge",
                        enable_changes, enable_changes_off_edge));

        $display("failures = %0d", failures);
        $finish;
    end

    // a hung run fails rather than ends
    initial begin
        #2.0e5;
        $display("FAIL: time limit reached");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
