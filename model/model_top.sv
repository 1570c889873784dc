`timescale 1ns / 1fs

module model_top;

    localparam real CLOCK_PERIOD = 1e9 / 24.576e6;
    localparam int  RESET_CLOCKS = 4;
    // a generous bound on the samples from reset to the first valid code
    localparam int  STARTUP_SAMPLES = 64;

    logic               clk, rst_n, plain;
    logic [2:0]         q1, q2;
    logic               timer_low, timer_high;
    logic               sample_clk, pwm1, pwm1_n, pwm2;
    logic               timer_discharge, timer_clock, timer_dither, timer_chop;
    logic signed [16:0] code;
    logic               code_valid;
    logic [13:0]        weight;
    real                readout1, readout2;

    // pair B is not present in the second-order converter
    logic               pwm2_n, pwm3, pwm3_n, pwm4, pair_b_off;
    logic [2:0]         q3, q4;

    initial {pwm2_n, pwm3, pwm3_n, pwm4, pair_b_off} = 5'b00001;

    adc_model analog (.*);
    adc_logic logic_core (.*);

    // reset, released between clock edges
    initial begin
        rst_n = 1'b0;
        plain = $test$plusargs("plain=1");
        if (!$test$plusargs("plain=1") && !$test$plusargs("plain=0")) $fatal(1, "plusarg +plain=0 or +plain=1 is missing");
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
        $fwrite(file, "# y weight k1 k2 u1: y and the weight word in 1/4096, k1 and k2 decided at the sample that y closes, u1 the unquantised stage-1 output of the same sample\n");
        #((RESET_CLOCKS + 4 * (wanted + STARTUP_SAMPLES)) * CLOCK_PERIOD);
        $fatal(1, "%0d valid codes of %0d after %0d samples", written, wanted, wanted + STARTUP_SAMPLES);
    end

    always @(negedge clk) begin
        if (code_valid) begin
            $fwrite(file, "%0d %0d %0d %0d %.9f\n", code, weight_at_edge, ones(q1), ones(q2), readout1);
            written++;
            if (written == wanted) begin
                $fclose(file);
                $finish;
            end
        end
    end

endmodule
