// ----------------------------------------------------------------------------
// foscholder_gain_measure.sv -- open-loop TDC gain and filter gain scaling
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_gain_measure #(
    parameter int EXCURSION_CYCLES = 2,      // N, cycles at each offset
    parameter int PAIRS            = 32,     // M, N x M must be 64
    parameter int SETTLE_CYCLES    = 8,      // closed cycles between pairs
    parameter int KP_TARGET        = 2687,   // K x Kp = 0.082 in 2^-15
    parameter int KP_NUM           = 21,     // design Kp in 1/64
    parameter int KI_SHIFT         = 9       // design Ki as 2^-KI_SHIFT
) (
    input  logic              clk_ref,
    input  logic              reset_n,
    input  logic              clear,
    input  logic              run,
    input  logic              enable,
    input  logic              lock,
    input  logic              normal_gear,
    input  logic              near_zero,
    input  logic              saturated,
    input  logic signed [5:0] error_half,
    output logic              hold,
    output logic signed [2:0] offset,
    output logic              active,
    output logic [11:0]       gain,          // K in 2^-9 codes a cycle per LSB
    output logic              gain_valid,
    output logic              gain_fail,
    output logic              load,
    output logic [6:0]        kp_num,
    output logic [3:0]        ki_shift
);

    typedef enum logic [1:0] {IDLE, SETTLE, EXCURSION, SCALE} state_t;

    // 2 e1 - e0 - e2 is 8 K N half steps a pair, so with N x M = 64 the sum
    // over M pairs is K in units of 2^-9.
    localparam int LAST          = 2 * EXCURSION_CYCLES + 2;
    localparam int NOMINAL       = KP_TARGET / KP_NUM;
    localparam int UP_ONE        = NOMINAL * 181 / 128;
    localparam int UP_TWO        = NOMINAL * 181 / 64;
    localparam int DOWN_ONE      = NOMINAL * 128 / 181;
    localparam int DOWN_TWO      = NOMINAL * 64 / 181;

    // A measurement gives up after 2 M attempts. Both counters can hold their
    // limits, so neither test rests on a wrap to zero.
    localparam int ATTEMPT_LIMIT = 2 * PAIRS;
    localparam int PAIR_BITS     = $clog2(PAIRS + 1);
    localparam int ATTEMPT_BITS  = $clog2(ATTEMPT_LIMIT + 1);

    initial begin
        if (EXCURSION_CYCLES * PAIRS != 64)
            $fatal(1, "EXCURSION_CYCLES x PAIRS must be 64");
    end

    state_t                  state;
    logic                    tried;
    logic [7:0]              count;
    logic [PAIR_BITS-1:0]    pairs;
    logic [PAIR_BITS-1:0]    pairs_next;
    logic [ATTEMPT_BITS-1:0] attempts;
    logic signed [5:0]       first_error;
    logic signed [5:0]       middle_error;
    logic                    middle_saturated;
    logic signed [13:0]      sum;
    logic signed [13:0]      pair_sum;
    logic signed [13:0]      sum_next;
    logic                    pair_valid;
    logic [13:0]             remainder;
    logic [6:0]              quotient;
    logic signed [5:0]       shift_sum;

    // ------------------------------------------------------------ excursion
    // count 1 to N holds the integrator plus 2 LSB, N+1 to 2N minus 2 LSB,
    // and the last two cycles at zero offset so the last reading sees the
    // whole minus step. Each code reaches the filter two edges after it is
    // set, so e0, e1 and e2 are read at 2, N+2 and 2N+2. The two intervals
    // then span N codes each, and an integrator offset cancels.

    assign hold   = (state == EXCURSION);
    assign active = (state != IDLE);

    always_comb begin
        if (state != EXCURSION)
            offset = 3'sd0;
        else if (count <= 8'(EXCURSION_CYCLES))
            offset = 3'sd2;
        else if (count <= 8'(2 * EXCURSION_CYCLES))
            offset = -3'sd2;
        else
            offset = 3'sd0;
    end

    assign pair_sum   = 14'(2 * middle_error) - 14'(first_error) - 14'(error_half);
    assign pair_valid = !middle_saturated && !saturated;
    assign sum_next   = pair_valid ? sum + pair_sum : sum;
    assign pairs_next = pairs + PAIR_BITS'(pair_valid);

    // ------------------------------------------------------------ scaling
    // Kp = round(KP_TARGET / K) by repeated subtraction, at most 127 cycles.
    // Ki moves by the power of two nearest the change of K.

    always_comb begin
        shift_sum = 6'(KI_SHIFT);
        if (sum >= 14'(UP_ONE))   shift_sum = shift_sum + 6'sd1;
        if (sum >= 14'(UP_TWO))   shift_sum = shift_sum + 6'sd1;
        if (sum <  14'(DOWN_ONE)) shift_sum = shift_sum - 6'sd1;
        if (sum <  14'(DOWN_TWO)) shift_sum = shift_sum - 6'sd1;
        if (shift_sum < 6'sd4)
            shift_sum = 6'sd4;
        else if (shift_sum > 6'sd11)
            shift_sum = 6'sd11;
    end

    // ------------------------------------------------------------ sequence

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            state            <= IDLE;
            tried            <= 1'b0;
            count            <= '0;
            pairs            <= '0;
            attempts         <= '0;
            first_error      <= '0;
            middle_error     <= '0;
            middle_saturated <= 1'b0;
            sum              <= '0;
            remainder        <= '0;
            quotient         <= '0;
            gain             <= '0;
            gain_valid       <= 1'b0;
            gain_fail        <= 1'b0;
            load             <= 1'b0;
            kp_num           <= 7'(KP_NUM);
            ki_shift         <= 4'(KI_SHIFT);
        end else begin
            gain_fail <= 1'b0;
            load      <= 1'b0;

            if (clear) begin
                state      <= IDLE;
                tried      <= 1'b0;
                gain_valid <= 1'b0;
            end else if (!run || !lock) begin
                state <= IDLE;
                tried <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        if (enable && normal_gear && !gain_valid && !tried) begin
                            state    <= SETTLE;
                            tried    <= 1'b1;
                            count    <= '0;
                            pairs    <= '0;
                            attempts <= '0;
                            sum      <= '0;
                        end
                    end

                    SETTLE: begin
                        if (count != 8'(SETTLE_CYCLES - 1)) begin
                            count <= count + 8'd1;
                        end else if (near_zero) begin
                            state <= EXCURSION;
                            count <= 8'd1;
                        end
                    end

                    EXCURSION: begin
                        count <= count + 8'd1;
                        if (count == 8'd2)
                            first_error <= error_half;
                        if (count == 8'(EXCURSION_CYCLES + 2)) begin
                            middle_error     <= error_half;
                            middle_saturated <= saturated;
                        end
                        if (count == 8'(LAST)) begin
                            sum      <= sum_next;
                            pairs    <= pairs_next;
                            attempts <= attempts + 1'b1;
                            count    <= '0;
                            if (pairs_next == PAIR_BITS'(PAIRS)) begin
                                if (sum_next > 0) begin
                                    state     <= SCALE;
                                    remainder <= 14'(KP_TARGET) + 14'(sum_next >>> 1);
                                    quotient  <= '0;
                                end else begin
                                    state     <= IDLE;
                                    gain_fail <= 1'b1;
                                end
                            end else if (attempts == ATTEMPT_BITS'(ATTEMPT_LIMIT - 1)) begin
                                state     <= IDLE;
                                gain_fail <= 1'b1;
                            end else begin
                                state <= SETTLE;
                            end
                        end
                    end

                    SCALE: begin
                        if (remainder >= 14'(sum) && quotient != 7'd127) begin
                            remainder <= remainder - 14'(sum);
                            quotient  <= quotient + 7'd1;
                        end else begin
                            state      <= IDLE;
                            gain       <= 12'(sum);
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
