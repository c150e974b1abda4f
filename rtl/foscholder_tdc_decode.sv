// ----------------------------------------------------------------------------
// foscholder_tdc_decode.sv -- TDC sample and mid-rise decode
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_tdc_decode (
    input  logic              clk_ref,
    input  logic              reset_n,
    input  logic [7:0]        code,
    output logic [8:0]        select,       // one-hot, the number of ones
    output logic signed [5:0] error_half,
    output logic              near_zero,
    output logic              in_window,
    output logic              saturated
);

    logic [4:0] low_next;
    logic [4:0] high_next;
    logic [8:0] select_next;
    logic [3:0] ones;

    // Count ones rather than find the top one, so a bubble moves the error by
    // one step and no more
    function automatic logic [4:0] count_of(input logic [3:0] bits);
        logic [2:0] count;
        count = 3'd0;
        for (int index = 0; index < 4; index++)
            count = count + {2'd0, bits[index]};
        return 5'd1 << count;
    endfunction

    // ------------------------------------------------------------ sample
    // The word is valid from 2 ns after the rising reference edge and is
    // taken on the falling edge. It is decoded before the flop into a one-hot
    // count of 0 to 8 ones, so the loop core picks its row straight from a
    // register and the lock detector's flags are one gate from it.

    assign low_next  = count_of(code[3:0]);
    assign high_next = count_of(code[7:4]);

    always_comb begin
        select_next = '0;
        for (int low = 0; low < 5; low++)
            for (int high = 0; high < 5; high++)
                select_next[low + high] = select_next[low + high] | (low_next[low] & high_next[high]);
    end

    always_ff @(negedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            select <= 9'd1;
        end else begin
            select <= select_next;
        end
    end

    // ------------------------------------------------------------ decode

    always_comb begin
        ones = '0;
        for (int count = 0; count < 9; count++)
            ones = ones | ({4{select[count]}} & 4'(count));
    end

    // Zero phase sits between 3 and 4 ones, so the error is 2q - 7 half steps
    assign error_half = $signed({1'b0, ones, 1'b0}) - 6'sd7;

    // near_zero is one step either side of zero, in_window two steps
    assign near_zero = select[3] || select[4];
    assign in_window = select[2] || select[3] || select[4] || select[5];
    assign saturated = select[0] || select[8];

endmodule
