// ----------------------------------------------------------------------------
// foscholder_start.sv -- start from preset codes after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_start #(
    parameter int DIV_RESET_CYCLES = 4
) (
    input  logic clk_ref,
    input  logic reset_n,
    output logic enable,
    output logic div_rst,
    output logic run
);

    logic [7:0] count;

    // ------------------------------------------------------------ sequence
    // Enables rise on the first edge after reset, and div_rst falls on the
    // edge that ends DIV_RESET_CYCLES reference cycles. The first feedback
    // edge then arrives near the next reference edge, whose TDC sample is
    // taken on the falling edge of that cycle. run rises on that same
    // reference edge, so the first filter update (one edge later) uses the
    // first sample that follows a real feedback edge.

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            enable  <= 1'b0;
            div_rst <= 1'b1;
            run     <= 1'b0;
            count   <= '0;
        end else begin
            enable <= 1'b1;
            run    <= !div_rst;

            if (enable && div_rst) begin
                if (count == 8'(DIV_RESET_CYCLES - 1))
                    div_rst <= 1'b0;
                count <= count + 8'd1;
            end
        end
    end

endmodule
