`timescale 1ps/1ps
// amrpll_logic between the bridges of the closed-loop deck, started as right after a restart with manual band and code.
module loop_logic #(
    parameter int BAND          = 0,
    parameter int TRIM          = 30,       // trim code of the deck's pumps
    parameter int PRESET_PS     = 100,      // reset pulse before it, preset at it
    parameter int FIRST_EDGE_PS = 30000,    // first rising edge of ref_clk
    parameter int PERIOD_PS     = 10000
) (
    input  logic [0:1] digital_in,          // ref_clk, fb_clk
    output logic [0:5] digital_out          // vi_hold inverted, cp_en, band[0] to band[3]
);

    logic        rst_n;
    logic        ref_clk;
    logic        fb_clk;
    logic        vi_hold;
    logic        cp_en;
    logic [3:0]  band;
    logic        freq_alarm;
    logic        locked;
    logic [5:0]  cp_trim;
    logic [11:0] count_before;

    assign ref_clk = digital_in[0];
    assign fb_clk  = digital_in[1];

    amrpll_logic control (
        .ref_clk(ref_clk), .rst_n(rst_n), .fb_clk(fb_clk),
        .reg_addr(4'h0), .reg_wdata(8'h00), .reg_we(1'b0), .reg_rdata(),
        .locked(locked), .cal_done(), .cal_fail(), .freq_alarm(freq_alarm),
        .band(band), .bias_en(), .vco_en(), .vi_hold(vi_hold), .cp_en(cp_en),
        .cp_trim(cp_trim), .kv_step(),
        .duty_sel(), .duty_cmp(1'b0), .duty_alarm()
    );

    // d_cosim starts every output at 0 through the operating point, where vi must be held. vi_hold
    // therefore leaves inverted and the deck inverts it back.
    assign digital_out = {!vi_hold, cp_en, band[0], band[1], band[2], band[3]};

    // PRESET
    // The 128 start-up cycles are skipped the way .ic skips the analog start. The reset pulse defines
    // every flop, then the state after a restart with manual band and the measurement skipped is
    // deposited by force and release, each variable keeping its value until its flop is next clocked.
    initial begin
        rst_n = 1'b0;
        #(PRESET_PS / 2) rst_n = 1'b1;
        #(PRESET_PS - PRESET_PS / 2);

        force control.reset_ref.stage      = 1'b1;
        force control.reset_ref.rst_n_sync = 1'b1;
        force control.reset_fb.stage       = 1'b1;
        force control.reset_fb.rst_n_sync  = 1'b1;
        force control.registers.manual_enable = 1'b1;
        force control.registers.manual_band   = 4'(BAND);
        force control.registers.trim_skip     = 1'b1;
        force control.registers.manual_code   = 6'(TRIM);
        force control.gain.cp_trim            = 6'(TRIM);
        force control.sequencer.state     = control.sequencer.SEARCH;
        force control.sequencer.searching = 1'b0;
        force control.sequencer.band      = 4'(BAND);
        force control.sequencer.bias_en   = 1'b1;
        force control.sequencer.vco_en    = 1'b1;
        force control.sequencer.vi_hold   = 1'b1;
        force control.sequencer.cp_en     = 1'b0;
        #0;
        release control.reset_ref.stage;
        release control.reset_ref.rst_n_sync;
        release control.reset_fb.stage;
        release control.reset_fb.rst_n_sync;
        release control.registers.manual_enable;
        release control.registers.manual_band;
        release control.registers.trim_skip;
        release control.registers.manual_code;
        release control.gain.cp_trim;
        release control.sequencer.state;
        release control.sequencer.searching;
        release control.sequencer.band;
        release control.sequencer.bias_en;
        release control.sequencer.vco_en;
        release control.sequencer.vi_hold;
        release control.sequencer.cp_en;

        // The edge sampler gets the Gray samples, the last binary count and the registered edge count of
        // a running reference half a period before its first edge, one feedback edge a cycle as at lock,
        // so that the first counts after the release are not the whole count since time 0. Icarus
        // evaluates these right-hand sides once and says so when it compiles, which is what a deposit
        // needs.
        #(FIRST_EDGE_PS - PERIOD_PS / 2 - PRESET_PS);
        count_before = control.counter.count - 12'd1;
        force control.sampler.gray_meta   = control.gray;
        force control.sampler.gray_sync   = count_before ^ (count_before >> 1);
        force control.sampler.binary_last = count_before - 12'd1;
        force control.sampler.fb_edges    = 12'd1;
        #0;
        release control.sampler.gray_meta;
        release control.sampler.gray_sync;
        release control.sampler.binary_last;
        release control.sampler.fb_edges;
    end

    // REPORT
    // One line a reference cycle, after the cycle's updates
    always @(posedge ref_clk)
        $strobe("logic_cycle %0t %0d %b %b %0d %0d %b %b %0d", $time, control.sequencer.state, vi_hold, cp_en, band,
                control.lock_detect.count, freq_alarm, locked, cp_trim);

endmodule
