// Trim search loop by replay, one line of decisions a window (I_ABOVE_Q PHASE_ABOVE_90 TONE)
`timescale 1ns / 1ps

// the next edge reads the synchronised decisions; taken from the search's own window counter, because
// a decision need not change the codes
`define DECISION_EDGE (dut.searching && dut.window_end)

module search_loop_tb;

    localparam int MAX_DECISIONS = 64;
    localparam int MAX_CLOCKS = 64 * 1024;
    localparam int MAX_CODES = 16;

    // named as the search's ports, which take them by .*
    logic       CLK = 1'b0;
    logic       RESET = 1'b1;
    logic       SEARCH_EN = 1'b0;
    logic       START = 1'b0;
    logic       DONE, NO_TONE, CHOP;
    logic       I_ABOVE_Q = 1'b0;
    logic       PHASE_ABOVE_90 = 1'b0;
    logic       TONE = 1'b1;
    logic [5:0] GAIN_PIN = 6'b000000;
    logic [5:0] PHASE_PIN = 6'b000000;
    logic [5:0] GAIN_CODE, PHASE_CODE;

    // 10 MHz
    always #50 CLK = ~CLK;

    search dut (.*);

    // replayed decisions
    logic [2:0] decisions[MAX_DECISIONS];
    int         known = 0;

    // the current window: each code pair and its clocks
    logic [11:0] window_codes[MAX_CODES];
    int          window_clocks[MAX_CODES];
    int          distinct = 0;
    int          window = 0;

    string decision_path, request_path;

    task automatic read_decisions();
        int file, fields, line;
        int i_above_q, phase_above_90, tone;
        string text, extra;
        file = $fopen(decision_path, "r");
        if (file == 0) $fatal(1, "cannot open the decision file %s", decision_path);
        line = 0;
        while (!$feof(file)) begin
            text = "";
            if ($fgets(text, file) == 0) break;
            line++;
            if (text == "\n") $fatal(1, "%s:%0d: empty line", decision_path, line);
            // %d would read x or z as a number
            for (int i = 0; i < text.len(); i++)
                if (text[i] != "0" && text[i] != "1" && text[i] != " " && text[i] != "\t" && text[i] != "\n")
                    $fatal(1, "%s:%0d: not three decisions of 0 or 1: %s", decision_path, line, text);
            fields = $sscanf(text, "%d %d %d %s", i_above_q, phase_above_90, tone, extra);
            if (fields != 3 || i_above_q < 0 || i_above_q > 1 || phase_above_90 < 0 || phase_above_90 > 1
                || tone < 0 || tone > 1)
                $fatal(1, "%s:%0d: not three decisions of 0 or 1: %s", decision_path, line, text);
            if (known == MAX_DECISIONS) $fatal(1, "%s: more than %0d decisions", decision_path, MAX_DECISIONS);
            decisions[known] = {i_above_q[0], phase_above_90[0], tone[0]};
            known++;
        end
        $fclose(file);
    endtask

    task automatic apply(input int index);
        if (index < known) {I_ABOVE_Q, PHASE_ABOVE_90, TONE} = decisions[index];
    endtask

    task automatic count_codes();
        logic [11:0] codes;
        int          slot;
        codes = {GAIN_CODE, PHASE_CODE};
        if ($isunknown(codes)) $fatal(1, "unknown codes %b %b in window %0d", GAIN_CODE, PHASE_CODE, window);
        slot = distinct;
        for (int i = 0; i < distinct; i++) if (window_codes[i] == codes) slot = i;
        if (slot == distinct) begin
            if (distinct == MAX_CODES) $fatal(1, "more than %0d code pairs in window %0d", MAX_CODES, window);
            window_codes[slot] = codes;
            window_clocks[slot] = 0;
            distinct++;
        end
        window_clocks[slot]++;
    endtask

    task automatic write_request();
        int file;
        file = $fopen(request_path, "w");
        if (file == 0) $fatal(1, "cannot write the request file %s", request_path);
        $fdisplay(file, "request %0d", window);
        for (int i = 0; i < distinct; i++)
            $fdisplay(file, "code %b %b %0d", window_codes[i][11:6], window_codes[i][5:0], window_clocks[i]);
        $fdisplay(file, "end");
        $fclose(file);
    endtask

    task automatic write_result();
        int file;
        file = $fopen(request_path, "w");
        if (file == 0) $fatal(1, "cannot write the request file %s", request_path);
        $fdisplay(file, "done %0d %b %b %0d", window, GAIN_CODE, PHASE_CODE, NO_TONE === 1'b1);
        $fdisplay(file, "end");
        $fclose(file);
    endtask

    initial begin
        if (!$value$plusargs("decisions=%s", decision_path)) $fatal(1, "no +decisions= file");
        if (!$value$plusargs("request=%s", request_path)) $fatal(1, "no +request= file");
        read_decisions();

        repeat (2) @(negedge CLK);
        RESET = 1'b0;
        SEARCH_EN = 1'b1;
        repeat (2) @(negedge CLK);
        apply(0);
        START = 1'b1;
        // the first window starts on CHOP's first rising edge
        for (int clock = 0; clock < 16 && CHOP !== 1'b1; clock++) @(negedge CLK);
        if (CHOP !== 1'b1) $fatal(1, "CHOP did not rise after START");

        // each negedge counts the codes of the clock that ends at the next posedge
        for (int clock = 0; clock < MAX_CLOCKS; clock++) begin
            if (clock != 0) @(negedge CLK);
            if (DONE === 1'b1 || NO_TONE === 1'b1) begin
                if (window != known) $fatal(1, "the search read %0d decisions of the %0d given", window, known);
                write_result();
                $finish;
            end
            count_codes();
            if (`DECISION_EDGE) begin
                if (window == known) begin
                    write_request();
                    $finish;
                end
                window++;
                distinct = 0;
                apply(window);
            end
        end
        $fatal(1, "no end of the search within %0d clocks", MAX_CLOCKS);
    end

endmodule
