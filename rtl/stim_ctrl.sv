// Switch, DAC and comparator control of one biphasic stimulator channel.

module stim_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [1:0] STATE,
    input  logic       POL,
    input  logic [3:0] CODE,
    input  logic       TEST_ACTIVE,  // production test holds the switches
    input  logic       CMP,    // dropout comparator, asynchronous
    input  logic       ON0,    // SWH0 gate state
    input  logic       ON1,    // SWH1 gate state
    input  logic       GON0,   // SWG0 gate state
    input  logic       GON1,   // SWG1 gate state
    output logic       H0,
    output logic       H1,
    output logic       G0,
    output logic       G1,
    output logic       D0,
    output logic       D1,
    output logic [3:0] B,
    output logic       EN,
    output logic       RESTING       // at rest, from the first step of any exit
);

    localparam logic [1:0] REST       = 2'b00;
    localparam logic [1:0] PHASE1     = 2'b01;
    localparam logic [1:0] INTERPHASE = 2'b10;
    localparam logic [1:0] PHASE2     = 2'b11;

    // STATE SAMPLING
    logic [1:0] seen;
    logic [1:0] phase;
    logic       aborted;
    logic       legal;
    logic [1:0] next_phase;
    logic       pol;
    logic [3:0] code;

    assign legal      = (STATE == seen) || (STATE == seen + 2'd1);
    assign next_phase = (legal && !aborted) ? STATE : REST;

    always_ff @(negedge CLK or negedge RST_N)
        if (!RST_N) begin
            seen    <= REST;
            phase   <= REST;
            aborted <= 1'b0;
        end else begin
            seen    <= STATE;
            aborted <= (aborted || !legal) && STATE != REST;
            phase   <= next_phase;
        end

    // Polarity and code hold through a reset while any switch reports on, so that the exit sequence still
    // knows which electrode is which. They clear only with every switch reported off, as at power-up, and
    // during a production test, which drives E1 as the return whatever a pulse left here.
    logic released;

    assign released = (!RST_N && !ON0 && !ON1 && !GON0 && !GON1) || TEST_ACTIVE;

    always_ff @(negedge CLK or posedge released)
        if (released) begin
            pol  <= 1'b0;
            code <= 4'b0000;
        end else if (RST_N && phase == REST && next_phase == PHASE1) begin
            pol  <= POL;
            code <= CODE;
        end

    // WANTED SWITCHES
    logic rest;
    logic want_h_return, want_d_active, want_d_return, want_dac, want_bias;

    assign rest          = phase == REST;
    assign want_h_return = phase == PHASE1;
    assign want_d_active = phase == PHASE1;
    assign want_d_return = phase == INTERPHASE || phase == PHASE2;
    assign want_dac      = phase == PHASE1 || phase == PHASE2;
    assign want_bias     = !rest;

    // Opening follows the falling edge at once; closing waits for the next rising edge. SWD_A and the
    // ground switches are the exceptions below.
    logic [4:0] closed;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) closed <= '0;
        else        closed <= {want_h_return, want_d_active, want_d_return, want_dac, want_bias};

    // HANDOVER
    logic armed, fired, fire_set, fire_clear;
    logic on_active, on_return, grounded_active;

    assign on_active       = pol ? ON1 : ON0;
    assign on_return       = pol ? ON0 : ON1;
    assign grounded_active = pol ? GON1 : GON0;

    assign armed      = phase == PHASE2;
    assign fire_set   = CMP && armed;
    assign fire_clear = !armed && !on_active;

    // The comparator clocks the handover register, so the handover waits for no edge of CLK. A comparator
    // already high when PHASE2 arms it gives the edge through fire_set.
    always_ff @(posedge fire_set or posedge fire_clear)
        if (fire_clear) fired <= 1'b0;
        else            fired <= 1'b1;

    // SWITCH DRIVES
    logic h_active, h_return, d_active, d_return, g_active, g_return, dac_on, bias_on;

    // At the end of phase 1 SWH_R stays on until GON_A reports SWG_A on, so that a sense reads on throughout.
    // The hold term is already true in phase 1, so the falling edge leaves no glitch on the drive.
    assign h_active = fired && armed;
    assign h_return = closed[4] && (want_h_return || (on_return && !grounded_active));
    assign d_return = (want_d_return && closed[2]) || fired;
    assign dac_on   = (want_dac && closed[1]) || fired;
    assign bias_on  = (want_bias && closed[0]) || fired;

    // SWD_A closes at the falling edge into phase 1, while SWG_A still holds the active terminal. SWG_A
    // opens only once ON_R reports SWH_R on, so the active terminal never floats and one sense always
    // reads on while the electrode can hold charge.
    assign d_active = want_d_active;

    // The active side grounds at once on every entry into rest or the interphase, overlapping SWH_R as it
    // opens through the electrode, so that GON_A is up before the senses can all read off and the polarity
    // survives the exit. The electrode is left charged with the return terminal higher, so the return side
    // grounds last. After a handover the DAC keeps drawing until ON_A reports SWH_A off, and in phase 2 SWG_A
    // opens once ON_A reports SWH_A on.
    always_comb
        case (phase)
            PHASE1:  g_active = !(closed[3] && on_return);
            PHASE2:  g_active = !(fired && on_active);
            default: g_active = 1'b1;
        endcase

    assign g_return = rest && !on_active && !on_return && !fired && grounded_active;

    assign H0 = pol ? h_return : h_active;
    assign H1 = pol ? h_active : h_return;
    assign G0 = pol ? g_return : g_active;
    assign G1 = pol ? g_active : g_return;
    assign D0 = pol ? d_return : d_active;
    assign D1 = pol ? d_active : d_return;
    assign B  = dac_on ? code : 4'b0000;
    assign EN = bias_on;
    assign RESTING = rest;

endmodule
