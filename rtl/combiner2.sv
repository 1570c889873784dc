`timescale 1ns / 1ps

module combiner2 (
    input  logic               clk,
    input  logic               reset_n,
    input  logic [1:0]         phase,
    input  logic               plain,
    input  logic [13:0]        weight,
    input  logic [1:0]         k1_last,
    input  logic [1:0]         k2,
    input  logic [1:0]         k2_last,
    output logic signed [16:0] code,
    output logic               code_valid
);

    // The loop is stopped in reset, which leaves both integrators on a rail. code_valid
    // waits RECOVERY samples after release, so the first valid code follows the overload.
    localparam logic [2:0] RECOVERY = 3'd5;
    logic [2:0] loaded;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            loaded <= 3'd0;
        else if (phase == 2'd0 && loaded != RECOVERY)
            loaded <= loaded + 3'd1;
    end

    // y[n] = k1[n-1] - w (k2[n] - k2[n-1]), twelve fractional bits, loaded at 2T/8
    logic [13:0]        weight_used;
    logic signed [3:0]  difference;
    logic signed [16:0] weighted, combined;

    assign weight_used = plain ? 14'd4096 : weight;
    assign difference  = $signed({2'b00, k2}) - $signed({2'b00, k2_last});
    assign weighted    = $signed({3'b000, weight_used}) * difference;
    assign combined    = $signed({3'b000, k1_last, 12'h000}) - weighted;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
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
