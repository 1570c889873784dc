`timescale 1ps / 1ps

module adc4_logic_tb;

    localparam int EIGHTH = 20345;          // T/8, half a 24.576 MHz clock
    localparam int PERIOD = 8 * EIGHTH;
    localparam int CLOCK = 2 * EIGHTH;
    localparam int DECISION = 12000;        // comparator and buffer delay after sample_clk
    localparam string RECORDED = "tests/cases/combiner4_codes.txt";

    // mode schedule of the converter record in tests/cases/combiner4_codes.py, in sample
    // periods from the first rise of sample_clk; order4 and plain change at the period's start
    localparam int SAMPLES = 2600;
    localparam int TO_ORDER2 = 2000;
    localparam int TO_ORDER4 = 2150;
    localparam int TO_ORDER2_AGAIN = 2300;
    localparam int PLAIN_FROM = 2350;
    localparam int TO_ORDER4_PLAIN = 2400;
    localparam int FIRST_VALID = 4;         // first valid order-2 code after reset
    localparam int QUIET = 4;
    localparam int LIMIT = 32;
    localparam int PRIMED = 4;              // path samples before its word means something

    // timer: the replica passes the low tap 300 ns and the high tap 2.85 us after the switch
    // opens, 63 periods a run, so the first average loads round(32 x 63 x SCALE / 4096)
    localparam real A1 = 1.03;
    localparam real N0 = 50.0;
    localparam longint LOW_AFTER = 300000;
    localparam longint HIGH_AFTER = 2850000;
    localparam int LATCH_DELAY = 5000;
    localparam int LOAD_EDGE = 32 * 256 - 1;   // clock edge of the first average's end
    localparam logic [13:0] WEIGHT_RESET = 14'd3977;
    localparam logic [13:0] WEIGHT_MEASURED = 14'd5010;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [2:0]  q1 = 3'b000, q2 = 3'b000, q3 = 3'b000, q4 = 3'b000;
    logic        plain = 1'b0;
    logic        order4 = 1'b1;
    logic        timer_low = 1'b0;
    logic        timer_high = 1'b0;
    logic        sample_clk, pwm1, pwm1_n, pwm2, pwm2_n, pwm3, pwm3_n, pwm4, pair_b_off;
    logic        timer_discharge, timer_clock, timer_dither, timer_chop, code_valid, weight_ready;
    logic signed [19:0] code;
    logic [13:0] weight;

    adc4_logic #(.A1(A1), .N0(N0), .QUIET(QUIET), .LIMIT(LIMIT)) dut (.*);

    always #(EIGHTH) clk = ~clk;

    int failures = 0;
    int checks = 0;

    function automatic void check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 20 || $test$plusargs("all")) $display("fail at %0t ps: %s", $time, what);
        end
    endfunction

    // recorded codes and words
    string      record_name [$];
    int         record_weight [$], record_first [$], record_count [$];
    logic [7:0] codes [$];          // k4 k3 k2 k1, two bits each
    int         word_weight [$];
    int         word [$];

    bit loaded = 1'b0;

    initial begin
        int file, fields, values [6], weight, count;
        string line, name;
        file = $fopen(RECORDED, "r");
        check(file != 0, $sformatf("cannot open %s", RECORDED));
        while (file != 0 && $fgets(line, file)) begin
            if (line.len() < 2 || line[0] == "#") continue;
            if (line.substr(0, 6) == "record ") begin
                fields = $sscanf(line, "record %s %d %d", name, weight, count);
                check(fields == 3 && count > 0, $sformatf("%s holds the line %s", RECORDED, line));
                record_name.push_back(name);
                record_weight.push_back(weight);
                record_first.push_back(word.size());
                record_count.push_back(count);
                continue;
            end
            fields = $sscanf(line, "%d %d %d %d %d %d", values[0], values[1], values[2], values[3], values[4], values[5]);
            if (fields != 6 || record_name.size() == 0 || values[0] < 0 || values[0] > 3 || values[1] < 0 || values[1] > 3
                || values[2] < 0 || values[2] > 3 || values[3] < 0 || values[3] > 3) begin
                check(0, $sformatf("%s holds the line %s", RECORDED, line));
                continue;
            end
            codes.push_back({2'(values[3]), 2'(values[2]), 2'(values[1]), 2'(values[0])});
            word_weight.push_back(values[4]);
            word.push_back(values[5]);
        end
        if (file != 0) $fclose(file);
        check(record_name.size() == 6 && record_name[0] == "converter" && record_count[0] == SAMPLES,
              $sformatf("%s holds %0d records, the converter record first with %0d samples", RECORDED, record_name.size(), SAMPLES));
        for (int r = 0; r < record_name.size(); r++)
            check(record_first[r] + record_count[r] <= word.size(), $sformatf("record %s is cut short", record_name[r]));
        loaded = 1'b1;
    end

    // schedule
    function automatic bit order4_at(input int period);
        return !(period >= TO_ORDER2 && period < TO_ORDER4) && !(period >= TO_ORDER2_AGAIN && period < TO_ORDER4_PLAIN);
    endfunction

    // pair B runs from the sample after order4 rises, and is parked in the first sample after reset
    function automatic bit pair_b_on(input int period);
        return period >= 1 && order4_at(period - 1);
    endfunction

    function automatic int pair_b_start(input int period);
        int first = period;
        while (first > 1 && pair_b_on(first - 1)) first--;
        return first;
    endfunction

    function automatic logic [1:0] recorded(input int loop, input int sample);
        return 2'(codes[sample] >> (2 * loop));
    endfunction

    function automatic bit in_range(input int period);
        return recorded(2, period) != 2'd0 && recorded(2, period) != 2'd3 && recorded(3, period) != 2'd0 && recorded(3, period) != 2'd3;
    endfunction

    // pair B back in range by the end of sample period: QUIET in-range samples in a row, or LIMIT samples
    function automatic bit returned(input int period);
        int first, run;
        bit found;
        first = pair_b_start(period);
        run = 0;
        found = period - first + 1 >= LIMIT;
        for (int sample = first; sample <= period; sample++) begin
            run = in_range(sample) ? run + 1 : 0;
            found |= run >= QUIET;
        end
        return found;
    endfunction

    // samples of the order-4 path up to each one, counted from its first, where pair B is on
    // and the coefficients of the weight are in force
    int path_index [SAMPLES];

    initial begin
        wait (loaded);
        for (int n = 0; n < SAMPLES; n++)
            path_index[n] = word_weight[n] == 0 ? 0 : n == 0 ? 1 : path_index[n - 1] + 1;
    end

    // pwm lines in the order of the pulses below; pwm2_n (line 3) drives DAC2c, which serves
    // pair B alone, so it idles while pair B is parked
    function automatic logic [1:0] code_at(input int loop, input int period, input int line = -1);
        if (period < 0 || period >= SAMPLES) return 2'd0;
        if ((loop >= 2 || line == 3) && !pair_b_on(period)) return 2'd0;
        return recorded(loop, period);
    endfunction

    // thermometer code k with its ones rotated, so that every bubble occurs
    function automatic logic [2:0] pattern(input logic [1:0] k, input int visit);
        logic [5:0] ones;
        ones = {2{3'b111 >> (3 - k)}};
        return 3'(ones >> (visit % 3));
    endfunction

    // drive the comparators, with pair B's unknown while parked
    int period = -1;
    int run_case = 0;
    longint start, first_edge;
    int visits [16];

    // every code visits its bubble patterns in turn
    function automatic logic [2:0] next_pattern(input int loop, input int period);
        logic [1:0] k;
        k = code_at(loop, period);
        visits[4 * loop + k] = visits[4 * loop + k] + 1;
        return pattern(k, visits[4 * loop + k]);
    endfunction

    always @(posedge sample_clk) begin
        period++;
        start = $time;
        if (period == 0) first_edge = $time;
        if (run_case == 0 && period < SAMPLES) begin
            order4 = order4_at(period);
            plain = period >= PLAIN_FROM;
            q1 <= #(DECISION) next_pattern(0, period);
            q2 <= #(DECISION) next_pattern(1, period);
            q3 <= #(DECISION) pair_b_on(period) ? next_pattern(2, period) : 3'bxxx;
            q4 <= #(DECISION) pair_b_on(period) ? next_pattern(3, period) : 3'bxxx;
        end
    end

    // pulse edges against the T/8 grid: pwm1, pwm1_n, pwm2, pwm2_n, pwm3, pwm3_n, pwm4
    wire [6:0] pulses = {pwm4, pwm3_n, pwm3, pwm2_n, pwm2, pwm1_n, pwm1};
    function automatic int loop_of(input int line);
        return line / 2;
    endfunction

    function automatic bit inverted(input int line);
        return line % 2;
    endfunction
    int edges [7];
    int edge_checks = 0;

    logic [6:0] pulses_before = 7'b0101010;

    always @(pulses) begin
        if (run_case == 0 && period >= 0 && period < SAMPLES && !$isunknown(pulses)) begin
            for (int line = 0; line < 7; line++) if (pulses[line] != pulses_before[line]) begin
                logic [1:0] k;
                longint due;
                k = code_at(loop_of(line), period, line);
                due = (pulses[line] ^ inverted(line)) ? (4 - k) * EIGHTH : (4 + k) * EIGHTH;
                edges[line]++;
                edge_checks++;
                check(k != 2'd0 && $time - start == due, $sformatf("line %0d edge at %0d ps into period %0d, code %0d due at %0d ps",
                                                                   line, $time - start, period, k, due));
            end
        end
        pulses_before = pulses;
    end

    always @(posedge sample_clk) if (run_case == 0 && period > 0 && period <= SAMPLES) begin
        for (int line = 0; line < 7; line++) begin
            check(edges[line] == (code_at(loop_of(line), period - 1, line) == 2'd0 ? 0 : 2),
                  $sformatf("line %0d: %0d edges in period %0d", line, edges[line], period - 1));
            edges[line] = 0;
        end
    end

    // order-2 code of pair A
    function automatic logic signed [19:0] order2_word(input int period);
        int w = period >= PLAIN_FROM ? 4096 : weight_at(4 * period);
        return 20'(4096 * code_at(0, period - 1) - w * (int'(code_at(1, period)) - int'(code_at(1, period - 1))));
    endfunction

    // timer weight, loaded whole at the end of the first average
    function automatic logic [13:0] weight_at(input int clock_edge);
        return clock_edge >= LOAD_EDGE ? WEIGHT_MEASURED : WEIGHT_RESET;
    endfunction

    // levels in the middle of every half-slot
    int order4_words = 0;
    int order2_words = 0;
    int valid_order4 = 0;
    int first_valid4 [$];
    bit valid_before = 1'b0;

    always @(clk) if (run_case == 0) begin
        #(EIGHTH / 2);
        if (period >= 0 && period < SAMPLES) begin
            int slot, at;
            bit order4_code, valid;
            logic [1:0] k;
            slot = ($time - start) / EIGHTH;
            at = ($time - first_edge) / CLOCK;
            order4_code = pair_b_on(period);
            valid = 1'b0;
            for (int line = 0; line < 7; line++) begin
                k = code_at(loop_of(line), period, line);
                check(pulses[line] === ((slot >= 4 - k && slot < 4 + k) ^ inverted(line)), $sformatf("line %0d level in slot %0d", line, slot));
            end
            check(sample_clk === (slot < 4), $sformatf("sample_clk level in slot %0d", slot));
            check(pair_b_off === !pair_b_on(period), $sformatf("pair_b_off %b in period %0d", pair_b_off, period));
            check(weight === weight_at(at) && weight_ready === (at >= LOAD_EDGE),
                  $sformatf("weight %0d, weight_ready %b after edge %0d", weight, weight_ready, at));
            // code_valid is high for the clock from 2T/8
            if (slot == 2 || slot == 3) begin
                valid = period >= FIRST_VALID;
                if (order4_code) valid &= returned(period - 1) && path_index[period - 1] >= PRIMED;
            end
            check(code_valid === valid, $sformatf("code_valid %b in slot %0d of period %0d", code_valid, slot, period));
            if (slot == 2 && period >= 1) begin
                if (valid && order4_code && !valid_before) first_valid4.push_back(period);
                valid_before = valid && order4_code;
                if (order4_code && path_index[period - 1] != 0) begin
                    order4_words++;
                    if (valid) valid_order4++;
                    check(code === 20'(word[period - 1]), $sformatf("order-4 code %0d in period %0d, expected %0d (w %0d)",
                                                                    code, period, word[period - 1], word_weight[period - 1]));
                    if (word_weight[period] != 0)
                        check(dut.order4_path.weight_used == 14'(word_weight[period]),
                              $sformatf("coefficients of w %0d in period %0d, expected %0d", dut.order4_path.weight_used, period, word_weight[period]));
                end else if (!order4_code) begin
                    order2_words++;
                    check(code === order2_word(period), $sformatf("order-2 code %0d in period %0d, expected %0d", code, period, order2_word(period)));
                end
            end
        end
    end

    // replica latches: each decides on the ramp at every timer_clock rise, a chopped one the other way
    longint opened;
    always @(negedge timer_discharge) opened = $time;

    always @(posedge timer_clock) begin
        timer_low <= #(LATCH_DELAY) ($time - opened >= LOW_AFTER) ^ timer_chop;
        timer_high <= #(LATCH_DELAY) ($time - opened >= HIGH_AFTER) ^ timer_chop;
    end

    // combiner alone on the unit records, each from a cleared path once its weight is in force
    logic        unit_rst_n = 1'b0;
    logic        unit_reset, unit_sample, unit_clear = 1'b1;
    logic [1:0]  unit_phase;
    logic [13:0] unit_weight = 14'd4096;
    logic [7:0]  unit_k = 8'd0, unit_k_last = 8'd0;
    logic signed [19:0] unit_code;
    int          unit_words = 0;
    int          unit_saturated = 0;

    sample_clock unit_sampling (.clk(clk), .rst_n(unit_rst_n), .reset_sync(unit_reset), .phase(unit_phase), .sample_clk(unit_sample));

    combiner4 unit (
        .clk        (clk),
        .reset_n    (unit_reset),
        .phase      (unit_phase),
        .clear      (unit_clear),
        .weight     (unit_weight),
        .k2         (unit_k[3:2]),
        .k4         (unit_k[7:6]),
        .codes_last (unit_k_last),
        .code       (unit_code),
        .primed     ()
    );

    localparam int LIMIT_WORD = 1 << 19;

    initial begin
        wait (loaded);
        #(3 * CLOCK) unit_rst_n = 1'b1;
        for (int r = 1; r < record_name.size(); r++) begin
            int clamped, expected;
            clamped = record_weight[r] < 1024 ? 1024 : record_weight[r];
            unit_clear = 1'b1;
            unit_weight = 14'(record_weight[r]);
            while (unit.weight_used != 14'(clamped)) @(posedge unit_sample);
            for (int n = 0; n <= record_count[r]; n++) begin
                @(posedge unit_sample);
                #(DECISION);
                if (n < record_count[r]) begin
                    unit_k_last = n == 0 ? 8'd0 : unit_k;
                    unit_k = codes[record_first[r] + n];
                end
                unit_clear = n == 0;

                // the word of sample n - 1 left at 2T/8 of this one
                #(2 * EIGHTH);
                if (n >= 2) begin
                    expected = word[record_first[r] + n - 1];
                    unit_words++;
                    if (unit_code == LIMIT_WORD - 1 || unit_code == -LIMIT_WORD) unit_saturated++;
                    check(unit_code === 20'(expected), $sformatf("record %s sample %0d: word %0d, expected %0d",
                                                                 record_name[r], n - 1, unit_code, expected));
                end
            end
        end
        check(unit_saturated > 0, "no unit record drives the output into saturation");
    end

    // the path's words stay inside 20 bits short of the output's own saturation
    always @(posedge clk) if (unit_reset) begin
        check(unit.state > -LIMIT_WORD && unit.state < LIMIT_WORD - 1, $sformatf("state %0d at its limit", unit.state));
        check(unit.shaped > -LIMIT_WORD && unit.shaped < LIMIT_WORD - 1, $sformatf("second difference %0d at its limit", unit.shaped));
    end

    // no unknown output from the reset on
    // Icarus gives $isunknown of a concatenation as 1, so the outputs are gathered on a wire first.
    wire [48:0] outputs = {sample_clk, pulses, pair_b_off, timer_discharge, timer_clock, timer_dither, timer_chop,
                           code, code_valid, weight_ready, weight};
    bit watch = 1'b0;
    int unknown_outputs = 0;

    always @(clk) #1 if (watch && $isunknown(outputs)) begin
        unknown_outputs++;
        if (unknown_outputs <= 10) $display("unknown output at %0t ps: %b", $time, outputs);
    end

    // a reset of its own, the latches in a given state, then the first weight
    task automatic first_weight(input int which, input logic low, input logic high, input int reset_run);
        run_case = which;
        rst_n = 1'b0;
        order4 = 1'b0;
        #(PERIOD);
        timer_low = low;
        timer_high = high;
        #(2 * PERIOD);
        rst_n = 1'b1;
        if (reset_run >= 0) begin
            // reset once the replica has passed the low tap of run reset_run, with the latches left as they are
            wait (dut.pair_a.timer.run_index == 5'(reset_run) && dut.pair_a.timer.low_seen);
            #(3 * CLOCK);
            check(timer_low === !timer_chop && timer_high === timer_chop, "latches before the reset in the run");
            rst_n = 1'b0;
            #(PERIOD) rst_n = 1'b1;
        end
        wait (weight_ready === 1'b1);
        check(weight >= WEIGHT_MEASURED - 14'd1 && weight <= WEIGHT_MEASURED + 14'd1,
              $sformatf("first weight %0d after start %0d, against %0d from a clean start", weight, which, WEIGHT_MEASURED));
        $display("first weight after start %0d = %0d", which, weight);
    endtask

    initial begin
        #3000 rst_n = 1'b0;
        #2000;
        watch = 1'b1;
        check({sample_clk, pulses, pair_b_off, code_valid, weight_ready, timer_discharge, timer_clock} === 13'b0_0101010_1_0_0_1_0,
              "levels in reset");
        check(code === 20'sd0 && weight === WEIGHT_RESET, "code and weight in reset");
        #(5 * PERIOD + 7000) rst_n = 1'b1;

        wait (period == SAMPLES);
        check(order4_words > 2000 && order2_words > 200 && valid_order4 > 2000,
              $sformatf("%0d order-4 and %0d order-2 words compared, %0d order-4 valid", order4_words, order2_words, valid_order4));
        check(edge_checks > 10000, $sformatf("%0d pulse edges", edge_checks));
        foreach (first_valid4[i]) $display("first valid order-4 code in period %0d", first_valid4[i]);

        // latch power-up states and a reset in the middle of a run
        first_weight(1, 1'b1, 1'b0, -1);
        first_weight(2, 1'b0, 1'b1, -1);
        first_weight(3, 1'b0, 1'b0, 2);

        $display("unit_words = %0d", unit_words);
        $display("unit_saturated = %0d", unit_saturated);
        $display("order4_words = %0d", order4_words);
        $display("order2_words = %0d", order2_words);
        $display("pulse_edges = %0d", edge_checks);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish_and_return(failures != 0 || unknown_outputs != 0);
    end

endmodule
