// ----------------------------------------------------------------------------
// foscholder_code_map.sv -- registered DCO code lines
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_code_map (
    input  logic        clk_ref,
    input  logic        reset_n,
    input  logic [4:0]  band,
    input  logic [9:0]  fine_total,         // signed fine code before its clamp to 0 ... 63
    input  logic [4:0]  tail_code,
    output logic [30:0] coarse_th,
    output logic [9:0]  fine_seg,
    output logic [4:0]  tail
);

    logic [30:0] coarse_next;
    logic [9:0]  fine_next;
    logic        below;
    logic        above;
    logic [2:0]  fine_eighths;
    logic [2:0]  fine_units;

    assign below        = fine_total[9];
    assign above        = !below && (fine_total[8:6] != 3'd0);
    assign fine_eighths = fine_total[5:3];
    assign fine_units   = fine_total[2:0];

    // ------------------------------------------------------------ decode
    // Lines fill from bit 0 (coarse) and bit 3 (fine) upward. The lines are
    // registered so the switches see no decode glitch. The fine lines are
    // decoded from the unclamped sum beside its clamp, which gives the
    // lines of code 0 below the range and of code 63 above it.

    always_comb begin
        for (int index = 0; index < 31; index++)
            coarse_next[index] = (5'(index) < band);

        for (int index = 0; index < 7; index++)
            fine_next[3 + index] = !below && (above || (3'(index) < fine_eighths));
        fine_next[2:0] = below ? 3'd0 : above ? 3'd7 : fine_units;
    end

    // ------------------------------------------------------------ lines
    // The coarse and fine lines leave on the falling edge with the loop
    // core, so a swap moves both in the same update. The tail stays on the
    // rising edge with the amplitude calibration.

    always_ff @(negedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            coarse_th <= '0;
            fine_seg  <= '0;
        end else begin
            coarse_th <= coarse_next;
            fine_seg  <= fine_next;
        end
    end

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n)
            tail <= '0;
        else
            tail <= tail_code;
    end

endmodule
