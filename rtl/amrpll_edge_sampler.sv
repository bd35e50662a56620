// Feedback edges seen in each reference cycle, from the synchronised Gray count.
module amrpll_edge_sampler #(
    parameter int WIDTH = 12
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] fb_edges     // edges since the previous cycle, modulo 2^WIDTH
);

    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_last;

    // The first stage samples on the falling edge of ref_clk. A locked loop puts the
    // feedback edge on the rising edge, so this keeps the sample half a period away
    // from the Gray transitions and the count does not toggle by one while locked.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) gray_meta <= '0;
        else        gray_meta <= gray;
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) gray_sync <= '0;
        else        gray_sync <= gray_meta;
    end

    // GRAY TO BINARY
    for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
        assign binary[i] = ^(gray_sync >> i);
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            binary_last <= '0;
            fb_edges    <= '0;
        end else begin
            binary_last <= binary;
            fb_edges    <= binary - binary_last;
        end
    end

endmodule
