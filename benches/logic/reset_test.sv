`timescale 1ns / 1ps

module reset_test;

    localparam int OUTPUT_BITS = 33;

    logic       ref_clk = 1'b0;
    logic       fb_clk  = 1'b0;
    logic       rst_n   = 1'b0;
    logic [3:0] reg_addr  = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we    = 1'b0;
    logic       duty_cmp  = 1'b0;

    logic [7:0] reg_rdata;
    logic       locked, cal_done, cal_fail, freq_alarm;
    logic [3:0] band;
    logic       bias_en, vco_en, vi_hold, cp_en;
    logic [5:0] cp_trim;
    logic [1:0] kv_step;
    logic [3:0] duty_sel;
    logic       duty_alarm;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;

    amrpll_logic dut (.*);

    assign outputs = {reg_rdata, locked, cal_done, cal_fail, freq_alarm, band,
                      bias_en, vco_en, vi_hold, cp_en, cp_trim, kv_step, duty_sel, duty_alarm};

    // CLOCKS
    // The feedback clock is slightly slow and starts at an odd phase, so its edges
    // wander across the reference cycle.
    always #5.0 ref_clk = ~ref_clk;
    initial begin
        #3.3;
        forever #5.03 fb_clk = ~fb_clk;
    end

    task automatic check();
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    endtask

    initial begin
        // IN RESET
        repeat (4) @(posedge ref_clk);
        repeat (4) begin
            @(negedge ref_clk);
            check();
        end

        // RELEASE AND READ BACK
        @(negedge ref_clk);
        rst_n = 1'b1;
        for (int cycle = 0; cycle < 400; cycle++) begin
            @(negedge ref_clk);
            reg_addr = 4'(cycle);
            check();
        end

        $display("reset_unknown_bits = %b", unknown);
        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
