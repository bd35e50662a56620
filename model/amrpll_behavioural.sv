`timescale 1ps / 1fs
// Behavioural model of the amrpll clock synthesiser for chip-level simulation, not the design.
module amrpll #(
    // CALIBRATION RESULT, from the CI run of the closed loop at tt
    parameter logic [3:0]  KEPT_BAND       = 4'd7,
    parameter logic [7:0]  KEPT_ERROR      = 8'd3,      // counts of 1,024
    parameter logic        KEPT_FAST       = 1'b1,
    parameter logic [14:0] GAIN_DIFFERENCE = 15'd105,   // source count less sink count
    parameter logic [5:0]  GAIN_CODE       = 6'd29,     // trim table code of GAIN_DIFFERENCE

    // OUTPUT CLOCKS
    parameter int  MULTIPLY     = 16,
    parameter real OUTPUT_DELAY = 10.0                  // ps after the reference edge, below a sixty-fourth of its period
) (
    input  wire        vdd_osc,
    input  wire        vdd_div,
    input  wire        vdd_fb,
    input  wire        vdd_cp,
    input  wire        vdd_bias,
    input  wire        vss,
    input  wire        ref_clk,
    input  wire        rst_n,
    input  wire  [3:0] reg_addr,
    input  wire  [7:0] reg_wdata,
    input  wire        reg_we,
    output logic [7:0] reg_rdata,
    output logic       out_i_p,
    output logic       out_i_n,
    output logic       out_q_p,
    output logic       out_q_n,
    output logic       locked,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       freq_alarm,
    output logic       duty_alarm
);

    // SEQUENCE TIMING, in reference cycles
    // The search's start takes three cycles and each of its six steps ends on a decision cycle,
    // so it runs 3,177 cycles and not 4 x 272 + 2 x 1,040.
    localparam int BIAS_CYCLES    = 64;
    localparam int OSC_CYCLES     = 64;
    localparam int SETTLE_CYCLES  = 16;
    localparam int COARSE_CYCLES  = 256;
    localparam int FINE_CYCLES    = 1024;
    localparam int SEARCH_CYCLES  = 3 + 4 * (SETTLE_CYCLES + COARSE_CYCLES + 1) + 2 * (SETTLE_CYCLES + FINE_CYCLES + 1);
    localparam int LEG_CYCLES     = 256;
    localparam int WINDOW_CYCLES  = 16384;
    localparam int LOOKUP_CYCLES  = 63;
    localparam int MEASURE_CYCLES = 1 + 2 * (LEG_CYCLES + WINDOW_CYCLES) + LOOKUP_CYCLES + 2;
    localparam int QUALIFY_CYCLES = 768;
    localparam int BIN_CYCLES     = 64;

    // GAIN LIMITS of the trim table
    localparam logic [14:0] FAIL_ABOVE     = 15'd280;
    localparam logic [14:0] SATURATE_ABOVE = 15'd233;
    localparam logic [14:0] SATURATE_BELOW = 15'd65;
    localparam logic [14:0] FAIL_BELOW     = 15'd54;
    localparam logic [5:0]  MEASURE_CODE   = 6'd32;

    // REGISTER DEFAULTS
    localparam logic [7:0] THRESHOLD_DEFAULT   = 8'd3;
    localparam logic [7:0] FAIL_LIMIT_DEFAULT  = 8'd20;
    localparam logic [5:0] MANUAL_CODE_DEFAULT = 6'd30;

    typedef enum logic [2:0] {
        OFF     = 3'd0,
        BIAS    = 3'd1,
        OSC     = 3'd2,
        SEARCH  = 3'd3,
        RELEASE = 3'd4,
        TRACK   = 3'd5,
        FAIL    = 3'd6,
        MEASURE = 3'd7
    } state_t;

    logic        reset_stage;
    logic        reset_n;

    logic        research_enable;
    logic        manual_enable;
    logic        restart;
    logic [3:0]  manual_band;
    logic [7:0]  threshold;
    logic [7:0]  fail_limit;
    logic        trim_skip;
    logic [5:0]  manual_code;
    logic        alarm_sticky;
    logic        duty_sticky;
    logic [6:0]  difference_high;

    state_t      state;
    logic [15:0] timer;
    logic        vi_hold;
    logic        search_fail;
    logic        gain_fail;
    logic        trim_load;         // cp_trim takes the manual code
    logic [3:0]  kept_band;
    logic [7:0]  cal_error;
    logic        cal_error_fast;
    logic [14:0] difference;
    logic [5:0]  cp_trim;
    logic        saturated_low;
    logic        saturated_high;
    logic [9:0]  qualify;
    logic [5:0]  bin_cycle;

    assign cal_fail   = search_fail || gain_fail;
    assign duty_alarm = 1'b0;                           // the outputs run at 50%, so no slot trips

    // RESET, asserted at once and released on the second reference edge
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_stage <= 1'b0;
            reset_n     <= 1'b0;
        end else begin
            reset_stage <= 1'b1;
            reset_n     <= reset_stage;
        end
    end

    // REGISTER WRITES
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            research_enable <= 1'b0;
            manual_enable   <= 1'b0;
            restart         <= 1'b0;
            manual_band     <= '0;
            threshold       <= THRESHOLD_DEFAULT;
            fail_limit      <= FAIL_LIMIT_DEFAULT;
            trim_skip       <= 1'b0;
            manual_code     <= MANUAL_CODE_DEFAULT;
            alarm_sticky    <= 1'b0;
            duty_sticky     <= 1'b0;
        end else begin
            restart      <= 1'b0;
            alarm_sticky <= freq_alarm || (alarm_sticky && !(reg_we && reg_addr == 4'h2 && reg_wdata[4]));
            duty_sticky  <= duty_alarm || (duty_sticky && !(reg_we && reg_addr == 4'hC && reg_wdata[7]));

            if (reg_we) begin
                case (reg_addr)
                    4'h0: {restart, manual_enable, research_enable} <= reg_wdata[2:0];
                    4'h1: manual_band <= reg_wdata[3:0];
                    4'h3: threshold   <= reg_wdata;
                    4'h5: fail_limit  <= reg_wdata;
                    4'hB: {trim_skip, manual_code} <= reg_wdata[6:0];
                    default: ;
                endcase
            end
        end
    end

    // REGISTER READS, one cycle after the address
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            reg_rdata       <= '0;
            difference_high <= '0;
        end else begin
            if (reg_addr == 4'h8) difference_high <= difference[14:8];

            case (reg_addr)
                4'h0:    reg_rdata <= {6'b0, manual_enable, research_enable};
                4'h1:    reg_rdata <= {4'b0, manual_band};
                4'h2:    reg_rdata <= {state, alarm_sticky, freq_alarm, cal_fail, cal_done, locked};
                4'h3:    reg_rdata <= threshold;
                4'h4:    reg_rdata <= 8'd0;                 // the window always holds 1,024 edges
                4'h5:    reg_rdata <= fail_limit;
                4'h6:    reg_rdata <= {cal_error_fast, 3'b0, kept_band};
                4'h7:    reg_rdata <= cal_error;
                4'h8:    reg_rdata <= difference[7:0];
                4'h9:    reg_rdata <= {difference_high[6], difference_high};
                4'hA:    reg_rdata <= {saturated_high, saturated_low, cp_trim};
                4'hB:    reg_rdata <= {1'b0, trim_skip, manual_code};
                4'hC:    reg_rdata <= {duty_sticky, 2'b0, locked, duty_alarm, 3'b0};
                4'hD:    reg_rdata <= 8'd0;                 // both halves agree away from the thresholds
                default: reg_rdata <= '0;
            endcase
        end
    end

    // SEQUENCE AND CALIBRATION
    // The search and the measurement are timers that end on the parameters' result.
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            state          <= OFF;
            timer          <= '0;
            vi_hold        <= 1'b1;
            trim_load      <= 1'b0;
            cal_done       <= 1'b0;
            search_fail    <= 1'b0;
            gain_fail      <= 1'b0;
            kept_band      <= '0;
            cal_error      <= '0;
            cal_error_fast <= 1'b0;
            difference     <= '0;
            cp_trim        <= MANUAL_CODE_DEFAULT;
            saturated_low  <= 1'b0;
            saturated_high <= 1'b0;
        end else begin
            timer     <= timer + 1'b1;
            trim_load <= 1'b0;

            if (trim_load) begin
                cp_trim        <= manual_code;
                saturated_low  <= 1'b0;
                saturated_high <= 1'b0;
            end

            if (restart && state >= SEARCH) begin
                state     <= SEARCH;
                timer     <= '0;
                vi_hold   <= 1'b1;
                gain_fail <= 1'b0;
            end else begin
                case (state)
                    OFF: begin
                        timer <= '0;
                        state <= BIAS;
                    end

                    BIAS: if (timer == BIAS_CYCLES - 1) begin
                        timer <= '0;
                        state <= OSC;
                    end

                    OSC: if (timer == OSC_CYCLES - 1) begin
                        timer <= '0;
                        state <= SEARCH;
                    end

                    SEARCH: begin
                        vi_hold <= 1'b1;
                        if (manual_enable) begin
                            trim_load <= trim_skip;
                            vi_hold   <= 1'b0;
                            state     <= RELEASE;
                        end else begin
                            if (timer == 1) begin
                                cal_done    <= 1'b0;
                                search_fail <= 1'b0;
                                gain_fail   <= 1'b0;
                            end
                            if (timer == SEARCH_CYCLES - 2) begin
                                cal_error      <= KEPT_ERROR;
                                cal_error_fast <= KEPT_FAST;
                                search_fail    <= KEPT_ERROR > fail_limit;
                            end
                            if (timer == SEARCH_CYCLES - 1) begin
                                timer     <= '0;
                                kept_band <= KEPT_BAND;
                                if (search_fail) begin
                                    cal_done <= 1'b1;
                                    state    <= FAIL;
                                end else if (trim_skip) begin
                                    cal_done  <= 1'b1;
                                    trim_load <= 1'b1;
                                    vi_hold   <= 1'b0;
                                    state     <= RELEASE;
                                end else begin
                                    state <= MEASURE;
                                end
                            end
                        end
                    end

                    MEASURE: begin
                        if (timer == 0) begin
                            cp_trim        <= MEASURE_CODE;
                            saturated_low  <= 1'b0;
                            saturated_high <= 1'b0;
                        end
                        if (timer == MEASURE_CYCLES - LOOKUP_CYCLES - 3) difference <= GAIN_DIFFERENCE;
                        if (timer == MEASURE_CYCLES - 2) begin
                            cp_trim        <= GAIN_CODE;
                            gain_fail      <= GAIN_DIFFERENCE > FAIL_ABOVE || GAIN_DIFFERENCE < FAIL_BELOW;
                            saturated_low  <= GAIN_DIFFERENCE <= FAIL_ABOVE && GAIN_DIFFERENCE > SATURATE_ABOVE;
                            saturated_high <= GAIN_DIFFERENCE >= FAIL_BELOW && GAIN_DIFFERENCE < SATURATE_BELOW;
                        end
                        if (timer == MEASURE_CYCLES - 1) begin
                            cal_done <= 1'b1;
                            if (gain_fail) begin
                                state <= FAIL;
                            end else begin
                                vi_hold <= 1'b0;
                                state   <= RELEASE;
                            end
                        end
                    end

                    RELEASE: state <= TRACK;

                    TRACK: if (research_enable && freq_alarm) begin
                        timer   <= '0;
                        vi_hold <= 1'b1;
                        state   <= SEARCH;
                    end

                    default: ;
                endcase
            end
        end
    end

    // LOCK AND FREQUENCY MONITOR
    // The loop is ideal, so the window always holds exactly 1,024 edges and only a threshold
    // of 0 sets the alarm. Below 3 the alarm has no clear band and holds once set.
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            qualify    <= '0;
            locked     <= 1'b0;
            bin_cycle  <= '0;
            freq_alarm <= 1'b0;
        end else if (vi_hold) begin
            qualify    <= '0;
            locked     <= 1'b0;
            bin_cycle  <= '0;
            freq_alarm <= 1'b0;
        end else begin
            if (!locked) qualify <= qualify + 1'b1;
            if (qualify == QUALIFY_CYCLES - 1) locked <= 1'b1;

            bin_cycle <= bin_cycle + 1'b1;
            if (bin_cycle == BIN_CYCLES - 1) begin
                if (threshold == 8'd0)      freq_alarm <= 1'b1;
                else if (threshold >= 8'd3) freq_alarm <= 1'b0;
            end
        end
    end

    // OUTPUT CLOCKS
    // Each reference cycle is cut into four phases of every output period. The outputs run only
    // while locked, and OUTPUT_DELAY lets the edge that raises locked start them.
    realtime last_edge;
    realtime ref_period;
    realtime phase_time;

    initial begin
        last_edge  = 0.0;
        ref_period = 0.0;
        {out_i_p, out_i_n, out_q_p, out_q_n} = 4'b0000;
    end

    always @(posedge ref_clk) begin
        if (last_edge > 0.0) ref_period = $realtime - last_edge;
        last_edge = $realtime;
        #(OUTPUT_DELAY);
        if (locked && ref_period > 0.0) begin
            phase_time = ref_period / (4 * MULTIPLY);
            for (int phase = 0; phase < 4 * MULTIPLY; phase++) begin
                out_i_p = phase % 4 < 2;
                out_q_p = phase % 4 == 1 || phase % 4 == 2;
                out_i_n = !out_i_p;
                out_q_n = !out_q_p;
                if (phase < 4 * MULTIPLY - 1) #(phase_time);
            end
        end else begin
            {out_i_p, out_i_n, out_q_p, out_q_n} = 4'b0000;
        end
    end

endmodule
