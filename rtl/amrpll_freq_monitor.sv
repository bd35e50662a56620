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
    logic [11:0] window_base;       // window less its oldest bin, a cycle late
    logic [11:0] window_next;
    logic [12:0] set_high;
    logic [12:0] set_low;
    logic [12:0] clear_high;
    logic [12:0] clear_low;
    logic        set_alarm;
    logic        clear_alarm;

    // BIN ACCUMULATION
    assign sum_in    = {5'b0, accumulator} + {1'b0, fb_edges};
    assign bin_value = (sum_in > 13'd255) ? 8'd255 : sum_in[7:0];

    // WINDOW AND THRESHOLDS
    assign window_next = window_base + {4'b0, bin_value};

    // The sum is compared with limits taken from the threshold alone, so that no
    // subtraction follows the sum on the path from fb_edges
    assign set_high    = 13'(NOMINAL) + {5'b0, threshold};
    assign set_low     = 13'(NOMINAL) - {5'b0, threshold};
    assign set_alarm   = {1'b0, window_next} >= set_high || {1'b0, window_next} <= set_low;

    // Clear three counts inside the threshold, because edge jitter spreads a steady window
    // over two counts. Below a threshold of 3 clear_high lies under clear_low, so the alarm
    // then holds without a guard of its own. No 8-bit threshold wraps these 13-bit limits.
    assign clear_high  = set_high - 13'd3;
    assign clear_low   = set_low + 13'd3;
    assign clear_alarm = {1'b0, window_next} <= clear_high && {1'b0, window_next} >= clear_low;

    // Held at the nominal count while vi is held, so that search counts never reach the window
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < BINS; i++) bin_counts[i] <= 8'(BIN_SIZE);
            oldest      <= '0;
            cycle       <= '0;
            accumulator <= '0;
            window      <= 12'(NOMINAL);
            window_base <= 12'(NOMINAL - BIN_SIZE);
            alarm       <= 1'b0;
        end else if (!active) begin
            for (int i = 0; i < BINS; i++) bin_counts[i] <= 8'(BIN_SIZE);
            oldest      <= '0;
            cycle       <= '0;
            accumulator <= '0;
            window      <= 12'(NOMINAL);
            window_base <= 12'(NOMINAL - BIN_SIZE);
            alarm       <= 1'b0;
        end else begin
            // The window and bins change only at the end of a bin, so window_base is
            // right again long before the next end, where alone window_next is used
            window_base <= window - {4'b0, bin_counts[oldest]};
            cycle       <= cycle + 1'b1;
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
