// One biphasic pulse of the logic and the channel model on a series-RC electrode, with its phase charges.

`timescale 1ns / 1ps

module stim_pulse_bench;

    // PULSE
    // STATE moves 50 ns after a rising CLK edge, as in the transistor benches.
    real phase_ns      = 10000.0;
    real interphase_ns = 1000.0;
    real short_ns      = 20000.0;
    real start_ns      = 5050.0;
    int  code          = 15;
    int  polarity      = 0;
    real t1, t2, t3, t4, t_end;

    logic       CLK = 1'b1, RST_N = 1'b1, POL = 1'b0;
    logic [1:0] STATE = 2'b00;
    logic [3:0] CODE = 4'd0;
    logic       CMP, ON0, ON1, GON0, GON1;
    logic       H0, H1, G0, G1, D0, D1, EN, T_D, T_G, SCAN_OUT;
    logic [3:0] B;

    stim_logic logic_under_test (
        .CLK, .RST_N, .STATE, .POL, .CODE, .TEST(1'b0), .TCLK(1'b0), .SCAN_EN(1'b0), .SCAN_OUT,
        .CMP, .ON0, .ON1, .GON0, .GON1, .H0, .H1, .G0, .G1, .D0, .D1, .B, .EN, .T_D, .T_G
    );

    stim_channel_model channel (
        .H0, .H1, .G0, .G1, .D0, .D1, .B, .EN, .T_D, .T_G, .CMP, .ON0, .ON1, .GON0, .GON1
    );

    always #500 CLK = !CLK;

    // CHARGE AND TERMINALS
    // Phase 1 is counted until mid-interphase and phase 2 until the falling edge that returns to rest,
    // windows the transistor bench shares.
    real q1 = 0.0, q2 = 0.0, q_all = 0.0;
    real fire_v = 0.0, e_low = 0.0, e_high = -100.0, e_low_ns = 0.0, e_high_ns = 0.0;
    logic fire_seen = 1'b0;

    always @(posedge CMP)
        if (!fire_seen && $realtime > t3) begin
            fire_seen = 1'b1;
            fire_v    = polarity ? channel.v[channel.E0] : channel.v[channel.E1];
        end

    initial begin
        void'($value$plusargs("phase_ns=%f", phase_ns));
        void'($value$plusargs("interphase_ns=%f", interphase_ns));
        void'($value$plusargs("short_ns=%f", short_ns));
        void'($value$plusargs("code=%d", code));
        void'($value$plusargs("polarity=%d", polarity));
        t1    = start_ns;
        t2    = t1 + phase_ns;
        t3    = t2 + interphase_ns;
        t4    = t3 + phase_ns;
        t_end = t4 + short_ns;
        POL   = polarity[0];
        CODE  = code[3:0];

        // Reset falls while every sense still reads off, as at power-up, so the polarity clears.
        #1 RST_N = 1'b0;
        #2999 RST_N = 1'b1;
        #(t1 - $realtime) STATE = 2'b01;
        #(t2 - $realtime) STATE = 2'b10;
        #(t3 - $realtime) STATE = 2'b11;
        #(t4 - $realtime) STATE = 2'b00;
        #(t_end - $realtime);

        $display("q1_nc = %.4f", q1 * 1.0e9);
        $display("q2_nc = %.4f", q2 * 1.0e9);
        $display("net_q_nc = %.4f", q_all * 1.0e9);
        $display("fired = %0d", fire_seen);
        $display("fire_v = %.4f", fire_v);
        $display("e_low_v = %.4f", e_low);
        $display("e_high_v = %.4f", e_high - channel.hvdd);
        $display("e_low_us = %.4f", e_low_ns / 1000.0);
        $display("e_high_us = %.4f", e_high_ns / 1000.0);
        $finish;
    end

    always #(1.0) begin
        real amps, e0, e1;
        amps  = polarity ? -channel.electrode_current : channel.electrode_current;
        if ($realtime >= t1 && $realtime < t2 + 700.0)      q1 += amps * 1.0e-9;
        if ($realtime >= t2 + 700.0 && $realtime < t4 + 450.0) q2 -= amps * 1.0e-9;
        if ($realtime >= t1) q_all += amps * 1.0e-9;
        e0 = channel.v[channel.E0];
        e1 = channel.v[channel.E1];
        if (e0 < e_low)  begin e_low  = e0; e_low_ns  = $realtime; end
        if (e1 < e_low)  begin e_low  = e1; e_low_ns  = $realtime; end
        if (e0 > e_high) begin e_high = e0; e_high_ns = $realtime; end
        if (e1 > e_high) begin e_high = e1; e_high_ns = $realtime; end
    end

endmodule
