// Binary band search by feedback edge counts, with a fine count of the two final candidates.
module amrpll_band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,          // restarts the search from any state
    input  logic [11:0] fb_edges,
    input  logic [7:0]  fail_limit,     // largest final error, counts of 1,024
    output logic [3:0]  band,
    output logic        busy,
    output logic        done,           // one cycle at the end
    output logic        fail,
    output logic [7:0]  error,          // final error of the kept band, counts of 1,024
    output logic        error_fast      // kept band runs above the target
);

    localparam int SETTLE_CYCLES = 16;
    localparam int COARSE_CYCLES = 256;
    localparam int FINE_CYCLES   = 1024;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        COUNT,
        DECIDE,
        FINE_SETTLE,
        FINE_COUNT,
        FINE_DECIDE
    } state_t;

    state_t      state;
    logic [10:0] cycles;
    logic [11:0] edges;
    logic [1:0]  bit_index;
    logic [3:0]  code;                  // bits decided so far
    logic        second;                // measuring the upper candidate
    logic [3:0]  first_band;
    logic [7:0]  first_error;
    logic        first_fast;

    logic [12:0] edges_sum;
    logic [11:0] edges_next;
    logic [11:0] fine_magnitude;
    logic        fine_fast;
    logic [7:0]  fine_error;

    // COUNT ACCUMULATION
    assign edges_sum  = {1'b0, edges} + {1'b0, fb_edges};
    assign edges_next = edges_sum[12] ? 12'hFFF : edges_sum[11:0];

    // FINE ERROR
    assign fine_fast      = edges > 12'(FINE_CYCLES);
    assign fine_magnitude = fine_fast ? edges - 12'(FINE_CYCLES) : 12'(FINE_CYCLES) - edges;
    assign fine_error     = (fine_magnitude > 12'd255) ? 8'd255 : fine_magnitude[7:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            cycles      <= '0;
            edges       <= '0;
            bit_index   <= 2'd3;
            code        <= '0;
            second      <= 1'b0;
            band        <= '0;
            busy        <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
            error       <= '0;
            error_fast  <= 1'b0;
            first_band  <= '0;
            first_error <= '0;
            first_fast  <= 1'b0;
        end else begin
            done <= 1'b0;

            if (start) begin
                state     <= SETTLE;
                cycles    <= '0;
                edges     <= '0;
                bit_index <= 2'd3;
                code      <= '0;
                second    <= 1'b0;
                band      <= 4'b1000;
                busy      <= 1'b1;
                fail      <= 1'b0;
            end else begin
                case (state)
                    IDLE: ;

                    // COARSE STEPS
                    SETTLE: begin
                        cycles <= cycles + 1'b1;
                        if (cycles == 11'(SETTLE_CYCLES - 1)) begin
                            cycles <= '0;
                            edges  <= '0;
                            state  <= COUNT;
                        end
                    end

                    COUNT: begin
                        cycles <= cycles + 1'b1;
                        edges  <= edges_next;
                        if (cycles == 11'(COARSE_CYCLES - 1)) state <= DECIDE;
                    end

                    // A fast count keeps the trial bit, because a higher code adds capacitance
                    DECIDE: begin
                        cycles <= '0;
                        if (bit_index == 2'd0) begin
                            code  <= (edges > 12'(COARSE_CYCLES)) ? band : code;
                            state <= FINE_SETTLE;
                            if (edges > 12'(COARSE_CYCLES)) band <= (band == 4'd15) ? 4'd14 : band;
                            else                            band <= (code == 4'd15) ? 4'd14 : code;
                        end else begin
                            code      <= (edges > 12'(COARSE_CYCLES)) ? band : code;
                            band      <= ((edges > 12'(COARSE_CYCLES)) ? band : code) | (4'b0100 >> (2'd3 - bit_index));
                            bit_index <= bit_index - 1'b1;
                            state     <= SETTLE;
                        end
                    end

                    // FINE CANDIDATES
                    FINE_SETTLE: begin
                        cycles <= cycles + 1'b1;
                        if (cycles == 11'(SETTLE_CYCLES - 1)) begin
                            cycles <= '0;
                            edges  <= '0;
                            state  <= FINE_COUNT;
                        end
                    end

                    FINE_COUNT: begin
                        cycles <= cycles + 1'b1;
                        edges  <= edges_next;
                        if (cycles == 11'(FINE_CYCLES - 1)) state <= FINE_DECIDE;
                    end

                    FINE_DECIDE: begin
                        cycles <= '0;
                        if (!second) begin
                            first_band  <= band;
                            first_error <= fine_error;
                            first_fast  <= fine_fast;
                            band        <= band + 1'b1;
                            second      <= 1'b1;
                            state       <= FINE_SETTLE;
                        end else begin
                            // On a tie the lower code is kept
                            if (fine_error < first_error) begin
                                error      <= fine_error;
                                error_fast <= fine_fast;
                                fail       <= fine_error > fail_limit;
                            end else begin
                                band       <= first_band;
                                error      <= first_error;
                                error_fast <= first_fast;
                                fail       <= first_error > fail_limit;
                            end
                            busy  <= 1'b0;
                            done  <= 1'b1;
                            state <= IDLE;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
