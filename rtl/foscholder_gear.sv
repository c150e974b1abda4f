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
    output logic low_gear,
    output logic high_next,            // gear after this edge
    output logic low_next
);

    logic [7:0] count;
    logic [7:0] count_next;

    // The loop starts in high gear and steps down to low gear, then to the
    // normal gains, each on the STAGE_COUNT-th consecutive cycle with 3 or 4
    // ones. That cycle's own update still uses the gains of the stage it ends.
    // restart re-enters high gear for a coarse swap or a loss of lock.
    always_comb begin
        high_next  = high_gear;
        low_next   = low_gear;
        count_next = count;
        if (!run || restart) begin
            high_next  = 1'b1;
            low_next   = 1'b0;
            count_next = '0;
        end else if (high_gear || low_gear) begin
            if (!near_zero) begin
                count_next = '0;
            end else if (count == 8'(STAGE_COUNT - 1)) begin
                high_next  = 1'b0;
                low_next   = high_gear;
                count_next = '0;
            end else begin
                count_next = count + 8'd1;
            end
        end
    end

    // Falling edge, with the rest of the loop core
    always_ff @(negedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            high_gear <= 1'b1;
            low_gear  <= 1'b0;
            count     <= '0;
        end else begin
            high_gear <= high_next;
            low_gear  <= low_next;
            count     <= count_next;
        end
    end

endmodule
