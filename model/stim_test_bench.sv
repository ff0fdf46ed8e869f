// One production test of the logic and the channel model on the dummy electrode, with its scan-out.

`timescale 1ns / 1ps

module stim_test_bench;

    logic       TCLK = 1'b0, RST_N = 1'b1, TEST = 1'b0, SCAN_EN = 1'b0;
    logic       CMP, ON0, ON1, GON0, GON1;
    logic       H0, H1, G0, G1, D0, D1, EN, T_D, T_G, SCAN_OUT;
    logic [3:0] B;
    logic [7:0] result;

    stim_logic logic_under_test (
        .CLK(1'b0), .RST_N, .STATE(2'b00), .POL(1'b0), .CODE(4'd0), .TEST, .TCLK, .SCAN_EN, .SCAN_OUT,
        .CMP, .ON0, .ON1, .GON0, .GON1, .H0, .H1, .G0, .G1, .D0, .D1, .B, .EN, .T_D, .T_G
    );

    stim_channel_model channel (
        .H0, .H1, .G0, .G1, .D0, .D1, .B, .EN, .T_D, .T_G, .CMP, .ON0, .ON1, .GON0, .GON1
    );

    // TCLK at 20 MHz from 1 us, TEST high from 2 us; timing as in the transistor test
    initial begin
        #1000;
        forever #25 TCLK = !TCLK;
    end

    initial begin
        #1 RST_N = 1'b0;
        #999 RST_N = 1'b1;
        #1000 TEST = 1'b1;

        // scan-out from 20 us: the flag shows before the first shift, each bit at a falling edge
        #(20000 - $realtime);
        @(negedge TCLK);
        result[7] = SCAN_OUT;
        SCAN_EN   = 1'b1;
        for (int k = 6; k >= 0; k--) begin
            @(negedge TCLK);
            result[k] = SCAN_OUT;
        end
        SCAN_EN = 1'b0;

        $display("fired = %0d", result[7]);
        $display("count = %0d", result[6:0]);
        $finish;
    end

endmodule
