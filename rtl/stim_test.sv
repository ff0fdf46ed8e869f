// Production-test sequencer: one first phase at code 1 into the dummy electrode, counted in TCLK periods.

module stim_test (
    input  logic TCLK,
    input  logic RST_N,
    input  logic TEST,
    input  logic SCAN_EN,
    input  logic CMP,       // dropout comparator, asynchronous
    input  logic ON0,
    input  logic ON1,
    input  logic GON0,
    input  logic GON1,
    output logic ACTIVE,    // the sequencer drives the switches
    output logic H1,
    output logic G0,
    output logic G1,
    output logic DAC,       // DAC at code 1
    output logic EN,
    output logic T_D,
    output logic T_G,
    output logic SCAN_OUT
);

    localparam int SETTLE_COUNTS = 64;
    localparam int PRESET_COUNTS = 32;
    localparam int EXIT_COUNTS   = 16;

    typedef enum logic [2:0] {IDLE, OPEN, PRESET, COUNT, EXIT, DONE} step_t;

    // RUN, RELEASED IN STEP WITH TCLK
    // RST_N or TEST low stops the test at once; the channel's own rest rules then ground the electrode
    // with E0 as the active side, which the sequencer asserts through ACTIVE.
    logic allowed;
    logic run_n, run_meta;

    assign allowed = RST_N && TEST;

    always_ff @(posedge TCLK or negedge allowed)
        if (!allowed) {run_n, run_meta} <= 2'b00;
        else          {run_n, run_meta} <= {run_meta, 1'b1};

    // SYNCHRONISERS
    logic [1:0] cmp_sync, rest_sync, gon1_sync, on1_sync;
    logic       at_rest;

    assign at_rest = GON0 && GON1 && !ON0 && !ON1;

    always_ff @(posedge TCLK or negedge run_n)
        if (!run_n) begin
            cmp_sync  <= '0;
            rest_sync <= '0;
            gon1_sync <= '0;
            on1_sync  <= '0;
        end else begin
            cmp_sync  <= {cmp_sync[0], CMP};
            rest_sync <= {rest_sync[0], at_rest};
            gon1_sync <= {gon1_sync[0], GON1};
            on1_sync  <= {on1_sync[0], ON1};
        end

    // STEPS
    // The count and the dropout flag are the result, shifted out from the flag down.
    step_t      step;
    logic [5:0] wait_count;
    logic [6:0] count;
    logic       fired;

    always_ff @(posedge TCLK or negedge run_n)
        if (!run_n) begin
            step       <= IDLE;
            wait_count <= '0;
            count      <= '0;
            fired      <= 1'b0;
        end else begin
            case (step)
                // The dummy discharges through SWG1 and T_G for 64 counts (8 time constants) of unbroken rest,
                // so that a test started just after a pulse or a reset begins from an empty dummy.
                IDLE:
                    if (!rest_sync[1]) begin
                        wait_count <= '0;
                    end else if (wait_count == 6'(SETTLE_COUNTS - 1)) begin
                        step       <= OPEN;
                        wait_count <= '0;
                    end else begin
                        wait_count <= wait_count + 6'd1;
                    end

                // SWG1 and T_G break before SWH1 and T_D make
                OPEN:
                    if (!gon1_sync[1]) step <= PRESET;

                // The dummy follows E1 up and DX settles above the threshold with the DAC off.
                PRESET:
                    if (wait_count == 6'(PRESET_COUNTS - 1)) begin
                        step       <= COUNT;
                        wait_count <= '0;
                    end else begin
                        wait_count <= wait_count + 6'd1;
                    end

                COUNT:
                    if (cmp_sync[1] || count == 7'd127) begin
                        step  <= EXIT;
                        fired <= cmp_sync[1];
                    end else begin
                        count <= count + 7'd1;
                    end

                // T_G grounds TL one count into the exit, while SWH1 still holds E1 up, so that TL can never be
                // pulled below ground through the charged dummy. SWG1 waits for SWH1 to report off.
                EXIT:
                    if (wait_count != 6'(EXIT_COUNTS - 1)) wait_count <= wait_count + 6'd1;
                    else if (!on1_sync[1])                 step <= DONE;

                DONE:
                    if (SCAN_EN) {fired, count} <= {count, 1'b0};

                default:
                    step <= IDLE;
            endcase
        end

    // DRIVES
    assign ACTIVE   = step != IDLE;
    assign H1       = step == PRESET || step == COUNT;
    assign T_D      = step == PRESET || step == COUNT;
    assign EN       = step == PRESET || step == COUNT;
    assign DAC      = step == COUNT;
    assign G0       = 1'b1;
    assign G1       = step == DONE;
    assign T_G      = (step == EXIT && wait_count != '0) || step == DONE;
    assign SCAN_OUT = fired;

endmodule
