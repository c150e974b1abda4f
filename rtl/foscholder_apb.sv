// ----------------------------------------------------------------------------
// foscholder_apb.sv -- APB register block of the controller
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_apb #(
    parameter int ENABLE          = 1,
    parameter int PRESET_MODE     = 0,
    parameter int DITHER_EN       = 1,
    parameter int GAIN_MEASURE    = 1,
    parameter int DRIFT_TRACK     = 1,
    parameter int PRESET_BAND     = 16,
    parameter int PRESET_FINE     = 32,
    parameter int PRESET_FRACTION = 0,
    parameter int PRESET_TAIL     = 14,
    parameter int LOCK_COUNT      = 64,
    parameter int KP_NUM          = 21,
    parameter int KI_SHIFT        = 9,
    parameter int COARSE_RATIO    = 375,   // 23.4 LSB in 1/16 LSB, dco bench at tt and 27 C
    parameter int FINE_PER_COUNT  = 123    // 7.7 LSB in 1/16 LSB
) (
    input  logic        clk_ref,
    input  logic        reset_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,

    input  logic        lock,
    input  logic        run,
    input  logic        gain_valid,
    input  logic        measuring,
    input  logic        step_valid,
    input  logic        high_gear,
    input  logic        low_gear,
    input  logic [3:0]  state,
    input  logic [4:0]  band,
    input  logic [5:0]  fine_code,
    input  logic [4:0]  tail_code,
    input  logic [17:0] integrator,
    input  logic [11:0] gain,
    input  logic [9:0]  step,
    input  logic [11:0] last_count,
    input  logic [11:0] chosen_count,

    input  logic        set_band_fail,
    input  logic        set_cal_fail,
    input  logic        set_gain_fail,
    input  logic        set_lock_lost,
    input  logic        set_drift_limit,
    input  logic        set_step_reject,

    input  logic        load_gains,
    input  logic [6:0]  measured_kp_num,
    input  logic [3:0]  measured_ki_shift,

    output logic        enable,
    output logic        preset_mode,
    output logic        standby,
    output logic        dither_en,
    output logic        measure_en,
    output logic        track_en,
    output logic [4:0]  preset_band,
    output logic [5:0]  preset_fine,
    output logic [4:0]  preset_tail,
    output logic [11:0] preset_fraction,
    output logic [7:0]  lock_count,
    output logic [6:0]  kp_num,
    output logic [3:0]  ki_shift,
    output logic [9:0]  ratio,
    output logic [7:0]  fine_per_count,
    output logic [6:0]  flags
);

    // ------------------------------------------------------------ register map
    //                                 address      access  fields
    localparam logic [5:0] CONTROL    = 6'h00;   // rw   [0] enable [1] preset mode [2] standby
                                                 //      [3] dither [4] gain measure [5] drift track
    localparam logic [5:0] STATUS     = 6'h04;   // ro   [0] lock [1] run [2] gain valid [3] step valid
                                                 //      [4] low gear [5] high gear [6] measuring
                                                 //      [11:8] state
    localparam logic [5:0] FLAGS      = 6'h08;   // w1c  [0] band fail [1] cal fail [2] gain fail
                                                 //      [3] lock lost [4] drift limit [5] step reject
                                                 //      [6] bad write
    localparam logic [5:0] PRESET     = 6'h0c;   // rw   [4:0] band [13:8] fine [20:16] tail
    localparam logic [5:0] FRACTION   = 6'h10;   // rw   [11:0] fine fraction, 2^-12 LSB
    localparam logic [5:0] LOCK_CNT   = 6'h14;   // rw   [7:0] lock count, 1 to 255
    localparam logic [5:0] GAINS      = 6'h18;   // rw   [6:0] Kp in 1/64, 1 to 127 [11:8] Ki shift, 4 to 11
    localparam logic [5:0] RATIO      = 6'h1c;   // rw   [9:0] coarse step, 128 to 767 [23:16] fine a count, 1 to 255
    localparam logic [5:0] CODES      = 6'h20;   // ro   [4:0] band [13:8] fine [20:16] tail
    localparam logic [5:0] INTEGRATOR = 6'h24;   // ro   [17:0] integrator, 2^-12 LSB
    localparam logic [5:0] LOOP_GAIN  = 6'h28;   // ro   [11:0] measured K, 2^-9 codes a cycle per LSB
    localparam logic [5:0] STEP       = 6'h2c;   // ro   [9:0] learned coarse step, 1/16 LSB
    localparam logic [5:0] BAND_COUNT = 6'h30;   // ro   [11:0] last window [27:16] selected band

    localparam logic [31:0] CONTROL_BITS  = 32'h0000_003f;
    localparam logic [31:0] FLAGS_BITS    = 32'h0000_007f;
    localparam logic [31:0] PRESET_BITS   = 32'h001f_3f1f;
    localparam logic [31:0] FRACTION_BITS = 32'h0000_0fff;
    localparam logic [31:0] LOCK_BITS     = 32'h0000_00ff;
    localparam logic [31:0] GAINS_BITS    = 32'h0000_0f7f;
    localparam logic [31:0] RATIO_BITS    = 32'h00ff_03ff;

    logic        write;
    logic        legal;
    logic        reserved_clear;
    logic [9:0]  write_low;
    logic [7:0]  write_count;
    logic [6:0]  write_kp;
    logic [3:0]  write_shift;
    logic [7:0]  write_high;
    logic [31:0] control_word;
    logic [6:0]  flags_set;
    logic [6:0]  flags_clear;

    assign pready = 1'b1;
    assign write  = psel && penable && pwrite;

    // ------------------------------------------------------------ write check
    // An illegal write changes nothing and raises the bad write flag.

    assign write_low   = pwdata[9:0];
    assign write_count = pwdata[7:0];
    assign write_kp    = pwdata[6:0];
    assign write_shift = pwdata[11:8];
    assign write_high  = pwdata[23:16];

    always_comb begin
        case (paddr)
            CONTROL:  reserved_clear = (pwdata & ~CONTROL_BITS) == '0;
            FLAGS:    reserved_clear = (pwdata & ~FLAGS_BITS) == '0;
            PRESET:   reserved_clear = (pwdata & ~PRESET_BITS) == '0;
            FRACTION: reserved_clear = (pwdata & ~FRACTION_BITS) == '0;
            LOCK_CNT: reserved_clear = (pwdata & ~LOCK_BITS) == '0;
            GAINS:    reserved_clear = (pwdata & ~GAINS_BITS) == '0;
            RATIO:    reserved_clear = (pwdata & ~RATIO_BITS) == '0;
            default:  reserved_clear = 1'b0;
        endcase

        case (paddr)
            LOCK_CNT: legal = reserved_clear && write_count != 8'd0;
            GAINS:    legal = reserved_clear && write_kp != 7'd0
                              && write_shift >= 4'd4 && write_shift <= 4'd11;
            RATIO:    legal = reserved_clear && write_low >= 10'd128 && write_low <= 10'd767
                              && write_high != 8'd0;
            default:  legal = reserved_clear;
        endcase
    end

    // ------------------------------------------------------------ registers

    assign control_word = {26'd0, track_en, measure_en, dither_en, standby, preset_mode, enable};
    assign flags_set    = {write && !legal, set_step_reject, set_drift_limit, set_lock_lost,
                           set_gain_fail, set_cal_fail, set_band_fail};
    assign flags_clear  = (write && legal && paddr == FLAGS) ? pwdata[6:0] : 7'd0;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            {track_en, measure_en, dither_en, standby, preset_mode, enable}
                            <= {DRIFT_TRACK != 0, GAIN_MEASURE != 0, DITHER_EN != 0, 1'b0,
                                PRESET_MODE != 0, ENABLE != 0};
            preset_band     <= 5'(PRESET_BAND);
            preset_fine     <= 6'(PRESET_FINE);
            preset_tail     <= 5'(PRESET_TAIL);
            preset_fraction <= 12'(PRESET_FRACTION);
            lock_count      <= 8'(LOCK_COUNT);
            kp_num          <= 7'(KP_NUM);
            ki_shift        <= 4'(KI_SHIFT);
            ratio           <= 10'(COARSE_RATIO);
            fine_per_count  <= 8'(FINE_PER_COUNT);
            flags           <= '0;
        end else begin
            flags <= (flags & ~flags_clear) | flags_set;

            if (load_gains) begin
                kp_num   <= measured_kp_num;
                ki_shift <= measured_ki_shift;
            end

            if (write && legal)
                case (paddr)
                    CONTROL: {track_en, measure_en, dither_en, standby, preset_mode, enable} <= pwdata[5:0];
                    PRESET: begin
                        preset_band <= pwdata[4:0];
                        preset_fine <= pwdata[13:8];
                        preset_tail <= pwdata[20:16];
                    end
                    FRACTION: preset_fraction <= pwdata[11:0];
                    LOCK_CNT: lock_count <= pwdata[7:0];
                    GAINS: begin
                        kp_num   <= pwdata[6:0];
                        ki_shift <= pwdata[11:8];
                    end
                    RATIO: begin
                        ratio          <= pwdata[9:0];
                        fine_per_count <= pwdata[23:16];
                    end
                    default: ;
                endcase
        end
    end

    // ------------------------------------------------------------ read

    always_comb begin
        prdata = '0;
        if (psel)
            case (paddr)
                CONTROL:    prdata = control_word;
                STATUS:     prdata = {20'd0, state, 1'b0, measuring, high_gear, low_gear, step_valid, gain_valid,
                                      run, lock};
                FLAGS:      prdata = {25'd0, flags};
                PRESET:     prdata = {11'd0, preset_tail, 2'd0, preset_fine, 3'd0, preset_band};
                FRACTION:   prdata = {20'd0, preset_fraction};
                LOCK_CNT:   prdata = {24'd0, lock_count};
                GAINS:      prdata = {20'd0, ki_shift, 1'b0, kp_num};
                RATIO:      prdata = {8'd0, fine_per_count, 6'd0, ratio};
                CODES:      prdata = {11'd0, tail_code, 2'd0, fine_code, 3'd0, band};
                INTEGRATOR: prdata = {14'd0, integrator};
                LOOP_GAIN:  prdata = {20'd0, gain};
                STEP:       prdata = {22'd0, step};
                BAND_COUNT: prdata = {4'd0, chosen_count, 4'd0, last_count};
                default:    prdata = '0;
            endcase
    end

endmodule
