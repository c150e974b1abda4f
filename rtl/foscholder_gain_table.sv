// ----------------------------------------------------------------------------
// foscholder_gain_table.sv -- loop filter rows for the nine TDC codes
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_gain_table #(
    parameter int KP_NUM             = 21,
    parameter int KI_SHIFT           = 9,
    parameter int HIGH_KP_COLD       = 3,      // Kp x 3 in high gear on the preset Kp
    parameter int HIGH_KI_SHIFT_COLD = 3,      // Ki x 8
    parameter int HIGH_KP            = 4,      // Kp x 4 in high gear on a measured Kp
    parameter int HIGH_KI_SHIFT      = 4,      // Ki x 16
    parameter int LOW_KP             = 2,
    parameter int LOW_KI_SHIFT       = 2,
    parameter int SAT_KP             = 4,      // codes 0 and 8, in every gear
    parameter int SAT_KI_SHIFT       = 4,
    parameter int SAT_STEP           = 1024    // 1/4 LSB in 2^-12 LSB
) (
    input  logic                    clk_ref,
    input  logic                    reset_n,
    input  logic [6:0]              kp_num,          // Kp = kp_num / 64
    input  logic [3:0]              ki_shift,        // Ki = 2^-ki_shift, 4 to 11
    input  logic                    measured,
    input  logic                    high_gear,       // gear after this edge
    input  logic                    low_gear,
    input  logic signed [18:0]      adjust,          // 2^-12 LSB
    input  logic signed [1:0]       offset,          // half LSB
    output logic [8:0][20:0]        integral_rows,   // signed, 2^-12 LSB
    output logic [8:0][20:0]        output_rows
);

    // ------------------------------------------------------------ fixed point
    // Rows are added to the unsigned 6.12 integrator. The error is 2q - 7 half
    // steps, so Kp = kp_num / 64 and Ki = 2^-ki_shift each carry one halving.

    localparam int ROW_BITS      = 21;
    localparam int FRACTION      = 12;
    localparam int KP_SHIFT      = FRACTION - 7;
    localparam int MULTIPLES     = 14;            // kp_num x 1, 3, 5 ... 27
    localparam int MULTIPLE_BITS = 12;

    function automatic bit factor_legal(input int factor);
        return factor == 1 || factor == 2 || factor == 3 || factor == 4 || factor == 6
            || factor == 8;
    endfunction

    // kp_num x magnitude x factor is a stored odd multiple shifted left
    function automatic int multiple_index(input int magnitude, input int factor);
        return (factor % 3 == 0) ? (3 * magnitude - 1) / 2 : (magnitude - 1) / 2;
    endfunction

    function automatic int multiple_shift(input int factor);
        int power;
        power = (factor % 3 == 0) ? factor / 3 : factor;
        return $clog2(power);
    endfunction

    initial begin
        if (!factor_legal(HIGH_KP_COLD) || !factor_legal(HIGH_KP) || !factor_legal(LOW_KP)
                || !factor_legal(SAT_KP))
            $fatal(1, "Kp factors must be 1, 2, 3, 4, 6 or 8");
        if (HIGH_KI_SHIFT_COLD > 4 || HIGH_KI_SHIFT > 4 || LOW_KI_SHIFT > 4 || SAT_KI_SHIFT > 4
                || HIGH_KI_SHIFT_COLD < 0 || HIGH_KI_SHIFT < 0 || LOW_KI_SHIFT < 0
                || SAT_KI_SHIFT < 0)
            $fatal(1, "Ki shifts must lie from 0 to 4");
        if (KP_NUM < 1 || KP_NUM > 127 || KI_SHIFT < 4 || KI_SHIFT > 11)
            $fatal(1, "KP_NUM must lie from 1 to 127 and KI_SHIFT from 4 to 11");
        if (SAT_STEP < 0 || SAT_STEP >= (1 << FRACTION))
            $fatal(1, "SAT_STEP must lie below one LSB");
    end

    // ------------------------------------------------------------ stage P
    // The products and the Ki shifts of every gear, from the boundary
    // registers. Multiples that no row uses are left for synthesis to remove.

    logic [MULTIPLES-1:0][MULTIPLE_BITS-1:0] multiple;
    logic [3:0]                              ki_normal;
    logic [3:0]                              ki_low;
    logic [3:0]                              ki_cold;
    logic [3:0]                              ki_high;
    logic [3:0]                              ki_saturated;
    logic                                    measured_kp;

    always_ff @(negedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            for (int index = 0; index < MULTIPLES; index++)
                multiple[index] <= MULTIPLE_BITS'(KP_NUM * (2 * index + 1));
            ki_normal    <= 4'(FRACTION - 1 - KI_SHIFT);
            ki_low       <= 4'(FRACTION - 1 - KI_SHIFT + LOW_KI_SHIFT);
            ki_cold      <= 4'(FRACTION - 1 - KI_SHIFT + HIGH_KI_SHIFT_COLD);
            ki_high      <= 4'(FRACTION - 1 - KI_SHIFT + HIGH_KI_SHIFT);
            ki_saturated <= 4'(FRACTION - 1 - KI_SHIFT + SAT_KI_SHIFT);
            measured_kp  <= 1'b0;
        end else begin
            for (int index = 0; index < MULTIPLES; index++)
                multiple[index] <= MULTIPLE_BITS'(kp_num) * MULTIPLE_BITS'(2 * index + 1);
            ki_normal    <= 4'(FRACTION - 1) - ki_shift;
            ki_low       <= 4'(FRACTION - 1 + LOW_KI_SHIFT) - ki_shift;
            ki_cold      <= 4'(FRACTION - 1 + HIGH_KI_SHIFT_COLD) - ki_shift;
            ki_high      <= 4'(FRACTION - 1 + HIGH_KI_SHIFT) - ki_shift;
            ki_saturated <= 4'(FRACTION - 1 + SAT_KI_SHIFT) - ki_shift;
            measured_kp  <= measured;
        end
    end

    // ------------------------------------------------------------ gear select

    logic use_high;
    logic use_cold;
    logic use_low;

    assign use_high = high_gear && measured_kp;
    assign use_cold = high_gear && !measured_kp;
    assign use_low  = !high_gear && low_gear;

    // ------------------------------------------------------------ stage T
    // A lagging feedback edge (positive error) means a slow DCO, and every
    // fine unit lowers the frequency, so both terms are subtracted. The
    // adjust and the offset go into every row, so the update needs no adder
    // of its own for them. Each row is one carry-save level on the gear's
    // terms and one carry-propagate add, so the gear decision, which waits
    // for the sample, passes a single adder.

    function automatic logic [ROW_BITS-1:0] csa_sum(input logic [ROW_BITS-1:0] a, b, c);
        return a ^ b ^ c;
    endfunction

    function automatic logic [ROW_BITS-1:0] csa_carry(input logic [ROW_BITS-1:0] a, b, c);
        return {(a[ROW_BITS-2:0] & b[ROW_BITS-2:0]) | (a[ROW_BITS-2:0] & c[ROW_BITS-2:0])
                | (b[ROW_BITS-2:0] & c[ROW_BITS-2:0]), 1'b0};
    endfunction

    logic [ROW_BITS-1:0] adjust_wide;
    logic [ROW_BITS-1:0] output_base;

    assign adjust_wide = ROW_BITS'(adjust);
    assign output_base = adjust_wide + (ROW_BITS'(offset) << (FRACTION - 1));

    for (genvar q = 0; q < 9; q++) begin : row
        localparam int MAGNITUDE = (q < 4) ? 7 - 2 * q : 2 * q - 7;
        localparam bit NEGATIVE  = (q < 4);
        localparam bit SATURATED = (q == 0) || (q == 8);

        localparam int SAT_INDEX  = multiple_index(MAGNITUDE, SAT_KP);
        localparam int HIGH_INDEX = multiple_index(MAGNITUDE, HIGH_KP);
        localparam int COLD_INDEX = multiple_index(MAGNITUDE, HIGH_KP_COLD);
        localparam int LOW_INDEX  = multiple_index(MAGNITUDE, LOW_KP);
        localparam int NORM_INDEX = multiple_index(MAGNITUDE, 1);

        // A subtracted term enters as its complement, and its +1 joins the
        // step in one constant
        localparam int                  STEP              = SATURATED ? SAT_STEP : 0;
        localparam logic [ROW_BITS-1:0] INTEGRAL_CONSTANT = NEGATIVE ? ROW_BITS'(STEP)
                                                                     : ROW_BITS'(1 - STEP);
        localparam logic [ROW_BITS-1:0] OUTPUT_CONSTANT   = NEGATIVE ? ROW_BITS'(STEP)
                                                                     : ROW_BITS'(2 - STEP);

        logic [ROW_BITS-1:0] kp_saturated;
        logic [ROW_BITS-1:0] kp_high;
        logic [ROW_BITS-1:0] kp_cold;
        logic [ROW_BITS-1:0] kp_low;
        logic [ROW_BITS-1:0] kp_normal;
        logic [ROW_BITS-1:0] kp_term;
        logic [3:0]          ki_amount;
        logic [ROW_BITS-1:0] ki_term;
        logic [ROW_BITS-1:0] ki_signed;
        logic [ROW_BITS-1:0] kp_signed;
        logic [ROW_BITS-1:0] integral_sum;
        logic [ROW_BITS-1:0] integral_carry;
        logic [ROW_BITS-1:0] output_sum;
        logic [ROW_BITS-1:0] output_carry;
        logic [ROW_BITS-1:0] output_sum_2;
        logic [ROW_BITS-1:0] output_carry_2;

        assign kp_saturated = ROW_BITS'(multiple[SAT_INDEX]) << (multiple_shift(SAT_KP) + KP_SHIFT);
        assign kp_high      = ROW_BITS'(multiple[HIGH_INDEX]) << (multiple_shift(HIGH_KP) + KP_SHIFT);
        assign kp_cold      = ROW_BITS'(multiple[COLD_INDEX])
                              << (multiple_shift(HIGH_KP_COLD) + KP_SHIFT);
        assign kp_low       = ROW_BITS'(multiple[LOW_INDEX]) << (multiple_shift(LOW_KP) + KP_SHIFT);
        assign kp_normal    = ROW_BITS'(multiple[NORM_INDEX]) << KP_SHIFT;

        always_comb begin
            if (SATURATED) begin
                kp_term   = kp_saturated;
                ki_amount = ki_saturated;
            end else if (use_high) begin
                kp_term   = kp_high;
                ki_amount = ki_high;
            end else if (use_cold) begin
                kp_term   = kp_cold;
                ki_amount = ki_cold;
            end else if (use_low) begin
                kp_term   = kp_low;
                ki_amount = ki_low;
            end else begin
                kp_term   = kp_normal;
                ki_amount = ki_normal;
            end
            ki_term = ROW_BITS'(MAGNITUDE) << ki_amount;
        end

        assign ki_signed = NEGATIVE ? ki_term : ~ki_term;
        assign kp_signed = NEGATIVE ? kp_term : ~kp_term;

        // integral = adjust - ki - step, output = integral - kp + offset
        assign integral_sum   = csa_sum(adjust_wide, ki_signed, INTEGRAL_CONSTANT);
        assign integral_carry = csa_carry(adjust_wide, ki_signed, INTEGRAL_CONSTANT);
        assign output_sum     = csa_sum(output_base, ki_signed, kp_signed);
        assign output_carry   = csa_carry(output_base, ki_signed, kp_signed);
        assign output_sum_2   = csa_sum(output_sum, output_carry, OUTPUT_CONSTANT);
        assign output_carry_2 = csa_carry(output_sum, output_carry, OUTPUT_CONSTANT);

        always_ff @(negedge clk_ref or negedge reset_n) begin
            if (!reset_n) begin
                integral_rows[q] <= '0;
                output_rows[q]   <= '0;
            end else begin
                integral_rows[q] <= integral_sum + integral_carry;
                output_rows[q]   <= output_sum_2 + output_carry_2;
            end
        end
    end

endmodule
