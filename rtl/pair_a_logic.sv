`timescale 1ns / 1ps

// sample clock, pair A's two loops, the replica timer and the second-order combiner, which
// every converter holds
module pair_a_logic #(parameter real A1, parameter real N0) (
    input  logic               clk, rst_n, plain, timer_low, timer_high,
    input  logic [2:0]         q1, q2,
    output logic               reset_sync, sample_clk, pwm1, pwm1_n, pwm2, pwm2_n,
    output logic               timer_discharge, timer_clock, timer_dither, timer_chop,
    output logic [1:0]         phase, k1_last, k2, k2_last,
    output logic signed [16:0] code,
    output logic               code_valid, weight_ready,
    output logic [13:0]        weight
);

    sample_clock sampling (
        .clk        (clk),
        .rst_n      (rst_n),
        .reset_sync (reset_sync),
        .phase      (phase),
        .sample_clk (sample_clk)
    );

    // codes and dac pulses of both loops
    logic [1:0] k1;

    pwm_encoder loop1 (
        .clk     (clk),
        .reset_n (reset_sync),
        .phase   (phase),
        .q       (q1),
        .k       (k1),
        .k_last  (k1_last),
        .pwm     (pwm1),
        .pwm_n   (pwm1_n)
    );

    pwm_encoder loop2 (
        .clk     (clk),
        .reset_n (reset_sync),
        .phase   (phase),
        .q       (q2),
        .k       (k2),
        .k_last  (k2_last),
        .pwm     (pwm2),
        .pwm_n   (pwm2_n)
    );

    // weight of every stage from the replica time constant
    rc_timer_control #(.A1(A1), .N0(N0)) timer (
        .clk             (clk),
        .reset_n         (reset_sync),
        .timer_low       (timer_low),
        .timer_high      (timer_high),
        .timer_discharge (timer_discharge),
        .timer_clock     (timer_clock),
        .timer_dither    (timer_dither),
        .timer_chop      (timer_chop),
        .weight          (weight),
        .weight_ready    (weight_ready)
    );

    combiner2 combiner (
        .clk        (clk),
        .reset_n    (reset_sync),
        .phase      (phase),
        .plain      (plain),
        .weight     (weight),
        .k1_last    (k1_last),
        .k2         (k2),
        .k2_last    (k2_last),
        .code       (code),
        .code_valid (code_valid)
    );

endmodule
