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

    // reset: asserted at once, released on a rising edge
    logic reset_meta, reset_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync <= reset_meta;
        end
    end

    // sample clock, phase 0 starts at the rising edge where sample_clk rises
    logic [1:0] phase;

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            phase      <= 2'd3;
            sample_clk <= 1'b0;
        end else begin
            phase      <= phase + 2'd1;
            sample_clk <= (phase == 2'd3) || (phase == 2'd0);
        end
    end

    // thermometer decode, a bubble counts by its ones
    function automatic logic [1:0] count_ones(input logic [2:0] q);
        return {1'b0, q[0]} + {1'b0, q[1]} + {1'b0, q[2]};
    endfunction

    logic [1:0] k1_now, k2_now;
    assign k1_now = count_ones(q1);
    assign k2_now = count_ones(q2);

    // code registers at T/8
    // The loop is stopped in reset, which leaves both integrators on a rail. code_valid
    // waits RECOVERY samples after release, so the first valid code follows the overload.
    localparam logic [2:0] RECOVERY = 3'd5;
    logic [1:0] k1, k2, k1_last, k2_last;
    logic [2:0] loaded;

    always_ff @(negedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            k1      <= 2'd0;
            k2      <= 2'd0;
            k1_last <= 2'd0;
            k2_last <= 2'd0;
            loaded  <= 3'd0;
        end else if (phase == 2'd0) begin
            k1      <= k1_now;
            k2      <= k2_now;
            k1_last <= k1;
            k2_last <= k2;
            if (loaded != RECOVERY) loaded <= loaded + 3'd1;
        end
    end

    // pulse of code k from (4 - k) T/8 to (4 + k) T/8
    // Odd codes switch on falling edges and code 2 on rising edges. The k = 3 rise
    // at T/8 reads the comparators directly, since k1 and k2 load on that same edge.
    logic pwm1_fall, pwm1_fall_n, pwm2_fall;

    always_ff @(negedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            pwm1_fall   <= 1'b0;
            pwm1_fall_n <= 1'b1;
            pwm2_fall   <= 1'b0;
        end else begin
            case (phase)
                2'd0: begin
                    pwm1_fall   <=   k1_now == 2'd3;
                    pwm1_fall_n <= !(k1_now == 2'd3);
                    pwm2_fall   <=   k2_now == 2'd3;
                end
                2'd1: begin
                    pwm1_fall   <=   k1[0];
                    pwm1_fall_n <= !k1[0];
                    pwm2_fall   <=   k2[0];
                end
                2'd2: begin
                    pwm1_fall   <=   k1 == 2'd3;
                    pwm1_fall_n <= !(k1 == 2'd3);
                    pwm2_fall   <=   k2 == 2'd3;
                end
                default: begin
                    pwm1_fall   <= 1'b0;
                    pwm1_fall_n <= 1'b1;
                    pwm2_fall   <= 1'b0;
                end
            endcase
        end
    end

    logic pwm1_rise, pwm1_rise_n, pwm2_rise;

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            pwm1_rise   <= 1'b0;
            pwm1_rise_n <= 1'b1;
            pwm2_rise   <= 1'b0;
        end else if (phase == 2'd0 || phase == 2'd1) begin
            pwm1_rise   <=   k1 == 2'd2;
            pwm1_rise_n <= !(k1 == 2'd2);
            pwm2_rise   <=   k2 == 2'd2;
        end else begin
            pwm1_rise   <= 1'b0;
            pwm1_rise_n <= 1'b1;
            pwm2_rise   <= 1'b0;
        end
    end

    // one of each pair is idle in any period
    assign pwm1   = pwm1_fall | pwm1_rise;
    assign pwm1_n = pwm1_fall_n & pwm1_rise_n;
    assign pwm2   = pwm2_fall | pwm2_rise;

    // stage-2 weight from the replica time constant
    rc_timer_control #(.A1(A1), .N0(N0)) timer (
        .clk             (clk),
        .reset_n         (reset_sync),
        .timer_low       (timer_low),
        .timer_high      (timer_high),
        .timer_discharge (timer_discharge),
        .timer_clock     (timer_clock),
        .timer_dither    (timer_dither),
        .timer_chop      (timer_chop),
        .weight          (weight)
    );

    // combiner y[n] = k1[n-1] - w (k2[n] - k2[n-1]), twelve fractional bits, loaded at 2T/8
    logic [13:0]        weight_used;
    logic signed [3:0]  difference;
    logic signed [16:0] weighted, combined;

    assign weight_used = plain ? 14'd4096 : weight;
    assign difference  = $signed({2'b00, k2}) - $signed({2'b00, k2_last});
    assign weighted    = $signed({3'b000, weight_used}) * difference;
    assign combined    = $signed({3'b000, k1_last, 12'h000}) - weighted;

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            code       <= 17'sd0;
            code_valid <= 1'b0;
        end else if (phase == 2'd0) begin
            code       <= combined;
            code_valid <= loaded == RECOVERY;
        end else begin
            code_valid <= 1'b0;
        end
    end

endmodule
