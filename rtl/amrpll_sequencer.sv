// Start-up sequencer: bias, oscillator, band search, gain measurement, release and tracking.
module amrpll_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       research_enable,
    input  logic       manual_enable,
    input  logic [3:0] manual_band,
    input  logic       trim_skip,
    input  logic       restart,
    input  logic       search_busy,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic [3:0] search_band,
    input  logic       gain_done,
    input  logic       gain_fail,
    input  logic       lock_lost,
    input  logic       freq_alarm,
    output logic       search_start,
    output logic       gain_start,
    output logic       trim_load,          // cp_trim takes the manual code
    output logic [3:0] band,
    output logic       bias_en,
    output logic       vco_en,
    output logic       vi_hold,
    output logic       cp_en,
    output logic [2:0] state_code
);

    localparam int BIAS_CYCLES = 64;       // bias and mirrors settle
    localparam int OSC_CYCLES  = 64;       // tank amplitude builds up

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

    state_t     state;
    logic [6:0] wait_cycles;
    logic       searching;            // search started and not yet finished
    logic       research;

    assign state_code = state;
    assign research   = research_enable && (lock_lost || freq_alarm);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= OFF;
            wait_cycles  <= '0;
            searching    <= 1'b0;
            search_start <= 1'b0;
            gain_start   <= 1'b0;
            trim_load    <= 1'b0;
            band         <= '0;
            bias_en      <= 1'b0;
            vco_en       <= 1'b0;
            vi_hold      <= 1'b1;
            cp_en        <= 1'b0;
        end else begin
            search_start <= 1'b0;
            gain_start   <= 1'b0;
            trim_load    <= 1'b0;

            // A restart reruns the search once the oscillator runs
            if (restart && state >= SEARCH) begin
                state     <= SEARCH;
                searching <= 1'b0;
                vi_hold   <= 1'b1;
                cp_en     <= 1'b0;
            end else begin
                case (state)
                    OFF: begin
                        bias_en     <= 1'b1;
                        wait_cycles <= '0;
                        state       <= BIAS;
                    end

                    BIAS: begin
                        wait_cycles <= wait_cycles + 1'b1;
                        if (wait_cycles == 7'(BIAS_CYCLES - 1)) begin
                            vco_en      <= 1'b1;
                            wait_cycles <= '0;
                            state       <= OSC;
                        end
                    end

                    OSC: begin
                        wait_cycles <= wait_cycles + 1'b1;
                        if (wait_cycles == 7'(OSC_CYCLES - 1)) begin
                            searching <= 1'b0;
                            state     <= SEARCH;
                        end
                    end

                    SEARCH: begin
                        vi_hold <= 1'b1;
                        cp_en   <= 1'b0;
                        if (manual_enable) begin
                            band      <= manual_band;
                            trim_load <= trim_skip;
                            vi_hold   <= 1'b0;
                            state     <= RELEASE;
                        end else if (!searching) begin
                            search_start <= 1'b1;
                            searching    <= 1'b1;
                        end else begin
                            if (search_busy || search_start) band <= search_band;
                            if (search_done) begin
                                band      <= search_band;
                                searching <= 1'b0;
                                if (search_fail) begin
                                    state <= FAIL;
                                end else if (trim_skip) begin
                                    trim_load <= 1'b1;
                                    vi_hold   <= 1'b0;
                                    state     <= RELEASE;
                                end else begin
                                    gain_start <= 1'b1;
                                    state      <= MEASURE;
                                end
                            end
                        end
                    end

                    // vi stays held and the pumps off while the leg steps vp
                    MEASURE: begin
                        if (gain_done) begin
                            if (gain_fail) begin
                                state <= FAIL;
                            end else begin
                                vi_hold <= 1'b0;
                                state   <= RELEASE;
                            end
                        end
                    end

                    // The pumps follow vi by one cycle so that the PFD starts from reset
                    RELEASE: begin
                        cp_en <= 1'b1;
                        state <= TRACK;
                    end

                    TRACK: begin
                        if (research) begin
                            vi_hold   <= 1'b1;
                            cp_en     <= 1'b0;
                            searching <= 1'b0;
                            state     <= SEARCH;
                        end
                    end

                    FAIL: ;

                    default: state <= OFF;
                endcase
            end
        end
    end

endmodule
