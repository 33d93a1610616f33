// Trim search reset test: every output bit must be 0 or 1 after a synchronous reset
`timescale 1ns / 1ps

module search_reset_tb;

    logic       clk = 1'b0;
    logic       reset = 1'b0;
    logic       search_en = 1'b1;
    logic       start = 1'b0;
    logic       i_above_q = 1'b1;
    logic       phase_above_90 = 1'b0;
    logic       tone = 1'b1;
    logic [5:0] gain_pin = 6'b100101;
    logic [5:0] phase_pin = 6'b011010;
    logic       done, no_tone, chop;
    logic [5:0] gain_code, phase_code;
    int         unknown_outputs = 0;

    always #50 clk = ~clk;

    search #(.SETTLE_CLOCKS(8), .CHOP_CLOCKS(2), .DITHER_CLOCKS(1)) dut (
        .CLK(clk), .RESET(reset), .SEARCH_EN(search_en), .START(start), .DONE(done), .NO_TONE(no_tone),
        .I_ABOVE_Q(i_above_q), .PHASE_ABOVE_90(phase_above_90), .TONE(tone), .CHOP(chop),
        .GAIN_PIN(gain_pin), .PHASE_PIN(phase_pin),
        .GAIN_CODE(gain_code), .PHASE_CODE(phase_code)
    );

    // counts each unknown output bit at one instant
    task automatic count_unknown(input string when);
        logic [14:0] outputs;
        int          found;
        outputs = {done, no_tone, chop, gain_code, phase_code};
        found = 0;
        for (int i = 0; i < 15; i++) if (outputs[i] === 1'bx || outputs[i] === 1'bz) found++;
        if (found != 0)
            $display("%0d unknown output bits %s: DONE %b NO_TONE %b CHOP %b GAIN_CODE %b PHASE_CODE %b",
                     found, when, done, no_tone, chop, gain_code, phase_code);
        unknown_outputs += found;
    endtask

    initial begin
        // registers start unknown, so the search's codes are unknown until the reset
        #1;
        $display("before reset: DONE %b NO_TONE %b CHOP %b GAIN_CODE %b PHASE_CODE %b", done, no_tone, chop,
                 gain_code, phase_code);

        @(negedge clk) reset = 1'b1;
        @(negedge clk);
        @(negedge clk) reset = 1'b0;
        count_unknown("after reset, SEARCH_EN high");

        // idle cycles, then the pins' side of the selection
        repeat (3) begin
            @(negedge clk);
            count_unknown("idle, SEARCH_EN high");
        end
        search_en = 1'b0;
        #1 count_unknown("SEARCH_EN low");
        @(negedge clk) count_unknown("SEARCH_EN low, one clock on");

        // a search begun straight after the reset
        search_en = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (200) begin
            @(negedge clk);
            count_unknown("during and after a search");
        end

        // a search without a tone
        tone = 1'b0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (20) begin
            @(negedge clk);
            count_unknown("during and after a search without a tone");
        end
        $display("after the searches: DONE %b NO_TONE %b CHOP %b GAIN_CODE %b PHASE_CODE %b", done, no_tone, chop,
                 gain_code, phase_code);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
