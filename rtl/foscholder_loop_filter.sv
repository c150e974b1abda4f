// ----------------------------------------------------------------------------
// foscholder_loop_filter.sv -- proportional-integral filter in fine LSB
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_loop_filter #(
    parameter int KP_NUM             = 21,   // Kp = KP_NUM / 64
    parameter int KI_SHIFT           = 9,    // Ki = 2^-KI_SHIFT, at most 11
    parameter int HIGH_GEAR_KP_SHIFT = 2,    // Kp x 4 in high gear
    parameter int HIGH_GEAR_KI_SHIFT = 4,    // Ki x 16 in high gear
    parameter int LOW_GEAR_KP_SHIFT  = 1,    // Kp x 2 in low gear
    parameter int LOW_GEAR_KI_SHIFT  = 2,    // Ki x 4 in low gear
    parameter int SAT_STEP           = 512   // 1/8 LSB in 2^-12 LSB
) (
    input  logic              clk_ref,
    input  logic              reset_n,
    input  logic              run,
    input  logic              high_gear,
    input  logic              low_gear,
    input  logic [5:0]        preset,
    input  logic [11:0]       preset_fraction,
    input  logic signed [5:0] error_half,
    input  logic              saturated,
    output logic [17:0]       integrator,
    output logic [17:0]       value
);

    // ------------------------------------------------------------ fixed point
    // Integrator and output are unsigned 6.12 fine codes. Sums are formed in
    // 24-bit signed arithmetic and clamped back to 0 ... 64 - 2^-12.

    localparam int                 FRACTION  = 12;
    localparam logic signed [23:0] KP        = 24'(KP_NUM);
    localparam logic signed [23:0] FULL      = 24'((1 << 18) - 1);
    localparam logic signed [23:0] STEP      = 24'(SAT_STEP);
    localparam int                 KP_SHIFT  = FRACTION - 7;
    localparam int                 KI_BASE   = FRACTION - 1 - KI_SHIFT;

    logic signed [23:0] error_wide;
    logic signed [23:0] kp_term;
    logic signed [23:0] ki_term;
    logic signed [23:0] step_term;
    logic signed [23:0] integrator_sum;
    logic signed [23:0] output_sum;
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

    assign error_wide = {{18{error_half[5]}}, error_half};

    always_comb begin
        if (high_gear) begin
            kp_term = (error_wide * KP) <<< (KP_SHIFT + HIGH_GEAR_KP_SHIFT);
            ki_term = error_wide <<< (KI_BASE + HIGH_GEAR_KI_SHIFT);
        end else if (low_gear) begin
            kp_term = (error_wide * KP) <<< (KP_SHIFT + LOW_GEAR_KP_SHIFT);
            ki_term = error_wide <<< (KI_BASE + LOW_GEAR_KI_SHIFT);
        end else begin
            kp_term = (error_wide * KP) <<< KP_SHIFT;
            ki_term = error_wide <<< KI_BASE;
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

    assign integrator_sum  = $signed({6'd0, integrator}) - ki_term - step_term;
    assign integrator_next = clamp(integrator_sum);
    assign output_sum      = $signed({6'd0, integrator_next}) - kp_term;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n)
            integrator <= '0;
        else if (!run)
            integrator <= {preset, preset_fraction};
        else
            integrator <= integrator_next;
    end

    assign value = run ? clamp(output_sum) : integrator;

endmodule
