`timescale 1ns / 1ps

module rc_timer_control #(
    parameter real A1,
    parameter int  N0
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       timer_low,
    input  logic       timer_high,
    output logic       timer_discharge,
    output logic       timer_clock,
    output logic [9:0] weight
);

    // w = N / (A1 N0), with 1 / (A1 N0) held to 16 fractional bits
    localparam int SCALE = $rtoi(65536.0 / (A1 * N0) + 0.5);
    localparam logic [9:0] WEIGHT_RESET = 10'($rtoi(256.0 / A1 + 0.5));
    localparam int DISCHARGE = 32;

    // one measurement every 1024 periods, the first 1024 periods after release
    logic [9:0] interval;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) interval <= 10'd0;
        else          interval <= interval + 10'd1;
    end

    logic       run, low_seen;
    logic [7:0] count, count_next;
    logic [23:0] product;
    logic [15:0] rounded;
    logic [9:0] weight_next;

    // count starts at the first edge that sees timer_low
    assign count_next  = low_seen ? count + 8'd1 : 8'd0;
    assign product     = 24'(count_next) * 24'(SCALE);
    assign rounded     = 16'((product + 24'd128) >> 8);
    assign weight_next = rounded > 16'd1023 ? 10'd1023 : rounded[9:0];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            timer_discharge <= 1'b0;
            run             <= 1'b0;
            low_seen        <= 1'b0;
            count           <= 8'd0;
            weight          <= WEIGHT_RESET;
        end else if (interval == 10'd1023) begin
            timer_discharge <= 1'b1;
            run             <= 1'b0;
            low_seen        <= 1'b0;
            count           <= 8'd0;
        end else if (timer_discharge) begin
            if (interval == 10'(DISCHARGE - 1)) begin
                timer_discharge <= 1'b0;
                run             <= 1'b1;
            end
        end else if (run) begin
            // A saturated count, or timer_high on the same edge as timer_low, is no measurement
            // and leaves w as it was.
            if (low_seen && count == 8'd255) begin
                run <= 1'b0;
            end else if (timer_high && (low_seen || timer_low)) begin
                run <= 1'b0;
                if (count_next != 8'd0) weight <= weight_next;
            end else begin
                low_seen <= low_seen | timer_low;
                count    <= count_next;
            end
        end
    end

    // run changes on the rising edge while ~clk is low, so the gated clock cannot glitch
    assign timer_clock = ~clk & run;

endmodule
