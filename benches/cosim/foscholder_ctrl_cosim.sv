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
    parameter int          DITHER_EN       = 1,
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
    output logic        tail_fast,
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
    logic        ctrl_tail_fast;
    logic [3:0]  ctrl_enables;
    logic        ctrl_div_rst;
    logic        hold;

    // The loop bench starts from the preset registers with the gain
    // measurement and drift tracking off, so the loop runs as it is set.
    foscholder_ctrl #(
        .DIV_RESET_CYCLES (DIV_RESET),
        .PRESET_MODE      (1),
        .DITHER_EN        (DITHER_EN),
        .GAIN_MEASURE     (0),
        .DRIFT_TRACK      (0),
        .PRESET_BAND      (PRESET_BAND),
        .PRESET_FINE      (PRESET_FINE),
        .PRESET_FRACTION  (PRESET_FRACTION),
        .PRESET_TAIL      (PRESET_TAIL),
        .LOCK_COUNT       (LOCK_COUNT)
    ) controller (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .clk_fb     (1'b0),
        .tdc_q      (tdc_q),
        .standby    (1'b0),
        .amp_ok     (1'b1),
        .psel       (1'b0),
        .penable    (1'b0),
        .pwrite     (1'b0),
        .paddr      (6'd0),
        .pwdata     (32'd0),
        .prdata     (),
        .pready     (),
        .coarse_th  (ctrl_coarse),
        .fine_seg   (ctrl_fine),
        .tail       (ctrl_tail),
        .tail_fast  (ctrl_tail_fast),
        .tdc_dither (tdc_dither),
        .bias_en    (ctrl_enables[3]),
        .dco_en     (ctrl_enables[2]),
        .div_rst    (ctrl_div_rst),
        .tdc_arm    (ctrl_enables[1]),
        .out_en     (ctrl_enables[0]),
        .lock       (lock),
        .band_fail  (),
        .cal_fail   ()
    );

    // ------------------------------------------------------------ hold
    initial hold = 1'b1;

    always @(posedge clk_ref)
        if (ctrl_div_rst === 1'b0)
            hold <= 1'b0;

    // ------------------------------------------------------------ outputs
    // div_rst, tail_fast, lock and the dither start at the controller's own
    // reset levels, so they are never held. div_rst and tail_fast start high.
    assign coarse_th = hold ? '0 : ctrl_coarse ^ START_COARSE;
    assign fine_seg  = hold ? '0 : ctrl_fine ^ START_FINE;
    assign tail      = hold ? '0 : ctrl_tail ^ START_TAIL;
    assign {bias_en, dco_en, tdc_arm, out_en} = hold ? 4'b0000 : ~ctrl_enables;
    assign div_rst   = ~ctrl_div_rst;
    assign tail_fast = ~ctrl_tail_fast;

endmodule
