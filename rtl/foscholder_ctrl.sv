// ----------------------------------------------------------------------------
// foscholder_ctrl.sv -- controller top of the clock generator
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_ctrl #(
    // loop core
    parameter int KP_NUM             = 21,
    parameter int KI_SHIFT           = 9,
    parameter int HIGH_KP_COLD       = 3,
    parameter int HIGH_KI_SHIFT_COLD = 3,
    parameter int HIGH_KP            = 4,
    parameter int HIGH_KI_SHIFT      = 4,
    parameter int LOW_KP             = 2,
    parameter int LOW_KI_SHIFT       = 2,
    parameter int SAT_KP             = 4,
    parameter int SAT_KI_SHIFT       = 4,
    parameter int GEAR_STAGE_COUNT   = 16,
    parameter int SAT_STEP           = 1024,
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
    parameter int MEASURE_CYCLES     = 32768,  // loaded Kp within 5 % rms over seeds at ff
    parameter int KP_TARGET          = 2620,   // K x Kp in 2^-15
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

    logic [1:0]         dither_sample;
    logic [8:0]         tdc_select;
    logic signed [5:0]  error_half;
    logic               near_zero;
    logic               in_window;
    logic               saturated;
    logic [17:0]        start_fine;
    logic               lock_last;
    logic               lock_lost;

    logic               run_f;
    logic               hold_f;
    logic [6:0]         kp_num_f;
    logic [3:0]         ki_shift_f;
    logic               measured_f;
    logic               restart_f;
    logic signed [18:0] adjust_f;
    logic signed [1:0]  offset_f;
    logic [17:0]        preset_f;
    logic [4:0]         band_f;

    logic               high_gear;
    logic               low_gear;
    logic               high_next;
    logic               low_next;
    logic               update;
    logic [20:0]        integral_base;
    logic [20:0]        output_base;
    logic [20:0]        integral_term;
    logic [20:0]        proportional_term;
    logic               proportional_carry;
    logic [17:0]        integrator;
    logic [9:0]         fine_total;
    logic [5:0]         fine_code;

    logic [17:0]        integrator_r;
    logic [5:0]         code_r;
    logic               high_gear_r;
    logic               low_gear_r;
    logic               normal_gear;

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
    logic signed [18:0] adjust;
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
        .high_gear         (high_gear_r),
        .low_gear          (low_gear_r),
        .state             (state),
        .band              (band),
        .fine_code         (code_r),
        .tail_code         (tail_code),
        .integrator        (integrator_r),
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
    // The dither steps on the sampling edge, so the value it held before the
    // edge, the one the sampled word was made with, is kept beside the word.

    foscholder_tdc_decode decode (
        .clk_ref    (clk_ref),
        .reset_n    (reset_n),
        .code       (tdc_q),
        .select     (tdc_select),
        .error_half (error_half),
        .near_zero  (near_zero),
        .in_window  (in_window),
        .saturated  (saturated)
    );

    always_ff @(negedge clk_ref or negedge reset_n) begin
        if (!reset_n)
            dither_sample <= '0;
        else
            dither_sample <= tdc_dither;
    end

    // ------------------------------------------------------------ core boundary
    // The loop core runs on the falling edge, so its arithmetic has a full
    // cycle from one sample to the next code. Every control it takes from
    // the rising-edge blocks passes a flop here first, so no sum sits on a
    // half-cycle path.

    assign start_fine = preset_mode ? {preset_fine, preset_fraction} : search_fine;

    always_ff @(negedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            run_f      <= 1'b0;
            hold_f     <= 1'b0;
            kp_num_f   <= 7'(KP_NUM);
            ki_shift_f <= 4'(KI_SHIFT);
            measured_f <= 1'b0;
            restart_f  <= 1'b0;
            adjust_f   <= '0;
            offset_f   <= '0;
            preset_f   <= '0;
            band_f     <= '0;
            update     <= 1'b0;
        end else begin
            run_f      <= run;
            hold_f     <= keep;
            kp_num_f   <= kp_num;
            ki_shift_f <= ki_shift;
            measured_f <= gain_valid;
            restart_f  <= swap || lock_lost;
            adjust_f   <= adjust;
            offset_f   <= perturb;
            preset_f   <= start_fine;
            band_f     <= band;
            update     <= run && !keep;
        end
    end

    // ------------------------------------------------------------ loop core
    // A loss of lock restarts the gear as a coarse swap does, so the loop
    // pulls back in at the high gains. The gain table's terms are built for
    // the gear as it stands after each edge, which is the gear of the next
    // update. update equals run_f && !hold_f, kept as a flop of its own so
    // the sampled row is picked through no further gate.

    foscholder_gear #(
        .STAGE_COUNT (GEAR_STAGE_COUNT)
    ) gear_control (
        .clk_ref   (clk_ref),
        .reset_n   (reset_n),
        .run       (run_f),
        .restart   (restart_f),
        .near_zero (near_zero),
        .high_gear (high_gear),
        .low_gear  (low_gear),
        .high_next (high_next),
        .low_next  (low_next)
    );

    foscholder_gain_table #(
        .KP_NUM             (KP_NUM),
        .KI_SHIFT           (KI_SHIFT),
        .HIGH_KP_COLD       (HIGH_KP_COLD),
        .HIGH_KI_SHIFT_COLD (HIGH_KI_SHIFT_COLD),
        .HIGH_KP            (HIGH_KP),
        .HIGH_KI_SHIFT      (HIGH_KI_SHIFT),
        .LOW_KP             (LOW_KP),
        .LOW_KI_SHIFT       (LOW_KI_SHIFT),
        .SAT_KP             (SAT_KP),
        .SAT_KI_SHIFT       (SAT_KI_SHIFT),
        .SAT_STEP           (SAT_STEP)
    ) gain_table (
        .clk_ref            (clk_ref),
        .reset_n            (reset_n),
        .kp_num             (kp_num_f),
        .ki_shift           (ki_shift_f),
        .measured           (measured_f),
        .adjust             (adjust_f),
        .offset             (offset_f),
        .high_next          (high_next),
        .low_next           (low_next),
        .select             (tdc_select),
        .update             (update),
        .integral_base      (integral_base),
        .output_base        (output_base),
        .integral_term      (integral_term),
        .proportional_term  (proportional_term),
        .proportional_carry (proportional_carry)
    );

    foscholder_loop_filter loop_filter (
        .clk_ref       (clk_ref),
        .reset_n       (reset_n),
        .run           (run_f),
        .hold          (hold_f),
        .preset        (preset_f),
        .integral_base (integral_base),
        .integral_term (integral_term),
        .integrator    (integrator)
    );

    foscholder_sigma_delta sigma_delta (
        .clk_ref          (clk_ref),
        .reset_n          (reset_n),
        .value            (integrator),
        .row_base         (update ? output_base : 21'd0),
        .row_integral     (integral_term),
        .row_proportional (proportional_term),
        .row_carry        (proportional_carry),
        .total_integer    (fine_total),
        .code             (fine_code)
    );

    // ------------------------------------------------------------ rising-edge copies
    // Lock detection, drift tracking, the gain measurement and the registers
    // read the core through these flops, so their own sums get a full cycle.

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            integrator_r <= '0;
            code_r       <= '0;
            high_gear_r  <= 1'b1;
            low_gear_r   <= 1'b0;
        end else begin
            integrator_r <= integrator;
            code_r       <= fine_code;
            high_gear_r  <= high_gear;
            low_gear_r   <= low_gear;
        end
    end

    assign normal_gear = !high_gear_r && !low_gear_r;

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
        .code       (code_r),
        .integrator (integrator_r),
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
        .integrator  (integrator_r),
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
    // The coarse lines follow band_f, so a swap moves them on the falling
    // edge that brings in its fine adjust.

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
        .clk_ref    (clk_ref),
        .reset_n    (reset_n),
        .band       (band_f),
        .fine_total (fine_total),
        .tail_code  (tail_code),
        .coarse_th  (coarse_th),
        .fine_seg   (fine_seg),
        .tail       (tail)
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
