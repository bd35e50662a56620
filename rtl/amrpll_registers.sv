// Register file on the reference clock.
module amrpll_registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,

    // Status in
    input  logic        locked,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        freq_alarm,
    input  logic [2:0]  state_code,
    input  logic [11:0] window,
    input  logic [3:0]  kept_band,
    input  logic [7:0]  cal_error,
    input  logic        cal_error_fast,
    input  logic [14:0] difference,
    input  logic [5:0]  cp_trim,
    input  logic        saturated_low,
    input  logic        saturated_high,
    input  logic        duty_alarm,
    input  logic [1:0]  duty_output,
    input  logic        duty_high,
    input  logic [6:0]  duty_balance,

    // Control out
    output logic        research_enable,
    output logic        manual_enable,
    output logic        restart,
    output logic [3:0]  manual_band,
    output logic [7:0]  threshold,
    output logic [7:0]  fail_limit,
    output logic        trim_skip,
    output logic [5:0]  manual_code
);

    // ADDRESS MAP
    localparam logic [3:0] CONTROL      = 4'h0;
    localparam logic [3:0] MANUAL_BAND  = 4'h1;
    localparam logic [3:0] STATUS       = 4'h2;
    localparam logic [3:0] THRESHOLD    = 4'h3;
    localparam logic [3:0] MONITOR      = 4'h4;
    localparam logic [3:0] FAIL_LIMIT   = 4'h5;
    localparam logic [3:0] KEPT_BAND    = 4'h6;
    localparam logic [3:0] CAL_ERROR    = 4'h7;
    localparam logic [3:0] GAIN_LOW     = 4'h8;
    localparam logic [3:0] GAIN_HIGH    = 4'h9;
    localparam logic [3:0] TRIM         = 4'hA;
    localparam logic [3:0] TRIM_CONTROL = 4'hB;
    localparam logic [3:0] DUTY_STATUS  = 4'hC;
    localparam logic [3:0] DUTY_CHECK   = 4'hD;

    localparam logic [7:0] THRESHOLD_DEFAULT = 8'd3;

    // The main varactor reaches about 3% either side of vmid and 1% is kept for drift,
    // so the kept band may be at most 2% off: 20 counts of 1,024 (0.098% each).
    localparam logic [7:0] FAIL_LIMIT_DEFAULT = 8'd20;

    localparam logic [5:0] MANUAL_CODE_DEFAULT = 6'd30;    // nominal pump current

    logic        alarm_sticky;
    logic [12:0] excess;
    logic [7:0]  monitor_count;
    logic        sticky_clear;
    logic        duty_sticky;
    logic        duty_sticky_clear;
    logic [6:0]  difference_high;      // taken with each read of the low byte

    assign sticky_clear      = reg_we && reg_addr == STATUS && reg_wdata[4];
    assign duty_sticky_clear = reg_we && reg_addr == DUTY_STATUS && reg_wdata[7];

    // The window is read as its excess over 1,024 in one signed byte, so that no
    // read can straddle a bin update
    assign excess        = {1'b0, window} - 13'd1024;
    assign monitor_count = ($signed(excess) > 13'sd127)  ? 8'sd127 :
                           ($signed(excess) < -13'sd128) ? -8'sd128 : excess[7:0];

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            research_enable <= 1'b0;
            manual_enable   <= 1'b0;
            restart         <= 1'b0;
            manual_band     <= '0;
            threshold       <= THRESHOLD_DEFAULT;
            fail_limit      <= FAIL_LIMIT_DEFAULT;
            alarm_sticky    <= 1'b0;
            duty_sticky     <= 1'b0;
            trim_skip       <= 1'b0;
            manual_code     <= MANUAL_CODE_DEFAULT;
        end else begin
            restart      <= 1'b0;
            alarm_sticky <= freq_alarm || (alarm_sticky && !sticky_clear);
            duty_sticky  <= duty_alarm || (duty_sticky && !duty_sticky_clear);

            if (reg_we) begin
                case (reg_addr)
                    CONTROL: begin
                        research_enable <= reg_wdata[0];
                        manual_enable   <= reg_wdata[1];
                        restart         <= reg_wdata[2];
                    end
                    MANUAL_BAND: manual_band <= reg_wdata[3:0];
                    THRESHOLD:   threshold   <= reg_wdata;
                    FAIL_LIMIT:  fail_limit  <= reg_wdata;
                    TRIM_CONTROL: begin
                        trim_skip   <= reg_wdata[6];
                        manual_code <= reg_wdata[5:0];
                    end
                    default: ;
                endcase
            end
        end
    end

    // READS, one cycle after the address
    // The high byte of the difference is read from the copy taken with the low byte, so that a
    // measurement ending between the two reads cannot mix two results.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata       <= '0;
            difference_high <= '0;
        end else begin
            if (reg_addr == GAIN_LOW) difference_high <= difference[14:8];

            case (reg_addr)
                CONTROL:      reg_rdata <= {6'b0, manual_enable, research_enable};
                MANUAL_BAND:  reg_rdata <= {4'b0, manual_band};
                STATUS:       reg_rdata <= {state_code, alarm_sticky, freq_alarm, cal_fail, cal_done, locked};
                THRESHOLD:    reg_rdata <= threshold;
                MONITOR:      reg_rdata <= monitor_count;
                FAIL_LIMIT:   reg_rdata <= fail_limit;
                KEPT_BAND:    reg_rdata <= {cal_error_fast, 3'b0, kept_band};
                CAL_ERROR:    reg_rdata <= cal_error;
                GAIN_LOW:     reg_rdata <= difference[7:0];
                GAIN_HIGH:    reg_rdata <= {difference_high[6], difference_high};
                TRIM:         reg_rdata <= {saturated_high, saturated_low, cp_trim};
                TRIM_CONTROL: reg_rdata <= {1'b0, trim_skip, manual_code};
                DUTY_STATUS:  reg_rdata <= {duty_sticky, 2'b0, locked, duty_alarm, duty_high, duty_output};
                DUTY_CHECK:   reg_rdata <= {duty_balance[6], duty_balance};
                default:      reg_rdata <= '0;
            endcase
        end
    end

endmodule
