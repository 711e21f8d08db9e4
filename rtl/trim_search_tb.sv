// -----------------------------------------------------------------------------
// trim_search_tb.sv : trim search testbench and reset test
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// =============================================================================
// Self-checking testbench around the analog chain model
// =============================================================================

module trim_search_tb;

    // -------------------------------------------------------------------------
    // Bench constants
    // -------------------------------------------------------------------------

    localparam real CLOCK_PERIOD_NS   = 50.0;
    localparam real LSB_MV            = 3.0;
    localparam real DETECTOR_TAU_NS   = 250.0;
    localparam real THRESHOLD_TAU_NS  = 20.0;
    localparam real MODEL_STEP_NS     = 1.0;
    localparam real FAIL_VALID_NS     = 10.0;
    localparam real GUARD_MV          = 0.1;

    localparam int  SEARCH_CYCLES     = 94;
    localparam int  ZERO_CHECK_CYCLES = 9;
    localparam int  SEARCH_LIMIT      = 150;
    localparam int  HOLD_CYCLES       = 20;
    localparam int  RANDOM_CASES      = 200;
    localparam int  DEFAULT_CODE      = 29;

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------

    logic       clk         = 1'b0;
    logic       rst_n       = 1'b1;
    logic       start       = 1'b0;
    logic       load        = 1'b0;
    logic [5:0] stored_code = '0;
    logic       fail;
    wire  [5:0] code;
    wire        trim;
    wire        done;
    wire        out_of_range;

    trim_search dut (.*);

    always #(CLOCK_PERIOD_NS / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // Analog chain model
    // -------------------------------------------------------------------------

    real amplitude_mvpp = 0.0;
    real slope          = 4.0;
    real offset_mv      = 0.0;
    real detector_mv    = 0.0;
    real threshold_mv   = 0.0;
    real detector_alpha;
    real threshold_alpha;

    // Each signal is tested on its own, because Icarus 13 reports a
    // concatenation of known bits as unknown.
    function automatic real threshold_target_mv();
        if ($isunknown(code) || $isunknown(trim))
            return 0.0;
        return (code + (trim ? 0.5 : 0.0)) * LSB_MV;
    endfunction

    initial begin
        detector_alpha  = 1.0 - $exp(-MODEL_STEP_NS / DETECTOR_TAU_NS);
        threshold_alpha = 1.0 - $exp(-MODEL_STEP_NS / THRESHOLD_TAU_NS);
    end

    always begin
        #(MODEL_STEP_NS);
        detector_mv  = detector_mv
                     + (amplitude_mvpp * slope + offset_mv - detector_mv) * detector_alpha;
        threshold_mv = threshold_mv
                     + (threshold_target_mv() - threshold_mv) * threshold_alpha;
    end

    // The latch decides on the rising edge, but FAIL is driven unknown until
    // FAIL_VALID_NS later, so a read taken in that window shows up as x.
    always @(posedge clk) begin : latch
        logic decision;
        decision = detector_mv > threshold_mv;
        fail     = 1'bx;
        #(FAIL_VALID_NS);
        fail     = decision;
    end

    // -------------------------------------------------------------------------
    // Expected result
    // -------------------------------------------------------------------------

    function automatic int lowest_passing_code(input real level_mv);
        for (int c = 0; c < 64; c++)
            if (!(level_mv > (c + 0.5) * LSB_MV))
                return c;
        return 64;
    endfunction

    function automatic real boundary_distance_mv(input real level_mv);
        real distance;
        real nearest;
        nearest = 1.0e9;
        for (int c = 0; c < 64; c++) begin
            distance = level_mv - (c + 0.5) * LSB_MV;
            if (distance < 0.0)
                distance = -distance;
            if (distance < nearest)
                nearest = distance;
        end
        return nearest;
    endfunction

    // -------------------------------------------------------------------------
    // Check bookkeeping
    // -------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("check failed at %0t: %s", $realtime, what);
        end
    endtask

    // -------------------------------------------------------------------------
    // Stimulus tasks
    // -------------------------------------------------------------------------

    task automatic apply_reset();
        @(negedge clk);
        #7 rst_n = 1'b0;
        #1;
        check(code === DEFAULT_CODE && trim === 1'b0 && done === 1'b0
              && out_of_range === 1'b0, "outputs at their reset values");
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic pulse_start(input real amplitude, input real case_slope,
                               input real case_offset);
        @(negedge clk);
        amplitude_mvpp = amplitude;
        slope          = case_slope;
        offset_mv      = case_offset;
        start          = 1'b1;
        @(negedge clk);
        start          = 1'b0;
    endtask

    // Disturb, when nonzero, pulses load and start at that cycle of the
    // search, both of which must be ignored.
    task automatic run_case(input string name, input real amplitude,
                            input real case_slope, input real case_offset,
                            input bit  random_case, input int disturb,
                            output int found_code);
        real        level_mv;
        int         expected;
        int         expected_cycles;
        int         cycles;
        bit         trim_held;
        bit         done_low;
        bit         code_held;
        bit         done_held;
        logic [5:0] final_code;

        level_mv   = amplitude * case_slope + case_offset;
        expected   = lowest_passing_code(level_mv);
        found_code = -1;

        // A level this close to a trip point is not judged, because the
        // settling left in the model at a read (about 0.03 mV at most) could
        // flip that one read and the exact answer would no longer be known.
        if (boundary_distance_mv(level_mv) < GUARD_MV) begin
            if (!random_case)
                check(1'b0, {name, " sits inside the guard band"});
            return;
        end

        expected_cycles = (expected <= 1) ? SEARCH_CYCLES + ZERO_CHECK_CYCLES
                                          : SEARCH_CYCLES;

        pulse_start(amplitude, case_slope, case_offset);
        check(trim === 1'b1 && done === 1'b0, {name, ": TRIM up, done low after start"});

        cycles    = 0;
        trim_held = 1'b1;
        done_low  = 1'b1;
        while (done !== 1'b1 && cycles < SEARCH_LIMIT) begin
            @(posedge clk);
            #1;
            cycles++;
            if (disturb != 0 && cycles == disturb) begin
                stored_code = 6'd50;
                load        = 1'b1;
                start       = 1'b1;
                @(posedge clk);
                #1;
                cycles++;
                load        = 1'b0;
                start       = 1'b0;
            end
            if (done !== 1'b1 && trim !== 1'b1)
                trim_held = 1'b0;
            if (done !== 1'b1 && done !== 1'b0)
                done_low = 1'b0;
        end

        check(done === 1'b1, {name, ": search finishes"});
        check(cycles == expected_cycles, {name, ": search length in cycles"});
        check(trim_held, {name, ": TRIM high for the whole search"});
        check(done_low, {name, ": done low during the search"});
        check(code === ((expected > 63) ? 6'd63 : expected[5:0]),
              {name, ": stored code is the lowest passing code"});
        check(out_of_range === (expected > 63), {name, ": out_of_range flag"});
        check(trim === 1'b0, {name, ": TRIM low after the search"});

        final_code = code;
        code_held  = 1'b1;
        done_held  = 1'b1;
        repeat (HOLD_CYCLES) begin
            @(posedge clk);
            #1;
            if (code !== final_code) code_held = 1'b0;
            if (done !== 1'b1 || trim !== 1'b0) done_held = 1'b0;
        end
        check(code_held, {name, ": code held in mission mode"});
        check(done_held, {name, ": done held and TRIM low in mission mode"});

        found_code = code;
        $display("case %-18s det %8.3f mV  expected %2d  code %2d  out_of_range %b  cycles %0d",
                 name, level_mv, expected, code, out_of_range, cycles);
    endtask

    task automatic reset_during_search(input string name, input int reset_cycle);
        pulse_start(30.0, 4.0, -5.0);
        repeat (reset_cycle - 1) @(posedge clk);
        check(trim === 1'b1, {name, ": search running before reset"});
        #13 rst_n = 1'b0;
        #1;
        check(code === DEFAULT_CODE && trim === 1'b0 && done === 1'b0
              && out_of_range === 1'b0, {name, ": outputs reset at once"});
        repeat (2) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (SEARCH_CYCLES + 10) @(posedge clk);
        #1;
        check(code === DEFAULT_CODE && trim === 1'b0 && done === 1'b0,
              {name, ": no search resumes after reset"});
    endtask

    // -------------------------------------------------------------------------
    // Case list
    // -------------------------------------------------------------------------

    int found;
    int saved_code;
    int seed = 20250;
    int skipped = 0;
    real random_amplitude;
    real random_slope;
    real random_offset;

    function automatic real uniform(input real low, input real high);
        int unsigned draw;
        draw = $random(seed);
        return low + (high - low) * (draw % 1000001) / 1000000.0;
    endfunction

    initial begin
        $timeformat(-9, 1, " ns", 0);
        fail = 1'b0;
        #2;
        apply_reset();
        check(code === DEFAULT_CODE && trim === 1'b0 && done === 1'b0,
              "default code after reset");

        // Nominal and window edges at 30 mVpp
        run_case("nominal",          30.000, 3.7, -25.0, 0, 0, found);
        run_case("window_low",       30.000, 3.0, -25.0, 0, 0, found);
        run_case("window_high",      30.000, 5.5,  25.0, 0, 0, found);

        // Saturation
        run_case("above_range",      31.000, 5.5,  25.0, 0, 0, found);
        run_case("far_above_range",  36.000, 5.0,  20.0, 0, 0, found);

        // Lowest codes
        run_case("zero_passes",       8.000, 3.0, -25.0, 0, 0, found);
        run_case("one_passes",        8.000, 3.5, -25.0, 0, 0, found);

        // Bit boundaries
        run_case("code_2",            6.200, 4.0, -20.0, 0, 0, found);
        run_case("code_3",            5.600, 4.5, -15.0, 0, 0, found);
        run_case("code_4",            6.500, 3.2, -10.0, 0, 0, found);
        run_case("code_5",            4.240, 5.0,  -5.0, 0, 0, found);
        run_case("code_8",            6.333, 3.6,   0.0, 0, 0, found);
        run_case("code_9",            5.524, 4.2,   5.0, 0, 0, found);
        run_case("code_16",           7.667, 4.8,  10.0, 0, 0, found);
        run_case("code_17",           6.889, 5.4,  15.0, 0, 0, found);
        run_case("code_31",          22.485, 3.3,  20.0, 0, 0, found);
        run_case("code_32",          17.897, 3.9,  25.0, 0, 0, found);
        run_case("code_33",          27.500, 4.4, -22.0, 0, 0, found);
        run_case("code_62",          32.308, 5.2,  18.0, 0, 0, found);
        run_case("code_63",          30.145, 5.5,  22.0, 0, 0, found);
        run_case("code_63_top",      30.218, 5.5,  24.0, 0, 0, found);

        // Load and start ignored during a search
        run_case("disturbed",        30.000, 4.6,  -8.0, 0, 47, found);

        // Reset in the middle of a search
        reset_during_search("reset_in_settle", 20);
        reset_during_search("reset_in_trial",  52);
        run_case("after_reset",      30.000, 3.7, -25.0, 0, 0, found);

        // Stored code restore
        run_case("before_restore",   30.000, 4.9,   0.0, 0, 0, found);
        saved_code = found;
        apply_reset();
        check(code === DEFAULT_CODE, "restore: default code after reset");
        amplitude_mvpp = 0.0;
        @(negedge clk);
        stored_code = saved_code[5:0];
        load        = 1'b1;
        @(negedge clk);
        load        = 1'b0;
        check(code === saved_code[5:0], "restore: code taken from stored_code");
        check(trim === 1'b0, "restore: TRIM stays low");
        check(done === 1'b1 && out_of_range === 1'b0, "restore: done high, in range");
        repeat (HOLD_CYCLES) @(posedge clk);
        #1;
        check(code === saved_code[5:0] && trim === 1'b0 && done === 1'b1,
              "restore: code held");
        $display("case %-18s stored %2d  code %2d  trim %b  done %b",
                 "restore", saved_code, code, trim, done);

        // Random sweep
        for (int i = 0; i < RANDOM_CASES; i++) begin
            random_amplitude = uniform( 0.0, 36.0);
            random_slope     = uniform( 3.0,  5.5);
            random_offset    = uniform(-25.0, 25.0);
            run_case($sformatf("random_%0d", i), random_amplitude, random_slope,
                     random_offset, 1, 0, found);
            if (found < 0)
                skipped++;
        end

        $display("random cases inside the guard band and not run: %0d of %0d",
                 skipped, RANDOM_CASES);
        $display("checks run: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// =============================================================================
// Reset test
// =============================================================================

module trim_search_reset_tb;

    localparam real CLOCK_PERIOD_NS = 50.0;
    localparam int  WATCH_CYCLES    = 120;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       start;
    logic       load;
    logic [5:0] stored_code;
    logic       fail;
    wire  [5:0] code;
    wire        trim;
    wire        done;
    wire        out_of_range;

    int unknown_outputs = 0;

    trim_search dut (.*);

    always #(CLOCK_PERIOD_NS / 2.0) clk = ~clk;

    task automatic count_unknown();
        unknown_outputs += $isunknown(code) + $isunknown(trim)
                         + $isunknown(done) + $isunknown(out_of_range);
    endtask

    // Inputs are held for the whole pass, so with start high a search runs
    // straight after reset and with load high the stored code is taken.
    task automatic reset_pass(input logic start_level, input logic load_level,
                              input logic fail_level, input logic [5:0] code_level);
        start       = start_level;
        load        = load_level;
        fail        = fail_level;
        stored_code = code_level;
        @(negedge clk);
        #3 rst_n = 1'b0;
        repeat (3) begin
            @(posedge clk);
            #1 count_unknown();
        end
        @(negedge clk);
        rst_n = 1'b1;
        repeat (WATCH_CYCLES) begin
            @(posedge clk);
            #1 count_unknown();
            @(negedge clk);
            #1 count_unknown();
        end
    endtask

    initial begin
        reset_pass(1'b0, 1'b0, 1'b0, 6'b000000);
        reset_pass(1'b1, 1'b0, 1'b1, 6'b101010);
        reset_pass(1'b1, 1'b0, 1'b0, 6'b010101);
        reset_pass(1'b1, 1'b1, 1'b1, 6'b111111);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
