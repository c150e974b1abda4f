// ----------------------------------------------------------------------------
// foscholder_loop_filter.sv -- integrator and row select of the loop core
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_loop_filter (
    input  logic               clk_ref,
    input  logic               reset_n,
    input  logic               run,
    input  logic               hold,
    input  logic [17:0]        preset,
    input  logic [8:0]         select,           // one-hot TDC code of the last sample
    input  logic [8:0][20:0]   integral_rows,
    input  logic [8:0][20:0]   output_rows,
    output logic [17:0]        integrator,
    output logic signed [20:0] row               // into the sigma-delta sum
);

    logic               update;
    logic signed [20:0] integral_row;
    logic signed [21:0] integrator_sum;
    logic [17:0]        integrator_next;

    // ------------------------------------------------------------ select
    // An AND-OR on the one-hot code, which arrives long before the rows'
    // sums could use a binary select

    assign update = run && !hold;

    always_comb begin
        integral_row = '0;
        row          = '0;
        for (int code = 0; code < 9; code++) begin
            integral_row = integral_row | ({21{select[code]}} & integral_rows[code]);
            row          = row | ({21{select[code] && update}} & output_rows[code]);
        end
    end

    // ------------------------------------------------------------ update
    // The integrator is an unsigned 6.12 fine code, clamped to 0 ... 64 - 2^-12.
    // hold wins over run, which the sequencer never raises with it, so a
    // standby keeps the integrator with its fraction.

    assign integrator_sum  = $signed({4'd0, integrator}) + 22'(integral_row);
    assign integrator_next = integrator_sum[21]               ? 18'd0
                           : (integrator_sum[20:18] != 3'd0)  ? 18'h3ffff
                           : integrator_sum[17:0];

    always_ff @(negedge clk_ref or negedge reset_n) begin
        if (!reset_n)
            integrator <= '0;
        else if (hold)
            integrator <= integrator;
        else if (!run)
            integrator <= preset;
        else
            integrator <= integrator_next;
    end

endmodule
