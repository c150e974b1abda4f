// ----------------------------------------------------------------------------
// foscholder_ctrl_cosim.sv -- controller with fixed presets for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The Icarus shim of d_cosim passes each port in one 32-bit word, most
// significant bit first, so no port may be wider than 32 bits. The instance
// lists inputs, then outputs, each in declaration order.

module foscholder_ctrl_cosim #(
    parameter int PRESET_BAND = 16,
    parameter int PRESET_FINE = 32,
    parameter int PRESET_TAIL = 14,
    parameter int LOCK_COUNT  = 64,
    parameter int DITHER_EN   = 0,
    parameter int DIV_RESET   = 4
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [7:0]  tdc_q,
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

    foscholder_ctrl #(
        .DIV_RESET_CYCLES (DIV_RESET)
    ) controller (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .tdc_q       (tdc_q),
        .preset_band (5'(PRESET_BAND)),
        .preset_fine (6'(PRESET_FINE)),
        .preset_tail (5'(PRESET_TAIL)),
        .lock_count  (8'(LOCK_COUNT)),
        .dither_en   (DITHER_EN != 0),
        .coarse_th   (coarse_th),
        .fine_seg    (fine_seg),
        .tail        (tail),
        .tdc_dither  (tdc_dither),
        .bias_en     (bias_en),
        .dco_en      (dco_en),
        .div_rst     (div_rst),
        .tdc_arm     (tdc_arm),
        .out_en      (out_en),
        .lock        (lock)
    );

endmodule
