// Trim search: a successive-approximation register for the gain code and then the phase code.
// A rising START begins a search while SEARCH_EN is high. Each code is found sign first at magnitude zero,
// then bit 4 down to bit 0, and each trial waits SETTLE_CLOCKS for the IF path and the detector
// before its decision is taken. The banks take the pins while SEARCH_EN is low, and the search
// codes while it is high, which hold after DONE until SEARCH_EN falls or a new START.
`timescale 1ns / 1ps

module search #(
    parameter int SETTLE_CLOCKS = 400
) (
    input  logic       CLK,
    input  logic       RESET,
    input  logic       SEARCH_EN,
    input  logic       START,
    output logic       DONE,
    input  logic       I_ABOVE_Q,
    input  logic       PHASE_ABOVE_90,
    input  logic [5:0] GAIN_PIN,
    input  logic [5:0] PHASE_PIN,
    output logic [5:0] GAIN_CODE,
    output logic [5:0] PHASE_CODE
);

    localparam int COUNT_WIDTH = $clog2(SETTLE_CLOCKS + 1);
    localparam int SIGN = 5;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        FINISHED
    } state_t;

    state_t                 state;
    logic                   phase_field;
    logic [2:0]             bit_index;
    logic [COUNT_WIDTH-1:0] count;
    logic [5:0]             gain_search;
    logic [5:0]             phase_search;

    // decisions come from the analog detector, asynchronous to CLK, and START may be too
    logic [1:0] gain_sync;
    logic [1:0] phase_sync;
    logic [1:0] start_sync;
    logic       launch;

    always_ff @(posedge CLK) begin
        if (RESET) begin
            gain_sync  <= '0;
            phase_sync <= '0;
            start_sync <= 2'b11;
        end else begin
            gain_sync  <= {gain_sync[0], I_ABOVE_Q};
            phase_sync <= {phase_sync[0], PHASE_ABOVE_90};
            start_sync <= {start_sync[0], START};
        end
    end

    // START is taken on its rising edge, so one held high runs one search only.
    assign launch = start_sync[0] && !start_sync[1];

    // A set decision asks for a lower code: I too large, or phase error positive.
    logic       lower;
    logic [5:0] code;
    logic       keep;

    assign lower = phase_field ? phase_sync[1] : gain_sync[1];
    assign code  = phase_field ? phase_search : gain_search;
    assign keep  = lower ^ code[SIGN];

    always_ff @(posedge CLK) begin
        if (RESET || !SEARCH_EN) begin
            state        <= IDLE;
            phase_field  <= 1'b0;
            bit_index    <= 3'(SIGN);
            count        <= '0;
            gain_search  <= '0;
            phase_search <= '0;
        end else begin
            case (state)
                IDLE, FINISHED: begin
                    if (launch) begin
                        state        <= SETTLE;
                        phase_field  <= 1'b0;
                        bit_index    <= 3'(SIGN);
                        count        <= COUNT_WIDTH'(SETTLE_CLOCKS);
                        gain_search  <= '0;
                        phase_search <= '0;
                    end
                end

                SETTLE: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else begin
                        logic [5:0] next;
                        next = code;
                        if (bit_index == 3'(SIGN)) begin
                            next[SIGN] = ~lower;
                            next[4]    = 1'b1;
                        end else begin
                            next[bit_index] = keep;
                            if (bit_index != 0) next[bit_index-1] = 1'b1;
                        end

                        if (phase_field) phase_search <= next;
                        else gain_search <= next;

                        count <= COUNT_WIDTH'(SETTLE_CLOCKS);
                        if (bit_index == 3'(SIGN)) begin
                            bit_index <= 3'd4;
                        end else if (bit_index != 0) begin
                            bit_index <= bit_index - 1'b1;
                        end else if (!phase_field) begin
                            phase_field <= 1'b1;
                            bit_index   <= 3'(SIGN);
                        end else begin
                            state <= FINISHED;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign DONE       = (state == FINISHED);
    assign GAIN_CODE  = SEARCH_EN ? gain_search : GAIN_PIN;
    assign PHASE_CODE = SEARCH_EN ? phase_search : PHASE_PIN;

endmodule
