// ----------------------------------------------------------------------------
// foscholder_gear.sv -- two-stage high-gain gear at loop start
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_gear #(
    parameter int STAGE_COUNT = 16
) (
    input  logic clk_ref,
    input  logic reset_n,
    input  logic run,
    input  logic restart,
    input  logic near_zero,
    output logic high_gear,
    output logic low_gear
);

    logic [7:0] count;

    // The loop starts in high gear and steps down to low gear, then to the
    // normal gains, each on the STAGE_COUNT-th consecutive cycle with 3 or 4
    // ones. That cycle's own update still uses the gains of the stage it ends.
    // restart re-enters high gear for a coarse swap or a loss of lock. The
    // gear runs on the falling edge with the rest of the loop core.
    always_ff @(negedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            high_gear <= 1'b1;
            low_gear  <= 1'b0;
            count     <= '0;
        end else if (!run || restart) begin
            high_gear <= 1'b1;
            low_gear  <= 1'b0;
            count     <= '0;
        end else if (high_gear || low_gear) begin
            if (!near_zero) begin
                count <= '0;
            end else if (count == 8'(STAGE_COUNT - 1)) begin
                high_gear <= 1'b0;
                low_gear  <= high_gear;
                count     <= '0;
            end else begin
                count <= count + 8'd1;
            end
        end
    end

endmodule
