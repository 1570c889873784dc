`timescale 1ns / 1fs

module logic_bench;

    localparam real CLOCK = 1e9 / 24.576e6;
    localparam real PERIOD = 4 * CLOCK;
    localparam real EIGHTH = PERIOD / 8;
    localparam real TOLERANCE = 1e-3;
    // sample period of the first valid code, counted from the first sample_clk edge
    localparam int  FIRST_VALID = 4;

    model_top model ();

    int failures = 0;
    int checks = 0;

    function automatic void check(bit ok, string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 5) $display("fail at %.3f ns: %s", $realtime, what);
        end
    endfunction

    function automatic bit near(real time_value, real expected);
        return time_value > expected - TOLERANCE && time_value < expected + TOLERANCE;
    endfunction

    function automatic int ones(logic [2:0] q);
        return int'(q[0]) + int'(q[1]) + int'(q[2]);
    endfunction

    // reference weight word, w = S / (A1 N0 RUNS) for a sum S of RUNS counts, the scale held to
    // 24 fractional bits
    localparam int RUNS = 32;
    int scale, weight_reset;

    initial begin
        scale = $rtoi(16777216.0 / (model.logic_core.A1 * model.logic_core.N0 * RUNS) + 0.5);
        weight_reset = $rtoi(4096.0 / model.logic_core.A1 + 0.5);
    end

    function automatic int weight_word(int sum);
        longint word = (longint'(sum) * scale + 2048) >>> 12;
        return word > 16383 ? 16383 : int'(word);
    endfunction

    // sample periods and the codes given to the logic
    int  period = -1;
    real start;
    bit  loaded;
    int  k1 [$], k2 [$];

    typedef struct {
        real when;
        bit  level;
    } edge_t;

    edge_t edges1 [$], edges1_n [$], edges2 [$];
    int    valids;

    // a pulse of code k from (4 - k) T/8 to (4 + k) T/8 after the sample edge
    function automatic void check_pulse(edge_t edges [$], int k, bit active, string name);
        bit ok = k == 0 ? edges.size() == 0 : edges.size() == 2;
        if (ok && k != 0)
            ok = near(edges[0].when, (4 - k) * EIGHTH) && edges[0].level == active
              && near(edges[1].when, (4 + k) * EIGHTH) && edges[1].level == !active;
        check(ok, $sformatf("%s in period %0d: %0d edges, code %0d", name, period, edges.size(), k));
    endfunction

    function automatic void close_period();
        if (period < 0) return;
        check(loaded, $sformatf("no code loaded in period %0d", period));
        if (loaded) begin
            check_pulse(edges1, k1[period], 1'b1, "pwm1");
            check_pulse(edges1_n, k1[period], 1'b0, "pwm1_n");
            check_pulse(edges2, k2[period], 1'b1, "pwm2");
        end
        check(valids == (period >= FIRST_VALID ? 1 : 0), $sformatf("%0d valid codes in period %0d", valids, period));
    endfunction

    always @(posedge model.sample_clk) begin
        close_period();
        if (period >= 0) check(near($realtime - start, PERIOD), $sformatf("sample period %.3f ns", $realtime - start));
        period++;
        start = $realtime;
        loaded = 0;
        valids = 0;
        edges1 = {};
        edges1_n = {};
        edges2 = {};
    end

    // the thermometer codes as the logic reads them, on the falling edge at T/8
    always @(negedge model.clk) begin
        if (period >= 0 && !loaded) begin
            k1.push_back(ones(model.q1));
            k2.push_back(ones(model.q2));
            loaded = 1;
        end
    end

    always @(model.pwm1) if (period >= 0) edges1.push_back('{$realtime - start, model.pwm1});
    always @(model.pwm1_n) if (period >= 0) edges1_n.push_back('{$realtime - start, model.pwm1_n});
    always @(model.pwm2) if (period >= 0) edges2.push_back('{$realtime - start, model.pwm2});

    // code_valid: one clock period from 2T/8
    real valid_rise;

    always @(posedge model.code_valid) begin
        valid_rise = $realtime;
        valids++;
        check(period >= 0 && near($realtime - start, 2 * EIGHTH), $sformatf("code_valid rises %.3f ns after the sample edge", $realtime - start));
    end

    always @(negedge model.code_valid)
        check(near($realtime - valid_rise, CLOCK), $sformatf("code_valid high for %.3f ns", $realtime - valid_rise));

    // combiner against y[n] = 4096 k1[n-1] - w (k2[n] - k2[n-1]), w as it stood on the loading edge
    logic [13:0] weight_at_edge;

    always @(posedge model.clk) weight_at_edge = model.weight;

    always @(negedge model.clk) begin
        if (model.code_valid && period >= 1 && k2.size() > period) begin
            automatic int w = model.plain ? 4096 : int'(weight_at_edge);
            automatic int expected = 4096 * k1[period - 1] - w * (k2[period] - k2[period - 1]);
            check(int'(model.code) == expected, $sformatf("y %0d, expected %0d (k1 %0d, k2 %0d to %0d, w %0d)",
                model.code, expected, k1[period - 1], k2[period - 1], k2[period], w));
        end
    end

    // timer: each run's count from the latch outputs as the logic samples them, chopped runs
    // read inverted, and the sum of RUNS counts into w, loaded whole by the first average and
    // moved one step of 1/4096 toward each later one. A run without timer_high spoils its average.
    localparam int UNSET = -1;
    bit running = 0;
    bit spoiled = 0;
    bit loaded_once = 0;
    bit weight_check_due = 0;
    int edge_index = 0;
    int low_edge, high_edge, sum = 0, runs = 0, measurements = 0;
    int expected_weight;

    initial expected_weight = -1;

    // the switch closes in reset, so the first run ends at the second rise of timer_discharge
    bit started = 0;

    always @(negedge model.timer_discharge) begin
        started = 1;
        running = 1;
        low_edge = UNSET;
        high_edge = UNSET;
    end

    always @(posedge model.clk) begin
        edge_index++;
        if (running && !model.timer_discharge) begin
            automatic bit low = model.timer_low ^ model.timer_chop;
            automatic bit high = model.timer_high ^ model.timer_chop;
            if (high && (low_edge != UNSET || low)) begin
                if (low_edge != UNSET && edge_index > low_edge) begin
                    high_edge = edge_index;
                    sum += high_edge - low_edge;
                end
                running = 0;
            end else if (low && low_edge == UNSET) begin
                low_edge = edge_index;
            end
        end
    end

    always @(posedge model.timer_discharge) if (started) begin
        running = 0;
        if (high_edge == UNSET) spoiled = 1;
        runs++;
        if (runs % RUNS == 0) begin
            if (!spoiled) begin
                automatic int target = weight_word(sum);
                if (!loaded_once) expected_weight = target;
                else if (target > expected_weight) expected_weight++;
                else if (target < expected_weight) expected_weight--;
                loaded_once = 1;
            end
            measurements++;
            weight_check_due = 1;
            sum = 0;
            spoiled = 0;
        end
    end

    always @(negedge model.clk) begin
        automatic int due = loaded_once ? expected_weight : weight_reset;
        if (weight_check_due || !loaded_once) check(int'(model.weight) == due, $sformatf("weight %0d after %0d runs, expected %0d", model.weight, runs, due));
        weight_check_due = 0;
    end

    final begin
        check(measurements > 1, "fewer than two timer averages ended in the run");
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("measurements = %0d", measurements);
    end

endmodule
