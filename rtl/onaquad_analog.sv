// Port list of the analog top (cells/onaquad.spice), for joining it to the logic; its contents are SPICE.
(* blackbox *)
module onaquad (
    inout  wire VDD,
    inout  wire VSS,
    input  wire RF,
    input  wire LO,
    output wire IFI_P,
    output wire IFI_N,
    output wire IFQ_P,
    output wire IFQ_N,
    input  wire GAIN_S,
    input  wire GAIN4,
    input  wire GAIN3,
    input  wire GAIN2,
    input  wire GAIN1,
    input  wire GAIN0,
    input  wire PHASE_S,
    input  wire PHASE4,
    input  wire PHASE3,
    input  wire PHASE2,
    input  wire PHASE1,
    input  wire PHASE0,
    input  wire SEARCH_EN,
    input  wire CHOP,
    output wire I_ABOVE_Q,
    output wire PHASE_ABOVE_90,
    output wire TONE
);
endmodule
