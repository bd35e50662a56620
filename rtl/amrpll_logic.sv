// Control logic of amrpll on the reference clock.
module amrpll_logic (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       locked,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       freq_alarm,
    output logic [3:0] band,
    output logic       bias_en,
    output logic       vco_en,
    output logic       vi_hold,
    output logic       cp_en,
    output logic [5:0] cp_trim,
    output logic [1:0] kv_step,
    output logic [3:0] duty_sel,
    input  logic       duty_cmp,
    output logic       duty_alarm
);

    logic        rst_n_ref;
    logic        rst_n_fb;
    logic [11:0] gray;
    logic [11:0] fb_edges;

    logic        research_enable;
    logic        manual_enable;
    logic        restart;
    logic [3:0]  manual_band;
    logic [7:0]  threshold;
    logic [7:0]  fail_limit;
    logic        trim_skip;
    logic [5:0]  manual_code;

    logic        search_start;
    logic        search_busy;
    logic        search_done;
    logic        search_fail;
    logic [3:0]  search_band;
    logic [7:0]  cal_error;
    logic        cal_error_fast;
    logic [3:0]  kept_band;
    logic        gain_start;
    logic        gain_done;
    logic        gain_fail;
    logic        trim_load;
    logic [14:0] difference;
    logic        saturated_low;
    logic        saturated_high;
    logic        lock_lost;
    logic [11:0] window;
    logic [2:0]  state_code;
    logic [1:0]  duty_output;
    logic        duty_high;
    logic [6:0]  duty_balance;

    // RESETS
    amrpll_reset_sync reset_ref (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(rst_n_ref));
    amrpll_reset_sync reset_fb  (.clk(fb_clk),  .rst_n(rst_n), .rst_n_sync(rst_n_fb));

    // FEEDBACK COUNT
    amrpll_gray_counter counter (.fb_clk(fb_clk), .rst_n(rst_n_fb), .gray(gray));

    amrpll_edge_sampler sampler (
        .ref_clk(ref_clk), .rst_n(rst_n_ref), .gray(gray), .fb_edges(fb_edges)
    );

    // SEQUENCE AND SEARCH
    amrpll_sequencer sequencer (
        .clk(ref_clk), .rst_n(rst_n_ref),
        .research_enable(research_enable), .manual_enable(manual_enable),
        .manual_band(manual_band), .trim_skip(trim_skip), .restart(restart),
        .search_busy(search_busy), .search_done(search_done), .search_fail(search_fail),
        .search_band(search_band), .gain_done(gain_done), .gain_fail(gain_fail),
        .lock_lost(lock_lost), .freq_alarm(freq_alarm),
        .search_start(search_start), .gain_start(gain_start), .trim_load(trim_load), .band(band),
        .bias_en(bias_en), .vco_en(vco_en), .vi_hold(vi_hold), .cp_en(cp_en),
        .state_code(state_code)
    );

    amrpll_band_search search (
        .clk(ref_clk), .rst_n(rst_n_ref), .start(search_start), .fb_edges(fb_edges),
        .fail_limit(fail_limit), .band(search_band), .busy(search_busy), .done(search_done),
        .fail(search_fail), .error(cal_error), .error_fast(cal_error_fast)
    );

    amrpll_gain_measure gain (
        .clk(ref_clk), .rst_n(rst_n_ref), .start(gain_start), .abort(search_start || restart),
        .load(trim_load), .manual_code(manual_code), .fb_edges(fb_edges),
        .cp_trim(cp_trim), .kv_step(kv_step), .busy(), .done(gain_done), .fail(gain_fail),
        .difference(difference), .saturated_low(saturated_low), .saturated_high(saturated_high)
    );

    // CALIBRATION STATUS
    // The sequencer reads trim_skip on the same cycle, so a skipped measurement ends here too
    always_ff @(posedge ref_clk or negedge rst_n_ref) begin
        if (!rst_n_ref) begin
            cal_done  <= 1'b0;
            kept_band <= '0;
        end else if (search_start) begin
            cal_done <= 1'b0;
        end else if (search_done) begin
            cal_done  <= search_fail || trim_skip;
            kept_band <= search_band;
        end else if (gain_done) begin
            cal_done <= 1'b1;
        end
    end

    assign cal_fail = search_fail || gain_fail;

    // LOCK AND MONITOR
    amrpll_lock_detect lock_detect (
        .clk(ref_clk), .rst_n(rst_n_ref), .active(!vi_hold), .fb_edges(fb_edges),
        .locked(locked), .lost(lock_lost)
    );

    amrpll_freq_monitor monitor (
        .clk(ref_clk), .rst_n(rst_n_ref), .active(!vi_hold), .fb_edges(fb_edges),
        .threshold(threshold), .alarm(freq_alarm), .window(window)
    );

    // DUTY CYCLE
    amrpll_duty_monitor duty_monitor (
        .clk(ref_clk), .rst_n(rst_n_ref), .active(locked), .duty_cmp(duty_cmp),
        .duty_sel(duty_sel), .alarm(duty_alarm), .trip_output(duty_output), .trip_high(duty_high),
        .balance(duty_balance)
    );

    // REGISTERS
    amrpll_registers registers (
        .clk(ref_clk), .rst_n(rst_n_ref),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .locked(locked), .cal_done(cal_done), .cal_fail(cal_fail), .freq_alarm(freq_alarm),
        .state_code(state_code), .window(window), .kept_band(kept_band),
        .cal_error(cal_error), .cal_error_fast(cal_error_fast), .difference(difference),
        .cp_trim(cp_trim), .saturated_low(saturated_low), .saturated_high(saturated_high),
        .duty_alarm(duty_alarm), .duty_output(duty_output), .duty_high(duty_high),
        .duty_balance(duty_balance),
        .research_enable(research_enable), .manual_enable(manual_enable), .restart(restart),
        .manual_band(manual_band), .threshold(threshold), .fail_limit(fail_limit),
        .trim_skip(trim_skip), .manual_code(manual_code)
    );

endmodule
