// Duty-cycle monitor of the four outputs through the auto-zeroed comparator of the duty_monitor cell.
module amrpll_duty_monitor (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       active,          // locked
    input  logic       duty_cmp,
    output logic [3:0] duty_sel,        // 3: swap, 2: low threshold, 1:0 output
    output logic       alarm,
    output logic [1:0] trip_output,     // output of the last slot that tripped
    output logic       trip_high,       // that slot used the high threshold
    output logic [6:0] balance          // plain less swapped decisions beyond in the last slot, signed
);

    localparam int SETTLE_CYCLES = 8;
    localparam int DECISIONS     = 64;
    localparam int SLOT_CYCLES   = SETTLE_CYCLES + DECISIONS;
    localparam int TRIP_COUNT    = 48;

    // The comparator samples the selection of a phase at its end, so phases 7 to 70 give the
    // samples 8 to 71 edges after the slot's change. Each decision is read one edge later still,
    // so its selection travels one more cycle in sel_held, and a slot's count closes on the
    // first edge of the next slot.
    localparam int FIRST_TAKEN = SETTLE_CYCLES - 1;
    localparam int LAST_TAKEN  = SLOT_CYCLES - 2;

    logic [2:0] slot;                   // 0: output 0 high, 1: output 0 low, ... 7: output 3 low
    logic [6:0] phase;
    logic [3:0] sel_held;               // duty_sel of the decision on duty_cmp
    logic       taken_held;
    logic       closing_held;
    logic [5:0] plain_count;
    logic [5:0] swapped_count;
    logic [5:0] plain_tally;
    logic [5:0] swapped_tally;
    logic       beyond;
    logic       trip;
    logic       pass_tripped;
    logic       raised;
    logic [3:0] selection;

    // SELECTION
    // Bit 3 is the lowest phase bit, so the swap toggles every cycle and half the taken
    // decisions are swapped. The selection and the alarm drop with locked, a cycle before the
    // flops clear.
    assign selection = {phase[0], slot[0], slot[2:1]};

    // The comparator decides on a rising edge with the selection of the cycle before, and its input
    // switches open only after that edge, so duty_sel must not change until 1 ns after it. The SDC
    // sets that as a minimum output delay, and hold repair puts the delay on these ports.
    assign duty_sel  = active ? selection : 4'b0;
    assign alarm     = raised && active;

    // DECISIONS
    assign beyond        = duty_cmp ^ sel_held[3] ^ sel_held[2];
    assign plain_tally   = plain_count + {5'b0, beyond && !sel_held[3]};
    assign swapped_tally = swapped_count + {5'b0, beyond && sel_held[3]};
    assign trip          = {1'b0, plain_tally} + {1'b0, swapped_tally} >= 7'(TRIP_COUNT);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slot          <= '0;
            phase         <= '0;
            sel_held      <= '0;
            taken_held    <= 1'b0;
            closing_held  <= 1'b0;
            plain_count   <= '0;
            swapped_count <= '0;
            pass_tripped  <= 1'b0;
            raised        <= 1'b0;
            trip_output   <= '0;
            trip_high     <= 1'b0;
            balance       <= '0;
        end else if (!active) begin
            slot          <= '0;
            phase         <= '0;
            sel_held      <= '0;
            taken_held    <= 1'b0;
            closing_held  <= 1'b0;
            plain_count   <= '0;
            swapped_count <= '0;
            pass_tripped  <= 1'b0;
            raised        <= 1'b0;
        end else begin
            // SLOT SEQUENCE
            if (phase == 7'(SLOT_CYCLES - 1)) begin
                phase <= '0;
                slot  <= slot + 1'b1;
            end else begin
                phase <= phase + 1'b1;
            end

            sel_held     <= selection;
            taken_held   <= phase >= 7'(FIRST_TAKEN) && phase <= 7'(LAST_TAKEN);
            closing_held <= phase == 7'(LAST_TAKEN);

            // COUNT AND TRIP
            if (taken_held) begin
                plain_count   <= plain_tally;
                swapped_count <= swapped_tally;
            end

            if (closing_held) begin
                plain_count   <= '0;
                swapped_count <= '0;
                balance       <= {1'b0, plain_tally} - {1'b0, swapped_tally};
                if (trip) begin
                    raised      <= 1'b1;
                    trip_output <= sel_held[1:0];
                    trip_high   <= !sel_held[2];
                end

                // The pass ends with slot 7, and a pass without a trip clears the alarm
                if (sel_held[2:0] == 3'b111) begin
                    pass_tripped <= 1'b0;
                    if (!trip && !pass_tripped) raised <= 1'b0;
                end else begin
                    pass_tripped <= pass_tripped || trip;
                end
            end
        end
    end

endmodule
