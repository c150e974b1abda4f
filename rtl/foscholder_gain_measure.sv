// ----------------------------------------------------------------------------
// foscholder_gain_measure.sv -- loop gain by phase-offset correlation
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_gain_measure #(
    parameter int MEASURE_CYCLES = 32768,  // N, a power of two up to 65,536
    parameter int KP_TARGET      = 2620,   // K x Kp in 2^-15
    parameter int GAIN_NOMINAL   = 155,    // gain at which Ki stays 2^-KI_SHIFT
    parameter int KP_NUM         = 21,     // Kp in 1/64 until a gain is loaded
    parameter int KI_SHIFT       = 9       // Ki as 2^-KI_SHIFT until a gain is loaded
) (
    input  logic              clk_ref,
    input  logic              reset_n,
    input  logic              clear,
    input  logic              run,
    input  logic              enable,
    input  logic              lock,
    input  logic              normal_gear,
    input  logic signed [5:0] error_half,
    input  logic [1:0]        dither,        // dither of the word behind error_half
    output logic signed [1:0] perturb,       // half fine LSB, into the sigma-delta
    output logic              active,
    output logic [11:0]       gain,          // K in 2^-9 codes a cycle per LSB
    output logic              gain_valid,
    output logic              gain_fail,
    output logic              load,
    output logic [6:0]        kp_num,
    output logic [3:0]        ki_shift
);

    typedef enum logic [1:0] {IDLE, MEASURE, ROUND, SCALE} state_t;

    // S sums (2e + d) x (s[k-3] + s[k-4]) over N cycles, s = 2b - 1, and
    // reads K N, so K in 2^-9 is S x 2^9 / N, a right shift rounded to
    // nearest with halves up. A gain below GAIN_FLOOR fails the measurement.
    // It is the smallest gain whose Kp fits 7 bits, and it also rejects the
    // few units that the dither alone leaves in S when the TDC is stuck
    // (from 16,384 cycles on). S closes at LAST, when the last sign has met
    // its word in signs[4] too, so that a constant error cancels exactly.
    localparam int HALF_BITS  = $clog2(MEASURE_CYCLES) - 1;
    localparam int COUNT_BITS = HALF_BITS + 2;
    localparam int SUM_BITS   = $clog2(42 * MEASURE_CYCLES + 1) + 1;
    localparam int SHIFT      = HALF_BITS - 8;
    localparam int HALF       = (SHIFT > 0) ? 1 << (SHIFT - 1) : 0;
    localparam int HALF_BIT   = (SHIFT > 0) ? SHIFT - 1 : 0;
    localparam int LAST       = MEASURE_CYCLES + 4;
    localparam int GAIN_FLOOR = (2 * KP_TARGET + 254) / 255;

    localparam logic [SUM_BITS:0] FLOOR_SUM = (SUM_BITS + 1)'((GAIN_FLOOR << SHIFT) - HALF);

    localparam logic [14:0] SEED = 15'h2d71;

    localparam int UP_ONE   = GAIN_NOMINAL * 181 / 128;
    localparam int UP_TWO   = GAIN_NOMINAL * 181 / 64;
    localparam int DOWN_ONE = GAIN_NOMINAL * 128 / 181;
    localparam int DOWN_TWO = GAIN_NOMINAL * 64 / 181;

    initial begin
        if (MEASURE_CYCLES < 512 || MEASURE_CYCLES > 65536
                || (MEASURE_CYCLES & (MEASURE_CYCLES - 1)) != 0)
            $fatal(1, "MEASURE_CYCLES must be a power of two from 512 to 65536");
        if (KP_TARGET <= 0 || KP_TARGET >= (1 << 14) - 2048)
            $fatal(1, "KP_TARGET does not fit the 14-bit remainder");
        if (GAIN_NOMINAL <= 0 || GAIN_NOMINAL >= (1 << 12))
            $fatal(1, "GAIN_NOMINAL is not a 12-bit gain");
    end

    state_t                       state;
    logic                         tried;
    logic [COUNT_BITS-1:0]        count;
    logic [14:0]                  lfsr;
    logic                         window;
    logic                         offset_bit;
    logic                         offset_last;
    logic signed [1:0]            sign;
    logic [4:0][1:0]              signs;
    logic signed [2:0]            sign_pair;
    logic signed [5:0]            error_last;
    logic [1:0]                   dither_last;
    logic signed [SUM_BITS-1:0]   error_wide;
    logic signed [SUM_BITS-1:0]   dither_wide;
    logic signed [SUM_BITS-1:0]   quarters;
    logic signed [SUM_BITS-1:0]   sum;
    logic signed [SUM_BITS-1:0]   magnitude;
    logic                         subtract;
    logic [SUM_BITS-1:0]          addend;
    logic signed [SUM_BITS-1:0]   sum_next;
    logic                         round_up;
    logic [11:0]                  rounded;
    logic [10:0]                  rounded_half;
    logic [SUM_BITS:0]            floor_margin;
    logic [11:0]                  divisor;
    logic [13:0]                  remainder;
    logic [14:0]                  difference;
    logic [6:0]                   quotient;
    logic signed [5:0]            shift_sum;

    // ------------------------------------------------------------ phase offset
    // One bit b a cycle for the first N cycles, 0 outside them. The second
    // half restarts the LFSR and inverts its bit, so the N signs 2b - 1 sum
    // to zero and a constant error (an offset, or a stuck TDC) adds nothing
    // to S. The sigma-delta's sum moves by half an LSB times b[n] - b[n-1],
    // so the DCO phase only toggles between 0 and half an LSB period and
    // never walks. The cycle after the last bit returns it to 0.

    assign active     = (state != IDLE);
    assign window     = (state == MEASURE) && !count[COUNT_BITS-1];
    assign offset_bit = window && (lfsr[14] ^ count[HALF_BITS]);
    assign sign       = !window ? 2'sd0 : offset_bit ? 2'sd1 : -2'sd1;

    always_comb begin
        case ({state == MEASURE, offset_bit, offset_last})
            3'b110:  perturb = 2'sd1;
            3'b101:  perturb = -2'sd1;
            default: perturb = 2'sd0;
        endcase
    end

    // ------------------------------------------------------------ correlation
    // The step b[n] - b[n-1] of cycle n reaches the fine code on the falling
    // edge of cycle n + 2, so half of its phase lands on feedback edge n + 3
    // and half on n + 4. The error of edge k is registered on edge k + 1 and
    // pairs with the signs of cycles k - 3 and k - 4, signs[3] and signs[4],
    // and the product joins S on edge k + 2. Each dither unit lowers the
    // code by about a quarter step, so 2e + d is the error in quarter steps
    // with the dither's known share added back.

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            error_last  <= '0;
            dither_last <= '0;
        end else begin
            error_last  <= error_half;
            dither_last <= dither;
        end
    end

    assign error_wide  = SUM_BITS'(error_last);
    assign dither_wide = SUM_BITS'(dither_last);
    assign quarters    = (error_wide <<< 1) + dither_wide;

    assign sign_pair = 3'($signed(signs[3])) + 3'($signed(signs[4]));

    always_comb begin
        case (sign_pair)
            3'sd2, -3'sd2: magnitude = quarters <<< 1;
            3'sd1, -3'sd1: magnitude = quarters;
            default:       magnitude = '0;
        endcase
    end

    // A negative pair subtracts, as the complement and a carry
    assign subtract = sign_pair < 0;
    assign addend   = subtract ? ~magnitude : magnitude;

    foscholder_adder #(
        .WIDTH (SUM_BITS)
    ) sum_adder (
        .a        (sum),
        .b        (addend),
        .carry_in (subtract),
        .sum      (sum_next)
    );

    // ------------------------------------------------------------ rounding
    // (S + HALF) >>> SHIFT adds bit SHIFT - 1 of S as a carry, so the gain,
    // its half and the floor check each come from S in one sum.

    assign round_up     = (SHIFT > 0) ? sum[HALF_BIT] : 1'b0;
    assign rounded      = sum[SHIFT +: 12] + 12'(round_up);
    assign rounded_half = sum[SHIFT + 1 +: 11] + 11'(sum[SHIFT] && round_up);
    assign floor_margin = {sum[SUM_BITS-1], sum} - FLOOR_SUM;

    // ------------------------------------------------------------ scaling
    // Kp = round(KP_TARGET / K) by repeated subtraction, at most 127 cycles.
    // Ki moves by the power of two nearest the change of K.

    foscholder_adder #(
        .WIDTH (15)
    ) scale_adder (
        .a        ({1'b0, remainder}),
        .b        (~{3'd0, divisor}),
        .carry_in (1'b1),
        .sum      (difference)
    );

    always_comb begin
        shift_sum = 6'(KI_SHIFT);
        if (divisor >= 12'(UP_ONE))   shift_sum = shift_sum + 6'sd1;
        if (divisor >= 12'(UP_TWO))   shift_sum = shift_sum + 6'sd1;
        if (divisor <  12'(DOWN_ONE)) shift_sum = shift_sum - 6'sd1;
        if (divisor <  12'(DOWN_TWO)) shift_sum = shift_sum - 6'sd1;
        if (shift_sum < 6'sd4)
            shift_sum = 6'sd4;
        else if (shift_sum > 6'sd11)
            shift_sum = 6'sd11;
    end

    // ------------------------------------------------------------ sequence

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            state       <= IDLE;
            tried       <= 1'b0;
            count       <= '0;
            lfsr        <= SEED;
            offset_last <= 1'b0;
            signs       <= '0;
            sum         <= '0;
            divisor     <= '0;
            remainder   <= '0;
            quotient    <= '0;
            gain        <= '0;
            gain_valid  <= 1'b0;
            gain_fail   <= 1'b0;
            load        <= 1'b0;
            kp_num      <= 7'(KP_NUM);
            ki_shift    <= 4'(KI_SHIFT);
        end else begin
            gain_fail <= 1'b0;
            load      <= 1'b0;

            if (clear) begin
                state      <= IDLE;
                tried      <= 1'b0;
                gain_valid <= 1'b0;
            end else if (!run || !lock) begin
                state     <= IDLE;
                tried     <= 1'b0;
                gain_fail <= run && (state != IDLE);
            end else begin
                case (state)
                    IDLE: begin
                        if (enable && normal_gear && !gain_valid && !tried) begin
                            state       <= MEASURE;
                            tried       <= 1'b1;
                            count       <= '0;
                            lfsr        <= SEED;
                            offset_last <= 1'b0;
                            signs       <= '0;
                            sum         <= '0;
                        end
                    end

                    MEASURE: begin
                        sum         <= sum_next;
                        signs       <= {signs[3:0], sign};
                        offset_last <= offset_bit;
                        count       <= count + 1'b1;

                        // x^15 + x^14 + 1
                        if (count == COUNT_BITS'(MEASURE_CYCLES / 2 - 1))
                            lfsr <= SEED;
                        else
                            lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};

                        if (count == COUNT_BITS'(LAST))
                            state <= ROUND;
                    end

                    // The rounding reads the registered sum, a cycle after
                    // its last product
                    ROUND: begin
                        if (!floor_margin[SUM_BITS]) begin
                            state     <= SCALE;
                            divisor   <= rounded;
                            remainder <= 14'(KP_TARGET) + 14'(rounded_half);
                            quotient  <= '0;
                        end else begin
                            state     <= IDLE;
                            gain_fail <= 1'b1;
                        end
                    end

                    SCALE: begin
                        if (!difference[14] && quotient != 7'd127) begin
                            remainder <= difference[13:0];
                            quotient  <= quotient + 7'd1;
                        end else begin
                            state      <= IDLE;
                            gain       <= divisor;
                            gain_valid <= 1'b1;
                            load       <= 1'b1;
                            kp_num     <= (quotient == 7'd0) ? 7'd1 : quotient;
                            ki_shift   <= 4'(shift_sum);
                        end
                    end
                endcase
            end
        end
    end

endmodule
