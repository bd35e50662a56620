`timescale 1ps / 1fs

module behavioural_check;

    localparam real REF_PERIOD = 10000.0;                  // ps

    // FIGURES OF THE SEQUENCE, in reference cycles after rst_n rises
    localparam int RESET_CYCLES   = 3;                      // synchroniser and the off state
    localparam int BIAS_CYCLES    = 64;
    localparam int OSC_CYCLES     = 64;
    localparam int SEARCH_CYCLES  = 4 * 272 + 2 * 1040;
    localparam int MEASURE_CYCLES = 33346;
    localparam int RELEASE_CYCLE  = RESET_CYCLES + BIAS_CYCLES + OSC_CYCLES + SEARCH_CYCLES + MEASURE_CYCLES;
    localparam int LOCK_CYCLES    = 768;
    localparam int TOLERANCE      = 12;                     // search start and decision cycles
    localparam int LAST_CYCLE     = 100000;                 // watchdog, about twice the run

    // FEEDBACK CLOCK OF THE RTL
    // While vi is held the feedback runs at a rate set by the band and the leg, chosen so that the RTL
    // keeps the model's band, error and count difference: band 7 runs 3 counts of 1,024 fast, each band
    // step is 1.5%, and the leg adds 53 and takes 52 counts of 16,384. After the release it is the
    // reference itself, as in lock.
    localparam int  KEPT_BAND        = 7;
    localparam real KEPT_RATIO       = 1027.0 / 1024.0;
    localparam real BAND_STEP        = 0.015;
    localparam real SOURCE_COUNTS    = 53.0;
    localparam real SINK_COUNTS      = 52.0;

    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic [3:0] reg_addr  = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we    = 1'b0;

    logic [7:0] model_rdata;
    logic       model_locked, model_cal_done, model_cal_fail, model_freq_alarm, model_duty_alarm;
    logic       out_i_p, out_i_n, out_q_p, out_q_n;

    logic       fb_clk;
    logic       fb_free = 1'b0;
    logic       fb_follow = 1'b0;
    logic [7:0] rtl_rdata;
    logic       rtl_locked, rtl_cal_done, rtl_cal_fail, rtl_freq_alarm;
    logic [3:0] band;
    logic       bias_en, vco_en, vi_hold, cp_en;
    logic [5:0] cp_trim;
    logic [1:0] kv_step;
    logic       rtl_duty_alarm;
    logic [3:0] duty_sel;
    logic       duty_cmp = 1'b0;

    logic [3:0] address_read;
    int         cycle = 0;                                   // since rst_n rose
    int         mismatches = 0;
    int         failures = 0;

    // DESIGNS
    amrpll model (
        .vdd_osc(1'b1), .vdd_div(1'b1), .vdd_fb(1'b1), .vdd_cp(1'b1), .vdd_bias(1'b1), .vss(1'b0),
        .ref_clk(ref_clk), .rst_n(rst_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(model_rdata),
        .out_i_p(out_i_p), .out_i_n(out_i_n), .out_q_p(out_q_p), .out_q_n(out_q_n),
        .locked(model_locked), .cal_done(model_cal_done), .cal_fail(model_cal_fail),
        .freq_alarm(model_freq_alarm), .duty_alarm(model_duty_alarm)
    );

    amrpll_logic rtl (
        .ref_clk(ref_clk), .rst_n(rst_n), .fb_clk(fb_clk),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(rtl_rdata),
        .locked(rtl_locked), .cal_done(rtl_cal_done), .cal_fail(rtl_cal_fail), .freq_alarm(rtl_freq_alarm),
        .band(band), .bias_en(bias_en), .vco_en(vco_en), .vi_hold(vi_hold), .cp_en(cp_en),
        .duty_sel(duty_sel), .duty_cmp(duty_cmp), .duty_alarm(rtl_duty_alarm),
        .cp_trim(cp_trim), .kv_step(kv_step)
    );

    // CLOCKS
    always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

    function automatic real fb_period();
        real ratio;
        ratio = KEPT_RATIO + BAND_STEP * (KEPT_BAND - int'(band));
        if (kv_step == 2'b01) ratio += SOURCE_COUNTS / 16384.0;
        if (kv_step == 2'b10) ratio -= SINK_COUNTS / 16384.0;
        return REF_PERIOD / ratio;
    endfunction

    // Edge times are absolute, so the counts carry no rounding. The first edge sits off the
    // reference grid, so no edge meets a sampling edge.
    realtime fb_next = 3271.3;
    initial forever begin
        #(fb_next - $realtime) fb_free = 1'b1;
        #(fb_period() / 2.0) fb_free = 1'b0;
        fb_next = fb_next + fb_period();
    end

    // The change to the reference is made on its falling edge, to avoid a short pulse
    always @(negedge ref_clk) fb_follow <= !vi_hold;
    assign fb_clk = fb_follow ? ref_clk : fb_free;

    // DUTY COMPARATOR
    // All four outputs run at exactly 50%, under the high threshold and over the low one
    always @(posedge ref_clk) duty_cmp <= duty_sel[2] ^ duty_sel[3];

    // COMPARISON, every cycle
    always @(posedge ref_clk) address_read <= reg_addr;

    always @(posedge ref_clk) if (rst_n) cycle <= cycle + 1;

    task automatic mismatch(input string what, input int model_value, input int rtl_value);
        mismatches++;
        if (mismatches <= 20)
            $display("MISMATCH cycle %0d: %s model %0h rtl %0h", cycle, what, model_value, rtl_value);
    endtask

    always @(negedge ref_clk) begin
        if (model_locked !== rtl_locked) mismatch("locked", model_locked, rtl_locked);
        if (model_cal_done !== rtl_cal_done) mismatch("cal_done", model_cal_done, rtl_cal_done);
        if (model_cal_fail !== rtl_cal_fail) mismatch("cal_fail", model_cal_fail, rtl_cal_fail);
        if (model_freq_alarm !== rtl_freq_alarm) mismatch("freq_alarm", model_freq_alarm, rtl_freq_alarm);
        if (model_duty_alarm !== rtl_duty_alarm) mismatch("duty_alarm", model_duty_alarm, rtl_duty_alarm);
        if (model_rdata !== rtl_rdata) mismatch($sformatf("register %0h", address_read), model_rdata, rtl_rdata);
    end

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL cycle %0d: %s", cycle, what);
        end
    endtask

    // REGISTER TRAFFIC
    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge ref_clk);
        reg_we    = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [7:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        @(negedge ref_clk);
        data = model_rdata;
    endtask

    task automatic expect_register(input logic [3:0] address, input logic [7:0] expected);
        logic [7:0] data;
        read_register(address, data);
        check(data === expected, $sformatf("register %0h reads %0h, not %0h", address, data, expected));
    endtask

    task automatic read_every_address();
        logic [7:0] data;
        for (int address = 0; address < 16; address++) read_register(4'(address), data);
    endtask

    task automatic reset();
        @(negedge ref_clk);
        rst_n    = 1'b0;
        reg_addr = 4'h2;
        reg_we   = 1'b0;
        cycle    = 0;
        repeat (4) @(negedge ref_clk);
        rst_n = 1'b1;
    endtask

    task automatic wait_for_lock(input int limit);
        int waited = 0;
        while (!model_locked && waited < limit) begin
            @(negedge ref_clk);
            waited++;
        end
        check(model_locked, "no lock");
    endtask

    // SEQUENCE
    // STATUS is read on every cycle from the reset, so each state code is seen
    logic [2:0] codes [$];
    int         code_cycles [$];
    logic [2:0] start_codes [7] = '{3'd0, 3'd1, 3'd2, 3'd3, 3'd7, 3'd4, 3'd5};
    int         cal_done_cycle = -1;
    int         release_cycle  = -1;
    int         lock_cycle     = -1;

    task automatic record_start();
        logic [2:0] code;
        while (!model_locked) begin
            @(negedge ref_clk);
            code = model_rdata[7:5];
            if (codes.size() == 0 || code != codes[$]) begin
                codes.push_back(code);
                code_cycles.push_back(cycle);
            end
            if (model_cal_done && cal_done_cycle < 0) cal_done_cycle = cycle;
            if (!model.vi_hold && release_cycle < 0) release_cycle = cycle;
            if (cycle > RELEASE_CYCLE + 4 * LOCK_CYCLES) break;
        end
        if (model_locked) lock_cycle = cycle;
    endtask

    // OUTPUT CLOCKS
    int i_rises = 0;
    realtime i_rise;
    always @(posedge out_i_p) begin
        i_rises++;
        i_rise = $realtime;
    end

    task automatic check_outputs();
        int first;
        @(posedge ref_clk);
        first = i_rises;
        repeat (100) @(posedge ref_clk);
        check(i_rises - first == 1600, $sformatf("%0d rises of out_i_p in 100 reference cycles", i_rises - first));
        if (i_rises == first) return;
        @(posedge out_q_p);
        check($realtime - i_rise > 156.0 && $realtime - i_rise < 156.5,
              $sformatf("out_q_p rises %.2f ps after out_i_p", $realtime - i_rise));
        check(out_i_n === !out_i_p && out_q_n === !out_q_p, "the n outputs are not the complements");
    endtask

    logic [7:0] patterns [4] = '{8'hFF, 8'h00, 8'hA5, 8'h5A};

    initial begin
        #(REF_PERIOD * LAST_CYCLE);
        $fatal(1, "the run passed %0d reference cycles", LAST_CYCLE);
    end

    initial begin
        // START-UP
        reset();
        check({out_i_p, out_i_n, out_q_p, out_q_n} === 4'b0000, "outputs not low in reset");
        record_start();
        foreach (codes[index]) $display("state %0d from cycle %0d", codes[index], code_cycles[index]);
        $display("cal_done %0d, release %0d, locked %0d", cal_done_cycle, release_cycle, lock_cycle);
        check(codes.size() == 7, "not seven state codes");
        foreach (codes[index]) check(codes[index] == start_codes[index], "state codes out of order");
        check(cal_done_cycle >= 0 && cal_done_cycle < lock_cycle, "cal_done not before locked");
        check(release_cycle >= RELEASE_CYCLE - TOLERANCE && release_cycle <= RELEASE_CYCLE + TOLERANCE,
              $sformatf("release at cycle %0d, not %0d", release_cycle, RELEASE_CYCLE));
        check(lock_cycle - release_cycle >= LOCK_CYCLES - 2 && lock_cycle - release_cycle <= LOCK_CYCLES + 2,
              $sformatf("locked %0d cycles after the release", lock_cycle - release_cycle));
        check(!model_cal_fail && !model_freq_alarm && !model_duty_alarm, "an alarm in normal operation");
        check_outputs();

        // CALIBRATED REGISTERS
        repeat (400) @(negedge ref_clk);
        read_every_address();
        expect_register(4'h6, 8'h87);
        expect_register(4'h7, 8'd3);
        expect_register(4'h8, 8'd105);
        expect_register(4'h9, 8'd0);
        expect_register(4'hA, 8'd29);
        expect_register(4'hC, 8'h10);
        expect_register(4'hD, 8'd0);

        // WRITE 1 TO CLEAR
        // A threshold of 0 sets the alarm, a clear written while it is high holds the sticky bit,
        // and the default threshold clears the alarm at the next bin
        write_register(4'h3, 8'd0);
        repeat (70) @(negedge ref_clk);
        expect_register(4'h2, 8'hBB);
        write_register(4'h2, 8'h10);
        expect_register(4'h2, 8'hBB);
        write_register(4'h3, 8'd3);
        repeat (70) @(negedge ref_clk);
        expect_register(4'h2, 8'hB3);
        write_register(4'h2, 8'h10);
        expect_register(4'h2, 8'hA3);
        write_register(4'hC, 8'h80);
        expect_register(4'hC, 8'h10);

        // RESTART WITH MANUAL BAND AND CODE
        write_register(4'h1, 8'd5);
        write_register(4'hB, 8'h68);
        write_register(4'h0, 8'h06);
        repeat (4) @(negedge ref_clk);
        check(!model_locked, "locked through a restart");
        wait_for_lock(LOCK_CYCLES + 10);
        expect_register(4'hA, 8'h28);
        expect_register(4'h0, 8'h02);
        expect_register(4'h1, 8'h05);

        // REGISTER MAP AFTER RESET
        reset();
        read_every_address();
        expect_register(4'h0, 8'h00);
        expect_register(4'h3, 8'd3);
        expect_register(4'h5, 8'd20);
        expect_register(4'hA, 8'd30);
        expect_register(4'hB, 8'd30);

        // READ AND WRITE
        // CONTROL goes first and is cleared again within the oscillator start, before the
        // manual band bit can act
        foreach (patterns[index]) begin
            write_register(4'h0, patterns[index]);
            expect_register(4'h0, patterns[index] & 8'h03);
        end
        write_register(4'h0, 8'h00);
        check(model.state < 3'd3, "CONTROL was still written in the search");

        foreach (patterns[index]) begin
            write_register(4'h1, patterns[index]);
            expect_register(4'h1, patterns[index] & 8'h0F);
            write_register(4'h3, patterns[index]);
            expect_register(4'h3, patterns[index]);
            write_register(4'h5, patterns[index]);
            expect_register(4'h5, patterns[index]);
            write_register(4'hB, patterns[index]);
            expect_register(4'hB, patterns[index] & 8'h7F);
        end
        write_register(4'h3, 8'd3);
        write_register(4'h5, 8'd20);

        // SKIPPED MEASUREMENT WITH A MANUAL CODE
        write_register(4'hB, 8'h40 | 8'd12);
        reg_addr = 4'h2;
        wait_for_lock(RELEASE_CYCLE);
        expect_register(4'hA, 8'd12);
        expect_register(4'h9, 8'd0);

        // RE-SEARCH ON AN ALARM
        write_register(4'h0, 8'h01);
        write_register(4'h3, 8'd0);
        repeat (70) @(negedge ref_clk);
        check(!model_locked, "no re-search on the alarm");
        write_register(4'h3, 8'd3);
        wait_for_lock(RELEASE_CYCLE);

        // A SEARCH THAT FAILS
        write_register(4'h0, 8'h00);
        write_register(4'h2, 8'h10);
        write_register(4'h5, 8'd2);
        write_register(4'h0, 8'h04);
        repeat (SEARCH_CYCLES + 20) @(negedge ref_clk);
        expect_register(4'h2, 8'hC6);
        check(model_cal_fail, "no cal_fail with the kept error over the limit");

        $display("behavioural_mismatches = %0d", mismatches);
        $display("behavioural_failures = %0d", failures);
        if (mismatches != 0 || failures != 0) $fatal(1, "the behavioural model does not follow the RTL");
        $finish;
    end

endmodule
