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

    // weight_ready stays inside, so that the port list matches the signed-off macro
    logic       reset_sync, pwm2_n, weight_ready;
    logic [1:0] phase, k1_last, k2, k2_last;

    pair_a_logic #(.A1(A1), .N0(N0)) pair_a (.*);

endmodule
