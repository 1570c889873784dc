`timescale 1ns / 1ps

module pwm_encoder (
    input  logic       clk,
    input  logic       reset_n,
    input  logic [1:0] phase,
    input  logic [2:0] q,
    output logic [1:0] k,
    output logic [1:0] k_last,
    output logic       pwm,
    output logic       pwm_n
);

    logic [1:0] k_now;

    thermometer decode (.q(q), .k(k_now));

    // code registers at T/8, pulse of code k from (4 - k) T/8 to (4 + k) T/8
    // Odd codes switch on falling edges and code 2 on rising edges. The k = 3 rise
    // at T/8 reads the comparators directly, since k loads on that same edge.
    logic fall, fall_n;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            {k, k_last}    <= 4'd0;
            {fall, fall_n} <= 2'b01;
        end else begin
            case (phase)
                2'd0: begin
                    k      <= k_now;
                    k_last <= k;
                    fall   <=   k_now == 2'd3;
                    fall_n <= !(k_now == 2'd3);
                end
                2'd1: begin
                    fall   <=   k[0];
                    fall_n <= !k[0];
                end
                2'd2: begin
                    fall   <=   k == 2'd3;
                    fall_n <= !(k == 2'd3);
                end
                default: begin
                    fall   <= 1'b0;
                    fall_n <= 1'b1;
                end
            endcase
        end
    end

    logic rise, rise_n;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rise   <= 1'b0;
            rise_n <= 1'b1;
        end else if (phase == 2'd0 || phase == 2'd1) begin
            rise   <=   k == 2'd2;
            rise_n <= !(k == 2'd2);
        end else begin
            rise   <= 1'b0;
            rise_n <= 1'b1;
        end
    end

    // one of each pair is idle in any period
    assign pwm   = fall | rise;
    assign pwm_n = fall_n & rise_n;

endmodule
