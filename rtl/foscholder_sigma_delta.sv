// ----------------------------------------------------------------------------
// foscholder_sigma_delta.sv -- first-order sigma-delta on the fine LSB
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_sigma_delta (
    input  logic        clk_ref,
    input  logic        reset_n,
    input  logic [17:0] value,              // unsigned 6.12
    input  logic [20:0] row_base,           // signed terms of this update's row
    input  logic [20:0] row_integral,
    input  logic [20:0] row_proportional,
    input  logic        row_carry,
    output logic [9:0]  total_integer,      // signed integer part, before the clamp
    output logic [5:0]  code
);

    logic [11:0] accumulator;
    logic [21:0] early_partial;
    logic [21:0] early_carry;
    logic [21:0] middle_partial;
    logic [21:0] middle_carry;
    logic [21:0] late_partial;
    logic [21:0] late_carry;
    logic [21:0] total;
    logic [5:0]  code_next;

    function automatic logic [21:0] widen(input logic [20:0] term);
        return {term[20], term};
    endfunction

    function automatic logic [21:0] carry_of(input logic [21:0] a, b, c);
        return {(a[20:0] & b[20:0]) | (a[20:0] & c[20:0]) | (b[20:0] & c[20:0]), 1'b0};
    endfunction

    // ------------------------------------------------------------ sum
    // value + row + accumulator in carry-save levels and one carry-propagate
    // add, so the code follows the integrator within one cycle. The terms
    // picked by the sample come last.

    assign early_partial  = {4'd0, value} ^ {10'd0, accumulator} ^ widen(row_base);
    assign early_carry    = carry_of({4'd0, value}, {10'd0, accumulator}, widen(row_base));
    assign middle_partial = early_partial ^ early_carry ^ widen(row_integral);
    assign middle_carry   = carry_of(early_partial, early_carry, widen(row_integral));
    assign late_partial   = middle_partial ^ middle_carry ^ widen(row_proportional);
    assign late_carry     = carry_of(middle_partial, middle_carry, widen(row_proportional));

    foscholder_adder #(
        .WIDTH (22)
    ) total_adder (
        .a        (late_partial),
        .b        (late_carry),
        .carry_in (row_carry),
        .sum      (total)
    );

    // ------------------------------------------------------------ code
    // The accumulator keeps the fraction also while the code is clamped.

    assign total_integer = total[21:12];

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
