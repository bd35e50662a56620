// Feedback edge counter in Gray code, the only logic on fb_clk.
module amrpll_gray_counter #(
    parameter int WIDTH = 12
) (
    input  logic             fb_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    assign count_next = count + 1'b1;

    // Gray value is registered so that exactly one bit toggles per edge
    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count_next;
            gray  <= count_next ^ (count_next >> 1);
        end
    end

endmodule
