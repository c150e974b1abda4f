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

    localparam int ROW_BITS = 21;
    localparam int FRACTION = 12;
    localparam int KP_SHIFT = FRACTION - 7;

    function automatic bit factor_legal(input int factor);
        return factor == 1 || factor == 2 || factor == 3 || factor == 4 || factor == 6
            || factor == 8;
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
    // The table's own inputs: each row's Kp term at the gear's factor, the
    // gear's Ki shift as one-hot and thermometer lines, the saturated rows'
    // integral terms, the adjust and the offset. The gear is taken from its
    // next state, so these registers change with the gear register and the
    // update picks a row from registers alone.

    localparam int COLD_SHIFT = (FRACTION - 1 - KI_SHIFT + HIGH_KI_SHIFT_COLD) % 16;
    localparam int SAT_SHIFT  = (FRACTION - 1 - KI_SHIFT + SAT_KI_SHIFT) % 16;

    logic [8:0][ROW_BITS-1:0] kp_row;
    logic [15:0]              ki_at;
    logic [15:0]              ki_from;
    logic [1:0][ROW_BITS-1:0] integral_saturated;

    logic       high_pick;
    logic       cold_pick;
    logic       low_pick;
    logic [3:0] ki_gear_next;
    logic [3:0] ki_saturated_next;

    assign high_pick = high_next && measured_p;
    assign cold_pick = high_next && !measured_p;
    assign low_pick  = !high_next && low_next;

    assign ki_gear_next = high_pick ? 4'(FRACTION - 1 + HIGH_KI_SHIFT) - ki_shift_p
                        : cold_pick ? 4'(FRACTION - 1 + HIGH_KI_SHIFT_COLD) - ki_shift_p
                        : low_pick  ? 4'(FRACTION - 1 + LOW_KI_SHIFT) - ki_shift_p
                        :             4'(FRACTION - 1) - ki_shift_p;
    assign ki_saturated_next = 4'(FRACTION - 1 + SAT_KI_SHIFT) - ki_shift_p;

    // Kp term of row q, kp_num x |2q - 7| x gear factor in 2^-12 LSB
    function automatic logic [ROW_BITS-1:0] kp_value(input logic [6:0] kp, input int q,
                                                    input int factor);
        int magnitude;
        magnitude = (q < 4) ? 7 - 2 * q : 2 * q - 7;
        return (ROW_BITS'(kp) * ROW_BITS'(magnitude * factor)) << KP_SHIFT;
    endfunction

    always_ff @(negedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            for (int q = 0; q < 9; q++)
                kp_row[q] <= kp_value(7'(KP_NUM), q, (q == 0 || q == 8) ? SAT_KP : HIGH_KP_COLD);
            ki_at         <= 16'd1 << COLD_SHIFT;
            ki_from       <= 16'hffff << COLD_SHIFT;
            integral_saturated[0] <= integral_value(7, 1'b1, SAT_STEP, SAT_SHIFT);
            integral_saturated[1] <= integral_value(9, 1'b0, SAT_STEP, SAT_SHIFT);
            integral_base <= '0;
            output_base   <= '0;
        end else begin
            for (int q = 0; q < 9; q++)
                kp_row[q] <= (q == 0 || q == 8) ? kp_value(kp_num_p, q, SAT_KP)
                           : high_pick          ? kp_value(kp_num_p, q, HIGH_KP)
                           : cold_pick          ? kp_value(kp_num_p, q, HIGH_KP_COLD)
                           : low_pick           ? kp_value(kp_num_p, q, LOW_KP)
                           :                      kp_value(kp_num_p, q, 1);
            ki_at         <= 16'd1 << ki_gear_next;
            ki_from       <= 16'hffff << ki_gear_next;
            for (int amount = 0; amount < 16; amount++)
                if (ki_saturated_next == 4'(amount)) begin
                    integral_saturated[0] <= integral_value(7, 1'b1, SAT_STEP, amount);
                    integral_saturated[1] <= integral_value(9, 1'b0, SAT_STEP, amount);
                end
            integral_base <= ROW_BITS'(adjust);
            output_base   <= ROW_BITS'(adjust) + (ROW_BITS'(offset) << (FRACTION - 1));
        end
    end

    // ------------------------------------------------------------ rows
    // A lagging feedback edge (positive error) means a slow DCO, and every
    // fine unit lowers the frequency, so both terms are subtracted. Each
    // row's terms hang on registers alone and are ready long before the
    // sample picks one. The integral term is formed exactly from the shift
    // lines, and a subtracted Kp term enters as its complement with the +1
    // as a carry.

    logic [8:0]                 picked;
    logic [8:0][ROW_BITS-1:0]   integral_of;
    logic [8:0][ROW_BITS-1:0]   proportional_of;

    assign picked = update ? select : 9'd0;

    for (genvar q = 0; q < 9; q++) begin : row
        localparam int MAGNITUDE = (q < 4) ? 7 - 2 * q : 2 * q - 7;
        localparam bit NEGATIVE  = (q < 4);
        localparam bit SATURATED = (q == 0) || (q == 8);

        // The integral term is the error magnitude shifted by the Ki shift
        // a, negated for a positive error. Bit j takes the 3-bit pattern's
        // bit j - a through the one-hot lines, and a negated term is all
        // ones from bit a + 3 up, which is one thermometer line.
        if (SATURATED) begin : saturated_row
            assign integral_of[q] = integral_saturated[q / 8];
        end else begin : gear_row
            localparam logic [2:0] PATTERN = NEGATIVE ? 3'(MAGNITUDE) : 3'(-MAGNITUDE);

            logic [ROW_BITS-1:0] integral;

            always_comb begin
                for (int bit_index = 0; bit_index < ROW_BITS; bit_index++) begin
                    if (NEGATIVE || bit_index < 3)
                        integral[bit_index] = 1'b0;
                    else if (bit_index - 3 >= 16)
                        integral[bit_index] = 1'b1;
                    else
                        integral[bit_index] = ki_from[bit_index - 3];
                    for (int place = 0; place < 3; place++)
                        if (PATTERN[place] && bit_index >= place && bit_index - place < 16)
                            integral[bit_index] = integral[bit_index] | ki_at[bit_index - place];
                end
            end

            assign integral_of[q] = integral;
        end

        assign proportional_of[q] = NEGATIVE ? kp_row[q] : ~kp_row[q];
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
