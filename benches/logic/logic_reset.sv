`timescale 1ns / 1ps

module logic_reset;

    // PINS
    // Every input is undriven at time 0. RST_N falls at 200 ns with the senses off, as the model gives them.
    logic       CLK = 1'bz, RST_N = 1'bz, POL = 1'bz, TEST = 1'bz, TCLK = 1'bz, SCAN_EN = 1'bz;
    logic [1:0] STATE = 2'bzz;
    logic [3:0] CODE = 4'bzzzz;
    logic       CMP, ON0, ON1, GON0, GON1;
    logic       H0, H1, G0, G1, D0, D1, EN, T_D, T_G, SCAN_OUT;
    logic [3:0] B;

    stim_logic logic_under_test (
        .CLK, .RST_N, .STATE, .POL, .CODE, .TEST, .TCLK, .SCAN_EN, .SCAN_OUT,
        .CMP, .ON0, .ON1, .GON0, .GON1, .H0, .H1, .G0, .G1, .D0, .D1, .B, .EN, .T_D, .T_G
    );

    stim_channel_model channel (
        .H0, .H1, .G0, .G1, .D0, .D1, .B, .EN, .T_D, .T_G, .CMP, .ON0, .ON1, .GON0, .GON1
    );

    // CLOCKS
    logic running = 1'b0;

    always #500 if (running) CLK = !CLK;
    always #25  if (running) TCLK = !TCLK;

    // UNKNOWN OUTPUTS
    // An output counts once if it reads x or z at any model step from 10 ns after RST_N falls to the end.
    localparam int OUTPUTS = 14;
    string names [0:OUTPUTS-1] = '{"H0", "H1", "G0", "G1", "D0", "D1", "B0", "B1", "B2", "B3", "EN", "T_D", "T_G", "SCAN_OUT"};
    logic [OUTPUTS-1:0] seen_unknown = '0;
    logic               watching = 1'b0;
    real                step_ns = 1.0;

    function automatic logic [OUTPUTS-1:0] outputs();
        return {SCAN_OUT, T_G, T_D, EN, B[3], B[2], B[1], B[0], D1, D0, G1, G0, H1, H0};
    endfunction

    initial begin
        void'($value$plusargs("step_ns=%f", step_ns));
        #0.5;
        forever begin
            if (watching)
                for (int k = 0; k < OUTPUTS; k++) seen_unknown[k] |= $isunknown(outputs() >> k & 1);
            #(step_ns);
        end
    end

    // CASES
    // stopped: clocks stopped at 0, every other input unknown. running: CLK at 1 MHz, TCLK at 20 MHz, STATE at
    // REST and SCAN_EN low; POL and CODE stay unknown. TEST low, or high for the _test cases.
    initial begin
        string name;
        logic  test_level, clocks;
        int    unknown;
        if (!$value$plusargs("case=%s", name)) $fatal(1, "logic_reset: no +case=NAME");
        if (name == "stopped")           {test_level, clocks} = 2'b00;
        else if (name == "running")      {test_level, clocks} = 2'b01;
        else if (name == "stopped_test") {test_level, clocks} = 2'b10;
        else if (name == "running_test") {test_level, clocks} = 2'b11;
        else $fatal(1, "logic_reset: unknown case %s", name);

        // undriven, then unknown
        #100;
        {CLK, RST_N, POL, TEST, TCLK, SCAN_EN, STATE, CODE} = 'x;
        #100;
        RST_N = 1'b0;
        TEST  = test_level;
        #10;
        watching = 1'b1;
        #40;
        {CLK, TCLK} = 2'b00;
        if (clocks) begin
            STATE   = 2'b00;
            SCAN_EN = 1'b0;
            running = 1'b1;
        end

        // reset held 1 us, then released for 2 us, or 4 us with TEST high to run through IDLE into OPEN
        #(1250.0 - $realtime);
        RST_N = 1'b1;
        #((test_level ? 5250.0 : 3250.0) - $realtime);

        unknown = 0;
        for (int k = 0; k < OUTPUTS; k++)
            if (seen_unknown[k]) begin
                unknown++;
                $display("FAIL %s: %s unknown after reset", name, names[k]);
            end
        $display("note: %s outputs after reset %b (SCAN_OUT T_G T_D EN B3..B0 D1 D0 G1 G0 H1 H0)", name, outputs());
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
