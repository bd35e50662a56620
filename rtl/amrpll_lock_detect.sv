// Lock detector on the running count of feedback edges less reference edges.
module amrpll_lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        active,         // vi released
    input  logic [11:0] fb_edges,
    output logic        locked,
    output logic        lost            // one cycle when locked falls
);

    localparam int QUALIFY_CYCLES = 768;   // 12 bins of 64
    localparam int OFFSET_CYCLES  = 64;    // in lock, a count off zero for this long is a slip

    logic signed [13:0] count;
    logic signed [13:0] count_next;
    logic [9:0]         qualify;
    logic [5:0]         offset;
    logic               outside;

    assign count_next = count + $signed({2'b00, fb_edges}) - 14'sd1;
    assign outside    = (count_next >= 14'sd2) || (count_next <= -14'sd2);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count   <= '0;
            qualify <= '0;
            offset  <= '0;
            locked  <= 1'b0;
            lost    <= 1'b0;
        end else begin
            lost <= 1'b0;

            if (!active) begin
                count   <= '0;
                qualify <= '0;
                offset  <= '0;
                locked  <= 1'b0;

            // Two counts either way drop lock and restart the qualification at once
            end else if (outside) begin
                count   <= '0;
                qualify <= '0;
                offset  <= '0;
                locked  <= 1'b0;
                lost    <= locked;

            end else if (!locked) begin
                count   <= count_next;
                qualify <= qualify + 1'b1;
                if (qualify == 10'(QUALIFY_CYCLES - 1)) begin
                    locked <= 1'b1;
                    count  <= '0;
                    offset <= '0;
                end

            // The count is stable in lock, so one slip leaves it one off for good
            end else begin
                count  <= count_next;
                offset <= (count_next == 14'sd0) ? 6'd0 : offset + 1'b1;
                if (offset == 6'(OFFSET_CYCLES - 1) && count_next != 14'sd0) begin
                    count   <= '0;
                    qualify <= '0;
                    offset  <= '0;
                    locked  <= 1'b0;
                    lost    <= 1'b1;
                end
            end
        end
    end

endmodule
