// Frequency monitor over a sliding window of 1,024 reference cycles in 16 bins.
module amrpll_freq_monitor (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        active,         // vi released
    input  logic [11:0] fb_edges,
    input  logic [7:0]  threshold,
    output logic        alarm,
    output logic [11:0] window          // last window sum
);

    localparam int BINS      = 16;
    localparam int BIN_SIZE  = 64;
    localparam int NOMINAL   = BINS * BIN_SIZE;

    logic [7:0]  bin_counts [BINS];
    logic [3:0]  oldest;
    logic [5:0]  cycle;
    logic [7:0]  accumulator;
    logic [12:0] sum_in;
    logic [7:0]  bin_value;
    logic [11:0] window_next;
    logic [11:0] deviation;
    logic        set_alarm;
    logic        clear_alarm;

    // BIN ACCUMULATION
    assign sum_in    = {5'b0, accumulator} + {1'b0, fb_edges};
    assign bin_value = (sum_in > 13'd255) ? 8'd255 : sum_in[7:0];

    // WINDOW AND THRESHOLDS
    assign window_next = window - {4'b0, bin_counts[oldest]} + {4'b0, bin_value};
    assign deviation   = (window_next > 12'(NOMINAL)) ? window_next - 12'(NOMINAL)
                                                       : 12'(NOMINAL) - window_next;
    assign set_alarm   = deviation >= {4'b0, threshold};
    assign clear_alarm = ({4'b0, threshold} >= 12'd2) && (deviation <= {4'b0, threshold} - 12'd2);

    // Held at the nominal count while vi is held, so that search counts never reach the window
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < BINS; i++) bin_counts[i] <= 8'(BIN_SIZE);
            oldest      <= '0;
            cycle       <= '0;
            accumulator <= '0;
            window      <= 12'(NOMINAL);
            alarm       <= 1'b0;
        end else if (!active) begin
            for (int i = 0; i < BINS; i++) bin_counts[i] <= 8'(BIN_SIZE);
            oldest      <= '0;
            cycle       <= '0;
            accumulator <= '0;
            window      <= 12'(NOMINAL);
            alarm       <= 1'b0;
        end else begin
            cycle <= cycle + 1'b1;
            if (cycle == 6'(BIN_SIZE - 1)) begin
                bin_counts[oldest] <= bin_value;
                oldest       <= oldest + 1'b1;
                accumulator  <= '0;
                window       <= window_next;
                if (set_alarm)        alarm <= 1'b1;
                else if (clear_alarm) alarm <= 1'b0;
            end else begin
                accumulator <= bin_value;
            end
        end
    end

endmodule
