// ----------------------------------------------------------------------------
// foscholder_loop_filter.sv -- proportional-integral filter in fine LSB
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_loop_filter #(
    parameter int HIGH_GEAR_KP_SHIFT = 2,    // Kp x 4 in high gear
    parameter int HIGH_GEAR_KI_SHIFT = 4,    // Ki x 16 in high gear
    parameter int LOW_GEAR_KP_SHIFT  = 1,    // Kp x 2 in low gear
    parameter int LOW_GEAR_KI_SHIFT  = 2,    // Ki x 4 in low gear
    parameter int SAT_STEP           = 512   // 1/8 LSB in 2^-12 LSB
) (
    input  logic               clk_ref,
    input  logic               reset_n,
    input  logic               run,
    input  logic               hold,
    input  logic               high_gear,
    input  logic               low_gear,
    input  logic [6:0]         kp_num,           // Kp = kp_num / 64
    input  logic [3:0]         ki_shift,         // Ki = 2^-ki_shift, 4 to 11
    input  logic [5:0]         preset,
    input  logic [11:0]        preset_fraction,
    input  logic signed [2:0]  offset,           // whole LSB, while held
    input  logic signed [23:0] adjust,           // 2^-12 LSB, one update
    input  logic signed [1:0]  perturb,          // whole LSB on the output, while running
    input  logic signed [5:0]  error_half,
    input  logic               saturated,
    output logic [17:0]        integrator,
    output logic [17:0]        value
);

    // ------------------------------------------------------------ fixed point
    // Integrator and output are unsigned 6.12 fine codes. Sums are formed in
    // 24-bit signed arithmetic and clamped back to 0 ... 64 - 2^-12.

    localparam int                 FRACTION  = 12;
    localparam logic signed [23:0] FULL      = 24'((1 << 18) - 1);
    localparam logic signed [23:0] STEP      = 24'(SAT_STEP);
    localparam int                 KP_SHIFT  = FRACTION - 7;

    logic signed [23:0] kp;
    logic [3:0]         ki_base;
    logic signed [23:0] error_wide;
    logic signed [23:0] product;
    logic signed [23:0] kp_term;
    logic signed [23:0] ki_term;
    logic signed [23:0] step_term;
    logic signed [23:0] integrator_sum;
    logic signed [23:0] output_sum;
    logic signed [23:0] held_sum;
    logic [17:0]        integrator_next;

    function automatic logic [17:0] clamp(input logic signed [23:0] sum);
        if (sum < 0)
            clamp = 18'd0;
        else if (sum > FULL)
            clamp = FULL[17:0];
        else
            clamp = sum[17:0];
    endfunction

    // ------------------------------------------------------------ terms
    // The error is in half steps, so Kp and Ki carry one extra halving.

    assign kp         = $signed({17'd0, kp_num});
    assign ki_base    = 4'(FRACTION - 1) - ki_shift;
    assign error_wide = {{18{error_half[5]}}, error_half};
    assign product    = error_wide * kp;

    always_comb begin
        if (high_gear) begin
            kp_term = product <<< (KP_SHIFT + HIGH_GEAR_KP_SHIFT);
            ki_term = error_wide <<< (ki_base + 4'(HIGH_GEAR_KI_SHIFT));
        end else if (low_gear) begin
            kp_term = product <<< (KP_SHIFT + LOW_GEAR_KP_SHIFT);
            ki_term = error_wide <<< (ki_base + 4'(LOW_GEAR_KI_SHIFT));
        end else begin
            kp_term = product <<< KP_SHIFT;
            ki_term = error_wide <<< ki_base;
        end

        // Full-scale step toward the correction, in either gear only
        if ((high_gear || low_gear) && saturated)
            step_term = (error_half > 0) ? STEP : -STEP;
        else
            step_term = '0;
    end

    // ------------------------------------------------------------ update
    // A lagging feedback edge (positive error) means a slow DCO, and every
    // fine unit lowers the frequency, so both terms are subtracted.

    assign integrator_sum  = $signed({6'd0, integrator}) - ki_term - step_term + adjust;
    assign integrator_next = clamp(integrator_sum);
    assign output_sum      = $signed({6'd0, integrator_next}) - kp_term
                             + ($signed({{22{perturb[1]}}, perturb}) <<< FRACTION);
    assign held_sum        = $signed({6'd0, integrator}) + ($signed({{21{offset[2]}}, offset}) <<< FRACTION);

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n)
            integrator <= '0;
        else if (hold)
            integrator <= integrator;
        else if (!run)
            integrator <= {preset, preset_fraction};
        else
            integrator <= integrator_next;
    end

    always_comb begin
        if (hold)
            value = clamp(held_sum);
        else if (run)
            value = clamp(output_sum);
        else
            value = integrator;
    end

endmodule
