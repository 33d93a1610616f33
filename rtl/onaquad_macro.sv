// The macro as delivered: the analog top with its detector, and the trim search between the trim pins and the banks.
module onaquad_macro (
    inout  wire       VDD,
    inout  wire       VSS,
    input  wire       RF,
    input  wire       LO,
    output wire       IFI_P,
    output wire       IFI_N,
    output wire       IFQ_P,
    output wire       IFQ_N,
    input  wire [5:0] GAIN,
    input  wire [5:0] PHASE,
    input  wire       CLK,
    input  wire       RESET,
    input  wire       SEARCH_EN,
    input  wire       START,
    output wire       DONE,
    output wire       NO_TONE
);

    wire [5:0] gain_code;
    wire [5:0] phase_code;
    wire       i_above_q;
    wire       phase_above_90;
    wire       tone;
    wire       chop;

    // bit 5 is the sign, as on the GAIN_S and PHASE_S pins
    search trim_search (
        .CLK(CLK),
        .RESET(RESET),
        .SEARCH_EN(SEARCH_EN),
        .START(START),
        .DONE(DONE),
        .NO_TONE(NO_TONE),
        .I_ABOVE_Q(i_above_q),
        .PHASE_ABOVE_90(phase_above_90),
        .TONE(tone),
        .CHOP(chop),
        .GAIN_PIN(GAIN),
        .PHASE_PIN(PHASE),
        .GAIN_CODE(gain_code),
        .PHASE_CODE(phase_code)
    );

    onaquad analog (
        .VDD(VDD),
        .VSS(VSS),
        .RF(RF),
        .LO(LO),
        .IFI_P(IFI_P),
        .IFI_N(IFI_N),
        .IFQ_P(IFQ_P),
        .IFQ_N(IFQ_N),
        .GAIN_S(gain_code[5]),
        .GAIN4(gain_code[4]),
        .GAIN3(gain_code[3]),
        .GAIN2(gain_code[2]),
        .GAIN1(gain_code[1]),
        .GAIN0(gain_code[0]),
        .PHASE_S(phase_code[5]),
        .PHASE4(phase_code[4]),
        .PHASE3(phase_code[3]),
        .PHASE2(phase_code[2]),
        .PHASE1(phase_code[1]),
        .PHASE0(phase_code[0]),
        .SEARCH_EN(SEARCH_EN),
        .CHOP(chop),
        .I_ABOVE_Q(i_above_q),
        .PHASE_ABOVE_90(phase_above_90),
        .TONE(tone)
    );

endmodule
