`timescale 1ns / 1fs

module model4_top;

    localparam real CLOCK_PERIOD = 1e9 / 24.576e6;
    localparam int  RESET_CLOCKS = 4;
    // a generous bound on the samples from reset to the first valid code, pair B's return included
    localparam int  STARTUP_SAMPLES = 96;

    logic               clk, rst_n, plain, order4;
    logic [2:0]         q1, q2, q3, q4;
    logic               timer_low, timer_high;
    logic               sample_clk, pwm1, pwm1_n, pwm2, pwm2_n, pwm3, pwm3_n, pwm4, pair_b_off;
    logic               timer_discharge, timer_clock, timer_dither, timer_chop;
    logic signed [19:0] code;
    logic               code_valid, weight_ready;
    logic [13:0]        weight;
    real                readout1, readout2;

    adc_model #(.PAIRS(2)) analog (.*);
    adc4_logic logic_core (.*);

    // reset, released between clock edges
    initial begin
        rst_n = 1'b0;
        plain = $test$plusargs("plain=1");
        order4 = !$test$plusargs("order4=0");
        if (!$test$plusargs("plain=1") && !$test$plusargs("plain=0")) $fatal(1, "plusarg +plain=0 or +plain=1 is missing");
        if (!$test$plusargs("order4=1") && !$test$plusargs("order4=0")) $fatal(1, "plusarg +order4=0 or +order4=1 is missing");
        repeat (RESET_CLOCKS) @(posedge clk);
        #(CLOCK_PERIOD / 4);
        rst_n = 1'b1;
    end

    function automatic int ones(logic [2:0] q);
        return int'(q[0]) + int'(q[1]) + int'(q[2]);
    endfunction

    // weight as the combiner saw it on the loading edge
    logic [13:0] weight_at_edge;

    always @(posedge clk) weight_at_edge = weight;

    // codes, one line each, read mid-cycle while code_valid is high
    int    file;
    int    wanted;
    int    written = 0;
    string path;

    initial begin
        if (!$value$plusargs("out=%s", path)) $fatal(1, "plusarg +out= is missing");
        if (!$value$plusargs("codes=%d", wanted) || wanted < 1) $fatal(1, "plusarg +codes= is missing or below 1");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot write %s", path);
        $fwrite(file, "# y weight k1 k2 k3 k4 u1 u2 ready: y and the weight word in 1/4096, k1 to k4 decided at the sample that y closes, u1 and u2 the unquantised outputs of stages 1 and 2\n");
        #((RESET_CLOCKS + 4 * (wanted + STARTUP_SAMPLES)) * CLOCK_PERIOD);
        $fatal(1, "%0d valid codes of %0d after %0d samples", written, wanted, wanted + STARTUP_SAMPLES);
    end

    always @(negedge clk) begin
        if (code_valid) begin
            $fwrite(file, "%0d %0d %0d %0d %0d %0d %.9f %.9f %0d\n", code, weight_at_edge, ones(q1), ones(q2), ones(q3), ones(q4),
                    readout1, readout2, weight_ready);
            written++;
            if (written == wanted) begin
                $fclose(file);
                $finish;
            end
        end
    end

endmodule
