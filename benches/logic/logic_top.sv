`timescale 1ps / 1ps
// amrpll_logic with clocks of its own for the spans where vi is held and the pumps are off.
module logic_top (
    input  logic       ref_clk,
    input  logic       fb_clk,
    input  logic       rst_n,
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

    // SET FROM PYTHON
    logic        free_run     = 1'b0;
    logic [31:0] epoch        = '0;     // counts the free spans
    logic [63:0] fb_next_fs   = '0;     // ideal time of the next feedback edge
    logic [63:0] fb_period_fs = 64'd10_000_000;
    logic [63:0] fb_stop_ps   = '1;     // no feedback edge from here on
    integer      jitter_ps    = 0;      // rms
    integer      seed         = 1;

    integer      duty_sel_strays = 0;   // changes of duty_sel off a rising edge of the reference

    logic        ref_free = 1'b0;
    logic        fb_free  = 1'b0;
    logic        ref_logic;
    logic [31:0] epoch_seen;
    logic [63:0] rise_ps;
    logic [63:0] ref_rise_ps = '0;

    assign ref_logic = ref_clk | ref_free;

    amrpll_logic control (
        .ref_clk(ref_logic), .rst_n(rst_n), .fb_clk(fb_clk | fb_free),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .locked(locked), .cal_done(cal_done), .cal_fail(cal_fail), .freq_alarm(freq_alarm),
        .band(band), .bias_en(bias_en), .vco_en(vco_en), .vi_hold(vi_hold), .cp_en(cp_en),
        .cp_trim(cp_trim), .kv_step(kv_step),
        .duty_sel(duty_sel), .duty_cmp(duty_cmp), .duty_alarm(duty_alarm)
    );

    // DUTY_SEL TIMING
    // The cell decides with the selection held through the cycle before each rising edge, and STA
    // only bounds a change made by that edge. In this zero-delay simulation such a change lands in
    // the edge's own time step, so any other change out of reset is counted.
    always @(posedge ref_logic) ref_rise_ps = $time;
    always @(duty_sel) if (rst_n === 1'b1 && $time != ref_rise_ps) duty_sel_strays = duty_sel_strays + 1;

    // REFERENCE
    // A cleared free_run ends the running cycle, so the reference stops low on a cycle boundary
    always begin
        wait (free_run);
        ref_free = 1'b1;
        #5000 ref_free = 1'b0;
        #5000;
    end

    // FEEDBACK
    // Edge times are kept in fs so that 16,384 periods add no rounding. An edge due at or after
    // fb_stop_ps, or left over from an earlier span, is not given, and fb_next_fs then still
    // holds it for the Python side.
    always begin
        wait (free_run);
        epoch_seen = epoch;
        rise_ps    = (fb_next_fs + 64'd500) / 64'd1000;
        if (jitter_ps != 0) rise_ps = rise_ps + 64'($signed($dist_normal(seed, 0, jitter_ps)));
        if (rise_ps > $time) #(rise_ps - $time);
        if (epoch_seen == epoch && $time < fb_stop_ps) begin
            fb_free    = 1'b1;
            fb_next_fs = fb_next_fs + fb_period_fs;
            #((fb_period_fs / 64'd2000)) fb_free = 1'b0;
        end else begin
            wait (!free_run || epoch != epoch_seen);
        end
    end

endmodule
