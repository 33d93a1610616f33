// Trim search bench: known imbalances through the model, codes checked against the nearer code at each null
`timescale 1ns / 1ps

module search_tb;
    import search_model_pkg::*;

    localparam int SETTLE_CLOCKS = 384;
    localparam int CHOP_CLOCKS = 32;
    localparam int DITHER_CLOCKS = 2;
    localparam int RISES_PER_WINDOW = SETTLE_CLOCKS / (2 * CHOP_CLOCKS);
    localparam int SEARCH_CLOCKS = 21 * SETTLE_CLOCKS + 10;
    localparam real GAIN_OFFSET_LIMIT_DB = 0.04;
    localparam real PHASE_OFFSET_LIMIT_DEG = 0.4;
    localparam real CROSS_DB = 0.012;

    logic       clk = 1'b0;
    logic       reset = 1'b1;
    logic       search_en = 1'b0;
    logic       start = 1'b0;
    logic       tone_present = 1'b1;
    logic       done, no_tone, chop, tone;
    logic       i_above_q, phase_above_90;
    logic [5:0] gain_pin = 6'b000000;
    logic [5:0] phase_pin = 6'b000000;
    logic [5:0] gain_code, phase_code;
    real        gain_untrimmed_db = 0.0;
    real        phase_untrimmed_deg = 0.0;
    real        gain_offset_db = 0.0;
    real        phase_offset_deg = 0.0;
    real        gain_per_phase_code_db = 0.0;
    int         failures = 0;
    int         searches = 0;

    // 10 MHz
    always #50 clk = ~clk;

    search #(
        .SETTLE_CLOCKS(SETTLE_CLOCKS), .CHOP_CLOCKS(CHOP_CLOCKS), .DITHER_CLOCKS(DITHER_CLOCKS)
    ) dut (
        .CLK(clk), .RESET(reset), .SEARCH_EN(search_en), .START(start), .DONE(done), .NO_TONE(no_tone),
        .I_ABOVE_Q(i_above_q), .PHASE_ABOVE_90(phase_above_90), .TONE(tone), .CHOP(chop),
        .GAIN_PIN(gain_pin), .PHASE_PIN(phase_pin),
        .GAIN_CODE(gain_code), .PHASE_CODE(phase_code)
    );

    search_model model (
        .gain_untrimmed_db(gain_untrimmed_db), .phase_untrimmed_deg(phase_untrimmed_deg),
        .gain_offset_db(gain_offset_db), .phase_offset_deg(phase_offset_deg),
        .gain_per_phase_code_db(gain_per_phase_code_db), .tone_present(tone_present),
        .chop(chop), .gain_code(gain_code), .phase_code(phase_code),
        .i_above_q(i_above_q), .phase_above_90(phase_above_90), .tone(tone)
    );

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t ns: %s", $time, what);
    endtask

    // chop half-period length
    realtime chop_edge = 0;
    int      chop_rises = 0;

    // In a whole chop half-period the banks hold one pair of codes, or two that take equal turns.
    logic [11:0] half_first, half_other;
    int          half_clocks = 0, half_first_clocks = 0, half_other_clocks = 0;
    bit          half_mixed = 1'b0;

    always @(negedge clk) begin
        if (half_clocks == 0) half_first = {gain_code, phase_code};
        if ({gain_code, phase_code} == half_first) begin
            half_first_clocks++;
        end else begin
            if (half_other_clocks == 0) half_other = {gain_code, phase_code};
            if ({gain_code, phase_code} != half_other) half_mixed = 1'b1;
            half_other_clocks++;
        end
        half_clocks++;
    end

    always @(chop) begin
        if (reset === 1'b0 && search_en && chop === 1'b0 && $realtime - chop_edge != CHOP_CLOCKS * 100.0)
            fail($sformatf("chop half-period of %0.0f ns", $realtime - chop_edge));
        if (reset === 1'b0 && search_en && half_clocks == CHOP_CLOCKS
            && (half_mixed || (half_other_clocks != 0 && half_other_clocks != half_first_clocks)))
            fail($sformatf("a chop half-period held codes %0d clocks and %0d clocks", half_first_clocks,
                           half_other_clocks));
        if (chop === 1'b1) chop_rises++;
        chop_edge         = $realtime;
        half_clocks       = 0;
        half_first_clocks = 0;
        half_other_clocks = 0;
        half_mixed        = 1'b0;
    end

    // The expected code of a pass: the search keeps the largest magnitude at which the error keeps the
    // sign it had at code zero (c), and then the nearer of c and its neighbour c' further on, unless c
    // sits at a rail. Rails tell how many decisions the pass took.
    task automatic nearer_gain(input int phase_value, output int code, output bit rail);
        int  side, m;
        real here, there;
        side = seen_gain_error(gain_untrimmed_db, gain_offset_db, gain_per_phase_code_db, 0, phase_value)
               > 0.0 ? -1 : 1;
        m = 0;
        while (m < 31 && (seen_gain_error(gain_untrimmed_db, gain_offset_db, gain_per_phase_code_db,
                                          side * (m + 1), phase_value) > 0.0) == (side < 0))
            m++;
        rail = (m == 31);
        code = side * m;
        if (rail) return;
        here  = seen_gain_error(gain_untrimmed_db, gain_offset_db, gain_per_phase_code_db, side * m, phase_value);
        there = seen_gain_error(gain_untrimmed_db, gain_offset_db, gain_per_phase_code_db, side * (m + 1),
                                phase_value);
        if ((there < 0.0 ? -there : there) < (here < 0.0 ? -here : here)) code = side * (m + 1);
    endtask

    task automatic nearer_phase(input int gain_value, output int code, output bit rail);
        int  side, m;
        real here, there;
        side = seen_phase_error(phase_untrimmed_deg, phase_offset_deg, gain_value, 0) > 0.0 ? -1 : 1;
        m = 0;
        while (m < 31 && (seen_phase_error(phase_untrimmed_deg, phase_offset_deg, gain_value, side * (m + 1))
                          > 0.0) == (side < 0))
            m++;
        rail = (m == 31);
        code = side * m;
        if (rail) return;
        here  = seen_phase_error(phase_untrimmed_deg, phase_offset_deg, gain_value, side * m);
        there = seen_phase_error(phase_untrimmed_deg, phase_offset_deg, gain_value, side * (m + 1));
        if ((there < 0.0 ? -there : there) < (here < 0.0 ? -here : here)) code = side * (m + 1);
    endtask

    task automatic pulse_start;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    // pins to the banks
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

    // pins with SEARCH_EN low, codes back after
    task automatic check_kept(input int gain_value, input int phase_value, input string when);
        @(negedge clk) search_en = 1'b0;
        @(posedge clk) #1;
        if (done || no_tone || chop) fail($sformatf("DONE, NO_TONE or CHOP high with SEARCH_EN low %s", when));
        check_pins;
        repeat (3) @(posedge clk);
        @(negedge clk) search_en = 1'b1;
        #1;
        if (code_value(gain_code) != gain_value || code_value(phase_code) != phase_value)
            fail($sformatf("codes %0d and %0d back with SEARCH_EN, not %0d and %0d %s", code_value(gain_code),
                           code_value(phase_code), gain_value, phase_value, when));
        repeat (3) @(posedge clk);
        if (done || no_tone || chop) fail($sformatf("DONE, NO_TONE or CHOP high after SEARCH_EN rose %s", when));
    endtask

    // Runs one search from a rising START until DONE, and returns the decisions that it took, the gain
    // code that the phase pass ran with and its clocks. A START may be poked in the middle, and the tone
    // may be lost after some clocks.
    task automatic search_once(input bit poke_start, input int tone_lost_after, output int decisions,
                               output int gain_first, output int clocks, output bit finished);
        int rises_before;
        search_en = 1'b1;
        repeat (5) @(posedge clk);
        rises_before = chop_rises;
        gain_first   = 99;
        pulse_start;
        clocks = 0;
        while (!done && clocks < SEARCH_CLOCKS) begin
            @(posedge clk);
            clocks++;
            if (poke_start && clocks == 3 * SETTLE_CLOCKS) pulse_start;
            if (tone_lost_after > 0 && clocks == tone_lost_after) tone_present = 1'b0;
            if (gain_first == 99 && clocks > 3 && code_value(phase_code) != 0) gain_first = code_value(gain_code);
        end
        #1;
        finished  = done;
        decisions = (chop_rises - rises_before) / RISES_PER_WINDOW;
        searches++;
        if (!done) fail($sformatf("no DONE within %0d clocks", SEARCH_CLOCKS));
        if (chop) fail("CHOP high after DONE");
        if ((chop_rises - rises_before) % RISES_PER_WINDOW != 0)
            fail($sformatf("%0d chop periods, not whole windows", chop_rises - rises_before));
    endtask

    // One search that must converge: each pass's code is checked against the nearer code at its null
    // as the offset detector sees it, with the other code as the search had it in that pass.
    task automatic run_case(input real gain_db, input real phase_deg, input real gain_offset,
                            input real phase_offset, input real pull, input bit poke_start);
        int  decisions, gain_first, clocks, gain_value, phase_value, want_first, want_phase, want_gain;
        int  want_decisions, phase_after;
        bit  finished, rail_first, rail_phase, rail_gain, rail_after;
        real gain_left, phase_left;

        gain_untrimmed_db      = gain_db;
        phase_untrimmed_deg    = phase_deg;
        gain_offset_db         = gain_offset;
        phase_offset_deg       = phase_offset;
        gain_per_phase_code_db = pull;
        tone_present           = 1'b1;
        search_once(poke_start, 0, decisions, gain_first, clocks, finished);
        if (!finished) return;

        gain_value     = code_value(gain_code);
        phase_value    = code_value(phase_code);
        nearer_gain(0, want_first, rail_first);
        nearer_phase(gain_first, want_phase, rail_phase);
        nearer_gain(phase_value, want_gain, rail_gain);
        nearer_phase(gain_value, phase_after, rail_after);
        want_decisions = 21 - rail_first - rail_phase - rail_gain;
        gain_left      = seen_gain_error(gain_db, gain_offset, pull, gain_value, phase_value);
        phase_left     = seen_phase_error(phase_deg, phase_offset, gain_value, phase_value);
        $display("imbalance %6.3f dB %6.2f deg, offsets %+5.2f dB %+4.1f deg, pull %+6.3f dB/code: gain %3d then %3d (expected %3d, %3d), phase %3d (expected %3d), left %+7.4f dB %+6.3f deg, %0d decisions, %0d clocks",
                 gain_db, phase_deg, gain_offset, phase_offset, pull, gain_first, gain_value, want_first,
                 want_gain, phase_value, want_phase, gain_left, phase_left, decisions, clocks);

        if (gain_first != want_first) fail("gain code of the first pass");
        if (phase_value != want_phase) fail("phase code");
        if (gain_value != want_gain) fail("gain code of the second gain pass");
        if (decisions != want_decisions) fail($sformatf("%0d decisions, not %0d", decisions, want_decisions));
        if (no_tone) fail("NO_TONE high after a search with a tone");
        if (phase_after != phase_value)
            $display("  note: at the final gain code the nearer phase code is %0d", phase_after);

        // codes hold after DONE
        repeat (50) @(posedge clk);
        if (!done || code_value(gain_code) != gain_value || code_value(phase_code) != phase_value)
            fail("codes or DONE did not hold");
        check_kept(gain_value, phase_value, "after a search");
    endtask

    // searches without a tone
    task automatic run_without_tone(input int tone_lost_after, input int want_decisions);
        int  decisions, gain_first, clocks, gain_before, phase_before;
        bit  finished;
        #1;
        gain_before  = code_value(gain_code);
        phase_before = code_value(phase_code);
        gain_untrimmed_db   = -1.1;
        phase_untrimmed_deg = 7.5;
        tone_present = (tone_lost_after > 0);
        search_once(1'b0, tone_lost_after, decisions, gain_first, clocks, finished);
        tone_present = 1'b1;
        if (!finished) return;
        $display("tone lost after %0d clocks: DONE after %0d decisions, NO_TONE %b, codes %0d and %0d (before %0d and %0d)",
                 tone_lost_after, decisions, no_tone, code_value(gain_code), code_value(phase_code),
                 gain_before, phase_before);
        if (!no_tone) fail("NO_TONE low after a search without a tone");
        if (decisions != want_decisions) fail($sformatf("%0d decisions, not %0d", decisions, want_decisions));
        if (code_value(gain_code) != gain_before || code_value(phase_code) != phase_before)
            fail("codes from before START not kept without a tone");
        repeat (50) @(posedge clk);
        if (!done || !no_tone) fail("DONE or NO_TONE did not hold");
        check_kept(gain_before, phase_before, "after a search without a tone");
    endtask

    initial begin
        int decisions, gain_first, clocks, gain_before, phase_before;
        bit finished;

        repeat (3) @(posedge clk);
        @(negedge clk) reset = 1'b0;
        check_pins;
        search_en = 1'b1;
        #1;
        if (code_value(gain_code) != 0 || code_value(phase_code) != 0) fail("codes not zero after reset");

        // signs, small errors, offsets and pull
        run_case(0.90, 6.2, GAIN_OFFSET_LIMIT_DB, PHASE_OFFSET_LIMIT_DEG, CROSS_DB, 1'b1);
        run_case(-0.70, -9.1, -GAIN_OFFSET_LIMIT_DB, -PHASE_OFFSET_LIMIT_DEG, -CROSS_DB, 1'b0);
        run_case(0.55, -4.3, GAIN_OFFSET_LIMIT_DB, -PHASE_OFFSET_LIMIT_DEG, -CROSS_DB, 1'b0);
        run_case(-0.45, 5.1, -GAIN_OFFSET_LIMIT_DB, PHASE_OFFSET_LIMIT_DEG, CROSS_DB, 1'b0);
        run_case(0.03, -0.3, GAIN_OFFSET_LIMIT_DB, PHASE_OFFSET_LIMIT_DEG, 0.0, 1'b0);
        run_case(-0.02, 0.2, -GAIN_OFFSET_LIMIT_DB, -PHASE_OFFSET_LIMIT_DEG, 0.0, 1'b0);
        run_case(0.0, 0.0, 0.0, 0.0, 0.0, 1'b0);
        run_case(0.3, 12.0, 0.0, 0.0, CROSS_DB, 1'b0);
        run_case(0.3, 12.0, 0.0, 0.0, -CROSS_DB, 1'b0);
        run_case(-0.2, -10.5, GAIN_OFFSET_LIMIT_DB, -PHASE_OFFSET_LIMIT_DEG, CROSS_DB, 1'b0);
        run_case(-0.2, -10.5, -GAIN_OFFSET_LIMIT_DB, PHASE_OFFSET_LIMIT_DEG, -CROSS_DB, 1'b0);

        // rails of both trims
        run_case(1.95, -13.8, GAIN_OFFSET_LIMIT_DB, -PHASE_OFFSET_LIMIT_DEG, 0.0, 1'b0);
        run_case(-2.25, 16.9, -GAIN_OFFSET_LIMIT_DB, PHASE_OFFSET_LIMIT_DEG, 0.0, 1'b0);
        run_case(3.00, 20.0, 0.0, 0.0, CROSS_DB, 1'b0);
        run_case(-2.80, -19.0, 0.0, 0.0, -CROSS_DB, 1'b0);

        // tone missing, tone lost
        run_case(0.5, 3.0, -GAIN_OFFSET_LIMIT_DB, PHASE_OFFSET_LIMIT_DEG, CROSS_DB, 1'b0);
        run_without_tone(0, 1);
        run_without_tone(9 * SETTLE_CLOCKS + 100, 10);

        // NO_TONE cleared by a search
        run_case(-0.6, 2.5, GAIN_OFFSET_LIMIT_DB, -PHASE_OFFSET_LIMIT_DEG, -CROSS_DB, 1'b0);

        // search ended by SEARCH_EN
        #1;
        gain_before  = code_value(gain_code);
        phase_before = code_value(phase_code);
        gain_untrimmed_db   = -1.4;
        phase_untrimmed_deg = -6.0;
        search_en = 1'b1;
        repeat (5) @(posedge clk);
        pulse_start;
        repeat (15 * SETTLE_CLOCKS) @(posedge clk);
        check_kept(gain_before, phase_before, "after a search that SEARCH_EN ended");

        // START ignored with SEARCH_EN low
        @(negedge clk) search_en = 1'b0;
        pulse_start;
        @(negedge clk) start = 1'b1;
        repeat (5) @(posedge clk);
        @(negedge clk) search_en = 1'b1;
        repeat (2 * SETTLE_CLOCKS) @(posedge clk);
        if (chop || done) fail("a START with SEARCH_EN low began a search");
        @(negedge clk) start = 1'b0;

        // search after the abort
        run_case(-1.4, -6.0, GAIN_OFFSET_LIMIT_DB, PHASE_OFFSET_LIMIT_DEG, -CROSS_DB, 1'b0);

        // START held high
        gain_untrimmed_db      = -0.4;
        phase_untrimmed_deg    = -2.0;
        gain_offset_db         = 0.0;
        phase_offset_deg       = 0.0;
        gain_per_phase_code_db = 0.0;
        search_en = 1'b1;
        repeat (5) @(posedge clk);
        @(negedge clk) start = 1'b1;
        repeat (SEARCH_CLOCKS + 50) @(posedge clk);
        if (!done) fail("no DONE with START held high");
        repeat (SEARCH_CLOCKS) begin
            @(posedge clk);
            if (!done || chop) begin
                fail("a START held high began a second search");
                break;
            end
        end
        begin
            bit rail;
            int want_gain;
            nearer_gain(code_value(phase_code), want_gain, rail);
            if (code_value(gain_code) != want_gain)
                fail("gain code with START held high");
        end
        @(negedge clk) start = 1'b0;
        search_en = 1'b0;
        searches++;

        $display("searches = %0d", searches);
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
