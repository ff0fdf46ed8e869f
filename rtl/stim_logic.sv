// Logic of one stimulator channel: the pulse controller and the production-test sequencer.

module stim_logic (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [1:0] STATE,
    input  logic       POL,
    input  logic [3:0] CODE,
    input  logic       TEST,
    input  logic       TCLK,
    input  logic       SCAN_EN,
    output logic       SCAN_OUT,
    input  logic       CMP,
    input  logic       ON0,
    input  logic       ON1,
    input  logic       GON0,
    input  logic       GON1,
    output logic       H0,
    output logic       H1,
    output logic       G0,
    output logic       G1,
    output logic       D0,
    output logic       D1,
    output logic [3:0] B,
    output logic       EN,
    output logic       T_D,
    output logic       T_G
);

    logic       pulse_h0, pulse_h1, pulse_g0, pulse_g1, pulse_d0, pulse_d1, pulse_en, pulse_rest;
    logic [3:0] pulse_b;
    logic       test_active, test_h1, test_g0, test_g1, test_dac, test_en, test_d, test_g;

    stim_ctrl pulse (
        .CLK, .RST_N, .STATE, .POL, .CODE, .TEST_ACTIVE(test_active),
        .CMP, .ON0, .ON1, .GON0, .GON1,
        .H0(pulse_h0), .H1(pulse_h1), .G0(pulse_g0), .G1(pulse_g1), .D0(pulse_d0), .D1(pulse_d1),
        .B(pulse_b), .EN(pulse_en), .RESTING(pulse_rest)
    );

    stim_test test (
        .TCLK, .RST_N, .TEST, .SCAN_EN, .CMP, .ON0, .ON1, .GON0, .GON1,
        .ACTIVE(test_active), .H1(test_h1), .G0(test_g0), .G1(test_g1), .DAC(test_dac), .EN(test_en),
        .T_D(test_d), .T_G(test_g), .SCAN_OUT
    );

    // SWITCH SELECT
    // Outside the test the dummy is shorted through T_G and SWG1 at rest and left floating on E1 during a
    // pulse. Grounded through a pulse, it would draw 0.45 mA through the electrode at the handover. T_G closes
    // at once on entering rest, so that a dummy charged by a stopped test is grounded at TL before E1 falls.
    assign H0  = test_active ? 1'b0              : pulse_h0;
    assign H1  = test_active ? test_h1           : pulse_h1;
    assign G0  = test_active ? test_g0           : pulse_g0;
    assign G1  = test_active ? test_g1           : pulse_g1;
    assign D0  = test_active ? 1'b0              : pulse_d0;
    assign D1  = test_active ? 1'b0              : pulse_d1;
    assign B   = test_active ? {3'b000, test_dac} : pulse_b;
    assign EN  = test_active ? test_en           : pulse_en;
    assign T_D = test_active && test_d;
    assign T_G = test_active ? test_g            : pulse_rest;

endmodule
