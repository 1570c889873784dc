`timescale 1ns / 1ps

module rc_timer_control #(
    parameter real A1,
    parameter real N0
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        timer_low,
    input  logic        timer_high,
    output logic        timer_discharge,
    output logic        timer_clock,
    output logic        timer_dither,
    output logic        timer_chop,
    output logic [13:0] weight,
    output logic        weight_ready
);

    // w = S / (A1 N0 RUNS), S the sum of RUNS counts, w held to 12 fractional bits
    localparam int RUNS = 32;
    localparam int DISCHARGE = 32;
    localparam logic [23:0] SCALE = 24'($rtoi(16777216.0 / (A1 * N0 * RUNS) + 0.5));
    localparam logic [13:0] WEIGHT_RESET = 14'($rtoi(4096.0 / A1 + 0.5));

    // one run every 256 periods, 32 runs an average
    // Run r chops both latches when r is odd and switches the dither string in for
    // r / 2 mod 8 periods after release, so every average holds each of the 16 pairs twice.
    logic [7:0] interval;
    logic [4:0] run_index;
    logic [2:0] dither_periods;

    assign dither_periods = run_index[3:1];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            interval  <= 8'd0;
            run_index <= 5'd0;
        end else begin
            interval <= interval + 8'd1;
            if (interval == 8'd255) run_index <= run_index + 5'd1;
        end
    end

    assign timer_chop = run_index[0];

    // latch outputs through two flops each, blanked while the switch is closed
    // The latches hold their last decision, or a power-up state, until the run clocks them,
    // so the flops carry the undecided level through the discharge and the first two edges of
    // a run. Their delay is the same on both latches and cancels in the count.
    logic [1:0] low_sync, high_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)             {low_sync, high_sync} <= 4'b0000;
        else if (timer_discharge) {low_sync, high_sync} <= {4{timer_chop}};
        else                      {low_sync, high_sync} <= {low_sync[0], timer_low, high_sync[0], timer_high};

    // a chopped latch decides high until the ramp passes its tap
    logic low_now, high_now;
    assign low_now  = low_sync[1] ^ timer_chop;
    assign high_now = high_sync[1] ^ timer_chop;

    logic        run, low_seen, measured, spoiled;
    logic [7:0]  count, count_next;
    logic [12:0] sum;
    logic [36:0] product;
    logic [24:0] rounded;
    logic [13:0] target;

    // count starts at the first edge that sees timer_low
    assign count_next = low_seen ? count + 8'd1 : 8'd0;
    assign product    = 37'(sum) * 37'(SCALE);
    assign rounded    = 25'((product + 37'd2048) >> 12);
    assign target     = rounded > 25'd16383 ? 14'd16383 : rounded[13:0];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            timer_discharge <= 1'b1;
            timer_dither    <= 1'b0;
            run             <= 1'b0;
            low_seen        <= 1'b0;
            measured        <= 1'b0;
            spoiled         <= 1'b0;
            weight_ready    <= 1'b0;
            count           <= 8'd0;
            sum             <= 13'd0;
            weight          <= WEIGHT_RESET;
        end else if (interval == 8'd255) begin
            // end of a run, and of an average after the last run
            timer_discharge <= 1'b1;
            timer_dither    <= 1'b0;
            run             <= 1'b0;
            low_seen        <= 1'b0;
            measured        <= 1'b0;
            count           <= 8'd0;
            if (run_index == 5'd31) begin
                spoiled <= 1'b0;
                sum     <= 13'd0;
                // The first average loads w; later ones move it one step of 1/4096 at most, so
                // that latch noise between averages never mixes out-of-band noise into the band.
                if (!spoiled && measured) begin
                    weight_ready <= 1'b1;
                    if (!weight_ready)        weight <= target;
                    else if (target > weight) weight <= weight + 14'd1;
                    else if (target < weight) weight <= weight - 14'd1;
                end
            end else begin
                spoiled <= spoiled | !measured;
            end
        end else if (timer_discharge) begin
            if (interval == 8'(DISCHARGE - 1)) begin
                timer_discharge <= 1'b0;
                timer_dither    <= dither_periods != 3'd0;
                run             <= 1'b1;
            end
        end else begin
            if (interval == 8'(DISCHARGE - 1) + 8'(dither_periods)) timer_dither <= 1'b0;
            if (run) begin
                // A saturated count, or timer_high on the same edge as timer_low, is no measurement.
                if (low_seen && count == 8'd255) begin
                    run <= 1'b0;
                end else if (high_now && (low_seen || low_now)) begin
                    run <= 1'b0;
                    if (count_next != 8'd0) begin
                        measured <= 1'b1;
                        sum      <= sum + 13'(count_next);
                    end
                end else begin
                    low_seen <= low_seen | low_now;
                    count    <= count_next;
                end
            end
        end
    end

    // run changes on the rising edge while ~clk is low, so the gated clock cannot glitch
    assign timer_clock = ~clk & run;

endmodule
