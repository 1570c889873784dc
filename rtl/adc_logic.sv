`timescale 1ns / 1ps

module adc_logic #(
    // Loop gain of the running first loop and the mean timer count, both at tt: the model's
    // reference weight there is 1.0330 (bandwidth loss included) and the drawn replica, with
    // its extraction, counts 52.71 periods.
    parameter real A1 = 0.9685,
    parameter real N0 = 52.71
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [2:0]         q1,
    input  logic [2:0]         q2,
    input  logic               plain,
    input  logic               timer_low,
    input  logic               timer_high,
    output logic               sample_clk,
    output logic               pwm1,
    output logic               pwm1_n,
    output logic               pwm2,
    output logic               timer_discharge,
    output logic               timer_clock,
    output logic               timer_dither,
    output logic               timer_chop,
    output logic signed [16:0] code,
    output logic               code_valid,
    output logic [13:0]        weight
);

    logic       reset_sync;
    logic [1:0] phase;

    sample_clock sampling (
        .clk        (clk),
        .rst_n      (rst_n),
        .reset_sync (reset_sync),
        .phase      (phase),
        .sample_clk (sample_clk)
    );

    // codes and dac pulses of both loops
    logic [1:0] k1, k1_last, k2, k2_last;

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
        .pwm_n   ()
    );

    // stage-2 weight from the replica time constant
    // weight_ready stays inside, so that the port list matches the signed-off macro
    logic weight_ready;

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
