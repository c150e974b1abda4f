// ----------------------------------------------------------------------------
// foscholder_dither.sv -- LFSR dither for the TDC offset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_dither (
    input  logic       clk_ref,
    input  logic       reset_n,
    input  logic       enable,
    output logic [1:0] dither
);

    localparam logic [6:0] SEED = 7'h4b;

    logic [6:0] lfsr;
    logic [6:0] lfsr_next;

    // x^7 + x^6 + 1, period 127
    assign lfsr_next = {lfsr[5:0], lfsr[6] ^ lfsr[5]};

    // Step on the falling edge, so the offset delay has settled long before
    // the next reference edge enters it.
    always_ff @(negedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            lfsr   <= SEED;
            dither <= 2'b00;
        end else begin
            lfsr   <= lfsr_next;
            dither <= enable ? lfsr_next[1:0] : 2'b00;
        end
    end

endmodule
