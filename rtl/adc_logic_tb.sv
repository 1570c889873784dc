`timescale 1ps / 1ps

module adc_logic_tb;

    localparam int EIGHTH = 20345;          // T/8, half a 24.576 MHz clock
    localparam int PERIOD = 8 * EIGHTH;
    localparam int DECISION = 12000;        // comparator and buffer delay after sample_clk
    localparam int CLOCK = 2 * EIGHTH;
    localparam int ROUNDS = 2;
    localparam int DE_BRUIJN = 16 * ROUNDS + 1;
    localparam int CODES = 6150;
    localparam int RECORDED_CODES = 600;
    localparam int FIRST_VALID = 4;         // period of the first valid code after reset
    localparam string RECORDED = "tests/cases/cascade_codes.txt";

    // plain combiner over a stretch of the recorded codes
    localparam int PLAIN_FROM = 400;
    localparam int PLAIN_UNTIL = 480;

    // timer runs, counted in clock edges from the first rise of sample_clk
    // Averages of 32 runs: the first counts 63 in every run and loads w, the second counts 64
    // and moves w one step, and the third holds a run that never sees timer_high and leaves w.
    localparam real A1 = 1.03;
    localparam real N0 = 50.0;
    localparam int FIRST_START = -1;
    localparam int INTERVAL = 256;
    localparam int DISCHARGE = 32;
    localparam int RUNS = 32;
    localparam int LATCH_DELAY = 5000;
    localparam int SYNC_DELAY = 2;          // edges through the latch synchroniser
    localparam int MEASUREMENTS = 3 * RUNS;
    localparam int UNMEASURED = 2 * RUNS + 5;
    localparam longint LOW_AFTER = 300000;
    localparam longint HIGH_AFTER = 2850000;
    localparam int COUNT_MEASURED = 63;
    localparam logic [13:0] WEIGHT_RESET = 14'd3977;     // round(4096 / 1.03)
    localparam logic [13:0] WEIGHT_MEASURED = 14'd5010;  // 32 x 63 x round(2^24 / (1.03 x 50 x 32)) / 4096

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [2:0] q1 = 3'b000;
    logic [2:0] q2 = 3'b000;
    logic       plain = 1'b0;
    logic       timer_low = 1'b0;
    logic       timer_high = 1'b0;
    logic       sample_clk, pwm1, pwm1_n, pwm2, timer_discharge, timer_clock, timer_dither, timer_chop, code_valid;
    logic signed [16:0] code;
    logic [13:0] weight;

    adc_logic #(.A1(A1), .N0(N0)) dut (.*);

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
    logic       plain_code [CODES];

    // then codes of the ideal cascade
    initial begin
        int file, recorded, first, second;
        string line;
        logic [1:0] k1_recorded [$], k2_recorded [$];

        file = $fopen(RECORDED, "r");
        if (file == 0) $display("fail: cannot open %s", RECORDED);
        while (file != 0 && $fgets(line, file)) begin
            if (line.len() == 0 || line[0] == "#") continue;
            if ($sscanf(line, "%d %d", first, second) != 2 || first < 0 || first > 3 || second < 0 || second > 3) begin
                $display("fail: %s holds the line %s", RECORDED, line);
                failures++;
                continue;
            end
            k1_recorded.push_back(first);
            k2_recorded.push_back(second);
        end
        if (file != 0) $fclose(file);
        recorded = k1_recorded.size();
        if (recorded < RECORDED_CODES - DE_BRUIJN) begin
            $display("fail: %s holds %0d code pairs, %0d needed", RECORDED, recorded, RECORDED_CODES - DE_BRUIJN);
            failures++;
        end

        // the recorded codes repeat until the timer's averages are done
        for (int n = 0; n < CODES; n++) begin
            if (n < DE_BRUIJN || recorded == 0) begin
                k1_code[n] = de_bruijn(n);
                k2_code[n] = de_bruijn(16 - (n + 5) % 16);
            end else begin
                k1_code[n] = k1_recorded[(n - DE_BRUIJN) % recorded];
                k2_code[n] = k2_recorded[(n - DE_BRUIJN) % recorded];
            end
            plain_code[n] = n >= PLAIN_FROM && n < PLAIN_UNTIL;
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
    longint start, first_edge;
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
        if (period == 0) first_edge = $time;
        if (period < CODES) begin
            plain = plain_code[period];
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
        if (period >= 0 && period < CODES) begin
            int at;
            at = last_edge();
            failures += check(timer_discharge === discharging(at), $sformatf("timer_discharge %b after edge %0d", timer_discharge, at));
            failures += check(timer_clock === (!clk && running(at)), $sformatf("timer_clock %b after edge %0d", timer_clock, at));
            failures += check(timer_dither === dithering(at), $sformatf("timer_dither %b after edge %0d", timer_dither, at));
            failures += check(timer_chop === chopped(at), $sformatf("timer_chop %b after edge %0d", timer_chop, at));
            failures += check(weight === weight_after(at), $sformatf("weight %0d after edge %0d", weight, at));
        end
    end

    // timer schedule in clock edges
    function automatic int last_edge;
        return ($time - first_edge) / CLOCK;
    endfunction

    function automatic int open_edge(input int run);
        return FIRST_START + run * INTERVAL + DISCHARGE;
    endfunction

    // the latches decide at every falling clock edge after the switch opens
    function automatic int decisions_before(input longint after);
        return after <= EIGHTH ? 0 : (after - EIGHTH + CLOCK - 1) / CLOCK;
    endfunction

    function automatic longint high_after(input int run);
        if (run == UNMEASURED) return 0;
        return run < RUNS ? HIGH_AFTER : HIGH_AFTER + CLOCK;
    endfunction

    function automatic int low_edge(input int run);
        return open_edge(run) + decisions_before(LOW_AFTER) + SYNC_DELAY + 1;
    endfunction

    function automatic int expected_count(input int run);
        if (high_after(run) == 0) return 0;
        return decisions_before(high_after(run)) - decisions_before(LOW_AFTER);
    endfunction

    // a run that sees no timer_high ends with its interval
    function automatic int finish_edge(input int run);
        if (expected_count(run) == 0) return FIRST_START + (run + 1) * INTERVAL;
        return low_edge(run) + expected_count(run);
    endfunction

    function automatic bit discharging(input int at);
        for (int run = 0; run <= MEASUREMENTS; run++)
            if (at >= open_edge(run) - DISCHARGE && at < open_edge(run)) return 1'b1;
        return 1'b0;
    endfunction

    // run r chops when odd and dithers for r / 2 mod 8 periods after the switch opens
    function automatic bit dithering(input int at);
        for (int run = 0; run < MEASUREMENTS; run++)
            if (at >= open_edge(run) && at < open_edge(run) + (run / 2) % 8) return 1'b1;
        return 1'b0;
    endfunction

    function automatic bit chopped(input int at);
        return ((at - FIRST_START) / INTERVAL) % 2;
    endfunction

    function automatic bit running(input int at);
        for (int run = 0; run < MEASUREMENTS; run++)
            if (at >= open_edge(run) && at < finish_edge(run)) return 1'b1;
        return 1'b0;
    endfunction

    // w changes on the last edge of each average
    function automatic logic [13:0] weight_after(input int at);
        if (at >= FIRST_START + 2 * RUNS * INTERVAL) return WEIGHT_MEASURED + 14'd1;
        if (at >= FIRST_START + RUNS * INTERVAL) return WEIGHT_MEASURED;
        return WEIGHT_RESET;
    endfunction

    initial begin
        wait (period == 0);
        failures += check(expected_count(0) == COUNT_MEASURED, $sformatf("testbench timing gives a count of %0d", expected_count(0)));
        failures += check(WEIGHT_MEASURED - 4096.0 * COUNT_MEASURED / (A1 * N0) < 1.0
                          && 4096.0 * COUNT_MEASURED / (A1 * N0) - WEIGHT_MEASURED < 1.0, "the measured weight is off w = N / (A1 N0)");
        failures += check(finish_edge(MEASUREMENTS - 1) < 4 * CODES - 8, "the last timer run ends after the coded periods");
    end

    // rc_timer latches on a replica that crosses its taps at known times after the switch opens
    int measurement = -1;
    longint opened;

    always @(posedge timer_discharge) measurement++;
    always @(negedge timer_discharge) opened = $time;

    // a chopped latch decides the other way
    always @(posedge timer_clock) if (measurement >= 0 && measurement < MEASUREMENTS) begin
        timer_low <= #(LATCH_DELAY) ($time - opened >= LOW_AFTER) ^ timer_chop;
        timer_high <= #(LATCH_DELAY) (high_after(measurement) != 0 && $time - opened >= high_after(measurement)) ^ timer_chop;
    end

    // count one edge before each run ends
    always @(negedge clk) if (period >= 0) begin
        for (int run = 0; run < MEASUREMENTS; run++) begin
            if (last_edge() == finish_edge(run) - 1) begin
                if (expected_count(run) == 0)
                    failures += check(dut.pair_a.timer.measured === 1'b0, $sformatf("run %0d measured without timer_high", run));
                else
                    failures += check(dut.pair_a.timer.count_next === 8'(expected_count(run)),
                                      $sformatf("count %0d in run %0d, expected %0d", dut.pair_a.timer.count_next, run, expected_count(run)));
            end
        end
    end

    // combiner, read while code_valid is high
    // The code loads on the edge after the sample edge, with w as the edge before left it.
    always @(negedge clk) if (code_valid === 1'b1) begin
        valids++;
        if (period >= 1 && period < CODES) begin
            logic signed [16:0] y;
            logic [13:0] w;
            w = plain_code[period] ? 14'd4096 : weight_after(4 * period);
            y = 17'sd4096 * $signed({15'd0, k1_code[period - 1]})
                - $signed({3'd0, w}) * ($signed({15'd0, k2_code[period]}) - $signed({15'd0, k2_code[period - 1]}));
            failures += check(code === y, $sformatf("code %0d/4096 in period %0d, expected %0d/4096 (plain %0b)",
                                                    code, period, y, plain_code[period]));
        end
    end

    // unknown outputs from the reset on
    // Icarus gives $isunknown of a concatenation as 1, so the outputs are gathered on a wire first.
    wire [38:0] outputs = {sample_clk, pwm1, pwm1_n, pwm2, timer_discharge, timer_clock, timer_dither, timer_chop, code, code_valid, weight};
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
        failures += check({sample_clk, pwm1, pwm1_n, pwm2, code_valid, timer_discharge, timer_clock, timer_dither, timer_chop} === 9'b001001000,
                          "levels in reset");
        failures += check(code === 17'sd0, "code in reset");
        failures += check(weight === WEIGHT_RESET, "weight in reset");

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
