// ----------------------------------------------------------------------------
// foscholder_reset_sync.sv -- reset synchroniser for clk_ref
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_reset_sync (
    input  logic clk_ref,
    input  logic rst_n,
    output logic reset_n
);

    logic stage;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            stage   <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            stage   <= 1'b1;
            reset_n <= stage;
        end
    end

endmodule
