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

    // observers
    integer lock_rises = 0, lock_falls = 0, fd_rises = 0;
    realtime fd_rise_at;
    always @(posedge lock) lock_rises = lock_rises + 1;
    always @(negedge lock) lock_falls = lock_falls + 1;
    always @(posedge en_fd) begin
        fd_rises = fd_rises + 1;
        fd_rise_at = $realtime;
    end

    // helpers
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

    // release timeout
    task automatic release_case(input string name, input integer period_ps,
                                input integer expected);
        integer cycles;
        div_period = longint'(period_ps) * 1000;
        start_case(99, 2, DIV_FREE);
        wait (cal_done === 1'b1);
        @(negedge ref_clk);
        cycles = 0;
        while (cal_fail !== 1'b1 && cycles < 400) begin
            @(negedge ref_clk);
            cycles = cycles + 1;
        end
        check(cycles == expected, $sformatf("%s: CAL_FAIL %0d cycles after CAL_DONE, expected %0d",
                                            name, cycles, expected));
        check(lock_rises == 0, {name, ": LOCK never asserted"});
        $display("case %s: CAL_FAIL %0d cycles after CAL_DONE", name, cycles);
    endtask

    // Comparator pulses in lock. A step shows on EN_FD 19.5 cycles after the comparator rises
    // at a falling REF edge: two synchroniser stages, 16 cycles of debounce, then the state
    // and the output registers.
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
                check(fd_rises == 1 && fd_rise_at - start == 19.5 * T_REF,
                      $sformatf("%s: band step %.1f cycles after the comparator rose, expected 19.5",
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

        // A window that ends off target 250 cycles after release fails, one at 249 does not.
        // DIV free-running at 19.7 ns (13 counts a window) ends the third window at 250, and
        // at 20.8 ns (12 counts) at 249, so that CAL_FAIL waits for the fourth at 333.
        release_case("release_timeout_250", 19700, 251);
        release_case("release_timeout_249", 20800, 334);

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
