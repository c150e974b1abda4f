// ----------------------------------------------------------------------------
// foscholder_loop_filter.sv -- integrator of the loop core
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_loop_filter (
    input  logic        clk_ref,
    input  logic        reset_n,
    input  logic        run,
    input  logic        hold,
    input  logic [17:0] preset,
    input  logic [20:0] integral_base,      // signed, 2^-12 LSB
    input  logic [20:0] integral_term,
    output logic [17:0] integrator
);

    logic [21:0] base_wide;
    logic [21:0] term_wide;
    logic [21:0] partial;
    logic [21:0] carry;
    logic [21:0] integrator_sum;
    logic [17:0] integrator_next;

    // ------------------------------------------------------------ sum
    // integrator + row in one carry-save level and one carry-propagate add.
    // The integrator is an unsigned 6.12 fine code, clamped to 0 ... 64 - 2^-12.

    assign base_wide = {integral_base[20], integral_base};
    assign term_wide = {integral_term[20], integral_term};
    assign partial   = {4'd0, integrator} ^ base_wide ^ term_wide;
    assign carry     = {({3'd0, integrator} & base_wide[20:0]) | ({3'd0, integrator} & term_wide[20:0])
                        | (base_wide[20:0] & term_wide[20:0]), 1'b0};

    foscholder_adder #(
        .WIDTH (22)
    ) integrator_adder (
        .a        (partial),
        .b        (carry),
        .carry_in (1'b0),
        .sum      (integrator_sum)
    );

    assign integrator_next = integrator_sum[21]               ? 18'd0
                           : (integrator_sum[20:18] != 3'd0)  ? 18'h3ffff
                           : integrator_sum[17:0];

    // ------------------------------------------------------------ update
    // hold wins over run, which the sequencer never raises with it, so a
    // standby keeps the integrator with its fraction.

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
