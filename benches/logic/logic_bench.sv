`timescale 1ns / 1ps

module logic_bench;

    localparam logic [1:0] REST = 2'b00, PHASE1 = 2'b01, INTERPHASE = 2'b10, PHASE2 = 2'b11;
    localparam int IDLE = 0, OPEN = 1, PRESET = 2, COUNT = 3, EXIT = 4, DONE = 5, NONE = 6;
    localparam real TCLK_NS = 50.0;

    // PINS
    // Inputs other than CLK start unknown, as at power-up: the sequencer's asynchronous clear acts on an edge of
    // RST_N and TEST in simulation, a level in silicon.
    logic       CLK = 1'b1, RST_N = 1'bx, POL = 1'bx, TEST = 1'bx, TCLK = 1'bx, SCAN_EN = 1'bx;
    logic [1:0] STATE = 2'bxx;
    logic [3:0] CODE = 4'bxxxx;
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
    // CLK rises on every whole microsecond; STATE moves 50 ns after a rising edge. A stopped clock keeps its level.
    logic clock_running = 1'b1, test_clock_running = 1'b0;

    always #500 if (clock_running) CLK = !CLK;

    always #(TCLK_NS / 2) if (test_clock_running) TCLK = !TCLK;

    // FAILURES
    string case_name = "";
    int    failures  = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.1f ns %s: %s", $realtime, case_name, message);
    endtask

    // REFERENCE SEQUENCE
    // The legal walk is REST, PHASE1, INTERPHASE, PHASE2, REST, a state held for any number of clocks. Any other
    // step goes to REST, which holds until STATE reads REST again. Polarity and code are taken as phase 1 starts.
    logic [1:0] expected = REST;
    logic       locked = 1'b0;
    logic       pulse_pol = 1'b0;
    logic [3:0] pulse_code = 4'd0;
    logic       handed_over = 1'b0;
    logic       test_context = 1'b0;
    logic       entry_fired = 1'b0;
    realtime    entered = 0.0, handover_time = 0.0;

    always @(negedge CLK or negedge RST_N) begin
        logic [1:0] next;
        if (!RST_N) begin
            next   = REST;
            locked = 1'b0;
        end else if (locked) begin
            next   = REST;
            locked = STATE != REST;
        end else if (STATE == expected || STATE == expected + 2'd1) begin
            next = STATE;
        end else begin
            next   = REST;
            locked = STATE != REST;
        end
        if (expected == REST && next == PHASE1) begin
            pulse_pol   = POL;
            pulse_code  = CODE;
            handed_over = 1'b0;
        end
        if (next != expected) begin
            if (next == REST && !test_context) begin
                entry_fired = handed_over && expected == PHASE2 && (pulse_pol ? ON1 : ON0);
                fork entry_into_rest(); join_none
            end
            expected = next;
            entered  = $realtime;
        end
    end

    // TERMINAL NAMES
    // Bit k of a pair is terminal Ek. The active side is E0 for POL 0 and in the test.
    function automatic logic [1:0] pair(input logic active, input logic return_side);
        return pulse_pol ? {active, return_side} : {return_side, active};
    endfunction

    function automatic logic active_of(input logic [1:0] bits);
        return pulse_pol ? bits[1] : bits[0];
    endfunction

    function automatic logic return_of(input logic [1:0] bits);
        return pulse_pol ? bits[0] : bits[1];
    endfunction

    // OUTPUT TABLE
    task automatic check_outputs(input string where, input logic [1:0] high, ground, path, input logic [3:0] dac,
                                 input logic bias, test_path, test_ground);
        if ({H1, H0} !== high || {G1, G0} !== ground || {D1, D0} !== path || B !== dac || EN !== bias
                || T_D !== test_path || T_G !== test_ground)
            fail($sformatf("%s: H1H0 G1G0 D1D0 B EN T_D T_G read %b %b %b %b %b %b %b, expected %b %b %b %b %b %b %b",
                           where, {H1, H0}, {G1, G0}, {D1, D0}, B, EN, T_D, T_G,
                           high, ground, path, dac, bias, test_path, test_ground));
    endtask

    task automatic check_senses(input string where, input logic [1:0] high, ground);
        if ({ON1, ON0} !== high || {GON1, GON0} !== ground)
            fail($sformatf("%s: senses ON1ON0 GON1GON0 read %b %b, expected %b %b", where, {ON1, ON0}, {GON1, GON0},
                           high, ground));
    endtask

    task automatic check_rest(input string where);
        check_outputs(where, 2'b00, 2'b11, 2'b00, 4'd0, 1'b0, 1'b0, 1'b1);
        check_senses(where, 2'b00, 2'b11);
    endtask

    // The state table 400 ns after each rising CLK edge, once a phase has stood 800 ns
    always @(posedge CLK) if (!test_context && $realtime > 100.0) fork table_check(); join_none

    task automatic table_check();
        #400;
        if ($realtime - entered < 800.0) return;
        case (expected)
            REST:
                check_rest("REST");
            PHASE1: begin
                check_outputs("PHASE1", pair(0, 1), 2'b00, pair(1, 0), pulse_code, 1'b1, 1'b0, 1'b0);
                check_senses("PHASE1", pair(0, 1), 2'b00);
            end
            INTERPHASE: begin
                check_outputs("INTERPHASE", 2'b00, pair(1, 0), pair(0, 1), 4'd0, 1'b1, 1'b0, 1'b0);
                check_senses("INTERPHASE", 2'b00, pair(1, 0));
            end
            PHASE2:
                if (!handed_over) begin
                    check_outputs("PHASE2 before the handover", 2'b00, pair(1, 0), pair(0, 1), pulse_code, 1'b1, 1'b0, 1'b0);
                    check_senses("PHASE2 before the handover", 2'b00, pair(1, 0));
                end else if ($realtime - handover_time >= 400.0) begin
                    check_outputs("PHASE2 after the handover", pair(1, 0), 2'b00, pair(0, 1), pulse_code, 1'b1, 1'b0, 1'b0);
                    check_senses("PHASE2 after the handover", pair(1, 0), 2'b00);
                end
        endcase
    endtask

    // ENTRY INTO REST
    // SWG_A closes and SWH_A, SWD_A open at once; SWH_R opens within the 30 ns that GON_A takes. After a handover
    // the DAC and SWD_R stay on until ON_A reports off. Rest stands 1.5 us after the entry.
    int rest_entries = 0;

    task automatic entry_into_rest();
        logic fired;
        fired = entry_fired;
        rest_entries++;
        #2;
        if (active_of({G1, G0}) !== 1'b1 || active_of({H1, H0}) !== 1'b0 || active_of({D1, D0}) !== 1'b0)
            fail($sformatf("entry into REST: SWG_A not closed or SWH_A, SWD_A not open 2 ns in, G1G0 %b H1H0 %b D1D0 %b",
                           {G1, G0}, {H1, H0}, {D1, D0}));
        #98;
        if (return_of({H1, H0}) !== 1'b0) fail("entry into REST: SWH_R still driven 100 ns in");
        if (fired) begin
            if (!active_of({ON1, ON0})) fail("entry into REST after the handover: ON_A off 100 ns in");
            if (return_of({D1, D0}) !== 1'b1 || B !== pulse_code || EN !== 1'b1)
                fail("entry into REST after the handover: DAC or SWD_R off while ON_A reads on");
            wait ((pulse_pol ? ON1 : ON0) == 1'b0);
            #2;
            if (return_of({D1, D0}) !== 1'b0 || B !== 4'd0 || EN !== 1'b0)
                fail("entry into REST after the handover: DAC or SWD_R still on 2 ns after ON_A reads off");
        end else if ({D1, D0} !== 2'b00 || B !== 4'd0 || EN !== 1'b0) begin
            fail("entry into REST: DAC or a DAC switch still on 100 ns in");
        end
        while ($realtime - entered < 1500.0 && expected == REST) #10;
        if (expected == REST) check_rest("1.5 us after the entry into REST");
    endtask

    // SWITCH RULES
    // Every closing and opening is checked against the phase that allows it, outside the test.
    task automatic ground_opened(input int k);
        if ($realtime < 10.0) return;
        if (test_context) begin
            if (k == 0) fail("test: SWG0 opened");
            return;
        end
        if (k == (pulse_pol ? 1 : 0)) begin
            if (expected == PHASE1 && !return_of({ON1, ON0})) fail("PHASE1: SWG_A opened before ON_R reported SWH_R on");
            else if (expected == PHASE2 && !(handed_over && active_of({ON1, ON0})))
                fail("PHASE2: SWG_A opened before ON_A reported SWH_A on");
            else if (expected == REST || expected == INTERPHASE)
                fail($sformatf("SWG_A (SWG%0d) opened in phase %b", k, expected));
        end else if (expected == REST) begin
            fail($sformatf("SWG_R (SWG%0d) opened in REST", k));
        end
    endtask

    task automatic ground_closed(input int k);
        if ($realtime < 10.0) return;
        if (test_context) begin
            if (k == 1 && (ON1 || ON0)) fail("test: SWG1 closed while a high-side sense reads on");
            return;
        end
        if (k != (pulse_pol ? 1 : 0)) begin
            if (ON0 || ON1 || !active_of({GON1, GON0}) || expected != REST)
                fail($sformatf("SWG_R (SWG%0d) closed with ON1ON0 %b, GON_A %b, phase %b", k, {ON1, ON0},
                               active_of({GON1, GON0}), expected));
        end
    endtask

    task automatic high_closed(input int k);
        if ($realtime < 10.0) return;
        if (test_context) begin
            if (k == 0) fail("test: SWH0 closed");
            return;
        end
        if (k == (pulse_pol ? 1 : 0)) begin
            if (expected != PHASE2 || !handed_over) fail("SWH_A closed outside the handover in PHASE2");
        end else if (expected != PHASE1) begin
            fail($sformatf("SWH_R closed in phase %b", expected));
        end
    endtask

    // SWH_R opens on a clocked change only once GON_A reports SWG_A on; a reset opens it at once.
    task automatic high_opened(input int k);
        if ($realtime < 10.0 || test_context) return;
        if (k != (pulse_pol ? 1 : 0) && RST_N && !active_of({GON1, GON0}))
            fail("SWH_R opened before GON_A reported SWG_A on");
    endtask

    task automatic path_closed(input int k);
        if ($realtime < 10.0) return;
        if (test_context) fail($sformatf("test: SWD%0d closed", k));
        else if (k == (pulse_pol ? 1 : 0) && expected != PHASE1) fail($sformatf("SWD_A closed in phase %b", expected));
        else if (k != (pulse_pol ? 1 : 0) && expected != INTERPHASE && expected != PHASE2)
            fail($sformatf("SWD_R closed in phase %b", expected));
    endtask

    always @(negedge G0) ground_opened(0);
    always @(negedge G1) ground_opened(1);
    always @(posedge G0) ground_closed(0);
    always @(posedge G1) ground_closed(1);
    always @(posedge H0) high_closed(0);
    always @(posedge H1) high_closed(1);
    always @(negedge H0) high_opened(0);
    always @(negedge H1) high_opened(1);
    always @(posedge D0) path_closed(0);
    always @(posedge D1) path_closed(1);

    always @(B) if ($realtime > 10.0 && !test_context && B != 4'd0 && B !== pulse_code)
        fail($sformatf("DAC code %0d applied, pulse code %0d", B, pulse_code));

    // HANDOVER
    always @(posedge CMP) if (!test_context && expected == PHASE2 && !handed_over) begin
        handed_over   = 1'b1;
        handover_time = $realtime;
        #1;
        if (active_of({H1, H0}) !== 1'b1) fail("PHASE2: SWH_A not driven 1 ns after CMP rose");
    end

    // SWITCH PAIRS
    always @(H0 or H1) if (H0 === 1'b1 && H1 === 1'b1) fail("both high-side switches driven");
    always @(channel.high0 or channel.high1) if (channel.high0 && channel.high1) fail("both high-side switches conducting");
    always @(D0 or D1) if (D0 === 1'b1 && D1 === 1'b1) fail("both DAC switches driven");
    always @(channel.high0 or channel.path0) if (channel.high0 && channel.path0) fail("SWH0 and SWD0 conducting together");
    always @(channel.high1 or channel.path1) if (channel.high1 && channel.path1) fail("SWH1 and SWD1 conducting together");
    always @(T_D or T_G) if (T_D === 1'b1 && T_G === 1'b1) fail("T_D and T_G driven together");
    always @(channel.path_test or channel.test_ground)
        if (channel.path_test && channel.test_ground) fail("T_D and T_G conducting together");
    always @(H1 or G1) if (test_context && H1 === 1'b1 && G1 === 1'b1) fail("test: SWG1 and SWH1 driven together");

    // SAME-TERMINAL OVERLAP
    // SWH_k and SWG_k conduct together only on the active side, in two windows of the design. At the handover SWH_A
    // makes with its drive on and SWG_A opens once ON_A reports on: on_rise_ns - high_on_ns + ground_off_ns. On an
    // entry into REST after the handover SWG_A closes at once while SWH_A, its drive off, turns off:
    // high_off_ns - ground_on_ns. Each bound has 2 ns for the model's step edges. The return side and the test
    // never overlap.
    real     making_bound = 0.0, breaking_bound = 0.0;
    real     longest_making = 0.0, longest_breaking = 0.0;
    realtime overlap_start [0:1];
    logic    overlap_active [0:1], overlap_making [0:1];

    initial begin
        #0.01;
        making_bound   = channel.on_rise_ns - channel.high_on_ns + channel.ground_off_ns + 2.0;
        breaking_bound = channel.high_off_ns - channel.ground_on_ns + 2.0;
    end

    task automatic overlap(input int k, input logic both);
        real length, bound;
        if (both) begin
            overlap_start[k]  = $realtime;
            overlap_making[k] = (k == 0) ? H0 : H1;
            overlap_active[k] = !test_context && k == (pulse_pol ? 1 : 0);
            if (!overlap_active[k] && test_context)
                fail($sformatf("test: SWH%0d and SWG%0d conducting together", k, k));
            else if (!overlap_active[k])
                fail($sformatf("SWH%0d and SWG%0d conducting together on the return side", k, k));
        end else begin
            length = $realtime - overlap_start[k];
            bound  = overlap_making[k] ? making_bound : breaking_bound;
            if (overlap_making[k] && length > longest_making) longest_making = length;
            if (!overlap_making[k] && length > longest_breaking) longest_breaking = length;
            if (overlap_active[k] && length > bound)
                fail($sformatf("SWH%0d and SWG%0d conducting together %0.1f ns with SWH%0d %s, bound %0.1f ns", k, k, length,
                               k, overlap_making[k] ? "making" : "breaking", bound));
        end
    endtask

    logic both0, both1;
    assign both0 = channel.high0 && channel.ground0;
    assign both1 = channel.high1 && channel.ground1;
    always @(both0) if ($realtime > 0.0) overlap(0, both0);
    always @(both1) if ($realtime > 0.0) overlap(1, both1);

    // TERMINALS, EVERY MODEL STEP
    // E0, E1 and the dummy's TL stay within -0.3 V and HVDD + 0.25 V; each excursion counts once.
    real  step_ns = 1.0;
    real  low_v = 0.0, high_v = -100.0, charge = 0.0;
    logic [2:0] outside = '0;

    // Runs in the model's time slots, so the check reads this step's voltages or the last one's. Static, and
    // inline for the common case, because it runs at every step.
    real e0, e1, tl, lowest, highest;

    initial begin
        void'($value$plusargs("step_ns=%f", step_ns));
        #0.001;
        forever begin
            e0 = channel.v[channel.E0];
            e1 = channel.v[channel.E1];
            tl = channel.v[channel.TL];
            charge += channel.electrode_current * step_ns * 1.0e-9;
            lowest  = (e0 < e1) ? e0 : e1;
            lowest  = (tl < lowest) ? tl : lowest;
            highest = (e0 > e1) ? e0 : e1;
            if (lowest < -0.3 || lowest < low_v || highest > high_v || tl > channel.hvdd + 0.25 || outside != 3'b000) begin
                terminal(0, "E0", e0);
                terminal(1, "E1", e1);
                terminal(2, "TL", tl);
            end
            #(step_ns);
        end
    end

    task automatic terminal(input int k, input string node_name, input real volts);
        if (volts < low_v) low_v = volts;
        if (volts > high_v && k < 2) high_v = volts;
        if (volts >= -0.3 && volts <= channel.hvdd + 0.25) begin
            outside[k] = 1'b0;
        end else if (!outside[k]) begin
            outside[k] = 1'b1;
            fail($sformatf("%s at %0.3f V, outside -0.3 V to HVDD + 0.25 V", node_name, volts));
        end
    endtask

    // No output is unknown after the first reset.
    logic [13:0] outputs;
    assign outputs = {H0, H1, G0, G1, D0, D1, B, EN, T_D, T_G, SCAN_OUT};

    always @(outputs) if ($realtime > 10.0 && $isunknown(outputs)) fail($sformatf("outputs unknown: %b", outputs));

    // PULSE CASES
    // A walk gives STATE one slot each, from 1.05 us on, 50 ns after each rising CLK edge; the last level holds.
    // Characters: 0 to 3 a STATE level; r a reset 250 ns into the slot, STATE held; ! before the illegal or final
    // level of the exit; * STATE held until CMP rose 350 ns or more before a slot, the next level taking that slot.
    string walk = "";
    real   exit_offset = 250.0;
    real   reset_after_cmp = -1.0;
    logic  stop_clock = 1'b0;
    int    handover_at_exit = -1;    // 0 before, 1 after, -1 not checked
    logic  flip_pol = 1'b0, flip_code = 1'b0;
    logic  expect_handover = 1'b0;

    function automatic logic handover_reported();
        return handed_over && $realtime - handover_time >= 350.0;
    endfunction

    task automatic exit_checks(input realtime exit_time, input logic by_reset);
        #(exit_time - $realtime);
        if (handover_at_exit == 0 && handed_over) fail("case: the handover came before the exit");
        if (handover_at_exit == 1 && !active_of({ON1, ON0})) fail("case: SWH_A did not report on before the exit");
        if (by_reset) RST_N = 1'b0;
        #1;
        if (!by_reset && stop_clock) clock_running = 1'b0;
        if (expected != REST) fail("case: the exit did not reach REST");
        $display("note: %s exit at %0.1f ns, electrode charge %0.3f nC, handover %0d", case_name, exit_time,
                 charge * 1.0e9, handed_over);
    endtask

    task automatic pulse_case(input logic polarity, input logic [3:0] code);
        int   slot;
        logic marked;
        POL    = polarity;
        CODE   = code;
        slot   = 0;
        marked = 1'b0;
        if (reset_after_cmp >= 0.0)
            fork
                begin
                    @(posedge handed_over);
                    if (stop_clock) clock_running = 1'b0;
                    exit_checks($realtime + reset_after_cmp, 1'b1);
                end
            join_none
        for (int k = 0; k < walk.len(); k++) begin
            if (walk[k] == "!") begin
                marked = 1'b1;
                continue;
            end
            #(1050.0 + 1000.0 * slot - $realtime);
            if (slot == 1) begin
                if (flip_pol) POL = !polarity;
                if (flip_code) CODE = ~code;
            end
            if (walk[k] == "*") begin
                while (!handover_reported() && slot < 40) begin
                    slot++;
                    #(1050.0 + 1000.0 * slot - $realtime);
                end
                if (!handover_reported()) fail("case: no handover reported in PHASE2");
                continue;
            end
            if (walk[k] == "r") begin
                if (stop_clock) clock_running = 1'b0;
                exit_checks($realtime + exit_offset, 1'b1);
            end else begin
                STATE = 2'(walk[k] - "0");
                if (marked) exit_checks($realtime + 450.0, 1'b0);
                marked = 1'b0;
            end
            slot++;
        end
        #(1050.0 + 1000.0 * (slot - 1) + 2100.0 - $realtime);
        if (expect_handover && rest_entries == 0) fail("case: no return to REST");
        check_rest("end of the case");
    endtask

    logic handover_seen = 1'b0;
    always @(posedge handed_over) handover_seen = 1'b1;

    // TEST CASES
    int      test_edges = 0, cmp_edges = -1;
    logic    in_count = 1'b0;
    realtime count_start = 0.0, cmp_time = 0.0;

    always @(posedge TCLK) if (in_count) test_edges++;

    always @(posedge CMP) if (test_context && in_count && cmp_edges < 0) begin
        cmp_edges = test_edges;
        cmp_time  = $realtime;
    end

    task automatic abort(input logic by_reset, input string step);
        if (by_reset) RST_N = 1'b0;
        else          TEST = 1'b0;
        #2;
        if (H1 !== 1'b0 || T_D !== 1'b0 || B !== 4'd0 || EN !== 1'b0 || T_G !== 1'b1 || G0 !== 1'b1 || H0 !== 1'b0)
            fail($sformatf("test stopped in %s: H1 T_D B EN T_G G0 read %b %b %b %b %b %b 2 ns later", step, H1, T_D, B, EN, T_G, G0));
        #1498;
        check_rest($sformatf("1.5 us after the test stopped in %s", step));
    endtask

    // Runs one test from rest; returns the scanned result, or -1 when stopped at abort_step.
    task automatic run_test(input int abort_step, input logic by_reset, output int result);
        realtime start, open, preset, exit_start, done;
        logic       flag;
        logic [6:0] bits;
        int         predicted;
        string      model;

        result = -1;
        start  = $realtime;
        TEST   = 1'b1;
        if (abort_step == IDLE) begin
            #(20 * TCLK_NS);
            abort(by_reset, "IDLE");
            return;
        end

        // IDLE, then OPEN: SWG1 and T_G break first
        while (G1 !== 1'b0 && $realtime - start < 10000.0) #1;
        open = $realtime;
        if (G1 !== 1'b0) begin
            fail("test: no OPEN within 10 us");
            return;
        end
        if ((open - start) / TCLK_NS < 64.0 || (open - start) / TCLK_NS > 70.0)
            fail($sformatf("test: IDLE lasted %0.1f counts, expected 64 and the synchronisers", (open - start) / TCLK_NS));
        #1;
        check_outputs("test OPEN", 2'b00, 2'b01, 2'b00, 4'd0, 1'b0, 1'b0, 1'b0);
        if (abort_step == OPEN) begin
            #60;
            abort(by_reset, "OPEN");
            return;
        end

        // PRESET: SWH1 and T_D make once GON1 reads off
        while (H1 !== 1'b1 && $realtime - open < 1000.0) #1;
        preset = $realtime;
        if (H1 !== 1'b1) begin
            fail("test: no PRESET within 1 us of OPEN");
            return;
        end
        if (GON1 !== 1'b0 || channel.test_ground || channel.ground1)
            fail("test: SWH1 closed before SWG1 and T_G had opened");
        #1;
        check_outputs("test PRESET", 2'b10, 2'b01, 2'b00, 4'd0, 1'b1, 1'b1, 1'b0);
        if (abort_step == PRESET) begin
            #(16 * TCLK_NS);
            abort(by_reset, "PRESET");
            return;
        end

        // COUNT at code 1
        while (B[0] !== 1'b1 && $realtime - preset < 2000.0) #1;
        count_start = $realtime;
        in_count    = 1'b1;
        test_edges  = 0;
        cmp_edges   = -1;
        if (B[0] !== 1'b1) begin
            fail("test: no COUNT within 2 us of PRESET");
            return;
        end
        if ((count_start - preset) / TCLK_NS < 31.5 || (count_start - preset) / TCLK_NS > 32.5)
            fail($sformatf("test: PRESET lasted %0.1f counts, expected 32", (count_start - preset) / TCLK_NS));
        #1;
        check_outputs("test COUNT", 2'b10, 2'b01, 2'b00, 4'd1, 1'b1, 1'b1, 1'b0);
        if (abort_step == COUNT) begin
            #(20 * TCLK_NS);
            in_count = 1'b0;
            abort(by_reset, "COUNT");
            return;
        end

        // EXIT: everything opens, T_G one count later, SWG1 once 16 counts passed and ON1 reads off
        while (B[0] !== 1'b0 && $realtime - count_start < 8000.0) #1;
        exit_start = $realtime;
        in_count   = 1'b0;
        if (B[0] !== 1'b0) begin
            fail("test: no EXIT within 8 us of COUNT");
            return;
        end
        #1;
        check_outputs("test EXIT", 2'b00, 2'b01, 2'b00, 4'd0, 1'b0, 1'b0, 1'b0);
        while (T_G !== 1'b1 && $realtime - exit_start < 500.0) #1;
        if ($realtime - exit_start < 0.5 * TCLK_NS || $realtime - exit_start > 1.5 * TCLK_NS)
            fail($sformatf("test: T_G closed %0.1f ns into EXIT, expected one count", $realtime - exit_start));
        if (abort_step == EXIT) begin
            #(exit_start + 8 * TCLK_NS - $realtime);
            abort(by_reset, "EXIT");
            return;
        end
        while (G1 !== 1'b1 && $realtime - exit_start < 3000.0) #1;
        done = $realtime;
        if (G1 !== 1'b1) begin
            fail("test: no DONE within 3 us of EXIT");
            return;
        end
        if ((done - exit_start) / TCLK_NS < 15.5) fail($sformatf("test: SWG1 closed %0.1f counts into EXIT", (done - exit_start) / TCLK_NS));
        if (ON1 !== 1'b0 || channel.high1) fail("test: SWG1 closed while SWH1 reads on");
        #1;
        check_outputs("test DONE", 2'b00, 2'b11, 2'b00, 4'd0, 1'b0, 1'b0, 1'b1);

        // SCAN-OUT: the flag shows before the first shift, each bit after a rising edge
        @(negedge TCLK);
        flag    = SCAN_OUT;
        SCAN_EN = 1'b1;
        for (int k = 6; k >= 0; k--) begin
            @(negedge TCLK);
            bits[k] = SCAN_OUT;
            if (abort_step == DONE && k == 4) begin
                SCAN_EN = 1'b0;
                abort(by_reset, "DONE");
                return;
            end
        end
        SCAN_EN = 1'b0;
        result  = {flag, bits};

        // RESULT AGAINST THE MODEL
        // CMP rising between edges m and m + 1 of COUNT reaches the sequencer two edges later, so the count is m + 2.
        predicted = (cmp_edges < 0) ? 127 : cmp_edges + 2;
        if (predicted > 127) predicted = 127;
        if (flag !== (cmp_edges >= 0 && cmp_edges + 2 < 127))
            fail($sformatf("test: scanned flag %b, the model's CMP %s in COUNT", flag, (cmp_edges >= 0) ? "rose" : "did not rise"));
        if (bits > predicted + 1 || bits + 1 < predicted)
            fail($sformatf("test: scanned count %0d, the model's CMP gives %0d", bits, predicted));
        if ((exit_start - count_start) / TCLK_NS < bits + 0.5 || (exit_start - count_start) / TCLK_NS > bits + 1.5)
            fail($sformatf("test: COUNT lasted %0.1f counts for a scanned count of %0d", (exit_start - count_start) / TCLK_NS, bits));
        if (cmp_edges >= 0) model = $sformatf("%0.3f us after COUNT began, predicting %0d", (cmp_time - count_start) / 1000.0, predicted);
        else                model = "never rose, predicting 127";
        $display("note: %s scanned fired %0d count %0d; the model's CMP %s; COUNT %0.1f counts", case_name, flag, bits,
                 model, (exit_start - count_start) / TCLK_NS);
    endtask

    // A whole test. With a dropout, a second test stopped by TEST in COUNT follows, and a third that must give
    // the first result again, from the dummy as the stop left it.
    task automatic test_case(input int abort_step, input logic by_reset, input logic dropout);
        int first, result;
        test_context = 1'b1;
        #(500.0 - $realtime);
        test_clock_running = 1'b1;
        #(1000.0 - $realtime);
        if (abort_step != NONE) begin
            run_test(abort_step, by_reset, result);
            #200;
            return;
        end

        run_test(NONE, 1'b0, first);
        if (first < 0) fail("test: no result");
        else if (first[7] !== dropout) fail($sformatf("test: fired %b, expected %b", first[7], dropout));
        else if (!dropout && first[6:0] != 127) fail($sformatf("test: count %0d without a dropout, expected 127", first[6:0]));
        #200;
        TEST = 1'b0;
        #1500;
        check_rest("1.5 us after TEST fell at the end");
        if (!dropout) return;

        run_test(COUNT, 1'b0, result);
        #500;
        run_test(NONE, 1'b0, result);
        if (first < 0 || result < 0) fail("test rerun: no result");
        else if (result[7] !== first[7] || result[6:0] > first[6:0] + 1 || result[6:0] + 1 < first[6:0])
            fail($sformatf("test rerun: fired %b count %0d after a stop, fired %b count %0d fresh", result[7],
                           result[6:0], first[7], first[6:0]));
        #200;
        TEST = 1'b0;
        #1500;
        check_rest("1.5 us after TEST fell at the end of the rerun");
    endtask

    // CASE TABLE
    // Pulse cases run on 1 kOhm + 3.3 nF, the project's tenfold scaling of 33 nF in time, at code 15 unless named.
    // Five clocks of phase 1 and about 1.8 nC more in the interphase, while SWH_R still conducts with SWG_A closed,
    // leave about 2 V on it for the exits up to phase 2 before the handover. The DAC's last 0.3 V before CMP is
    // slow, so the exits after the handover start from three clocks of phase 1, and phase 2 runs until CMP; it
    // ends within 1.5 us of CMP, before its current has undone the 0.6 V left at the handover. RST_N falls 300 ns
    // after a rising CLK edge, as in the transistor exits, or 500 ns after CMP once ON_A has reported on.
    localparam int SEQUENCES = 10;

    string names [$];
    string ways [0:8], bases [0:8], steps [0:5];
    string sequence_names [0:SEQUENCES-1], sequence_walks [0:SEQUENCES-1];

    function automatic string extra(input string name);
        if (name == "test_no_dropout") return "+parameters=tests/cases/logic_no_dropout.txt +no_electrode";
        return (name.substr(0, 3) == "test") ? "+no_electrode" : "+electrode_c=3.3e-9";
    endfunction

    function automatic string clock_word(input int stopped);
        string word;
        word = stopped ? "stop" : "run";
        return word;
    endfunction

    function automatic int sequence_index(input string name);
        for (int k = 0; k < SEQUENCES; k++) if (sequence_names[k] == name) return k;
        return -1;
    endfunction

    initial begin
        ways  = '{"end_phase2", "reset_phase1", "reset_interphase", "reset_phase2_before", "reset_phase2_after",
                  "illegal_phase1", "illegal_interphase", "illegal_phase2_before", "illegal_phase2_after"};
        bases = '{"111233*!0", "11111r", "111112r", "11111233r", "111233*", "11111!3", "111112!1", "11111233!2",
                  "111233*!2"};
        steps = '{"idle", "open", "preset", "count", "exit", "done"};

        // Other STATE sequences, POL 0 at code 6; three end in a short pulse, which the logic must take again.
        sequence_names = '{"skip_rest_interphase", "skip_rest_phase2", "skip_phase1_rest", "skip_interphase_rest",
                           "back_phase2_phase1", "glitch_rest_phase1", "glitch_phase1_phase2", "glitch_phase1_rest",
                           "glitch_interphase_rest", "glitch_phase2_rest"};
        sequence_walks = '{"22330", "33001230", "1100", "11200", "112331201230", "01000", "11312301230",
                           "101123*0", "1120233000", "1123303300"};

        names.push_back("pulse_pol0");
        names.push_back("pulse_pol1");
        for (int w = 0; w < 9; w++)
            for (int p = 0; p < 2; p++)
                for (int s = (w == 0) ? 1 : 0; s < 2; s++)
                    names.push_back($sformatf("%s_pol%0d_%s", ways[w], p, clock_word(s)));
        names.push_back("reset_phase1_new_pol");
        names.push_back("reset_phase1_turn_on");
        names.push_back("reset_phase2_turn_on");
        names.push_back("long_phase2");
        foreach (sequence_names[k]) names.push_back(sequence_names[k]);
        names.push_back("test_dropout");
        names.push_back("test_no_dropout");
        for (int s = 0; s < 6; s++) begin
            names.push_back($sformatf("test_reset_%s", steps[s]));
            names.push_back($sformatf("test_low_%s", steps[s]));
        end
    end

    // SELECTION
    initial begin
        string name;
        int    polarity, way, step, known;
        #0.002;
        if ($test$plusargs("list")) begin
            foreach (names[k]) $display("case %s %s", names[k], extra(names[k]));
            $finish;
        end
        if (!$value$plusargs("case=%s", name)) $fatal(1, "logic_bench: no +case=NAME");
        known = 0;
        foreach (names[k]) if (names[k] == name) known = 1;
        if (!known) $fatal(1, "logic_bench: unknown case %s", name);
        case_name = name;

        // power-up: reset falls with every sense off
        #(1.0 - $realtime);
        {RST_N, TEST, TCLK, SCAN_EN, STATE, POL, CODE} = '0;
        #299;
        RST_N = 1'b1;

        polarity = 0;
        way      = -1;
        step     = -1;
        for (int w = 0; w < 9; w++)
            for (int p = 0; p < 2; p++)
                for (int s = 0; s < 2; s++)
                    if (name == $sformatf("%s_pol%0d_%s", ways[w], p, clock_word(s))) begin
                        way        = w;
                        polarity   = p;
                        stop_clock = s;
                    end
        for (int s = 0; s < 6; s++)
            if (name == {"test_reset_", steps[s]} || name == {"test_low_", steps[s]}) step = s;

        if (name == "test_dropout") begin
            test_case(NONE, 1'b0, 1'b1);
        end else if (name == "test_no_dropout") begin
            test_case(NONE, 1'b0, 1'b0);
        end else if (step >= 0) begin
            test_case(step, name.substr(5, 9) == "reset", 1'b1);
        end else begin
            if (name == "pulse_pol0" || name == "pulse_pol1") begin
                walk            = "1111123333*0";
                polarity        = name == "pulse_pol1";
                flip_pol        = 1'b1;
                flip_code       = 1'b1;
                expect_handover = 1'b1;
            end else if (name == "reset_phase1_new_pol") begin
                // POL changes during phase 1, and RST_N falls in phase 1 with STATE held and CLK running
                walk     = "11111r";
                flip_pol = 1'b1;
            end else if (name == "reset_phase1_turn_on") begin
                // RST_N 100 ns after the rising edge that closes SWH_R, while ON_R still reads off
                walk        = "1r";
                exit_offset = 50.0;
            end else if (name == "reset_phase2_turn_on") begin
                // RST_N 100 ns after CMP, while SWH_A turns on and ON_A still reads off
                walk            = "11123333333";
                reset_after_cmp = 100.0;
            end else if (name == "long_phase2") begin
                // PHASE2 held four clocks past the handover: the return side ends lower than the active side
                walk            = "111233*33330";
                expect_handover = 1'b1;
            end else if (sequence_index(name) >= 0) begin
                walk = sequence_walks[sequence_index(name)];
            end else begin
                walk             = bases[way];
                flip_code        = 1'b1;
                if (way == 4) reset_after_cmp = 500.0;
                handover_at_exit = (way == 3 || way == 7) ? 0 : ((way == 0 || way == 4 || way == 8) ? 1 : -1);
            end
            pulse_case(polarity[0], (name == "pulse_pol1") ? 4'd11 : ((sequence_index(name) >= 0) ? 4'd6 : 4'd15));
            if (expect_handover && !handover_seen) fail("case: no handover in any PHASE2");
        end

        #100;
        $display("note: %s lowest terminal %0.3f V, highest %0.3f V above HVDD; longest SWH and SWG overlap %0.1f ns making (bound %0.1f), %0.1f ns breaking (bound %0.1f)",
                 case_name, low_v, high_v - channel.hvdd, longest_making, making_bound, longest_breaking, breaking_bound);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
