// The logic with its test pins tied low, as every pulse bench drives them, for the pulse benches' netlist.

module stim_logic_pulse (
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

    stim_logic tied (
        .CLK, .RST_N, .STATE, .POL, .CODE, .TEST(1'b0), .TCLK(1'b0), .SCAN_EN(1'b0), .SCAN_OUT,
        .CMP, .ON0, .ON1, .GON0, .GON1, .H0, .H1, .G0, .G1, .D0, .D1, .B, .EN, .T_D, .T_G
    );

endmodule
