// Loop-gain measurement through the calibration leg on vp, and the pump trim it sets.
module amrpll_gain_measure (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,          // measure on the present band
    input  logic        abort,          // back to idle with the leg off
    input  logic        load,           // take manual_code without a measurement
    input  logic [5:0]  manual_code,
    input  logic [11:0] fb_edges,
    output logic [5:0]  cp_trim,
    output logic [1:0]  kv_step,        // 01 leg sources into vp, 10 leg sinks from it
    output logic        busy,
    output logic        done,           // one cycle at the end
    output logic        fail,
    output logic [14:0] difference,     // source count less sink count, signed
    output logic        saturated_low,
    output logic        saturated_high
);

    `include "amrpll_trim_table.svh"

    localparam logic [5:0] NOMINAL_CODE = 6'd30;
    localparam logic [5:0] LAST_INDEX   = 6'd62;

    // vp settles with R·Cr (about 12 ns) and the edge sampler lags by three cycles, but a step of
    // cp_trim also moves the pump reference, so the wait is given to that mirror's slower node.
    localparam int SETTLE_CYCLES = 256;

    typedef enum logic [2:0] {
        IDLE,
        SOURCE_SETTLE,
        SOURCE_COUNT,
        SINK_SETTLE,
        SINK_COUNT,
        LOOKUP,
        FINISH
    } state_t;

    state_t      state;
    logic [13:0] cycles;
    logic [14:0] count;                 // up at the source level, down at the sink level
    logic [5:0]  index;
    logic [5:0]  code;
    logic        negative;
    logic        above_fail;
    logic        below_fail;

    // LIMITS
    assign negative   = difference[14];
    assign above_fail = !negative && difference > CAL_FAIL_ABOVE;
    assign below_fail = negative || difference < CAL_FAIL_BELOW;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            cycles         <= '0;
            count          <= '0;
            index          <= '0;
            code           <= '0;
            cp_trim        <= NOMINAL_CODE;
            kv_step        <= 2'b00;
            busy           <= 1'b0;
            done           <= 1'b0;
            fail           <= 1'b0;
            difference     <= '0;
            saturated_low  <= 1'b0;
            saturated_high <= 1'b0;
        end else begin
            done <= 1'b0;

            if (abort) begin
                state   <= IDLE;
                kv_step <= 2'b00;
                busy    <= 1'b0;
                fail    <= 1'b0;
            end else if (start) begin
                state          <= SOURCE_SETTLE;
                cycles         <= '0;
                cp_trim        <= 6'(TRIM_MEASURE_CODE);
                kv_step        <= 2'b01;
                busy           <= 1'b1;
                fail           <= 1'b0;
                saturated_low  <= 1'b0;
                saturated_high <= 1'b0;
            end else if (load && !busy) begin
                cp_trim        <= manual_code;
                saturated_low  <= 1'b0;
                saturated_high <= 1'b0;
            end else begin
                case (state)
                    IDLE: ;

                    // SOURCE LEVEL
                    SOURCE_SETTLE: begin
                        cycles <= cycles + 1'b1;
                        if (cycles == 14'(SETTLE_CYCLES - 1)) begin
                            cycles <= '0;
                            count  <= '0;
                            state  <= SOURCE_COUNT;
                        end
                    end

                    SOURCE_COUNT: begin
                        cycles <= cycles + 1'b1;
                        count  <= count + 15'(fb_edges);
                        if (cycles == 14'(CAL_WINDOW - 1)) begin
                            cycles  <= '0;
                            kv_step <= 2'b10;
                            state   <= SINK_SETTLE;
                        end
                    end

                    // SINK LEVEL
                    // The count runs down from the source count and may wrap, which leaves the
                    // difference exact modulo 2^15.
                    SINK_SETTLE: begin
                        cycles <= cycles + 1'b1;
                        if (cycles == 14'(SETTLE_CYCLES - 1)) begin
                            cycles <= '0;
                            state  <= SINK_COUNT;
                        end
                    end

                    SINK_COUNT: begin
                        cycles <= cycles + 1'b1;
                        count  <= count - 15'(fb_edges);
                        if (cycles == 14'(CAL_WINDOW - 1)) begin
                            kv_step    <= 2'b00;
                            difference <= count - 15'(fb_edges);
                            index      <= '0;
                            code       <= '0;
                            state      <= LOOKUP;
                        end
                    end

                    // TABLE SEARCH
                    // The code is the number of thresholds that the difference does not exceed,
                    // one threshold a cycle. A negative difference is below every threshold.
                    LOOKUP: begin
                        if (negative || difference <= trim_threshold(index)) code <= code + 1'b1;
                        index <= index + 1'b1;
                        if (index == LAST_INDEX) state <= FINISH;
                    end

                    FINISH: begin
                        cp_trim        <= code;
                        fail           <= above_fail || below_fail;
                        saturated_low  <= !above_fail && difference > CAL_SATURATE_ABOVE;
                        saturated_high <= !below_fail && difference < CAL_SATURATE_BELOW;
                        busy           <= 1'b0;
                        done           <= 1'b1;
                        state          <= IDLE;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
