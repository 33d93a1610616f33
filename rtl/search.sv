// Trim search: a successive-approximation register that finds the gain code, then the phase code, then
// the gain code again, each sign first at magnitude zero and then bit 4 down to bit 0, with one more
// decision between the last code and its neighbour across the null that keeps the nearer of the two.
// Each decision is read at the end of a window of SETTLE_CLOCKS that starts on an edge of CHOP, the
// detector's chop drive, and a search that sees no tone at a decision ends at once with the codes it had.
// The banks take the pins while SEARCH_EN is low, and the committed codes or a running search's trial
// codes while it is high, and only a search that ends with a tone commits its codes.
`timescale 1ns / 1ps

module search #(
    parameter int SETTLE_CLOCKS = 384,
    parameter int CHOP_CLOCKS = 32,
    parameter int DITHER_CLOCKS = 2
) (
    input  logic       CLK,
    input  logic       RESET,
    input  logic       SEARCH_EN,
    input  logic       START,
    output logic       DONE,
    output logic       NO_TONE,
    input  logic       I_ABOVE_Q,
    input  logic       PHASE_ABOVE_90,
    input  logic       TONE,
    output logic       CHOP,
    input  logic [5:0] GAIN_PIN,
    input  logic [5:0] PHASE_PIN,
    output logic [5:0] GAIN_CODE,
    output logic [5:0] PHASE_CODE
);

    // A window spans whole chop periods, and a chop half-period whole dither periods, so that the chop
    // and the dither run free from the search's start and stay aligned with every window.
    if (SETTLE_CLOCKS % (2 * CHOP_CLOCKS) != 0 || CHOP_CLOCKS % (2 * DITHER_CLOCKS) != 0)
        $error("SETTLE_CLOCKS must be whole chop periods, and CHOP_CLOCKS whole dither periods");

    localparam int WINDOW_WIDTH = SETTLE_CLOCKS > 1 ? $clog2(SETTLE_CLOCKS) : 1;
    localparam int CHOP_WIDTH = CHOP_CLOCKS > 1 ? $clog2(CHOP_CLOCKS) : 1;
    localparam int DITHER_WIDTH = DITHER_CLOCKS > 1 ? $clog2(DITHER_CLOCKS) : 1;
    localparam int SIGN = 5;
    localparam logic [2:0] CHOOSE = 3'd6;

    typedef enum logic [1:0] {
        GAIN_PASS,
        PHASE_PASS,
        GAIN_AGAIN
    } pass_t;

    logic                    searching;
    logic                    done;
    logic                    no_tone;
    pass_t                   pass;
    logic [2:0]              step;
    logic [WINDOW_WIDTH-1:0] window_count;
    logic [CHOP_WIDTH-1:0]   chop_count;
    logic [DITHER_WIDTH-1:0] dither_count;
    logic                    chop;
    logic                    dither_high;

    // trial, driven and committed codes
    logic [5:0] gain_trial;
    logic [5:0] phase_trial;
    logic [5:0] gain_drive;
    logic [5:0] phase_drive;
    logic [5:0] gain_committed;
    logic [5:0] phase_committed;

    // two flops for each asynchronous input
    logic [1:0] gain_sync;
    logic [1:0] phase_sync;
    logic [1:0] tone_sync;
    logic [1:0] start_sync;
    logic       launch;

    always_ff @(posedge CLK) begin
        if (RESET) begin
            gain_sync  <= '0;
            phase_sync <= '0;
            tone_sync  <= '0;
            start_sync <= 2'b11;
        end else begin
            gain_sync  <= {gain_sync[0], I_ABOVE_Q};
            phase_sync <= {phase_sync[0], PHASE_ABOVE_90};
            tone_sync  <= {tone_sync[0], TONE};
            start_sync <= {start_sync[0], START};
        end
    end

    // START is taken on its rising edge, so one held high runs one search only.
    assign launch = start_sync[0] && !start_sync[1];

    // A set decision asks for a lower code: I too large, or phase error positive.
    logic       lower;
    logic [5:0] code;
    logic       onward;
    logic       window_end;
    logic       dither_next;

    assign lower  = (pass == PHASE_PASS) ? phase_sync[1] : gain_sync[1];
    assign code   = (pass == PHASE_PASS) ? phase_trial : gain_trial;
    // decision XOR sign
    assign onward = lower ^ code[SIGN];

    assign window_end  = (window_count == WINDOW_WIDTH'(SETTLE_CLOCKS - 1));
    assign dither_next = dither_high ^ (dither_count == DITHER_WIDTH'(DITHER_CLOCKS - 1));

    // The neighbour across the null is one step further from zero on the sign's side, so a code at
    // magnitude zero steps to -1 or +1 as its sign says. The caller keeps the magnitude below 31.
    function automatic logic [5:0] neighbour(input logic [5:0] value);
        return {value[SIGN], value[4:0] + 5'd1};
    endfunction

    always_ff @(posedge CLK) begin
        if (RESET) begin
            searching       <= 1'b0;
            done            <= 1'b0;
            no_tone         <= 1'b0;
            pass            <= GAIN_PASS;
            step            <= 3'(SIGN);
            window_count    <= '0;
            chop_count      <= '0;
            dither_count    <= '0;
            chop            <= 1'b0;
            dither_high     <= 1'b0;
            gain_trial      <= '0;
            phase_trial     <= '0;
            gain_drive      <= '0;
            phase_drive     <= '0;
            gain_committed  <= '0;
            phase_committed <= '0;
        end else if (!SEARCH_EN || !searching) begin
            searching   <= 1'b0;
            chop        <= 1'b0;
            dither_high <= 1'b0;
            gain_drive  <= gain_committed;
            phase_drive <= phase_committed;
            if (!SEARCH_EN) begin
                done    <= 1'b0;
                no_tone <= 1'b0;
            end else if (launch) begin
                // first window, CHOP rising
                searching    <= 1'b1;
                done         <= 1'b0;
                no_tone      <= 1'b0;
                pass         <= GAIN_PASS;
                step         <= 3'(SIGN);
                window_count <= '0;
                chop_count   <= '0;
                dither_count <= '0;
                chop         <= 1'b1;
                gain_trial   <= '0;
                phase_trial  <= '0;
                gain_drive   <= '0;
                phase_drive  <= '0;
            end
        end else begin
            // free-running chop and dither
            window_count <= window_end ? '0 : window_count + 1'b1;
            if (chop_count == CHOP_WIDTH'(CHOP_CLOCKS - 1)) begin
                chop_count <= '0;
                chop       <= ~chop;
            end else begin
                chop_count <= chop_count + 1'b1;
            end
            dither_count <= (dither_count == DITHER_WIDTH'(DITHER_CLOCKS - 1)) ? '0 : dither_count + 1'b1;
            dither_high  <= dither_next;

            if (!window_end) begin
                // result and neighbour in turn
                if (step == CHOOSE) begin
                    if (pass == PHASE_PASS) phase_drive <= dither_next ? neighbour(phase_trial) : phase_trial;
                    else gain_drive <= dither_next ? neighbour(gain_trial) : gain_trial;
                end
            end else if (!tone_sync[1]) begin
                // no tone, codes from before START
                searching   <= 1'b0;
                done        <= 1'b1;
                no_tone     <= 1'b1;
                chop        <= 1'b0;
                dither_high <= 1'b0;
                gain_drive  <= gain_committed;
                phase_drive <= phase_committed;
            end else begin
                // decision at the window's end
                logic [5:0] next;
                logic [5:0] gain_next;
                logic [5:0] phase_next;
                logic       pass_over;

                next      = code;
                pass_over = 1'b0;
                if (step == 3'(SIGN)) begin
                    next[SIGN] = ~lower;
                    next[4]    = 1'b1;
                    step       <= 3'd4;
                end else if (step == CHOOSE) begin
                    // mean asks onward, neighbour nearer
                    if (onward) next = neighbour(code);
                    pass_over = 1'b1;
                end else begin
                    next[step] = onward;
                    if (step != 0) begin
                        next[step-1] = 1'b1;
                        step         <= step - 1'b1;
                    end else if (next[4:0] == 5'd31) begin
                        // rail, no neighbour
                        pass_over = 1'b1;
                    end else begin
                        step <= CHOOSE;
                    end
                end

                gain_next  = (pass == PHASE_PASS) ? gain_trial : next;
                phase_next = (pass == PHASE_PASS) ? next : phase_trial;
                if (pass_over) begin
                    step <= 3'(SIGN);
                    case (pass)
                        GAIN_PASS: pass <= PHASE_PASS;
                        PHASE_PASS: begin
                            pass      <= GAIN_AGAIN;
                            gain_next = '0;
                        end
                        default: begin
                            // tone to the end, commit
                            searching       <= 1'b0;
                            done            <= 1'b1;
                            chop            <= 1'b0;
                            dither_high     <= 1'b0;
                            gain_committed  <= gain_next;
                            phase_committed <= phase_next;
                        end
                    endcase
                end

                gain_trial  <= gain_next;
                phase_trial <= phase_next;
                gain_drive  <= gain_next;
                phase_drive <= phase_next;
            end
        end
    end

    assign DONE       = done;
    assign NO_TONE    = no_tone;
    assign CHOP       = chop;
    assign GAIN_CODE  = SEARCH_EN ? gain_drive : GAIN_PIN;
    assign PHASE_CODE = SEARCH_EN ? phase_drive : PHASE_PIN;

endmodule
