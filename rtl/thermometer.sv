`timescale 1ns / 1ps

// a bubble counts by its ones
module thermometer (
    input  logic [2:0] q,
    output logic [1:0] k
);

    assign k = {1'b0, q[0]} + {1'b0, q[1]} + {1'b0, q[2]};

endmodule
