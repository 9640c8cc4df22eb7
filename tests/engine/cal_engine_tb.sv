// Calibration engine testbench

`timescale 1ps/1ps

module cal_engine_tb;
    localparam int PERIOD     = 5000;
    localparam int CLOCK_TO_Q = 100;
    localparam int CAL_LIMIT  = 200;
    localparam int CAL_PLAN   = 80;
    localparam int MAX_CYCLES = 16384;
    localparam int MAX_FRAMES = 4096;
    localparam int SAMPLE = 0, C1 = 1, C2 = 2, C3 = 3, C4 = 4;
    localparam logic [5:0] RESET16 = 6'd41, RESET4 = 6'd27, RESET1 = 6'd19;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cal_hold;
    logic       eoc;
    logic [6:0] dout;
    logic       cal_en;
    logic       cal_pol;
    logic [5:0] trim16;
    logic [5:0] trim4;
    logic [5:0] trim1;
    logic       cal_done;
    logic       cal_fail;

    cal_engine #(.RESET16(RESET16), .RESET4(RESET4), .RESET1(RESET1)) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .cal_hold (cal_hold),
        .eoc      (eoc),
        .dout     (dout),
        .cal_en   (cal_en),
        .cal_pol  (cal_pol),
        .trim16   (trim16),
        .trim4    (trim4),
        .trim1    (trim1),
        .cal_done (cal_done),
        .cal_fail (cal_fail)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Converter model state
    int         cycle;
    int         phase;
    bit         running;
    int         lag;
    int         waited;
    int         seed;
    int         noise_percent;
    int         flip [3][2];
    bit         trim_moved [3][MAX_CYCLES];
    bit         mode_moved [MAX_CYCLES];

    // Frame under conversion
    int         frame_start;
    bit         frame_cal;
    bit         frame_pol;
    logic [5:0] frame_used [3];
    bit         frame_hazard;
    bit [2:0]   frame_g;

    // Frame log
    int         frame_count;
    int         log_start [MAX_FRAMES];
    bit         log_cal [MAX_FRAMES];
    bit         log_pol [MAX_FRAMES];
    bit         log_hazard [MAX_FRAMES];
    logic [5:0] log_used [MAX_FRAMES][3];

    // Output history
    int         done_edge;
    int         gated_edges;
    bit [6:0]   unknown_seen;
    bit         watch_unknowns;

    // Expected search
    int         expected_trial [2][6][3];
    int         expected_end [3][2];
    int         expected_final [3];
    bit         expected_fail;

    // Results
    int         failures;
    int         attempts;
    int         calibrations;
    int         worst_cycles;

    function automatic int random_below(input int limit);
        int value;
        value = $random(seed);
        if (value < 0)
            value = -value;
        return value % limit;
    endfunction

    // Decide g for one threshold, with optional noise of one code
    // A code that moved while in use makes g wrong, so such a frame fails the search.
    function automatic bit decide(input int k, input logic [5:0] code, input bit pol, input bit hazard);
        int threshold;
        bit g;
        threshold = flip[k][pol];
        if (noise_percent > 0 && random_below(100) < noise_percent)
            threshold += random_below(3) - 1;
        g = int'(code) > threshold;
        return hazard ? !g : g;
    endfunction

    // Count gated engine clock edges
    always @(posedge dut.gated_clk)
        gated_edges++;

    // Mark the edge at which each engine output moved
    always @(trim16) trim_moved[0][cycle] = 1'b1;
    always @(trim4) trim_moved[1][cycle] = 1'b1;
    always @(trim1) trim_moved[2][cycle] = 1'b1;
    always @(cal_en or cal_pol) mode_moved[cycle] = 1'b1;
    always @(posedge cal_done) done_edge = cycle;

    // Watch for unknown outputs on both clock edges
    always @(clk)
        if (watch_unknowns) begin
            if ($isunknown(cal_en))   unknown_seen[0] = 1'b1;
            if ($isunknown(cal_pol))  unknown_seen[1] = 1'b1;
            if ($isunknown(trim16))   unknown_seen[2] = 1'b1;
            if ($isunknown(trim4))    unknown_seen[3] = 1'b1;
            if ($isunknown(trim1))    unknown_seen[4] = 1'b1;
            if ($isunknown(cal_done)) unknown_seen[5] = 1'b1;
            if ($isunknown(cal_fail)) unknown_seen[6] = 1'b1;
        end

    // Converter and output monitor
    // The model reads the engine's outputs as they were before this edge. A SAMPLE takes
    // cal_en and cal_pol, and C2, C3 and C4 take register 16, 4 and 1, each of which must
    // not move at the edge that takes it.
    always @(posedge clk) begin : model
        int         slot;
        logic [5:0] value_in_use [3];
        logic [6:0] value;
        bit [2:0]   sign;

        cycle++;
        if (cycle >= MAX_CYCLES) begin
            $display("error: testbench ran past %0d cycles", MAX_CYCLES);
            $fatal(1, "FAIL");
        end
        value_in_use[0] = trim16;
        value_in_use[1] = trim4;
        value_in_use[2] = trim1;

        if (rst_n !== 1'b1) begin
            phase   = SAMPLE;
            running = 1'b0;
            waited  = 0;
            eoc <= #CLOCK_TO_Q 1'b1;
        end else if (!running) begin
            waited++;
            if (waited > lag) begin
                running = 1'b1;
                phase   = C1;
                eoc <= #CLOCK_TO_Q 1'b0;
            end
        end else begin
            phase = (phase == C4) ? SAMPLE : phase + 1;

            case (phase)
                SAMPLE: begin
                    eoc <= #CLOCK_TO_Q 1'b1;
                    frame_start  = cycle;
                    frame_cal    = (cal_en === 1'b1);
                    frame_pol    = (cal_pol === 1'b1);
                    frame_hazard = 1'b0;
                end

                C1:
                    eoc <= #CLOCK_TO_Q 1'b0;

                C2, C3, C4: begin
                    slot = phase - C2;
                    frame_used[slot] = value_in_use[slot];

                    // Register the frame at the falling edge of C4
                    if (phase == C4) begin
                        // The moves are marked in the time step of the edge that made them
                        for (int k = 0; k < 3; k++)
                            frame_hazard |= trim_moved[k][frame_start + 2 + k];
                        frame_hazard |= mode_moved[frame_start];
                        for (int k = 0; k < 3; k++)
                            frame_g[k] = decide(k, frame_used[k], frame_pol, frame_hazard);

                        // Draw the signs at random so that only the XNOR of a pair carries g
                        sign = random_below(8);
                        if (frame_cal)
                            value = {random_below(2) != 0,
                                     sign[0], sign[0] ~^ frame_g[0],
                                     sign[1], sign[1] ~^ frame_g[1],
                                     sign[2], sign[2] ~^ frame_g[2]};
                        else
                            value = random_below(128);
                        dout <= #(PERIOD / 2) value;
                        store_frame();
                    end
                end
            endcase
        end
    end

    task automatic store_frame();
        log_start[frame_count]  = frame_start;
        log_cal[frame_count]    = frame_cal;
        log_pol[frame_count]    = frame_pol;
        log_hazard[frame_count] = frame_hazard;
        for (int k = 0; k < 3; k++)
            log_used[frame_count][k] = frame_used[k];
        frame_count++;
    endtask

    task automatic fail(input string message);
        failures++;
        $display("  error: %s", message);
    endtask

    // Plan the search that the engine must make for the current flips
    task automatic plan_search();
        int code;
        int trial;
        expected_fail = 1'b0;
        for (int k = 0; k < 3; k++) begin
            for (int pol = 0; pol < 2; pol++) begin
                code = 0;
                for (int step = 0; step < 6; step++) begin
                    trial = code | (32 >> step);
                    expected_trial[pol][step][k] = trial;
                    if (!(trial > flip[k][pol]))
                        code = trial;
                end
                expected_end[k][pol] = code;
                if (code == 0 || code == 63)
                    expected_fail = 1'b1;
            end
            expected_final[k] = (expected_end[k][1] + expected_end[k][0] + 2) >> 1;
            if (expected_final[k] > 63)
                expected_final[k] = 63;
        end
    endtask

    task automatic set_flips(input int plus16, minus16, plus4, minus4, plus1, minus1);
        flip[0][1] = plus16;
        flip[0][0] = minus16;
        flip[1][1] = plus4;
        flip[1][0] = minus4;
        flip[2][1] = plus1;
        flip[2][0] = minus1;
        plan_search();
    endtask

    task automatic check_reset_values();
        if (cal_en !== 1'b0 || cal_done !== 1'b0 || cal_fail !== 1'b0
            || trim16 !== RESET16 || trim4 !== RESET4 || trim1 !== RESET1)
            fail($sformatf("outputs in reset are cal_en %b cal_done %b cal_fail %b trims %0d %0d %0d",
                           cal_en, cal_done, cal_fail, trim16, trim4, trim1));
    endtask

    // Reset engine and converter, then release reset 1 ns after an edge
    task automatic apply_reset(input int converter_lag, input bit hold_level, output int start);
        @(negedge clk);
        rst_n    = 1'b0;
        cal_hold = hold_level;
        lag      = converter_lag;
        #(PERIOD / 5);
        check_reset_values();
        repeat (3) @(posedge clk);
        #(PERIOD / 5);
        rst_n = 1'b1;
        start = cycle;
    endtask

    // Wait a bounded number of edges for cal_done
    task automatic wait_done(input int limit, output bit found);
        found = 1'b0;
        for (int n = 0; n < limit && !found; n++) begin
            @(posedge clk);
            #(PERIOD / 5);
            found = (cal_done === 1'b1);
        end
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
        #(PERIOD / 5);
    endtask

    // Find the frame that starts at an edge, or -1
    function automatic int frame_at(input int edge_number);
        for (int f = frame_count - 1; f >= 0; f--)
            if (log_start[f] == edge_number)
                return f;
        return -1;
    endfunction

    // Check one calibration against the model's flips
    task automatic check_calibration(input string label, input int start, input int first_frame,
                                     input bit noisy, input bit from_reset);
        bit found;
        int errors;
        int frame;
        int cycles;
        int after_gated;
        int normal;
        logic [5:0] final_code [3];

        errors = failures;
        attempts++;
        wait_done(3 * CAL_LIMIT, found);
        if (!found) begin
            fail($sformatf("%s: no cal_done within %0d cycles", label, 3 * CAL_LIMIT));
            return;
        end
        calibrations++;
        final_code[0] = trim16;
        final_code[1] = trim4;
        final_code[2] = trim1;

        // Clock and codes must stop after cal_done
        after_gated = gated_edges;
        wait_edges(40);
        if (gated_edges != after_gated)
            fail($sformatf("%s: %0d gated clock edges after cal_done", label, gated_edges - after_gated));
        if (cal_en !== 1'b0 || cal_done !== 1'b1
            || trim16 !== final_code[0] || trim4 !== final_code[1] || trim1 !== final_code[2])
            fail($sformatf("%s: engine active after cal_done", label));

        // The frame in which cal_done rose is normal, and the twelve before it are the trials
        normal = frame_at(done_edge - 1);
        if (normal < first_frame + 12) begin
            fail($sformatf("%s: no normal frame with twelve trial frames before it", label));
            return;
        end
        if (log_cal[normal] || log_hazard[normal])
            fail($sformatf("%s: the frame in which cal_done rose is not a clean normal frame", label));
        for (int k = 0; k < 3; k++)
            if (log_used[normal][k] != final_code[k])
                fail($sformatf("%s: first normal frame used %0d in register %0d, final %0d",
                               label, log_used[normal][k], k, final_code[k]));
        for (int t = 0; t < 12; t++) begin
            frame = normal - 12 + t;
            if (!log_cal[frame])
                fail($sformatf("%s: trial %0d is not in the frame after trial %0d", label, t, t - 1));
            if (log_pol[frame] != (t < 6))
                fail($sformatf("%s: trial %0d has cal_pol %b", label, t, log_pol[frame]));
            if (log_hazard[frame])
                fail($sformatf("%s: a code or the mode moved while trial %0d used it", label, t));
            for (int k = 0; k < 3; k++)
                if (!noisy && log_used[frame][k] != expected_trial[t < 6][t % 6][k])
                    fail($sformatf("%s: trial %0d used %0d in register %0d, expected %0d", label, t,
                                   log_used[frame][k], k, expected_trial[t < 6][t % 6][k]));
        end
        for (int f = normal + 1; f < frame_count; f++)
            if (log_cal[f])
                fail($sformatf("%s: a calibration frame after cal_done", label));

        for (int k = 0; k < 3; k++) begin
            if (!noisy && final_code[k] != expected_final[k])
                fail($sformatf("%s: final code %0d is %0d, expected %0d", label, k,
                               final_code[k], expected_final[k]));
            if (noisy && (final_code[k] > expected_final[k] + 1 || final_code[k] + 1 < expected_final[k]))
                fail($sformatf("%s: noisy final code %0d is %0d, expected %0d +- 1",
                               label, k, final_code[k], expected_final[k]));
        end
        if (!noisy && cal_fail !== expected_fail)
            fail($sformatf("%s: cal_fail %b, expected %b", label, cal_fail, expected_fail));

        cycles = done_edge - start;
        if (from_reset && cycles > worst_cycles)
            worst_cycles = cycles;
        if (from_reset && cycles > CAL_LIMIT)
            fail($sformatf("%s: %0d cycles from reset release to cal_done", label, cycles));

        $display("  %-34s final %2d %2d %2d  fail %b  %3d cycles  %s", label,
                 final_code[0], final_code[1], final_code[2], cal_fail, cycles,
                 failures == errors ? "ok" : "FAILED");
    endtask

    task automatic calibrate_from_reset(input string label, input int converter_lag);
        int start;
        int first_frame;
        apply_reset(converter_lag, 1'b0, start);
        first_frame = frame_count;
        check_calibration(label, start, first_frame, noise_percent > 0, 1'b1);
    endtask

    // Keep the engine idle under cal_hold, then release it in one phase of a frame
    task automatic start_from_hold(input string label, input int release_phase);
        int start;
        int first_frame;
        int idle_gated;
        bit aligned;
        apply_reset(release_phase, 1'b1, start);
        wait_edges(6);
        idle_gated = gated_edges;
        wait_edges(20);
        if (cal_en !== 1'b0 || cal_done !== 1'b0 || gated_edges != idle_gated
            || trim16 !== RESET16 || trim4 !== RESET4 || trim1 !== RESET1)
            fail($sformatf("%s: engine not idle under cal_hold", label));

        aligned = 1'b0;
        for (int n = 0; n < 5 && !aligned; n++) begin
            aligned = (phase == release_phase);
            if (!aligned)
                wait_edges(1);
        end
        cal_hold    = 1'b0;
        start       = cycle;
        first_frame = frame_count;
        check_calibration(label, start, first_frame, 1'b0, 1'b0);
    endtask

    // Raise cal_hold during a calibration and check that it restarts
    task automatic interrupt(input string label, input int at_cycle, input int hold_cycles);
        int start;
        int first_frame;
        int held_gated;
        apply_reset(0, 1'b0, start);
        wait_edges(at_cycle);
        cal_hold = 1'b1;
        if (hold_cycles == 1) begin
            wait_edges(1);
            cal_hold = 1'b0;
            wait_edges(2);
        end else
            wait_edges(3);
        if (cal_en !== 1'b0)
            fail($sformatf("%s: cal_en %b three edges after cal_hold rose", label, cal_en));
        start       = cycle;
        first_frame = frame_count;
        if (hold_cycles > 1) begin
            held_gated = gated_edges;
            wait_edges(hold_cycles);
            if (cal_en !== 1'b0 || cal_done !== 1'b0 || gated_edges != held_gated)
                fail($sformatf("%s: engine not idle under cal_hold", label));
            cal_hold    = 1'b0;
            start       = cycle;
            first_frame = frame_count;
        end
        check_calibration(label, start, first_frame, 1'b0, 1'b0);
    endtask

    initial begin
        int start;
        int first_frame;

        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        noise_percent  = 0;
        dout           = 7'd0;
        eoc            = 1'b1;
        cal_hold       = 1'b0;
        rst_n          = 1'b0;
        watch_unknowns = 1'b0;
        #1;
        watch_unknowns = 1'b1;
        check_reset_values();

        // Calibrations from reset at every converter alignment
        $display("engine: calibration from reset");
        set_flips(31, 28, 30, 33, 27, 26);
        calibrate_from_reset("typical flips, lag 0", 0);
        calibrate_from_reset("typical flips, lag 1", 1);
        calibrate_from_reset("typical flips, lag 2", 2);
        calibrate_from_reset("typical flips, lag 3", 3);
        calibrate_from_reset("typical flips, lag 4", 4);
        calibrate_from_reset("eoc high 12 cycles after reset", 12);

        $display("engine: unequal polarities and rounding");
        set_flips(45, 12, 40, 39, 9, 4);
        calibrate_from_reset("plus flips above minus", 2);
        set_flips(12, 45, 39, 40, 4, 9);
        calibrate_from_reset("minus flips above plus", 2);
        set_flips(20, 21, 20, 20, 1, 2);
        calibrate_from_reset("odd and even sums", 1);
        set_flips(62, 61, 58, 59, 5, 6);
        calibrate_from_reset("high codes", 3);

        $display("engine: searches that end on a rail");
        set_flips(30, 28, -1, 30, 20, 22);
        calibrate_from_reset("plus search of 4 ends at 0", 0);
        set_flips(30, -5, 30, 31, 20, 22);
        calibrate_from_reset("minus search of 16 ends at 0", 0);
        set_flips(30, 28, 30, 31, 20, 70);
        calibrate_from_reset("minus search of 1 ends at 63", 0);
        set_flips(63, 64, 30, 31, 20, 22);
        calibrate_from_reset("both searches of 16 end at 63", 0);

        $display("engine: start from cal_hold falling");
        set_flips(33, 29, 28, 25, 35, 37);
        for (int p = 0; p < 5; p++)
            start_from_hold($sformatf("cal_hold falls in phase %0d", p), p);

        $display("engine: cal_hold rising during calibration");
        set_flips(26, 31, 36, 30, 24, 29);
        interrupt("held before the first trial", 4, 8);
        interrupt("held during trial 3", 24, 8);
        interrupt("held during the minus search", 48, 12);
        interrupt("held before the final codes", 66, 8);
        interrupt("one-cycle pulse during trial 5", 34, 1);

        $display("engine: recalibration after cal_done");
        set_flips(31, 28, 30, 33, 27, 26);
        calibrate_from_reset("first calibration", 0);
        cal_hold = 1'b1;
        wait_edges(10);
        if (cal_done !== 1'b1 || cal_en !== 1'b0)
            fail("cal_done lost or engine active under cal_hold after calibration");
        set_flips(40, 36, 22, 25, 30, 28);
        cal_hold    = 1'b0;
        start       = cycle;
        first_frame = frame_count;
        wait_edges(4);
        if (cal_done !== 1'b0)
            fail("cal_done not cleared by a new start");
        check_calibration("second calibration", start, first_frame, 1'b0, 1'b0);

        $display("engine: noisy comparator");
        noise_percent = 40;
        for (int n = 0; n < 4; n++) begin
            set_flips(31 + n, 28 - n, 30, 33 + n, 27 - n, 26);
            calibrate_from_reset($sformatf("noise, flip set %0d", n), n);
        end
        noise_percent = 0;

        // Reset in the middle of a calibration
        $display("engine: reset during calibration");
        apply_reset(0, 1'b0, start);
        wait_edges(40);
        set_flips(31, 28, 30, 33, 27, 26);
        apply_reset(0, 1'b0, start);
        first_frame = frame_count;
        check_calibration("reset after 40 cycles", start, first_frame, 1'b0, 1'b1);
        watch_unknowns = 1'b0;

        $display("calibrations = %0d", calibrations);
        $display("cal_cycles = %0d", worst_cycles);
        $display("reset_unknowns = %0d", $countones(unknown_seen));
        $display("failures = %0d", failures + $countones(unknown_seen));
        if (failures == 0 && unknown_seen == 0 && calibrations == attempts) begin
            $display("PASS");
            $finish;
        end
        $display("FAIL");
        $fatal(1, "engine testbench failed");
    end
endmodule
