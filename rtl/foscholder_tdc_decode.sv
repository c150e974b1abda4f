// ----------------------------------------------------------------------------
// foscholder_tdc_decode.sv -- mid-rise decode of the TDC code
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_tdc_decode (
    input  logic [7:0]        code,
    output logic signed [5:0] error_half,
    output logic              near_zero,
    output logic              in_window,
    output logic              saturated
);

    logic [3:0] ones;

    // Count ones rather than find the top one, so a bubble moves the error by
    // one step and no more
    always_comb begin
        ones = 4'd0;
        for (int index = 0; index < 8; index++)
            ones = ones + {3'd0, code[index]};
    end

    // Zero phase sits between 3 and 4 ones, so the error is 2q - 7 half steps
    assign error_half = $signed({1'b0, ones, 1'b0}) - 6'sd7;

    // near_zero is one step either side of zero, in_window two steps
    assign near_zero = (ones == 4'd3) || (ones == 4'd4);
    assign in_window = (ones >= 4'd2) && (ones <= 4'd5);
    assign saturated = (ones == 4'd0) || (ones == 4'd8);

endmodule
