`timescale 1ns / 1ps

module sample_clock (
    input  logic       clk,
    input  logic       rst_n,
    output logic       reset_sync,
    output logic [1:0] phase,
    output logic       sample_clk
);

    // reset: asserted at once, released on a rising edge
    logic reset_meta;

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
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) {sample_clk, phase} <= 3'b011;
        else             {sample_clk, phase} <= {phase == 2'd3 || phase == 2'd0, phase + 2'd1};

endmodule
