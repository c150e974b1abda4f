// ----------------------------------------------------------------------------
// foscholder_adder.sv -- parallel-prefix adder kept through synthesis
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_adder #(
    parameter int WIDTH = 22
) (
    input  logic [WIDTH-1:0] a,
    input  logic [WIDTH-1:0] b,
    input  logic             carry_in,
    output logic [WIDTH-1:0] sum
);

    localparam int LEVELS = $clog2(WIDTH);

    // ABC rewrites every cone toward the depth of the design's deepest one,
    // which folds an unmarked adder back into a ripple chain. Each prefix
    // level is therefore kept as a net of its own, so the carry takes
    // LEVELS gates whatever the rest of the design holds.
    (* keep *) logic [WIDTH-1:0] generate_level  [LEVELS+1];
    (* keep *) logic [WIDTH-1:0] propagate_level [LEVELS+1];

    logic [WIDTH-1:0] half_sum;

    assign half_sum = a ^ b;

    // ------------------------------------------------------------ bit terms

    assign generate_level[0]  = (a & b) | {{(WIDTH - 1){1'b0}}, carry_in & half_sum[0]};
    assign propagate_level[0] = half_sum;

    // ------------------------------------------------------------ prefix tree
    // Sklansky: at level l each bit with bit l of its index set takes the
    // group that ends just below its own block of 2^l bits.

    for (genvar level = 0; level < LEVELS; level++) begin : tree
        for (genvar index = 0; index < WIDTH; index++) begin : node
            if ((index >> level) % 2 == 1) begin : combine
                localparam int LOWER = ((index >> level) << level) - 1;
                assign generate_level[level + 1][index]  = generate_level[level][index]
                    | (propagate_level[level][index] & generate_level[level][LOWER]);
                assign propagate_level[level + 1][index] = propagate_level[level][index]
                    & propagate_level[level][LOWER];
            end else begin : pass
                assign generate_level[level + 1][index]  = generate_level[level][index];
                assign propagate_level[level + 1][index] = propagate_level[level][index];
            end
        end
    end

    // ------------------------------------------------------------ sum

    assign sum = half_sum ^ {generate_level[LEVELS][WIDTH-2:0], carry_in};

endmodule
