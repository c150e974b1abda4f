// ----------------------------------------------------------------------------
// foscholder_ctrl.sv -- controller top of the clock generator
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_ctrl #(
    // loop core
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
    parameter int DIV_RESET_CYCLES   = 4,

    // register reset values
    parameter int ENABLE             = 1,
    parameter int PRESET_MODE        = 0,
    parameter int DITHER_EN          = 1,
    parameter int GAIN_MEASURE       = 1,
    parameter int DRIFT_TRACK        = 1,
    parameter int PRESET_BAND        = 16,
    parameter int PRESET_FINE        = 32,
    parameter int PRESET_FRACTION    = 0,
    parameter int PRESET_TAIL        = 14,
    parameter int LOCK_COUNT         = 64,
    parameter int COARSE_RATIO       = 375,    // 23.4 LSB a coarse unit, in 1/16 LSB
    parameter int FINE_PER_COUNT     = 123,    // 7.7 LSB a 512-cycle count, in 1/16 LSB

    // sequence and calibrations
    parameter int BIAS_CYCLES        = 100,
    parameter int WAKE_CYCLES        = 20,
    parameter int TAIL_START         = 4,
    parameter int AMP_SETTLE         = 20,
    parameter int COARSE_WINDOW      = 128,
    parameter int FINE_WINDOW        = 512,
    parameter int COUNT_SETTLE       = 6,
    parameter int MISS_COUNT         = 4,
    parameter int MEASURE_CYCLES     = 8192,
    parameter int KP_TARGET          = 2330,   // K x Kp in 2^-15
    parameter int GAIN_NOMINAL       = 155,    // Ki rule's own gain, separate from KP_NUM
    parameter int FINE_LOW           = 12,
    parameter int FINE_HIGH          = 52
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        clk_fb,
    input  logic [7:0]  tdc_q,
    input  logic        standby,
    input  logic        amp_ok,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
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
    output logic        lock,
    output logic        band_fail,
    output logic        cal_fail
);

    localparam logic [3:0] OFF    = 4'd0;
    localparam logic [3:0] SEARCH = 4'd3;

    logic               reset_n;
    logic               amp_ok_sync;
    logic               standby_sync;

    logic               enable;
    logic               preset_mode;
    logic               standby_bit;
    logic               dither_en;
    logic               measure_en;
    logic               track_en;
    logic [4:0]         preset_band;
    logic [5:0]         preset_fine;
    logic [4:0]         preset_tail;
    logic [11:0]        preset_fraction;
    logic [7:0]         lock_count;
    logic [6:0]         kp_num;
    logic [3:0]         ki_shift;
    logic [9:0]         ratio;
    logic [7:0]         fine_per_count;
    logic [6:0]         flags;

    logic [3:0]         state;
    logic               off;
    logic               amp_start;
    logic               search_start;
    logic               run;
    logic               keep;

    logic [4:0]         tail_code;
    logic               amp_busy;
    logic               amp_done;
    logic               amp_fail;

    logic               window;
    logic [11:0]        count_fb;
    logic [4:0]         search_band;
    logic               search_busy;
    logic               search_done;
    logic               search_fail;
    logic [11:0]        last_count;
    logic [11:0]        chosen_count;
    logic [17:0]        search_fine;

    logic [7:0]         tdc_sample;
    logic [1:0]         dither_sample;
    logic signed [5:0]  error_half;
    logic               near_zero;
    logic               in_window;
    logic               saturated;
    logic               high_gear;
    logic               low_gear;
    logic               normal_gear;
    logic               hold;
    logic [17:0]        start_fine;
    logic [17:0]        integrator;
    logic [17:0]        fine_value;
    logic [5:0]         fine_code_next;
    logic [5:0]         fine_code;
    logic               lock_last;
    logic               lock_lost;

    logic signed [1:0]  perturb;
    logic               measure_active;
    logic [11:0]        gain;
    logic               gain_valid;
    logic               gain_fail;
    logic               load_gains;
    logic [6:0]         measured_kp_num;
    logic [3:0]         measured_ki_shift;

    logic               swap;
    logic               swap_up;
    logic signed [23:0] adjust;
    logic [9:0]         step;
    logic               step_valid;
    logic               drift_limit;
    logic               step_reject;

    logic [4:0]         band;
    logic [4:0]         band_next;

    // ------------------------------------------------------------ reset and inputs

    foscholder_reset_sync reset_sync (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .reset_n (reset_n)
    );

    foscholder_sync amp_ok_stage (
        .clk     (clk_ref),
        .reset_n (reset_n),
        .in      (amp_ok),
        .out     (amp_ok_sync)
    );

    foscholder_sync standby_stage (
        .clk     (clk_ref),
        .reset_n (reset_n),
        .in      (standby),
        .out     (standby_sync)
    );

    // ------------------------------------------------------------ registers

    foscholder_apb #(
        .ENABLE          (ENABLE),
        .PRESET_MODE     (PRESET_MODE),
        .DITHER_EN       (DITHER_EN),
        .GAIN_MEASURE    (GAIN_MEASURE),
        .DRIFT_TRACK     (DRIFT_TRACK),
        .PRESET_BAND     (PRESET_BAND),
        .PRESET_FINE     (PRESET_FINE),
        .PRESET_FRACTION (PRESET_FRACTION),
        .PRESET_TAIL     (PRESET_TAIL),
        .LOCK_COUNT      (LOCK_COUNT),
        .KP_NUM          (KP_NUM),
        .KI_SHIFT        (KI_SHIFT),
        .COARSE_RATIO    (COARSE_RATIO),
        .FINE_PER_COUNT  (FINE_PER_COUNT)
    ) registers (
        .clk_ref           (clk_ref),
        .reset_n           (reset_n),
        .psel              (psel),
        .penable           (penable),
        .pwrite            (pwrite),
        .paddr             (paddr),
        .pwdata            (pwdata),
        .prdata            (prdata),
        .pready            (pready),
        .lock              (lock),
        .run               (run),
        .gain_valid        (gain_valid),
        .measuring         (measure_active),
        .step_valid        (step_valid),
        .high_gear         (high_gear),
        .low_gear          (low_gear),
        .state             (state),
        .band              (band),
        .fine_code         (fine_code),
        .tail_code         (tail_code),
        .integrator        (integrator),
        .gain              (gain),
        .step              (step),
        .last_count        (last_count),
        .chosen_count      (chosen_count),
        .set_band_fail     (search_done && search_fail),
        .set_cal_fail      (amp_fail),
        .set_gain_fail     (gain_fail),
        .set_lock_lost     (lock_lost),
        .set_drift_limit   (drift_limit),
        .set_step_reject   (step_reject),
        .load_gains        (load_gains),
        .measured_kp_num   (measured_kp_num),
        .measured_ki_shift (measured_ki_shift),
        .enable            (enable),
        .preset_mode       (preset_mode),
        .standby           (standby_bit),
        .dither_en         (dither_en),
        .measure_en        (measure_en),
        .track_en          (track_en),
        .preset_band       (preset_band),
        .preset_fine       (preset_fine),
        .preset_tail       (preset_tail),
        .preset_fraction   (preset_fraction),
        .lock_count        (lock_count),
        .kp_num            (kp_num),
        .ki_shift          (ki_shift),
        .ratio             (ratio),
        .fine_per_count    (fine_per_count),
        .flags             (flags)
    );

    assign band_fail = flags[0];
    assign cal_fail  = flags[1];

    // ------------------------------------------------------------ sequence

    foscholder_sequencer #(
        .BIAS_CYCLES      (BIAS_CYCLES),
        .DIV_RESET_CYCLES (DIV_RESET_CYCLES),
        .WAKE_CYCLES      (WAKE_CYCLES)
    ) sequencer (
        .clk_ref      (clk_ref),
        .reset_n      (reset_n),
        .enable       (enable),
        .preset_mode  (preset_mode),
        .standby      (standby_sync || standby_bit),
        .amp_done     (amp_done),
        .search_done  (search_done),
        .state        (state),
        .amp_start    (amp_start),
        .search_start (search_start),
        .bias_en      (bias_en),
        .dco_en       (dco_en),
        .div_rst      (div_rst),
        .tdc_arm      (tdc_arm),
        .out_en       (out_en),
        .run          (run),
        .keep         (keep)
    );

    assign off = (state == OFF);

    // ------------------------------------------------------------ amplitude

    foscholder_amp_cal #(
        .TAIL_START (TAIL_START),
        .SETTLE     (AMP_SETTLE)
    ) amp_cal (
        .clk_ref      (clk_ref),
        .reset_n      (reset_n),
        .preload      (off),
        .preload_code (preset_mode ? preset_tail : 5'(TAIL_START)),
        .start        (amp_start),
        .amp_ok       (amp_ok_sync),
        .tail_code    (tail_code),
        .busy         (amp_busy),
        .done         (amp_done),
        .fail         (amp_fail)
    );

    // ------------------------------------------------------------ band search

    foscholder_fb_counter fb_counter (
        .clk_fb  (clk_fb),
        .reset_n (reset_n),
        .window  (window),
        .count   (count_fb)
    );

    foscholder_band_search #(
        .COARSE_WINDOW (COARSE_WINDOW),
        .FINE_WINDOW   (FINE_WINDOW),
        .SETTLE        (COUNT_SETTLE),
        .MISS_COUNT    (MISS_COUNT)
    ) band_search (
        .clk_ref        (clk_ref),
        .reset_n        (reset_n),
        .start          (search_start),
        .stop           (off),
        .count_fb       (count_fb),
        .fine_per_count (fine_per_count),
        .band           (search_band),
        .window         (window),
        .busy           (search_busy),
        .done           (search_done),
        .fail           (search_fail),
        .last_count     (last_count),
        .chosen_count   (chosen_count),
        .fine_preset    (search_fine)
    );

    // ------------------------------------------------------------ TDC sample
    // The code is valid from 2 ns after the rising reference edge, so it is
    // taken on the falling edge. The path to the filter is a half cycle.
    // The dither steps on this same edge, so the value it held before the
    // edge, the one the sampled word was made with, is kept beside the word.

    always_ff @(negedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            tdc_sample    <= '0;
            dither_sample <= '0;
        end else begin
            tdc_sample    <= tdc_q;
            dither_sample <= tdc_dither;
        end
    end

    foscholder_tdc_decode decode (
        .code       (tdc_sample),
        .error_half (error_half),
        .near_zero  (near_zero),
        .in_window  (in_window),
        .saturated  (saturated)
    );

    // ------------------------------------------------------------ loop
    // A loss of lock restarts the gear as a coarse swap does, so the loop
    // pulls back in at the high gains.

    foscholder_gear #(
        .STAGE_COUNT (GEAR_STAGE_COUNT)
    ) gear_control (
        .clk_ref   (clk_ref),
        .reset_n   (reset_n),
        .run       (run),
        .restart   (swap || lock_lost),
        .near_zero (near_zero),
        .high_gear (high_gear),
        .low_gear  (low_gear)
    );

    assign normal_gear = !high_gear && !low_gear;
    assign hold        = keep;
    assign start_fine  = preset_mode ? {preset_fine, preset_fraction} : search_fine;

    foscholder_loop_filter #(
        .HIGH_GEAR_KP_SHIFT (HIGH_GEAR_KP_SHIFT),
        .HIGH_GEAR_KI_SHIFT (HIGH_GEAR_KI_SHIFT),
        .LOW_GEAR_KP_SHIFT  (LOW_GEAR_KP_SHIFT),
        .LOW_GEAR_KI_SHIFT  (LOW_GEAR_KI_SHIFT),
        .SAT_STEP           (SAT_STEP)
    ) loop_filter (
        .clk_ref         (clk_ref),
        .reset_n         (reset_n),
        .run             (run),
        .hold            (hold),
        .high_gear       (high_gear),
        .low_gear        (low_gear),
        .kp_num          (kp_num),
        .ki_shift        (ki_shift),
        .preset          (start_fine[17:12]),
        .preset_fraction (start_fine[11:0]),
        .offset          (3'sd0),
        .adjust          (adjust),
        .perturb         (perturb),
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

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n)
            lock_last <= 1'b0;
        else
            lock_last <= lock;
    end

    assign lock_lost = lock_last && !lock && run;

    // The tail reference filter is bypassed in every state but lock, so a
    // restart or a calibration step settles on the gate line at once. lock
    // is a flop, so the line never glitches.
    assign tail_fast = !lock;

    // ------------------------------------------------------------ gain

    foscholder_gain_measure #(
        .MEASURE_CYCLES (MEASURE_CYCLES),
        .KP_TARGET      (KP_TARGET),
        .GAIN_NOMINAL   (GAIN_NOMINAL),
        .KP_NUM         (KP_NUM),
        .KI_SHIFT       (KI_SHIFT)
    ) gain_measure (
        .clk_ref     (clk_ref),
        .reset_n     (reset_n),
        .clear       (off),
        .run         (run),
        .enable      (measure_en),
        .lock        (lock),
        .normal_gear (normal_gear),
        .error_half  (error_half),
        .dither      (dither_sample),
        .perturb     (perturb),
        .active      (measure_active),
        .gain        (gain),
        .gain_valid  (gain_valid),
        .gain_fail   (gain_fail),
        .load        (load_gains),
        .kp_num      (measured_kp_num),
        .ki_shift    (measured_ki_shift)
    );

    // ------------------------------------------------------------ drift

    foscholder_drift #(
        .FINE_LOW  (FINE_LOW),
        .FINE_HIGH (FINE_HIGH)
    ) drift (
        .clk_ref     (clk_ref),
        .reset_n     (reset_n),
        .clear       (off),
        .run         (run),
        .enable      (track_en),
        .gain_valid  (gain_valid),
        .lock        (lock),
        .normal_gear (normal_gear),
        .integrator  (integrator),
        .band        (band),
        .ratio       (ratio),
        .swap        (swap),
        .swap_up     (swap_up),
        .adjust      (adjust),
        .step        (step),
        .step_valid  (step_valid),
        .limit       (drift_limit),
        .reject      (step_reject)
    );

    // ------------------------------------------------------------ codes
    // The code lines take the next band, so a swap moves the coarse and
    // fine lines on the same edge.

    always_comb begin
        band_next = band;
        if (off)
            band_next = preset_mode ? preset_band : 5'd16;
        else if (state == SEARCH)
            band_next = search_band;
        else if (swap)
            band_next = swap_up ? band + 5'd1 : band - 5'd1;
    end

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n)
            band <= '0;
        else
            band <= band_next;
    end

    foscholder_code_map code_map (
        .clk_ref   (clk_ref),
        .reset_n   (reset_n),
        .band      (band_next),
        .fine      (fine_code_next),
        .tail_code (tail_code),
        .coarse_th (coarse_th),
        .fine_seg  (fine_seg),
        .tail      (tail)
    );

    // ------------------------------------------------------------ dither
    // The gain measurement always runs dithered.

    foscholder_dither dither_lfsr (
        .clk_ref (clk_ref),
        .reset_n (reset_n),
        .enable  (dither_en || measure_active),
        .dither  (tdc_dither)
    );

endmodule
