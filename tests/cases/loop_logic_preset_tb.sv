`timescale 1ps/1ps
// The closed loop's logic wrapper with a locked loop's clocks: a feedback edge every reference cycle.
module loop_logic_preset_tb;
    logic       ref_clk = 1'b0;
    logic       fb_clk  = 1'b0;
    logic [0:5] digital_out;

    loop_logic #(.BAND(7), .TRIM(41), .PRESET_PS(100), .FIRST_EDGE_PS(12841), .PERIOD_PS(10000)) wrapper (
        .digital_in({ref_clk, fb_clk}), .digital_out(digital_out)
    );

    initial begin
        #12841;
        forever begin ref_clk = 1'b1; #5000 ref_clk = 1'b0; #5000; end
    end

    initial begin
        #3000;
        forever begin fb_clk = 1'b1; #5000 fb_clk = 1'b0; #5000; end
    end

    initial #400000 $finish;
endmodule
