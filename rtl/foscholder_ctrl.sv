// ----------------------------------------------------------------------------
// foscholder_ctrl.sv -- controller top of the clock generator
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_ctrl #(
    parameter int KP_NUM             = 21,
    parameter int KI_SHIFT           = 9,
    parameter int HIGH_GEAR_KP_SHIFT = 2,
    parameter int HIGH_GEAR_KI_SHIFT = 4,
    parameter int LOW_GEAR_KP_SHIFT  = 1,
    parameter int LOW_GEAR_KI_SHIFT  = 2,
    parameter int GEAR_STAGE_COUNT   = 16,
    parameter int SAT_STEP           = 512,
    parameter int DRIFT_LIMIT        = 4096,
    parameter int LOSS_COUNT         = 16,
    parameter int DIV_RESET_CYCLES   = 4
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [7:0]  tdc_q,
    input  logic [4:0]  preset_band,
    input  logic [5:0]  preset_fine,
    input  logic [11:0] preset_fraction,
    input  logic [4:0]  preset_tail,
    input  logic [7:0]  lock_count,
    input  logic        dither_en,
    output logic [30:0] coarse_th,
    output logic [9:0]  fine_seg,
    output logic [4:0]  tail,
    output logic [1:0]  tdc_dither,
    output logic        bias_en,
    output logic        dco_en,
    output logic        div_rst,
    output logic        tdc_arm,
    output logic        out_en,
    output logic        lock
);

    logic              reset_n;
    logic              enable;
    logic              run;
    logic              high_gear;
    logic              low_gear;
    logic [7:0]        tdc_sample;
    logic signed [5:0] error_half;
    logic              near_zero;
    logic              in_window;
    logic              saturated;
    logic [17:0]       integrator;
    logic [17:0]       fine_value;
    logic [5:0]        fine_code_next;
    logic [5:0]        fine_code;
    logic [4:0]        band;
    logic [4:0]        tail_code;

    // ------------------------------------------------------------ reset

    foscholder_reset_sync reset_sync (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .reset_n (reset_n)
    );

    // ------------------------------------------------------------ start

    foscholder_start #(
        .DIV_RESET_CYCLES (DIV_RESET_CYCLES)
    ) start_sequence (
        .clk_ref (clk_ref),
        .reset_n (reset_n),
        .enable  (enable),
        .div_rst (div_rst),
        .run     (run)
    );

    assign bias_en = enable;
    assign dco_en  = enable;
    assign out_en  = enable;
    assign tdc_arm = enable;

    // ------------------------------------------------------------ TDC sample
    // The code is valid from 2 ns after the rising reference edge, so it is
    // taken on the falling edge. The path to the filter is a half cycle.

    always_ff @(negedge clk_ref or negedge reset_n) begin
        if (!reset_n)
            tdc_sample <= '0;
        else
            tdc_sample <= tdc_q;
    end

    foscholder_tdc_decode decode (
        .code       (tdc_sample),
        .error_half (error_half),
        .near_zero  (near_zero),
        .in_window  (in_window),
        .saturated  (saturated)
    );

    // ------------------------------------------------------------ loop

    foscholder_gear #(
        .STAGE_COUNT (GEAR_STAGE_COUNT)
    ) gear_control (
        .clk_ref   (clk_ref),
        .reset_n   (reset_n),
        .run       (run),
        .near_zero (near_zero),
        .high_gear (high_gear),
        .low_gear  (low_gear)
    );

    foscholder_loop_filter #(
        .KP_NUM             (KP_NUM),
        .KI_SHIFT           (KI_SHIFT),
        .HIGH_GEAR_KP_SHIFT (HIGH_GEAR_KP_SHIFT),
        .HIGH_GEAR_KI_SHIFT (HIGH_GEAR_KI_SHIFT),
        .LOW_GEAR_KP_SHIFT  (LOW_GEAR_KP_SHIFT),
        .LOW_GEAR_KI_SHIFT  (LOW_GEAR_KI_SHIFT),
        .SAT_STEP           (SAT_STEP)
    ) loop_filter (
        .clk_ref         (clk_ref),
        .reset_n         (reset_n),
        .run             (run),
        .high_gear       (high_gear),
        .low_gear        (low_gear),
        .preset          (preset_fine),
        .preset_fraction (preset_fraction),
        .error_half      (error_half),
        .saturated       (saturated),
        .integrator      (integrator),
        .value           (fine_value)
    );

    foscholder_sigma_delta sigma_delta (
        .clk_ref   (clk_ref),
        .reset_n   (reset_n),
        .value     (fine_value),
        .code_next (fine_code_next),
        .code      (fine_code)
    );

    // ------------------------------------------------------------ lock
    // The lock count runs through both gear stages. Waiting for the normal
    // gains would put the earliest lock past 96 cycles, and the integrator
    // rule already stops a count while the frequency is still moving.

    foscholder_lock_detect #(
        .LOSS_COUNT  (LOSS_COUNT),
        .DRIFT_LIMIT (DRIFT_LIMIT)
    ) lock_detect (
        .clk_ref    (clk_ref),
        .reset_n    (reset_n),
        .run        (run),
        .lock_count (lock_count),
        .in_window  (in_window),
        .saturated  (saturated),
        .code       (fine_code),
        .integrator (integrator),
        .lock       (lock)
    );

    // ------------------------------------------------------------ codes
    // Band and tail follow the presets until the loop runs. Band search and
    // calibration will take these registers over.

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            band      <= '0;
            tail_code <= '0;
        end else if (!run) begin
            band      <= preset_band;
            tail_code <= preset_tail;
        end
    end

    foscholder_code_map code_map (
        .clk_ref   (clk_ref),
        .reset_n   (reset_n),
        .band      (band),
        .fine      (fine_code_next),
        .tail_code (tail_code),
        .coarse_th (coarse_th),
        .fine_seg  (fine_seg),
        .tail      (tail)
    );

    // ------------------------------------------------------------ dither

    foscholder_dither dither_lfsr (
        .clk_ref (clk_ref),
        .reset_n (reset_n),
        .enable  (dither_en),
        .dither  (tdc_dither)
    );

endmodule
