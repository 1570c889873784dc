`timescale 1ns / 1ps

module adc4_logic #(
    // as in adc_logic, and pair B's return in samples
    parameter real A1 = 0.9685,
    parameter real N0 = 52.71,
    parameter int  QUIET = 4,
    parameter int  LIMIT = 32
) (
    input  logic               clk, rst_n,
    input  logic [2:0]         q1, q2, q3, q4,
    input  logic               plain, order4, timer_low, timer_high,
    output logic               sample_clk, pwm1, pwm1_n, pwm2, pwm2_n, pwm3, pwm3_n, pwm4, pair_b_off,
    output logic               timer_discharge, timer_clock, timer_dither, timer_chop,
    output logic signed [19:0] code,
    output logic               code_valid, weight_ready,
    output logic [13:0]        weight
);

    // pair A as the second-order converter runs it
    logic               reset_sync;
    logic [1:0]         phase, k1_last, k2, k2_last;
    logic signed [16:0] code2;
    logic               code2_valid;

    logic               pwm2_n_running;

    pair_a_logic #(.A1(A1), .N0(N0)) pair_a (.*, .pwm2_n(pwm2_n_running), .code(code2), .code_valid(code2_valid));

    // DAC2c feeds pair B alone, so it idles with pair B. pair_b_off changes on the sample edge,
    // where no pulse has an edge, so the gate cannot glitch.
    assign pwm2_n = pwm2_n_running | pair_b_off;

    // mode through two flops, taken at the start of a sample
    // Pair B is parked in reset and in order 2, and its quantizers then read as code 0,
    // so pwm3 and pwm4 stay low and pwm3_n high, as pwm2_n does.
    logic [1:0] order4_sync;

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            order4_sync <= 2'b00;
            pair_b_off  <= 1'b1;
        end else begin
            order4_sync <= {order4_sync[0], order4};
            if (phase == 2'd3) pair_b_off <= !order4_sync[1];
        end
    end

    // pair B's codes and dac pulses; pwm4 has no complement
    logic [1:0] k3, k3_last, k4, k4_last;
    logic       pwm4_n;

    pwm_encoder pair_b [1:0] (
        .clk,
        .reset_n (reset_sync),
        .phase,
        .q       (pair_b_off ? 6'd0 : {q4, q3}),
        .k       ({k4, k3}),
        .k_last  ({k4_last, k3_last}),
        .pwm     ({pwm4, pwm3}),
        .pwm_n   ({pwm4_n, pwm3_n})
    );

    // order-4 path on the codes of all four loops
    logic signed [19:0] code4;
    logic               primed;

    combiner4 order4_path (
        .clk,
        .reset_n    (reset_sync),
        .phase,
        .clear      (pair_b_off),
        .weight     (plain ? 14'd4096 : weight),
        .k2,
        .k4,
        .codes_last ({k4_last, k3_last, k2_last, k1_last}),
        .code       (code4),
        .primed
    );

    // pair B back in range at the end of a sample: QUIET samples in a row with neither k3 nor
    // k4 at an end, or LIMIT samples from a rail at the latest
    logic [5:0] settled;
    logic [2:0] quiet;
    logic       in_range, pair_b_ready;

    assign in_range = (k3 == 2'd1 || k3 == 2'd2) && (k4 == 2'd1 || k4 == 2'd2);

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            {settled, quiet, pair_b_ready} <= '0;
        end else if (phase == 2'd3 && pair_b_off) begin
            {settled, quiet, pair_b_ready} <= '0;
        end else if (phase == 2'd3) begin
            if (settled != 6'(LIMIT)) settled <= settled + 6'd1;
            quiet <= !in_range ? 3'd0 : quiet + 3'(quiet != 3'(QUIET));
            if (settled + 6'd1 >= 6'(LIMIT) || (in_range && quiet + 3'd1 >= 3'(QUIET))) pair_b_ready <= 1'b1;
        end
    end

    // The order-4 code of a sample leaves at 2T/8 of the next one, the order-2 code of its own.
    logic code_order4, order4_valid;

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync)
            {code_order4, order4_valid} <= 2'b00;
        else if (phase == 2'd0)
            {code_order4, order4_valid} <= {!pair_b_off, pair_b_ready && primed};
    end

    assign code       = code_order4 ? code4 : 20'(code2);
    assign code_valid = code2_valid && (!code_order4 || order4_valid);

endmodule
