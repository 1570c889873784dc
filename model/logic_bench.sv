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

    // reference weight word, w = N / (A1 N0) with the scale held to 16 fractional bits
    int scale, weight_reset;

    initial begin
        scale = $rtoi(65536.0 / (model.logic_core.A1 * model.logic_core.N0) + 0.5);
        weight_reset = $rtoi(256.0 / model.logic_core.A1 + 0.5);
    end

    function automatic int weight_word(int count);
        int word = (count * scale + 128) >>> 8;
        return word > 1023 ? 1023 : word;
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

    // combiner against y[n] = 256 k1[n-1] - w (k2[n] - k2[n-1]), w as it stood on the loading edge
    logic [9:0] weight_at_edge;
    bit         measured = 0;

    always @(posedge model.clk) weight_at_edge = model.weight;

    always @(negedge model.clk) begin
        if (model.code_valid && period >= 1 && k2.size() > period) begin
            automatic int w = model.plain ? 256 : int'(weight_at_edge);
            automatic int expected = 256 * k1[period - 1] - w * (k2[period] - k2[period - 1]);
            check(int'(model.code) == expected, $sformatf("y %0d, expected %0d (k1 %0d, k2 %0d to %0d, w %0d)",
                model.code, expected, k1[period - 1], k2[period - 1], k2[period], w));
            if (!measured) check(int'(model.weight) == weight_reset, $sformatf("weight %0d before the first measurement, expected %0d", model.weight, weight_reset));
        end
    end

    // timer: the count expected from the replica's own crossing times
    // A latch decides on a rising edge of timer_clock once the replica is past its trip, its
    // output follows timer_delay later, and the logic sees it on the next rising clock edge.
    localparam real UNSET = -1.0;
    bit  measuring = 0;
    real low_decided, high_decided, low_seen, high_seen;
    real weight_due = UNSET;
    int  expected_weight;
    int  measurements = 0;

    always @(negedge model.timer_discharge) begin
        measuring = 1;
        low_decided = UNSET;
        high_decided = UNSET;
        low_seen = UNSET;
        high_seen = UNSET;
    end

    always @(posedge model.timer_clock) begin
        if (measuring) begin
            if (low_decided == UNSET && $realtime * 1e-9 > model.analog.low_crossing) low_decided = $realtime;
            if (high_decided == UNSET && $realtime * 1e-9 > model.analog.high_crossing) high_decided = $realtime;
        end
    end

    always @(posedge model.clk) begin
        if (measuring) begin
            automatic real delay = model.analog.value["timer_delay"] * 1e9;
            if (low_decided != UNSET && low_seen == UNSET && $realtime > low_decided + delay) low_seen = $realtime;
            if (high_decided != UNSET && high_seen == UNSET && $realtime > high_decided + delay) high_seen = $realtime;
            if (high_seen != UNSET) begin
                automatic int count = low_seen == UNSET ? 0 : $rtoi((high_seen - low_seen) / CLOCK + 0.5);
                expected_weight = count >= 1 && count <= 255 ? weight_word(count) : int'(model.weight);
                weight_due = $realtime + CLOCK;
                measuring = 0;
                measurements++;
            end
        end
    end

    // the weight must be loaded within a clock period of the trip
    always @(negedge model.clk) begin
        if (weight_due != UNSET && $realtime > weight_due) begin
            check(int'(model.weight) == expected_weight, $sformatf("weight %0d after a measurement, expected %0d", model.weight, expected_weight));
            weight_due = UNSET;
            measured = 1;
        end
    end

    final begin
        check(measurements > 0, "no timer measurement ended in the run");
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("measurements = %0d", measurements);
    end

endmodule
