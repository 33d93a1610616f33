// Trim search bench: known imbalances through the model, codes checked against the search's rule
`timescale 1ns / 1ps

module search_tb;
    import search_model_pkg::*;

    localparam int SETTLE_CLOCKS = 400;
    localparam real GAIN_OFFSET_DB = 0.003;
    localparam real PHASE_OFFSET_DEG = 0.04;
    localparam real GAIN_STEP_MAX_DB = 0.0857;
    localparam real PHASE_STEP_MAX_DEG = 0.690;
    localparam int SEARCH_CLOCKS = 12 * (SETTLE_CLOCKS + 1);

    logic       clk = 1'b0;
    logic       reset = 1'b1;
    logic       search_en = 1'b0;
    logic       start = 1'b0;
    logic       done;
    logic       i_above_q, phase_above_90;
    logic [5:0] gain_pin = 6'b000000;
    logic [5:0] phase_pin = 6'b000000;
    logic [5:0] gain_code, phase_code;
    real        gain_untrimmed_db = 0.0;
    real        phase_untrimmed_deg = 0.0;
    int         failures = 0;

    // 10 MHz
    always #50 clk = ~clk;

    search #(.SETTLE_CLOCKS(SETTLE_CLOCKS)) dut (
        .CLK(clk), .RESET(reset), .SEARCH_EN(search_en), .START(start), .DONE(done),
        .I_ABOVE_Q(i_above_q), .PHASE_ABOVE_90(phase_above_90),
        .GAIN_PIN(gain_pin), .PHASE_PIN(phase_pin),
        .GAIN_CODE(gain_code), .PHASE_CODE(phase_code)
    );

    search_model #(
        .GAIN_OFFSET_DB(GAIN_OFFSET_DB), .PHASE_OFFSET_DEG(PHASE_OFFSET_DEG), .SETTLE_NS(30000.0)
    ) model (
        .gain_untrimmed_db(gain_untrimmed_db), .phase_untrimmed_deg(phase_untrimmed_deg),
        .gain_code(gain_code), .phase_code(phase_code),
        .i_above_q(i_above_q), .phase_above_90(phase_above_90)
    );

    function automatic real gain_error(input real untrimmed, input int value);
        return untrimmed + gain_trim_db(value) - GAIN_OFFSET_DB;
    endfunction

    function automatic real phase_error(input real untrimmed, input int value, input int gain_value);
        return untrimmed + phase_trim_deg(value) + PHASE_PER_GAIN_DB * gain_trim_db(gain_value)
               - PHASE_OFFSET_DEG;
    endfunction

    // The search keeps the largest magnitude at which the error keeps the sign it had at code zero.
    function automatic logic [5:0] expected_gain(input real untrimmed);
        int m;
        if (gain_error(untrimmed, 0) > 0.0) begin
            m = 0;
            while (m < 31 && gain_error(untrimmed, -(m + 1)) > 0.0) m++;
            return {1'b0, 5'(m)};
        end
        m = 0;
        while (m < 31 && gain_error(untrimmed, m + 1) <= 0.0) m++;
        return {1'b1, 5'(m)};
    endfunction

    function automatic logic [5:0] expected_phase(input real untrimmed, input int gain_value);
        int m;
        if (phase_error(untrimmed, 0, gain_value) > 0.0) begin
            m = 0;
            while (m < 31 && phase_error(untrimmed, -(m + 1), gain_value) > 0.0) m++;
            return {1'b0, 5'(m)};
        end
        m = 0;
        while (m < 31 && phase_error(untrimmed, m + 1, gain_value) <= 0.0) m++;
        return {1'b1, 5'(m)};
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t ns: %s", $time, what);
    endtask

    task automatic pulse_start;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    // pins drive the banks while SEARCH_EN is low
    task automatic check_pins;
        logic [5:0] pattern [4] = '{6'b000000, 6'b111111, 6'b101010, 6'b010101};
        for (int i = 0; i < 4; i++) begin
            gain_pin  = pattern[i];
            phase_pin = ~pattern[i];
            #1;
            if (gain_code !== gain_pin || phase_code !== phase_pin)
                fail($sformatf("pins not passed through: gain %b from %b, phase %b from %b",
                               gain_code, gain_pin, phase_code, phase_pin));
        end
        gain_pin  = 6'b110011;
        phase_pin = 6'b001100;
    endtask

    task automatic run_case(input real gain_db, input real phase_deg, input bit poke_start);
        logic [5:0] want_gain, want_phase;
        int         clocks;
        int         gain_value, phase_value;
        real        gain_left, phase_left;

        gain_untrimmed_db   = gain_db;
        phase_untrimmed_deg = phase_deg;
        search_en = 1'b1;
        repeat (5) @(posedge clk);
        pulse_start;

        clocks = 0;
        while (!done && clocks < SEARCH_CLOCKS + 50) begin
            @(posedge clk);
            clocks++;
            if (poke_start && clocks == 3 * SETTLE_CLOCKS) pulse_start;
        end
        if (!done) begin
            fail($sformatf("no DONE within %0d clocks", SEARCH_CLOCKS + 50));
            return;
        end
        if (clocks < SEARCH_CLOCKS)
            fail($sformatf("DONE after %0d clocks, before the %0d that the settle waits take",
                           clocks, SEARCH_CLOCKS));

        gain_value  = code_value(gain_code);
        phase_value = code_value(phase_code);
        want_gain   = expected_gain(gain_db);
        want_phase  = expected_phase(phase_deg, code_value(want_gain));
        gain_left   = gain_error(gain_db, gain_value);
        phase_left  = phase_error(phase_deg, phase_value, gain_value);
        $display("imbalance %6.3f dB %7.2f deg: gain code %3d (expected %3d), left %7.4f dB; phase code %3d (expected %3d), left %7.3f deg",
                 gain_db, phase_deg, gain_value, code_value(want_gain), gain_left,
                 phase_value, code_value(want_phase), phase_left);

        if (code_value(gain_code) != code_value(want_gain)) fail("gain code");
        if (code_value(phase_code) != code_value(want_phase)) fail("phase code");
        if ((gain_left > GAIN_STEP_MAX_DB || gain_left < -GAIN_STEP_MAX_DB) && gain_value != 31 && gain_value != -31)
            fail("gain left above one step away from the rails");
        if ((phase_left > PHASE_STEP_MAX_DEG || phase_left < -PHASE_STEP_MAX_DEG) && phase_value != 31 && phase_value != -31)
            fail("phase left above one step away from the rails");

        // codes hold after DONE
        repeat (50) @(posedge clk);
        if (!done || code_value(gain_code) != gain_value || code_value(phase_code) != phase_value)
            fail("codes or DONE did not hold");

        @(negedge clk) search_en = 1'b0;
        @(posedge clk) #1;
        if (done) fail("DONE stayed high with SEARCH_EN low");
        check_pins;
    endtask

    initial begin
        repeat (3) @(posedge clk);
        @(negedge clk) reset = 1'b0;
        check_pins;

        // both signs, small errors, both rails of each trim, and a START during a search
        run_case(0.90, 6.2, 1'b1);
        run_case(-0.70, -9.1, 1'b0);
        run_case(0.03, -0.3, 1'b0);
        run_case(-1.20, 0.1, 1'b0);
        run_case(1.95, -13.8, 1'b0);
        run_case(-2.25, 16.9, 1'b0);
        run_case(3.00, 20.0, 1'b0);
        run_case(-2.80, -19.0, 1'b0);
        run_case(0.0, 0.0, 1'b0);

        // SEARCH_EN falling in a search hands the banks back to the pins at once
        gain_untrimmed_db = 0.5;
        phase_untrimmed_deg = 3.0;
        search_en = 1'b1;
        repeat (5) @(posedge clk);
        pulse_start;
        repeat (5 * SETTLE_CLOCKS) @(posedge clk);
        @(negedge clk) search_en = 1'b0;
        @(posedge clk) #1;
        if (done) fail("DONE high after an aborted search");
        check_pins;

        // a search after the abort starts afresh
        run_case(0.5, 3.0, 1'b0);

        // a START held high runs one search, whose codes then hold
        gain_untrimmed_db = -0.4;
        phase_untrimmed_deg = -2.0;
        search_en = 1'b1;
        repeat (5) @(posedge clk);
        @(negedge clk) start = 1'b1;
        repeat (SEARCH_CLOCKS + 50) @(posedge clk);
        if (!done) fail("no DONE with START held high");
        repeat (SEARCH_CLOCKS) begin
            @(posedge clk);
            if (!done) begin
                fail("a START held high began a second search");
                break;
            end
        end
        if (code_value(gain_code) != code_value(expected_gain(-0.4))) fail("gain code with START held high");
        @(negedge clk) start = 1'b0;
        search_en = 1'b0;

        $display("failures = %0d", failures);
        $finish;
    end

    // a bench that hangs is a failure
    initial begin
        #(1.0e9);
        $display("FAIL: bench timed out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
