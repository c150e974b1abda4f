// ----------------------------------------------------------------------------
// foscholder_gain_table.sv -- loop filter terms for the sampled TDC code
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
    input  logic               clk_ref,
    input  logic               reset_n,
    input  logic [6:0]         kp_num,              // Kp = kp_num / 64
    input  logic [3:0]         ki_shift,            // Ki = 2^-ki_shift, 4 to 11
    input  logic               measured,
    input  logic signed [18:0] adjust,              // 2^-12 LSB
    input  logic signed [1:0]  offset,              // half LSB
    input  logic               high_next,           // gear of the next update
    input  logic               low_next,
    input  logic [8:0]         select,              // one-hot TDC code of the last sample
    input  logic               update,
    output logic [20:0]        integral_base,       // signed, 2^-12 LSB
    output logic [20:0]        output_base,
    output logic [20:0]        integral_term,
    output logic [20:0]        proportional_term,
    output logic               proportional_carry
);

    // ------------------------------------------------------------ fixed point
    // Terms are added to the unsigned 6.12 integrator. The error is 2q - 7
    // half steps, so Kp = kp_num / 64 and Ki = 2^-ki_shift each carry one
    // halving. For code q the update adds
    //   integral row = adjust + integral_term
    //   output row   = adjust + offset / 2 + integral_term - Kp term
    // and the output row reaches the sum as output_base, integral_term,
    // proportional_term and proportional_carry.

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

    // Signed integral term of one row at one Ki shift, step included
    function automatic logic [ROW_BITS-1:0] integral_value(input int magnitude, input bit negative,
                                                          input int step, input int amount);
        logic [ROW_BITS-1:0] term;
        term = (ROW_BITS'(magnitude) << amount) + ROW_BITS'(step);
        return negative ? term : -term;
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

    logic [6:0] kp_num_p;
    logic [3:0] ki_shift_p;
    logic       measured_p;

    always_ff @(negedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            kp_num_p   <= 7'(KP_NUM);
            ki_shift_p <= 4'(KI_SHIFT);
            measured_p <= 1'b0;
        end else begin
            kp_num_p   <= kp_num;
            ki_shift_p <= ki_shift;
            measured_p <= measured;
        end
    end

    // ------------------------------------------------------------ stage T
    // The table's own inputs: the products of kp_num, the gear's choice of
    // Kp factor and its Ki shift, the saturated rows' Ki shift, the adjust
    // and the offset. The gear is taken from its next state, so these
    // registers change with the gear register and the update finds its
    // gains without a mux on the gear. Multiples that no row uses are left
    // for synthesis to remove.

    logic [MULTIPLES-1:0][MULTIPLE_BITS-1:0] multiple;
    logic                                    use_high;
    logic                                    use_cold;
    logic                                    use_low;
    logic                                    use_normal;
    logic [3:0]                              ki_gear;
    logic [3:0]                              ki_saturated;

    logic high_pick;
    logic cold_pick;
    logic low_pick;
    logic normal_pick;

    assign high_pick   = high_next && measured_p;
    assign cold_pick   = high_next && !measured_p;
    assign low_pick    = !high_next && low_next;
    assign normal_pick = !high_next && !low_next;

    always_ff @(negedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            for (int index = 0; index < MULTIPLES; index++)
                multiple[index] <= MULTIPLE_BITS'(KP_NUM * (2 * index + 1));
            use_high      <= 1'b0;
            use_cold      <= 1'b1;
            use_low       <= 1'b0;
            use_normal    <= 1'b0;
            ki_gear       <= 4'(FRACTION - 1 - KI_SHIFT + HIGH_KI_SHIFT_COLD);
            ki_saturated  <= 4'(FRACTION - 1 - KI_SHIFT + SAT_KI_SHIFT);
            integral_base <= '0;
            output_base   <= '0;
        end else begin
            for (int index = 0; index < MULTIPLES; index++)
                multiple[index] <= MULTIPLE_BITS'(kp_num_p) * MULTIPLE_BITS'(2 * index + 1);
            use_high      <= high_pick;
            use_cold      <= cold_pick;
            use_low       <= low_pick;
            use_normal    <= normal_pick;
            ki_gear       <= high_pick ? 4'(FRACTION - 1 + HIGH_KI_SHIFT) - ki_shift_p
                           : cold_pick ? 4'(FRACTION - 1 + HIGH_KI_SHIFT_COLD) - ki_shift_p
                           : low_pick  ? 4'(FRACTION - 1 + LOW_KI_SHIFT) - ki_shift_p
                           :             4'(FRACTION - 1) - ki_shift_p;
            ki_saturated  <= 4'(FRACTION - 1 + SAT_KI_SHIFT) - ki_shift_p;
            integral_base <= ROW_BITS'(adjust);
            output_base   <= ROW_BITS'(adjust) + (ROW_BITS'(offset) << (FRACTION - 1));
        end
    end

    // ------------------------------------------------------------ rows
    // A lagging feedback edge (positive error) means a slow DCO, and every
    // fine unit lowers the frequency, so both terms are subtracted. Each
    // row's terms hang on registers alone and are ready long before the
    // sample picks one. The integral term, step included, is a shifted
    // constant for each shift, so it is formed exactly, and a subtracted Kp
    // term enters as its complement with the +1 as a carry.

    logic [8:0]                 picked;
    logic [8:0][ROW_BITS-1:0]   integral_of;
    logic [8:0][ROW_BITS-1:0]   proportional_of;

    assign picked = update ? select : 9'd0;

    for (genvar q = 0; q < 9; q++) begin : row
        localparam int MAGNITUDE = (q < 4) ? 7 - 2 * q : 2 * q - 7;
        localparam bit NEGATIVE  = (q < 4);
        localparam bit SATURATED = (q == 0) || (q == 8);
        localparam int STEP      = SATURATED ? SAT_STEP : 0;

        localparam int SAT_INDEX  = multiple_index(MAGNITUDE, SAT_KP);
        localparam int HIGH_INDEX = multiple_index(MAGNITUDE, HIGH_KP);
        localparam int COLD_INDEX = multiple_index(MAGNITUDE, HIGH_KP_COLD);
        localparam int LOW_INDEX  = multiple_index(MAGNITUDE, LOW_KP);
        localparam int NORM_INDEX = multiple_index(MAGNITUDE, 1);

        logic [ROW_BITS-1:0] kp_saturated;
        logic [ROW_BITS-1:0] kp_high;
        logic [ROW_BITS-1:0] kp_cold;
        logic [ROW_BITS-1:0] kp_low;
        logic [ROW_BITS-1:0] kp_normal;
        logic [ROW_BITS-1:0] kp_term;
        logic [3:0]          ki_amount;

        assign kp_saturated = ROW_BITS'(multiple[SAT_INDEX]) << (multiple_shift(SAT_KP) + KP_SHIFT);
        assign kp_high      = ROW_BITS'(multiple[HIGH_INDEX]) << (multiple_shift(HIGH_KP) + KP_SHIFT);
        assign kp_cold      = ROW_BITS'(multiple[COLD_INDEX])
                              << (multiple_shift(HIGH_KP_COLD) + KP_SHIFT);
        assign kp_low       = ROW_BITS'(multiple[LOW_INDEX]) << (multiple_shift(LOW_KP) + KP_SHIFT);
        assign kp_normal    = ROW_BITS'(multiple[NORM_INDEX]) << KP_SHIFT;

        // The gear's picks are one-hot, so its Kp term is an AND-OR
        always_comb begin
            if (SATURATED) begin
                kp_term   = kp_saturated;
                ki_amount = ki_saturated;
            end else begin
                kp_term   = ({ROW_BITS{use_high}} & kp_high) | ({ROW_BITS{use_cold}} & kp_cold)
                          | ({ROW_BITS{use_low}} & kp_low) | ({ROW_BITS{use_normal}} & kp_normal);
                ki_amount = ki_gear;
            end
        end

        // The integral term as a table of constants on the 4-bit shift
        always_comb begin
            integral_of[q] = '0;
            for (int amount = 0; amount < 16; amount++)
                if (ki_amount == 4'(amount))
                    integral_of[q] = integral_value(MAGNITUDE, NEGATIVE, STEP, amount);
        end

        assign proportional_of[q] = NEGATIVE ? kp_term : ~kp_term;
    end

    // ------------------------------------------------------------ select

    always_comb begin
        integral_term     = '0;
        proportional_term = '0;
        for (int q = 0; q < 9; q++) begin
            integral_term     = integral_term | ({ROW_BITS{picked[q]}} & integral_of[q]);
            proportional_term = proportional_term | ({ROW_BITS{picked[q]}} & proportional_of[q]);
        end
    end

    assign proportional_carry = |picked[8:4];

endmodule
