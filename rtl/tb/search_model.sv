// Downconverter and detector model for the trim search bench: a known IF imbalance, the trims' code
// steps (curved as the trim bench measured them at tt), the phase code's pull on the gain, and a chopped
// detector that reports the sign of the mean error over whole chop half-periods, less its offsets.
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

    // Both errors as the detector sees them, its residual offset taken off. The phase code pulls the
    // gain by gain_per_phase_code_db for each step of its signed value.
    function automatic real seen_gain_error(input real untrimmed_db, input real offset_db,
                                            input real gain_per_phase_code_db, input int gain_value,
                                            input int phase_value);
        return untrimmed_db + gain_trim_db(gain_value) + gain_per_phase_code_db * phase_value - offset_db;
    endfunction

    function automatic real seen_phase_error(input real untrimmed_deg, input real offset_deg,
                                             input int gain_value, input int phase_value);
        return untrimmed_deg + phase_trim_deg(phase_value) + PHASE_PER_GAIN_DB * gain_trim_db(gain_value)
               - offset_deg;
    endfunction

endpackage

module search_model #(
    // offset ahead of the chop
    parameter real CHOPPED_GAIN_OFFSET_DB = 1.0,
    parameter real CHOPPED_PHASE_OFFSET_DEG = 8.0,
    // ten of a window's twelve half-periods
    parameter int AVERAGE_HALVES = 10
) (
    input  real        gain_untrimmed_db,
    input  real        phase_untrimmed_deg,
    input  real        gain_offset_db,
    input  real        phase_offset_deg,
    input  real        gain_per_phase_code_db,
    input  logic       tone_present,
    input  logic       chop,
    input  logic [5:0] gain_code,
    input  logic [5:0] phase_code,
    output logic       i_above_q,
    output logic       phase_above_90,
    output logic       tone
);
    import search_model_pkg::*;

    assign tone = tone_present;

    // demodulated input and its integral
    real gain_level;
    real phase_level;
    real gain_area;
    real phase_area;
    real last_time;
    logic chop_before;

    // last complete half-periods
    real gain_halves [AVERAGE_HALVES];
    real phase_halves [AVERAGE_HALVES];
    int  slot;

    initial begin
        i_above_q      = 1'b0;
        phase_above_90 = 1'b0;
        gain_level     = 0.0;
        phase_level    = 0.0;
        gain_area      = 0.0;
        phase_area     = 0.0;
        last_time      = 0.0;
        chop_before    = 1'b0;
        slot           = 0;
        for (int i = 0; i < AVERAGE_HALVES; i++) begin
            gain_halves[i]  = 0.0;
            phase_halves[i] = 0.0;
        end
    end

    always @(gain_code, phase_code, chop, gain_untrimmed_db, phase_untrimmed_deg, gain_offset_db,
             phase_offset_deg, gain_per_phase_code_db) begin
        real gain_sum, phase_sum, polarity;

        gain_area  += gain_level * ($realtime - last_time);
        phase_area += phase_level * ($realtime - last_time);
        last_time  = $realtime;

        // chop edge, new decisions
        if (chop !== chop_before) begin
            chop_before         = chop;
            gain_halves[slot]   = gain_area;
            phase_halves[slot]  = phase_area;
            slot                = (slot + 1) % AVERAGE_HALVES;
            gain_area           = 0.0;
            phase_area          = 0.0;
            gain_sum            = 0.0;
            phase_sum           = 0.0;
            for (int i = 0; i < AVERAGE_HALVES; i++) begin
                gain_sum  += gain_halves[i];
                phase_sum += phase_halves[i];
            end
            i_above_q      = gain_sum > 0.0;
            phase_above_90 = phase_sum > 0.0;
        end

        polarity    = (chop === 1'b1) ? 1.0 : -1.0;
        gain_level  = seen_gain_error(gain_untrimmed_db, gain_offset_db, gain_per_phase_code_db,
                                      code_value(gain_code), code_value(phase_code))
                      + polarity * CHOPPED_GAIN_OFFSET_DB;
        phase_level = seen_phase_error(phase_untrimmed_deg, phase_offset_deg, code_value(gain_code),
                                       code_value(phase_code))
                      + polarity * CHOPPED_PHASE_OFFSET_DEG;
    end

endmodule
