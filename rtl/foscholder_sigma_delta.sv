// ----------------------------------------------------------------------------
// foscholder_sigma_delta.sv -- first-order sigma-delta on the fine LSB
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_sigma_delta (
    input  logic               clk_ref,
    input  logic               reset_n,
    input  logic [17:0]        value,       // unsigned 6.12
    input  logic signed [20:0] row,         // added for this update only
    output logic [5:0]         code_next,
    output logic [5:0]         code
);

    logic [11:0]        accumulator;
    logic [21:0]        value_wide;
    logic [21:0]        row_wide;
    logic [21:0]        accumulator_wide;
    logic [21:0]        partial;
    logic [21:0]        carry;
    logic signed [21:0] total;

    // ------------------------------------------------------------ sum
    // value + row + accumulator in one carry-save level and one carry-propagate
    // add, so the code follows the integrator within one cycle.

    assign value_wide       = {4'd0, value};
    assign row_wide         = 22'(row);
    assign accumulator_wide = {10'd0, accumulator};

    assign partial = value_wide ^ row_wide ^ accumulator_wide;
    assign carry   = {(value_wide[20:0] & row_wide[20:0])
                    | (value_wide[20:0] & accumulator_wide[20:0])
                    | (row_wide[20:0] & accumulator_wide[20:0]), 1'b0};
    assign total   = $signed(partial + carry);

    // ------------------------------------------------------------ code
    // The accumulator keeps the fraction also while the code is clamped.

    assign code_next = total[21]              ? 6'd0
                     : (total[20:18] != 3'd0) ? 6'd63
                     : total[17:12];

    always_ff @(negedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            accumulator <= '0;
            code        <= '0;
        end else begin
            accumulator <= total[11:0];
            code        <= code_next;
        end
    end

endmodule
