`timescale 1ns / 1ps

// d_cosim port vectors, in this order from din[0] and dout_first[0]
//   din:  clk rst_n q1[0] q1[1] q1[2] q2[0] q2[1] q2[2] q3[0] q3[1] q3[2] q4[0] q4[1] q4[2]
//         plain order4 timer_low timer_high
//   dout: sample_clk pwm1 pwm1_n pwm2 pwm2_n pwm3 pwm3_n pwm4 pair_b_off timer_discharge
//         timer_clock timer_dither timer_chop code[0] .. code[19] code_valid weight_ready
//         weight[0] .. weight[13]
// dout leaves as two ports of at most 32 bits for Icarus, joined by d_cosim into 49 nodes.
module adc4_logic_cosim (
    input  wire [0:17]  din,
    output wire [0:31]  dout_first,
    output wire [32:48] dout_last
);

    logic               clk, rst_n, plain, order4, timer_low, timer_high;
    logic [2:0]         q1, q2, q3, q4;
    logic               sample_clk, pwm1, pwm1_n, pwm2, pwm2_n, pwm3, pwm3_n, pwm4, pair_b_off;
    logic               timer_discharge, timer_clock, timer_dither, timer_chop, code_valid, weight_ready;
    logic signed [19:0] code;
    logic [13:0]        weight;

    assign {clk, rst_n, q1[0], q1[1], q1[2], q2[0], q2[1], q2[2], q3[0], q3[1], q3[2], q4[0], q4[1], q4[2],
            plain, order4, timer_low, timer_high} = din;

    adc4_logic logic_core (.*);

    // code[0] and weight[0] lead their groups
    logic [0:19] code_nodes;
    logic [0:13] weight_nodes;

    for (genvar b = 0; b < 20; b++) assign code_nodes[b] = code[b];
    for (genvar b = 0; b < 14; b++) assign weight_nodes[b] = weight[b];

    assign {dout_first, dout_last} = {sample_clk, pwm1, pwm1_n, pwm2, pwm2_n, pwm3, pwm3_n, pwm4, pair_b_off,
                                      timer_discharge, timer_clock, timer_dither, timer_chop, code_nodes,
                                      code_valid, weight_ready, weight_nodes};

endmodule
