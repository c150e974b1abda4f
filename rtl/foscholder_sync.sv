// ----------------------------------------------------------------------------
// foscholder_sync.sv -- two-flop synchroniser
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_sync (
    input  logic clk,
    input  logic reset_n,
    input  logic in,
    output logic out
);

    logic stage;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            stage <= 1'b0;
            out   <= 1'b0;
        end else begin
            stage <= in;
            out   <= stage;
        end
    end

endmodule
