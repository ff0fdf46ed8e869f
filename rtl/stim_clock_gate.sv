// Clock gate: the enable is held while CLK is high, so GCLK carries whole pulses of CLK only.

module stim_clock_gate (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

    logic held;

    always_latch
        if (!CLK) held <= GATE;

    assign GCLK = CLK && held;

endmodule
