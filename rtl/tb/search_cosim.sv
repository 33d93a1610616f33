// Trim search with one-bit ports for ngspice's d_cosim; the trim pins are left at zero, TONE is held
// high, and CHOP and NO_TONE stay inside because the loop deck's detector is not chopped
`timescale 1ns / 1ps

module search_cosim (
    input  logic CLK,
    input  logic RESET,
    input  logic SEARCH_EN,
    input  logic START,
    input  logic I_ABOVE_Q,
    input  logic PHASE_ABOVE_90,
    output logic DONE,
    output logic GAIN_S,
    output logic GAIN4,
    output logic GAIN3,
    output logic GAIN2,
    output logic GAIN1,
    output logic GAIN0,
    output logic PHASE_S,
    output logic PHASE4,
    output logic PHASE3,
    output logic PHASE2,
    output logic PHASE1,
    output logic PHASE0
);

    search dut (
        .CLK(CLK), .RESET(RESET), .SEARCH_EN(SEARCH_EN), .START(START), .DONE(DONE), .NO_TONE(),
        .I_ABOVE_Q(I_ABOVE_Q), .PHASE_ABOVE_90(PHASE_ABOVE_90), .TONE(1'b1), .CHOP(),
        .GAIN_PIN(6'b000000), .PHASE_PIN(6'b000000),
        .GAIN_CODE({GAIN_S, GAIN4, GAIN3, GAIN2, GAIN1, GAIN0}),
        .PHASE_CODE({PHASE_S, PHASE4, PHASE3, PHASE2, PHASE1, PHASE0})
    );

endmodule
