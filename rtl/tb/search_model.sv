// Downconverter and detector model for the trim search bench: a known IF imbalance, the trims'
// code steps (curved as the trim bench measured them at tt), and the detector's decisions
// with their offsets, which follow the codes only after a settling delay.
`timescale 1ns / 1ps

package search_model_pkg;

    // signed value of a sign-magnitude code; sign set with magnitude zero is zero
    function automatic int code_value(input logic [5:0] code);
        return code[5] ? int'(code[4:0]) : -int'(code[4:0]);
    endfunction

    // k steps whose size moves linearly from first to last over 31 steps
    function automatic real curve(input int k, input real first, input real last);
        real total;
        total = 0.0;
        for (int i = 1; i <= k; i++) total += first + (last - first) * (i - 1) / 30.0;
        return total;
    endfunction

    // gain trim in dB: raise steps 0.086 to 0.065 (2.33 dB), lower steps 0.057 to 0.070 (1.98 dB)
    function automatic real gain_trim_db(input int value);
        if (value >= 0) return curve(value, 0.0857, 0.0646);
        else return -curve(-value, 0.0572, 0.0703);
    endfunction

    // phase trim in degrees: I-node steps 0.48 to 0.64 (17.4), Q-node steps 0.69 to 0.25 (14.2)
    function automatic real phase_trim_deg(input int value);
        if (value >= 0) return curve(value, 0.480, 0.644);
        else return -curve(-value, 0.690, 0.247);
    endfunction

    // The I channel's IF pole moves with the gain code, about 0.4 degree of lag per dB.
    localparam real PHASE_PER_GAIN_DB = -0.4;

endpackage

module search_model #(
    parameter real GAIN_OFFSET_DB = 0.003,
    parameter real PHASE_OFFSET_DEG = 0.04,
    parameter real SETTLE_NS = 20000.0
) (
    input  real        gain_untrimmed_db,
    input  real        phase_untrimmed_deg,
    input  logic [5:0] gain_code,
    input  logic [5:0] phase_code,
    output logic       i_above_q,
    output logic       phase_above_90
);
    import search_model_pkg::*;

    real gain_db;
    real phase_deg;

    always_comb begin
        gain_db   = gain_untrimmed_db + gain_trim_db(code_value(gain_code));
        phase_deg = phase_untrimmed_deg + phase_trim_deg(code_value(phase_code))
                    + PHASE_PER_GAIN_DB * gain_trim_db(code_value(gain_code));
    end

    // decisions follow a settled imbalance only; before that they hold their last value
    logic gain_now, phase_now;
    assign gain_now  = gain_db > GAIN_OFFSET_DB;
    assign phase_now = phase_deg > PHASE_OFFSET_DEG;

    real last_change;

    initial begin
        i_above_q      = 1'b0;
        phase_above_90 = 1'b0;
        last_change    = 0.0;
    end

    always @(gain_code, phase_code, gain_untrimmed_db, phase_untrimmed_deg) last_change = $realtime;

    always #100 begin
        if ($realtime - last_change >= SETTLE_NS) begin
            i_above_q      = gain_now;
            phase_above_90 = phase_now;
        end
    end

endmodule
