// ----------------------------------------------------------------------------
// foscholder_ctrl_cosim.sv -- controller with held start codes for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The Icarus shim of d_cosim passes each port in one 32-bit word, most
// significant bit first, so no port may be wider than 32 bits. The instance
// lists inputs, then outputs, each in declaration order.
//
// Every output leaves as its difference from the start level (START_*), and
// the deck's bridge of a line that starts high is inverted. ngspice holds a
// digital output at 0 until the first event, so the lines sit at their start
// levels in the operating point and never glitch when the run begins. The
// codes and enables are held at the start levels until the controller has
// left reset and released the divider; by then it drives the same codes.

module foscholder_ctrl_cosim #(
    parameter int          PRESET_BAND     = 16,
    parameter int          PRESET_FINE     = 32,
    parameter int          PRESET_FRACTION = 0,
    parameter int          PRESET_TAIL     = 14,
    parameter int          LOCK_COUNT      = 64,
    parameter int          DITHER_EN       = 0,
    parameter int          DIV_RESET       = 4,
    parameter logic [30:0] START_COARSE    = '0,
    parameter logic [9:0]  START_FINE      = '0,
    parameter logic [4:0]  START_TAIL      = '0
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

    logic [30:0] ctrl_coarse;
    logic [9:0]  ctrl_fine;
    logic [4:0]  ctrl_tail;
    logic [3:0]  ctrl_enables;
    logic        ctrl_div_rst;
    logic        hold;

    foscholder_ctrl #(
        .DIV_RESET_CYCLES (DIV_RESET)
    ) controller (
        .clk_ref         (clk_ref),
        .rst_n           (rst_n),
        .tdc_q           (tdc_q),
        .preset_band     (5'(PRESET_BAND)),
        .preset_fine     (6'(PRESET_FINE)),
        .preset_fraction (12'(PRESET_FRACTION)),
        .preset_tail     (5'(PRESET_TAIL)),
        .lock_count      (8'(LOCK_COUNT)),
        .dither_en       (DITHER_EN != 0),
        .coarse_th       (ctrl_coarse),
        .fine_seg        (ctrl_fine),
        .tail            (ctrl_tail),
        .tdc_dither      (tdc_dither),
        .bias_en         (ctrl_enables[3]),
        .dco_en          (ctrl_enables[2]),
        .div_rst         (ctrl_div_rst),
        .tdc_arm         (ctrl_enables[1]),
        .out_en          (ctrl_enables[0]),
        .lock            (lock)
    );

    // ------------------------------------------------------------ hold
    initial hold = 1'b1;

    always @(posedge clk_ref)
        if (ctrl_div_rst === 1'b0)
            hold <= 1'b0;

    // ------------------------------------------------------------ outputs
    // div_rst, lock and the dither start at the controller's own reset
    // levels, so they are never held.
    assign coarse_th = hold ? '0 : ctrl_coarse ^ START_COARSE;
    assign fine_seg  = hold ? '0 : ctrl_fine ^ START_FINE;
    assign tail      = hold ? '0 : ctrl_tail ^ START_TAIL;
    assign {bias_en, dco_en, tdc_arm, out_en} = hold ? 4'b0000 : ~ctrl_enables;
    assign div_rst   = ~ctrl_div_rst;

endmodule
