`timescale 1ps / 1ps

module adc_logic_tb;

    localparam int EIGHTH = 20345;          // T/8, half a 24.576 MHz clock
    localparam int PERIOD = 8 * EIGHTH;
    localparam int DECISION = 12000;        // comparator and buffer delay after sample_clk
    localparam int ROUNDS = 2;
    localparam int CODES = 16 * ROUNDS + 1;
    localparam int FIRST_VALID = 4;         // period of the first valid code after reset

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [2:0] q1 = 3'b000;
    logic [2:0] q2 = 3'b000;
    logic       sample_clk, pwm1, pwm1_n, pwm2, code_valid;
    logic [4:0] code;

    adc_logic dut (.*);

    int failures = 0;
    int unknown_outputs = 0;

    always #(EIGHTH) clk = ~clk;

    // code sequences
    // Every ordered pair of codes occurs once per round of the de Bruijn sequence.
    // Quantizer 2 runs it backwards from another start, so the combiner sees mixed pairs.
    function automatic logic [1:0] de_bruijn(input int index);
        string digits = "0010203112132233";
        return digits[index % 16] - "0";
    endfunction

    logic [1:0] k1_code [CODES];
    logic [1:0] k2_code [CODES];

    initial begin
        for (int n = 0; n < CODES; n++) begin
            k1_code[n] = de_bruijn(n);
            k2_code[n] = de_bruijn(16 - (n + 5) % 16);
        end
    end

    // thermometer patterns, bubbles included
    function automatic logic [2:0] pattern(input logic [1:0] k, input int visit);
        case (k)
            2'd0: return 3'b000;
            2'd1: case (visit % 3) 0: return 3'b100; 1: return 3'b010; default: return 3'b001; endcase
            2'd2: case (visit % 3) 0: return 3'b110; 1: return 3'b101; default: return 3'b011; endcase
            default: return 3'b111;
        endcase
    endfunction

    function automatic int check(input bit ok, input string what);
        if (!ok) $display("fail at %0t ps: %s", $time, what);
        return ok ? 0 : 1;
    endfunction

    // period bookkeeping
    int period = -1;
    longint start;
    int visits1 [4] = '{0, 0, 0, 0};
    int visits2 [4] = '{0, 0, 0, 0};
    int edges1, edges1_n, edges2, valids;

    function automatic int expected_edges(input logic [1:0] k);
        return k == 2'd0 ? 0 : 2;
    endfunction

    task automatic close_period;
        if (period >= 0) begin
            failures += check(edges1 == expected_edges(k1_code[period]), $sformatf("pwm1 edge count %0d in period %0d", edges1, period));
            failures += check(edges1_n == expected_edges(k1_code[period]), $sformatf("pwm1_n edge count %0d in period %0d", edges1_n, period));
            failures += check(edges2 == expected_edges(k2_code[period]), $sformatf("pwm2 edge count %0d in period %0d", edges2, period));
            failures += check(valids == (period >= FIRST_VALID ? 1 : 0), $sformatf("code_valid for %0d cycles in period %0d", valids, period));
        end
        edges1 = 0;
        edges1_n = 0;
        edges2 = 0;
        valids = 0;
    endtask

    always @(posedge sample_clk) begin
        close_period();
        period++;
        start = $time;
        if (period < CODES) begin
            q1 <= #(DECISION) pattern(k1_code[period], visits1[k1_code[period]]);
            q2 <= #(DECISION) pattern(k2_code[period], visits2[k2_code[period]]);
            visits1[k1_code[period]]++;
            visits2[k2_code[period]]++;
        end
    end

    // edge times against the T/8 grid
    function automatic int check_edge(input string name, input logic level, input logic [1:0] k, input bit inverted);
        longint offset, due;
        offset = $time - start;
        if (period < 0 || period >= CODES)
            return check(0, $sformatf("%s edge outside the coded periods", name));
        if (k == 2'd0)
            return check(0, $sformatf("%s edge at code 0 in period %0d", name, period));
        due = (level ^ inverted) ? (4 - k) * EIGHTH : (4 + k) * EIGHTH;
        return check(offset == due, $sformatf("%s %s edge at %0d ps into period %0d, due at %0d ps for code %0d",
                                              name, level ? "rising" : "falling", offset, period, due, k));
    endfunction

    always @(pwm1) if (rst_n && !$isunknown(pwm1)) begin
        edges1++;
        failures += check_edge("pwm1", pwm1, k1_code[period], 1'b0);
    end

    always @(pwm1_n) if (rst_n && !$isunknown(pwm1_n)) begin
        edges1_n++;
        failures += check_edge("pwm1_n", pwm1_n, k1_code[period], 1'b1);
    end

    always @(pwm2) if (rst_n && !$isunknown(pwm2)) begin
        edges2++;
        failures += check_edge("pwm2", pwm2, k2_code[period], 1'b0);
    end

    // levels in the middle of every half-slot
    always @(clk) begin
        #(EIGHTH / 2);
        if (period >= 0 && period < CODES) begin
            int slot;
            slot = ($time - start) / EIGHTH;
            failures += check(pwm1 === (slot >= 4 - k1_code[period] && slot < 4 + k1_code[period]), $sformatf("pwm1 level in slot %0d", slot));
            failures += check(pwm2 === (slot >= 4 - k2_code[period] && slot < 4 + k2_code[period]), $sformatf("pwm2 level in slot %0d", slot));
            failures += check(pwm1_n === !pwm1, $sformatf("pwm1_n not the complement in slot %0d", slot));
            failures += check(sample_clk === (slot < 4), $sformatf("sample_clk level in slot %0d", slot));
        end
    end

    // combiner, read while code_valid is high
    always @(negedge clk) if (code_valid === 1'b1) begin
        valids++;
        if (period >= 1 && period < CODES) begin
            logic signed [4:0] y;
            y = $signed({3'b000, k1_code[period - 1]}) - $signed({3'b000, k2_code[period]}) + $signed({3'b000, k2_code[period - 1]});
            failures += check(code === y, $sformatf("code %0d in period %0d, expected %0d", $signed(code), period, y));
        end
    end

    // unknown outputs from the reset on
    // Icarus gives $isunknown of a concatenation as 1, so the outputs are gathered on a wire first.
    wire [9:0] outputs = {sample_clk, pwm1, pwm1_n, pwm2, code, code_valid};
    bit watch = 1'b0;

    always @(clk) if (watch) begin
        #1;
        if ($isunknown(outputs)) begin
            unknown_outputs++;
            if (unknown_outputs <= 10) $display("unknown output at %0t ps: %b", $time, outputs);
        end
    end

    initial begin
        #3000 rst_n = 1'b0;
        #2000;
        watch = 1'b1;
        if ($isunknown(outputs)) unknown_outputs++;
        failures += check({sample_clk, pwm1, pwm1_n, pwm2, code_valid} === 5'b00100, "levels in reset");
        failures += check(code === 5'd0, "code in reset");

        #(5 * PERIOD + 7000) rst_n = 1'b1;

        wait (period == CODES - 1);
        #(PERIOD - EIGHTH / 4);
        close_period();
        $display("periods = %0d", period + 1);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0) $finish_and_return(1);
        $finish;
    end

endmodule
