// Real-number model of the channel's analog blocks around the logic, with the electrode and the dummy.

`timescale 1ns / 1ps

module stim_channel_model (
    input  logic       H0,
    input  logic       H1,
    input  logic       G0,
    input  logic       G1,
    input  logic       D0,
    input  logic       D1,
    input  logic [3:0] B,
    input  logic       EN,
    input  logic       T_D,
    input  logic       T_G,
    output logic       CMP,
    output logic       ON0,
    output logic       ON1,
    output logic       GON0,
    output logic       GON1
);

    // PARAMETERS
    // Block runs overwrite these from the file named by +parameters=FILE; the defaults are typical figures.
    real hvdd           = 9.5;
    real step_ns        = 1.0;
    bit  electrode      = 1'b1;       // +no_electrode leaves E0 and E1 with their pads only, as in the test
    real electrode_r    = 1.0e3;      // series-RC electrode
    real electrode_c    = 33.0e-9;
    real pad_c          = 250.0e-15;  // E0, E1 pads and wiring, as in the channel's wire loads
    real dummy_r        = 20.0e3;
    real dummy_c        = 20.0e-12;
    real tl_c           = 0.5e-12;
    real dt_c           = 2.0e-12;
    real dx_c           = 5.0e-12;
    real high_r         = 150.0;      // SWH on
    real ground_r       = 15.0;       // SWG on
    real test_ground_r  = 300.0;      // T_G on
    real path_r         = 30.0;       // SWD on, below its clamp
    real test_path_r    = 300.0;      // T_D on, below its clamp
    real cascode_r      = 15.0;
    real switch_clamp_v = 3.7;        // highest DT that SWD and T_D pass, gates at VHL
    real cascode_clamp_v [0:15];      // highest DX that the cascode passes, by code
    real dx_clamp_r     = 2.0e3;      // DX held to ground while the bias is off
    real cmp_vt         = 0.13;       // CMP rises with DX below this
    real high_on_ns     = 250.0;      // H rise to SWH conducting
    real high_off_ns    = 250.0;
    real on_rise_ns     = 300.0;      // H rise to ON
    real on_fall_ns     = 400.0;
    real ground_on_ns   = 20.0;
    real ground_off_ns  = 20.0;
    real gon_rise_ns    = 30.0;
    real gon_fall_ns    = 30.0;
    real path_on_ns     = 20.0;       // D or T_D rise to the DAC path conducting
    real path_off_ns    = 20.0;
    real dac_on_ns      = 50.0;       // B rise to current, bias already on
    real bias_on_ns     = 300.0;      // EN rise to the bias settled
    real cmp_rise_ns [0:15];          // DX through the threshold to CMP, by code
    real cmp_fall_ns    = 30.0;

    // DAC current against DX, at code 1 and at full scale
    localparam int POINTS = 64;
    real table_v  [0:POINTS-1];
    real table_i1 [0:POINTS-1];
    real table_i15[0:POINTS-1];
    int  table_points = 0;

    // NODES
    localparam int E0 = 0, E1 = 1, MID = 2, DUMMY = 3, TL = 4, DT = 5, DX = 6, NODES = 7;

    real v      [0:NODES-1];
    real v_last [0:NODES-1];       // at the last time step, for the capacitors
    real v_guess[0:NODES-1];       // the last iteration, for the nonlinear elements
    real current_dac, electrode_current;

    // SWITCHES AS CONDUCTING
    logic high0, high1, ground0, ground1, path0, path1, path_test, test_ground;
    logic bias_ready;
    logic [3:0] code;

    always @(H0)  high0   <= #(H0 ? high_on_ns : high_off_ns) H0;
    always @(H1)  high1   <= #(H1 ? high_on_ns : high_off_ns) H1;
    always @(H0)  ON0     <= #(H0 ? on_rise_ns : on_fall_ns) H0;
    always @(H1)  ON1     <= #(H1 ? on_rise_ns : on_fall_ns) H1;
    always @(G0)  ground0 <= #(G0 ? ground_on_ns : ground_off_ns) G0;
    always @(G1)  ground1 <= #(G1 ? ground_on_ns : ground_off_ns) G1;
    always @(G0)  GON0    <= #(G0 ? gon_rise_ns : gon_fall_ns) G0;
    always @(G1)  GON1    <= #(G1 ? gon_rise_ns : gon_fall_ns) G1;
    always @(D0)  path0   <= #(D0 ? path_on_ns : path_off_ns) D0;
    always @(D1)  path1   <= #(D1 ? path_on_ns : path_off_ns) D1;
    always @(T_D) path_test <= #(T_D ? path_on_ns : path_off_ns) T_D;
    always @(T_G) test_ground <= #(T_G ? ground_on_ns : ground_off_ns) T_G;
    always @(EN)  bias_ready <= #(EN ? bias_on_ns : 0.0) EN;
    always @(B)   code    <= #((B != 0) ? dac_on_ns : 0.0) B;

    // COMPARATOR
    // The delay is inertial: a crossing shorter than the delay, as when the DAC starts with DX near ground,
    // leaves CMP where it was.
    logic below = 1'b0;
    int   crossing = 0;

    task automatic follow(input int mine, input logic level);
        #(level ? cmp_rise_ns[code] : cmp_fall_ns);
        if (mine == crossing) CMP = level;
    endtask

    always @(below) begin
        crossing++;
        fork
            follow(crossing, below);
        join_none
    end

    // DAC
    function automatic real interpolate(input real volts, input int use_full);
        int k;
        real fraction, low, high;
        if (volts <= table_v[0]) return use_full ? table_i15[0] : table_i1[0];
        for (k = 1; k < table_points; k++)
            if (volts <= table_v[k]) begin
                fraction = (volts - table_v[k-1]) / (table_v[k] - table_v[k-1]);
                low  = use_full ? table_i15[k-1] : table_i1[k-1];
                high = use_full ? table_i15[k]   : table_i1[k];
                return low + fraction * (high - low);
            end
        return use_full ? table_i15[table_points-1] : table_i1[table_points-1];
    endfunction

    // Codes other than 1 and 15 scale the nearer table; the sweeps and the test use those two.
    function automatic real sink(input real volts);
        if (!bias_ready || code == 0) return 0.0;
        if (code == 1)  return interpolate(volts, 0);
        if (code == 15) return interpolate(volts, 1);
        return (code < 8) ? code * interpolate(volts, 0) : code / 15.0 * interpolate(volts, 1);
    endfunction

    // PARAMETER FILE
    initial begin
        string file_name;
        logic [8*24-1:0] key;          // read as characters, so that case compares whole names
        int    file, found;
        real   first, second, third;
        for (int k = 0; k < 16; k++) begin
            cascode_clamp_v[k] = 1.1;
            cmp_rise_ns[k]     = 30.0;
        end
        if ($value$plusargs("parameters=%s", file_name)) begin
            file = $fopen(file_name, "r");
            if (file == 0) $fatal(1, "model: cannot read %s", file_name);
            while (!$feof(file)) begin
                found = $fscanf(file, "%s %f\n", key, first);
                if (found != 2) $fatal(1, "model: unparsed line in %s after %s", file_name, key);
                case (key)
                    "hvdd":             hvdd = first;
                    "high_r":           high_r = first;
                    "ground_r":         ground_r = first;
                    "test_ground_r":    test_ground_r = first;
                    "path_r":           path_r = first;
                    "test_path_r":      test_path_r = first;
                    "cascode_r":        cascode_r = first;
                    "switch_clamp_v":   switch_clamp_v = first;
                    "cascode_clamp1_v": for (int k = 1; k < 8; k++) cascode_clamp_v[k] = first;
                    "cascode_clamp15_v": begin
                        cascode_clamp_v[0] = first;
                        for (int k = 8; k < 16; k++) cascode_clamp_v[k] = first;
                    end
                    "cmp_vt":           cmp_vt = first;
                    "dummy_r":          dummy_r = first;
                    "dummy_c":          dummy_c = first;
                    "tl_c":             tl_c = first;
                    "dt_c":             dt_c = first;
                    "dx_c":             dx_c = first;
                    "high_on_ns":       high_on_ns = first;
                    "high_off_ns":      high_off_ns = first;
                    "on_rise_ns":       on_rise_ns = first;
                    "on_fall_ns":       on_fall_ns = first;
                    "ground_on_ns":     ground_on_ns = first;
                    "ground_off_ns":    ground_off_ns = first;
                    "gon_rise_ns":      gon_rise_ns = first;
                    "gon_fall_ns":      gon_fall_ns = first;
                    "path_on_ns":       path_on_ns = first;
                    "path_off_ns":      path_off_ns = first;
                    "dac_on_ns":        dac_on_ns = first;
                    "bias_on_ns":       bias_on_ns = first;
                    "cmp_rise1_ns":     for (int k = 0; k < 8; k++) cmp_rise_ns[k] = first;
                    "cmp_rise15_ns":    for (int k = 8; k < 16; k++) cmp_rise_ns[k] = first;
                    "cmp_fall_ns":      cmp_fall_ns = first;
                    "table": begin
                        found = $fscanf(file, "%f %f\n", second, third);
                        if (found != 2 || table_points == POINTS) $fatal(1, "model: bad table row in %s", file_name);
                        table_v[table_points]   = first;
                        table_i1[table_points]  = second;
                        table_i15[table_points] = third;
                        table_points++;
                    end
                    default: $fatal(1, "model: unknown parameter %s in %s", key, file_name);
                endcase
            end
            $fclose(file);
        end
        if ($test$plusargs("no_electrode"))           electrode = 1'b0;
        if ($value$plusargs("electrode_r=%f", first)) electrode_r = first;
        if ($value$plusargs("electrode_c=%f", first)) electrode_c = first;
        if ($value$plusargs("step_ns=%f", first))     step_ns = first;
        if (table_points < 2) begin
            table_points = 2;
            table_v[0] = 0.0;   table_i1[0] = 0.0;       table_i15[0] = 0.0;
            table_v[1] = 0.3;   table_i1[1] = 75.0e-6;   table_i15[1] = 1.125e-3;
        end
    end

    // NODAL SOLUTION, BACKWARD EULER
    real g [0:NODES-1][0:NODES-1];
    real rhs [0:NODES-1];

    function automatic void conductance(input int a, input int b, input real value);
        g[a][a] += value;
        if (b >= 0) begin
            g[b][b] += value;
            g[a][b] -= value;
            g[b][a] -= value;
        end
    endfunction

    function automatic void capacitor(input int a, input int b, input real farads, input real seconds);
        real value, history;
        value   = farads / seconds;
        history = value * (v_last[a] - ((b >= 0) ? v_last[b] : 0.0));
        conductance(a, b, value);
        rhs[a] += history;
        if (b >= 0) rhs[b] -= history;
    endfunction

    // A nonlinear sink from node a, linearised about the last iteration
    function automatic void dac_sink(input int a);
        real slope, amps;
        amps  = sink(v_guess[a]);
        slope = (sink(v_guess[a] + 1.0e-3) - amps) / 1.0e-3;
        g[a][a] += slope;
        rhs[a]  -= amps - slope * v_guess[a];
    endfunction

    // An NMOS pass device with its gate fixed: a resistor while both sides lie below the clamp voltage, a
    // follower that holds the lower side at most at the clamp while the higher side is above it, and off
    // once the lower side is above it too. The region follows the last iteration.
    function automatic void pass(input int a, input int b, input real clamp, input real ohms);
        int  high, low;
        real value;
        value = 1.0 / ohms;
        high  = (v_guess[a] >= v_guess[b]) ? a : b;
        low   = (high == a) ? b : a;
        if (v_guess[low] >= clamp) return;
        if (v_guess[high] <= clamp) begin
            conductance(a, b, value);
            return;
        end
        g[high][low] -= value;
        rhs[high]    -= value * clamp;
        g[low][low]  += value;
        rhs[low]     += value * clamp;
    endfunction

    function automatic void solve_nodes();
        real factor;
        for (int row = 0; row < NODES; row++)
            for (int pivot = row + 1; pivot < NODES; pivot++) begin
                factor = g[pivot][row] / g[row][row];
                for (int column = row; column < NODES; column++) g[pivot][column] -= factor * g[row][column];
                rhs[pivot] -= factor * rhs[row];
            end
        for (int row = NODES - 1; row >= 0; row--) begin
            v[row] = rhs[row];
            for (int column = row + 1; column < NODES; column++) v[row] -= g[row][column] * v[column];
            v[row] /= g[row][row];
        end
    endfunction

    function automatic void stamp_circuit();
        real seconds;
        seconds = step_ns * 1.0e-9;
        for (int row = 0; row < NODES; row++) begin
            rhs[row] = 0.0;
            for (int column = 0; column < NODES; column++) g[row][column] = 0.0;
        end

        // electrode and dummy
        if (electrode) begin
            conductance(E0, MID, 1.0 / electrode_r);
            capacitor(MID, E1, electrode_c, seconds);
        end
        conductance(E1, DUMMY, 1.0 / dummy_r);
        capacitor(DUMMY, TL, dummy_c, seconds);
        capacitor(E0, -1, pad_c, seconds);
        capacitor(E1, -1, pad_c, seconds);
        capacitor(TL, -1, tl_c, seconds);
        capacitor(DT, -1, dt_c, seconds);
        capacitor(DX, -1, dx_c, seconds);
        capacitor(MID, -1, 1.0e-15, seconds);
        capacitor(DUMMY, -1, 1.0e-15, seconds);

        // switches
        if (high0) begin conductance(E0, -1, 1.0 / high_r); rhs[E0] += hvdd / high_r; end
        if (high1) begin conductance(E1, -1, 1.0 / high_r); rhs[E1] += hvdd / high_r; end
        if (ground0) conductance(E0, -1, 1.0 / ground_r);
        if (ground1) conductance(E1, -1, 1.0 / ground_r);
        if (test_ground) conductance(TL, -1, 1.0 / test_ground_r);
        if (path0) pass(E0, DT, switch_clamp_v, path_r);
        if (path1) pass(E1, DT, switch_clamp_v, path_r);
        if (path_test) pass(TL, DT, switch_clamp_v, test_path_r);

        // cascode and DAC
        pass(DT, DX, cascode_clamp_v[code], cascode_r);
        dac_sink(DX);
        if (!EN) conductance(DX, -1, 1.0 / dx_clamp_r);

        solve_nodes();
    endfunction

    // Newton iterations on the pass devices and the DAC, each time step
    function automatic void step_circuit();
        real change;
        for (int row = 0; row < NODES; row++) v_guess[row] = v_last[row];
        for (int iteration = 0; iteration < 40; iteration++) begin
            stamp_circuit();
            change = 0.0;
            for (int row = 0; row < NODES; row++) begin
                if (v[row] - v_guess[row] > change)  change = v[row] - v_guess[row];
                if (v_guess[row] - v[row] > change)  change = v_guess[row] - v[row];
            end
            if (change < 1.0e-4) break;

            // Later iterations move half way only, so that a pass device can't flip between its regions.
            for (int row = 0; row < NODES; row++)
                v_guess[row] = (iteration < 4) ? v[row] : 0.5 * (v[row] + v_guess[row]);
        end

        current_dac = sink(v[DX]);
        electrode_current = (v[MID] - v[E0]) / electrode_r;
        below = EN && bias_ready && v[DX] < cmp_vt;
        for (int row = 0; row < NODES; row++) v_last[row] = v[row];
    endfunction

    // TIME STEP
    initial begin
        {high0, high1, ground0, ground1, path0, path1, path_test, test_ground, bias_ready} = '0;
        code = 4'd0;
        {CMP, ON0, ON1, GON0, GON1} = '0;
        for (int row = 0; row < NODES; row++) begin
            v[row] = 0.0;
            v_last[row] = 0.0;
            v_guess[row] = 0.0;
        end
        #0.001;
        forever begin
            step_circuit();
            #(step_ns);
        end
    end

endmodule
