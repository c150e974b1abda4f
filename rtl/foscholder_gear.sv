// ----------------------------------------------------------------------------
// foscholder_gear.sv -- high-gain gear at loop start
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_gear #(
    parameter int EXIT_COUNT = 32
) (
    input  logic clk_ref,
    input  logic reset_n,
    input  logic run,
    input  logic near_zero,
    output logic gear
);

    logic [7:0] count;

    // Gear clears on the EXIT_COUNT-th consecutive cycle with 3 or 4 ones.
    // That cycle's own update still uses the gear gains.
    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            gear  <= 1'b1;
            count <= '0;
        end else if (!run) begin
            gear  <= 1'b1;
            count <= '0;
        end else if (gear) begin
            if (!near_zero)
                count <= '0;
            else if (count == 8'(EXIT_COUNT - 1))
                gear <= 1'b0;
            else
                count <= count + 8'd1;
        end
    end

endmodule
