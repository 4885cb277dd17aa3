`timescale 1ns / 1ps

// Reset test of pll_ctrl: output bits left x or z after reset
module tb_pll_ctrl_reset;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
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

    always #2.0 ref_clk = ~ref_clk;

    // CNTCLK and DIV stay low until the second pass
    logic clocks_run = 1'b0;
    always #0.4 if (clocks_run) cntclk = ~cntclk;
    always #2.1 if (clocks_run) div = ~div;

    // one bit for each output bit, set once it was seen unknown
    logic [8:0] rdata_unknown [4];
    logic [18:0] outputs_unknown = '0;
    logic [18:0] outputs;

    assign outputs = {en_bias, en_reg, pre, en_pd, en_fd, cnten, band, swallow,
                      lock, los, cal_done, cal_fail};

    task automatic sample_registers();
        for (int address = 0; address < 4; address++) begin
            reg_addr = 2'(address);
            #0.1;
            for (int b = 0; b < 9; b++)
                if ($isunknown(reg_rdata[b])) rdata_unknown[address][b] = 1'b1;
        end
    endtask

    // Outputs are watched on every change from 1 ns after the reset falls, so a single
    // cycle of x between samples is not missed.
    logic watching = 1'b0;

    always @(outputs or watching)
        if (watching)
            for (int b = 0; b < 19; b++)
                if ($isunknown(outputs[b]) && !outputs_unknown[b]) begin
                    outputs_unknown[b] = 1'b1;
                    $display("output bit %0d unknown at %0t ps (%b)", b, $time, outputs);
                end

    always @(negedge ref_clk) if (watching) sample_registers();

    integer total;

    initial begin
        foreach (rdata_unknown[a]) rdata_unknown[a] = '0;

        // The reset falls after time zero, since only an edge clears flops whose clock is still.
        for (int pass = 0; pass < 2; pass++) begin
            watching = 1'b0;
            clocks_run = pass == 1;
            #3 rst_n = 1'b0;
            #1 watching = 1'b1;
            repeat (4) @(posedge ref_clk);
            @(negedge ref_clk) rst_n = 1'b1;
            repeat (2000) @(negedge ref_clk);
        end

        total = $countones(outputs_unknown);
        foreach (rdata_unknown[a]) total = total + $countones(rdata_unknown[a]);
        $display("reset_unknowns = %0d", total);
        $finish;
    end

endmodule
