`timescale 1ns / 1ps

module combiner4 #(
    parameter int A1_NOMINAL = 4226,
    parameter int RHO2 = 4956,
    parameter int RHO3 = 4096,
    parameter int INTER_PAIR = 3385,
    parameter int SLOPE = 4091,
    parameter int CUBIC0 = -43,
    parameter int CUBIC1 = 37,
    parameter int CUBIC2 = 56,
    parameter int CUBIC3 = -49,
    parameter int LEAK = 1189,
    parameter int LEAK_WEIGHT = 4237,
    parameter int DELAY = 2
) (
    input  logic               clk, reset_n, clear,
    input  logic [1:0]         phase, k2, k4,
    input  logic [13:0]        weight,
    input  logic [7:0]         codes_last,
    output logic signed [19:0] code,
    output logic               primed
);

    localparam int WORD = 20;
    localparam logic signed [47:0] LARGEST = (48'sd1 <<< (WORD - 1)) - 48'sd1;
    localparam logic signed [47:0] SMALLEST = -(48'sd1 <<< (WORD - 1));

    // products are rounded to 12 fractional bits, halves up
    function automatic logic signed [47:0] rounded(input logic signed [47:0] product);
        return (product + 48'sd2048) >>> 12;
    endfunction

    function automatic logic signed [WORD-1:0] saturated(input logic signed [47:0] value);
        if (value > LARGEST) return WORD'(LARGEST);
        if (value < SMALLEST) return WORD'(SMALLEST);
        return WORD'(value);
    endfunction

    function automatic logic signed [47:0] cubic(input logic [1:0] k);
        case (k)
            2'd0:    return 48'(CUBIC0);
            2'd1:    return 48'(CUBIC1);
            2'd2:    return 48'(CUBIC2);
            default: return 48'(CUBIC3);
        endcase
    endfunction

    // k1 to k4 of the last sample, two bits each from k1 up
    logic [1:0] k1_last, k2_last, k3_last, k4_last;
    assign {k4_last, k3_last, k2_last, k1_last} = codes_last;

    // coefficients of the weight in force, held until the next set is whole
    logic [13:0]        weight_used;
    logic signed [17:0] a2_term, beta;
    logic [15:0]        gain, pair_b;
    logic signed [16:0] feedback;
    logic [17:0]        inter_pair;
    logic signed [13:0] leak;
    logic               ready;

    // Words below w = 0.25 would overflow the 16-bit quotients, so the weight is held above it.
    localparam logic [13:0] WEIGHT_LOW = 14'd1024;
    localparam logic [2:0]  DIVISIONS = 3'd5;

    logic [13:0] target, working;
    assign target = weight < WEIGHT_LOW ? WEIGHT_LOW : weight;

    // quotients: a1 = 1/w, a2 = rho2/w, 1/(a2 (1 - c_r)), |1 - a1 - c_r|/(1 - c_r), w/rho3
    logic [15:0]        a1, a2, gain_next, feedback_size, pair_b_next;
    logic signed [15:0] residue;
    logic signed [16:0] feedback_base, feedback_magnitude;
    logic               feedback_negative;

    assign residue           = 16'(($signed({2'b00, 14'(A1_NOMINAL)}) - $signed({1'b0, a1[14:0]})) >>> 1);
    assign feedback_base     = 17'sd4096 - $signed({1'b0, a1}) - 17'(residue);
    assign feedback_negative  = feedback_base < 0;
    assign feedback_magnitude = feedback_negative ? -feedback_base : feedback_base;

    // operands of each division, nearest quotient of a / b as floor((2a + b) / 2b)
    logic [2:0]  step;
    logic [37:0] dividend;
    logic [29:0] divisor;
    logic [15:0] complement;

    assign complement = 16'(17'sd4096 - 17'(residue));

    always_comb begin
        case (step)
            3'd0:    begin dividend = 38'd1 << 24;              divisor = 30'(working); end
            3'd1:    begin dividend = 38'(RHO2) << 12;          divisor = 30'(working); end
            3'd2:    begin dividend = 38'd1 << 36;              divisor = 30'(a2) * 30'(complement); end
            3'd3:    begin dividend = 38'(feedback_magnitude) << 12;  divisor = 30'(complement); end
            default: begin dividend = 38'(working) << 12;       divisor = 30'(RHO3); end
        endcase
    end

    // restoring division, one quotient bit a clock
    // A quotient that would need a seventeenth bit is held at its largest value.
    logic        busy, pending, overflow;
    logic [4:0]  bits_left;
    logic [47:0] remainder, subtrahend;
    logic [15:0] quotient, finished;

    assign finished = {quotient[14:0], remainder >= subtrahend};

    // next set, loaded whole between two samples
    logic signed [17:0] a2_term_next, beta_next;
    logic signed [16:0] feedback_next;
    logic [17:0]        inter_pair_next;
    logic signed [13:0] leak_next;
    logic [41:0]        square;
    logic [27:0]        sloped;
    logic signed [31:0] leaked;

    assign square          = 42'(INTER_PAIR) * 42'(working) * 42'(working) + 42'd8388608;
    assign inter_pair_next = 18'(square >> 24);
    assign sloped          = 28'(SLOPE) * 28'(working) + 28'd2048;
    assign beta_next       = $signed(18'(sloped >> 12)) - 18'sd4096;

    // eps = LEAK (LEAK_WEIGHT - w) lies within -0.86 to 0.23 over weight words 1024 to 16383,
    // so 14 signed bits hold it and eps d2 stays below 2.6 in y34.
    assign leaked          = 32'(LEAK) * ($signed(32'(LEAK_WEIGHT)) - $signed({18'd0, working})) + 32'sd2048;
    assign leak_next       = 14'(leaked >>> 12);
    assign a2_term_next    = 18'sd4096 - $signed({2'b00, a2});
    assign feedback_next   = feedback_negative ? -$signed({1'b0, feedback_size}) : $signed({1'b0, feedback_size});

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            {busy, pending, overflow, step, bits_left} <= '0;
            {remainder, subtrahend, quotient} <= '0;
            {a1, a2, gain_next, feedback_size, pair_b_next} <= '0;
            working <= WEIGHT_LOW;
        end else if (busy && bits_left == 5'd0) begin
            remainder  <= 48'(dividend) * 48'd2 + 48'(divisor);
            subtrahend <= 48'(divisor) << 16;
            overflow   <= 48'(dividend) * 48'd2 + 48'(divisor) >= 48'(divisor) << 17;
            quotient   <= 16'd0;
            bits_left  <= 5'd16;
        end else if (busy) begin
            if (remainder >= subtrahend) remainder <= remainder - subtrahend;
            subtrahend <= subtrahend >> 1;
            quotient   <= finished;
            bits_left  <= bits_left - 5'd1;
            if (bits_left == 5'd1) begin
                case (step)
                    3'd0:    a1            <= overflow ? 16'hffff : finished;
                    3'd1:    a2            <= overflow ? 16'hffff : finished;
                    3'd2:    gain_next     <= overflow ? 16'hffff : finished;
                    3'd3:    feedback_size <= overflow ? 16'hffff : finished;
                    default: pair_b_next   <= overflow ? 16'hffff : finished;
                endcase
                step <= step + 3'd1;
                if (step == DIVISIONS - 3'd1) {busy, pending} <= 2'b01;
            end
        end else if (!pending && (!ready || target != weight_used)) begin
            busy    <= 1'b1;
            step    <= 3'd0;
            working <= target;
        end else if (pending && phase == 2'd0) begin
            pending <= 1'b0;
        end
    end

    // the datapath takes a new set at the edge that closes a sample's output
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            {ready, weight_used, a2_term, gain, feedback, pair_b, inter_pair, beta, leak} <= '0;
        else if (pending && phase == 2'd0)
            {ready, weight_used, a2_term, gain, feedback, pair_b, inter_pair, beta, leak}
                <= {1'b1, working, a2_term_next, gain_next, feedback_next, pair_b_next, inter_pair_next, beta_next, leak_next};
    end

    // The path starts from a cleared history once the coefficients of a weight are in force,
    // and its output means something from the fourth sample on.
    logic restart;
    assign restart = clear || !ready;

    // pair A at 4T/8: v = H'(z) d2, y12[n] = k1[n-1] - v[n]
    // pair B at 4T/8: y34[n] = k3[n-1] - (w/rho3) d4[n] + eps d2[n-1]
    // Every word is signed with 12 fractional bits. The 16-bit coefficients keep v within
    // 0.6 of the 20-bit limit at any weight the coefficients take, so only the sum saturates.
    logic signed [2:0]      difference2, difference2_last, difference4;
    logic signed [WORD-1:0] state, state_next;
    logic signed [WORD-1:0] y12 [0:DELAY];
    logic signed [WORD-1:0] y34 [0:2];
    logic signed [47:0]     numerator;
    logic [2:0]             filled;
    logic [1:0]             k1_history [1:4];

    assign primed      = filled == 3'd4;
    assign difference2 = $signed({1'b0, k2}) - $signed({1'b0, k2_last});
    assign difference4 = $signed({1'b0, k4}) - $signed({1'b0, k4_last});
    assign numerator   = (48'(difference2) <<< 12) - 48'(a2_term) * 48'(difference2_last);
    assign state_next  = saturated(rounded($signed({32'd0, gain}) * numerator) + rounded(48'(feedback) * 48'(state)));

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            difference2_last <= 3'sd0;
            state            <= '0;
            filled           <= 3'd0;
            for (int i = 0; i <= DELAY; i++) y12[i] <= '0;
            for (int i = 0; i <= 2; i++) y34[i] <= '0;
            for (int i = 1; i <= 4; i++) k1_history[i] <= 2'd0;
        end else if (phase == 2'd1) begin
            // k1 keeps its history through a clear, as the table reads it
            k1_history[1] <= k1_last;
            for (int i = 2; i <= 4; i++) k1_history[i] <= k1_history[i - 1];
            if (restart) begin
                difference2_last <= 3'sd0;
                state            <= '0;
                filled           <= 3'd0;
                for (int i = 0; i <= DELAY; i++) y12[i] <= '0;
                for (int i = 0; i <= 2; i++) y34[i] <= '0;
            end else begin
                difference2_last <= difference2;
                state            <= state_next;
                if (filled != 3'd4) filled <= filled + 3'd1;
                y12[0] <= saturated(($signed({46'd0, k1_last}) <<< 12) - 48'(state_next));
                for (int i = 1; i <= DELAY; i++) y12[i] <= y12[i - 1];
                y34[0] <= saturated(($signed({46'd0, k3_last}) <<< 12) - $signed({32'd0, pair_b}) * 48'(difference4)
                                    + 48'(leak) * 48'(difference2_last));
                y34[1] <= y34[0];
                y34[2] <= y34[1];
            end
        end
    end

    // pair B at 6T/8: second difference q, filtered p = q + beta (q[n] - q[n-1]), table t on k1
    logic signed [WORD-1:0] shaped, shaped_last;
    logic signed [47:0]     filtered, table_term;

    assign shaped = saturated(48'(y34[0]) - 48'(y34[1]) * 48'sd2 + 48'(y34[2]));

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            shaped_last <= '0;
            filtered    <= 48'sd0;
            table_term  <= 48'sd0;
        end else if (phase == 2'd2) begin
            shaped_last <= restart ? '0 : shaped;
            filtered    <= 48'(shaped) + rounded(48'(beta) * (48'(shaped) - 48'(shaped_last)));
            table_term  <= filled == 3'd4 ? cubic(k1_history[2]) - cubic(k1_history[3]) * 48'sd2 + cubic(k1_history[4]) : 48'sd0;
        end
    end

    // output at 2T/8 of the next sample: Y[n] = y12[n - DELAY] + c p[n] - w t[n]
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            code <= '0;
        else if (phase == 2'd0)
            code <= saturated(48'(y12[DELAY]) + rounded($signed({30'd0, inter_pair}) * filtered)
                              - rounded($signed({34'd0, weight_used}) * table_term));
    end

endmodule
