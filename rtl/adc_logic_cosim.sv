`timescale 1ns / 1ps

// d_cosim port vectors
//   din  [0:10] = clk, rst_n, q1[0], q1[1], q1[2], q2[0], q2[1], q2[2], plain, timer_low, timer_high
//   dout [0:39] = sample_clk, pwm1, pwm1_n, pwm2, timer_discharge, timer_clock, timer_dither, timer_chop,
//                 code[0] .. code[16], code_valid, weight[0] .. weight[13]
// d_cosim gives the first node on the instance line to the leftmost bit, so the
// ranges ascend and the nodes are listed in index order. One vector each way keeps
// the order the same under Icarus and Verilator.
// Under Icarus, d_cosim hangs at time zero on a port wider than 32 bits, so dout leaves
// as two ports, which d_cosim joins in their order into one vector of 40 nodes.
module adc_logic_cosim (
    input  wire [0:10]  din,
    output wire [0:31]  dout_first,
    output wire [32:39] dout_last
);

    wire [0:39] dout;

    assign dout_first = dout[0:31];
    assign dout_last  = dout[32:39];

    wire [16:0] code;
    wire [13:0] weight;

    adc_logic logic_core (
        .clk             (din[0]),
        .rst_n           (din[1]),
        .q1              ({din[4], din[3], din[2]}),
        .q2              ({din[7], din[6], din[5]}),
        .plain           (din[8]),
        .timer_low       (din[9]),
        .timer_high      (din[10]),
        .sample_clk      (dout[0]),
        .pwm1            (dout[1]),
        .pwm1_n          (dout[2]),
        .pwm2            (dout[3]),
        .timer_discharge (dout[4]),
        .timer_clock     (dout[5]),
        .timer_dither    (dout[6]),
        .timer_chop      (dout[7]),
        .code            (code),
        .code_valid      (dout[25]),
        .weight          (weight)
    );

    // bit b of each word on the b-th node of its group
    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 17; bit_index++) begin : code_bits
            assign dout[8 + bit_index] = code[bit_index];
        end
        for (bit_index = 0; bit_index < 14; bit_index++) begin : weight_bits
            assign dout[26 + bit_index] = weight[bit_index];
        end
    endgenerate

endmodule
