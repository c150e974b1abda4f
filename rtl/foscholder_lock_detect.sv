// ----------------------------------------------------------------------------
// foscholder_lock_detect.sv -- lock and loss-of-lock detection
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_lock_detect #(
    parameter int LOSS_COUNT = 16
) (
    input  logic       clk_ref,
    input  logic       reset_n,
    input  logic       run,
    input  logic [7:0] lock_count,
    input  logic       near_zero,
    input  logic       saturated,
    input  logic [5:0] code,
    output logic       lock
);

    logic [7:0] near_count;
    logic [4:0] saturated_count;
    logic [4:0] rail_count;
    logic       at_rail;
    logic       lock_reached;
    logic       loss;

    assign at_rail      = (code == 6'd0) || (code == 6'd63);
    assign lock_reached = near_zero && ({1'b0, near_count} + 9'd1 >= {1'b0, lock_count});
    assign loss         = (saturated && saturated_count == 5'(LOSS_COUNT - 1))
                       || (at_rail && rail_count == 5'(LOSS_COUNT - 1));

    // ------------------------------------------------------------ run lengths

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            saturated_count <= '0;
            rail_count      <= '0;
        end else if (!run) begin
            saturated_count <= '0;
            rail_count      <= '0;
        end else begin
            if (!saturated)
                saturated_count <= '0;
            else if (saturated_count != 5'(LOSS_COUNT - 1))
                saturated_count <= saturated_count + 5'd1;

            if (!at_rail)
                rail_count <= '0;
            else if (rail_count != 5'(LOSS_COUNT - 1))
                rail_count <= rail_count + 5'd1;
        end
    end

    // ------------------------------------------------------------ lock flag

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            lock       <= 1'b0;
            near_count <= '0;
        end else if (!run) begin
            lock       <= 1'b0;
            near_count <= '0;
        end else if (lock) begin
            near_count <= '0;
            if (loss)
                lock <= 1'b0;
        end else if (!near_zero) begin
            near_count <= '0;
        end else if (lock_reached) begin
            lock       <= 1'b1;
            near_count <= '0;
        end else begin
            near_count <= near_count + 8'd1;
        end
    end

endmodule
