// ----------------------------------------------------------------------------
// foscholder_sigma_delta.sv -- first-order sigma-delta on the fine LSB
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_sigma_delta (
    input  logic        clk_ref,
    input  logic        reset_n,
    input  logic [17:0] value,
    output logic [5:0]  code_next,
    output logic [5:0]  code
);

    logic [11:0] accumulator;
    logic [12:0] accumulator_sum;
    logic [6:0]  code_sum;

    assign accumulator_sum = {1'b0, accumulator} + {1'b0, value[11:0]};
    assign code_sum        = {1'b0, value[17:12]} + {6'd0, accumulator_sum[12]};
    assign code_next       = code_sum[6] ? 6'd63 : code_sum[5:0];

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            accumulator <= '0;
            code        <= '0;
        end else begin
            accumulator <= accumulator_sum[11:0];
            code        <= code_next;
        end
    end

endmodule
