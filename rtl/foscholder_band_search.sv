// ----------------------------------------------------------------------------
// foscholder_band_search.sv -- binary coarse band search on feedback counts
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_band_search #(
    parameter int COARSE_WINDOW = 128,   // reference cycles, bits 4 to 2
    parameter int FINE_WINDOW   = 512,   // reference cycles, bits 1, 0 and neighbours
    parameter int SETTLE        = 6,     // cycles before and after a window
    parameter int MISS_COUNT    = 4      // counts off target that fail
) (
    input  logic        clk_ref,
    input  logic        reset_n,
    input  logic        start,
    input  logic        stop,
    input  logic [11:0] count_fb,        // clk_fb domain, static late in DRAIN
    input  logic [7:0]  fine_per_count,  // 1/16 LSB a count of FINE_WINDOW
    output logic [4:0]  band,
    output logic        window,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [11:0] last_count,
    output logic [11:0] chosen_count,
    output logic [17:0] fine_preset
);

    typedef enum logic [1:0] {GAP, OPEN, DRAIN, DECIDE} phase_t;

    localparam logic [17:0]        MID_FINE   = 18'(32 << 12);
    localparam logic [13:0]        SUM_OFFSET = 14'(-2 * FINE_WINDOW);
    localparam logic signed [31:0] FULL       = 32'((1 << 18) - 1);

    phase_t             phase;
    logic [9:0]         timer;
    logic [2:0]         trial;
    logic [9:0]         window_cycles;
    logic [11:0]        target;
    logic               fast;
    logic [4:0]         bit_mask;
    logic [4:0]         decided;
    logic [4:0]         previous_band;
    logic [11:0]        previous_count;
    logic signed [12:0] error_now;
    logic signed [12:0] error_previous;
    logic signed [12:0] count_step;
    logic signed [13:0] count_sum;
    logic [13:0]        sum_early;
    logic [13:0]        sum_carry;
    logic               nearer;
    logic               as_near;
    logic               miss_now;
    logic               miss_previous;
    logic               take_now;
    logic [4:0]         chosen_band;
    logic [11:0]        chosen;
    logic               outward_up;
    logic               outward_open;
    logic signed [12:0] chosen_error;
    logic               chosen_miss;
    logic signed [12:0] drain_error;
    logic signed [16:0] product_low;
    logic signed [16:0] product_high;
    logic [23:0]        preset_middle;
    logic [23:0]        preset_high;
    logic [23:0]        preset_low;
    logic [23:0]        preset_partial;
    logic [23:0]        preset_carry;
    logic [23:0]        preset_upper;
    logic signed [31:0] preset_sum;

    initial begin
        if (SETTLE < 3)
            $fatal(1, "SETTLE must be 3 or more, for the count and the preset product");
    end

    // ------------------------------------------------------------ trial
    // Trials 0 to 4 set bits 4 to 0 in turn. Trial 5 counts the other band
    // of the pair that brackets the reference, and trial 6 the band beyond
    // the nearer of the two. A 128-cycle count is only good to about one
    // band, so a wrong bit 2, 3 or 4 can leave the best band one step
    // outside the pair.

    assign window_cycles = (trial < 3'd3) ? 10'(COARSE_WINDOW - 1) : 10'(FINE_WINDOW - 1);
    assign target        = (trial < 3'd3) ? 12'(COARSE_WINDOW) : 12'(FINE_WINDOW);
    assign fast          = count_fb >= target;
    assign bit_mask      = 5'b10000 >> trial;
    assign decided       = fast ? band : (band & ~bit_mask);

    // ------------------------------------------------------------ pair
    // More coarse units mean more capacitance and a lower frequency, so a
    // fast count keeps the trial bit.

    assign error_now      = $signed({1'b0, count_fb}) - $signed(13'(FINE_WINDOW));
    assign error_previous = $signed({1'b0, previous_count}) - $signed(13'(FINE_WINDOW));

    // With x and y the two errors, |x| < |y| exactly when x - y and x + y
    // are both nonzero and of opposite sign, which needs no absolute value.
    // Ties go to the lower band.
    foscholder_adder #(
        .WIDTH (13)
    ) step_adder (
        .a        ({1'b0, count_fb}),
        .b        (~{1'b0, previous_count}),
        .carry_in (1'b1),
        .sum      (count_step)
    );

    // count + previous - 2 FINE_WINDOW, the constant folded in a carry-save level
    assign sum_early  = {2'b0, count_fb} ^ {2'b0, previous_count} ^ SUM_OFFSET;
    assign sum_carry  = {({1'b0, count_fb} & {1'b0, previous_count})
                         | ({1'b0, count_fb} & SUM_OFFSET[12:0])
                         | ({1'b0, previous_count} & SUM_OFFSET[12:0]), 1'b0};

    foscholder_adder #(
        .WIDTH (14)
    ) sum_adder (
        .a        (sum_early),
        .b        (sum_carry),
        .carry_in (1'b0),
        .sum      (count_sum)
    );
    assign as_near    = (count_step == '0) || (count_sum == '0);
    assign nearer     = !as_near && (count_step[12] != count_sum[13]);
    assign take_now   = nearer || (as_near && band < previous_band);

    // A miss beyond MISS_COUNT, either way
    assign miss_now      = (count_fb > 12'(FINE_WINDOW + MISS_COUNT))
                        || (count_fb < 12'(FINE_WINDOW - MISS_COUNT));
    assign miss_previous = (previous_count > 12'(FINE_WINDOW + MISS_COUNT))
                        || (previous_count < 12'(FINE_WINDOW - MISS_COUNT));

    always_comb begin
        if (trial >= 3'd5 && !take_now) begin
            chosen_band  = previous_band;
            chosen       = previous_count;
            chosen_error = error_previous;
            chosen_miss  = miss_previous;
        end else begin
            chosen_band  = band;
            chosen       = count_fb;
            chosen_error = error_now;
            chosen_miss  = miss_now;
        end
    end

    // The outward band lies past the nearer band, away from the other one
    assign outward_up   = take_now ? (band > previous_band) : (previous_band > band);
    assign outward_open = outward_up ? (chosen_band != 5'd31) : (chosen_band != 5'd0);

    // ------------------------------------------------------------ fine preset
    // A fast count needs more fine capacitance, so the preset rises with it.
    // The error and then its product, in two halves of fine_per_count, are
    // registered on every DRAIN cycle, whose inputs stand still, and DECIDE
    // adds the halves. The count has passed its synchroniser two cycles into
    // DRAIN, well before the error's last edge.

    // MID_FINE has no bits below 12, so the sum above bit 8 is the sum in
    // full, formed in one carry-save level and one carry-propagate add
    assign preset_middle  = 24'(MID_FINE >> 8);
    assign preset_high    = 24'(product_high) << 4;
    assign preset_low     = 24'(product_low);
    assign preset_partial = preset_middle ^ preset_high ^ preset_low;
    assign preset_carry   = {(preset_middle[22:0] & preset_high[22:0])
                             | (preset_middle[22:0] & preset_low[22:0])
                             | (preset_high[22:0] & preset_low[22:0]), 1'b0};

    foscholder_adder #(
        .WIDTH (24)
    ) preset_adder (
        .a        (preset_partial),
        .b        (preset_carry),
        .carry_in (1'b0),
        .sum      (preset_upper)
    );

    assign preset_sum = {preset_upper, 8'd0};

    // ------------------------------------------------------------ sequence

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            phase          <= GAP;
            timer          <= '0;
            trial          <= '0;
            band           <= 5'd16;
            window         <= 1'b0;
            busy           <= 1'b0;
            done           <= 1'b0;
            fail           <= 1'b0;
            last_count     <= '0;
            chosen_count   <= '0;
            previous_band  <= '0;
            previous_count <= '0;
            drain_error    <= '0;
            product_low    <= '0;
            product_high   <= '0;
            fine_preset    <= MID_FINE;
        end else begin
            done <= 1'b0;

            if (stop) begin
                busy   <= 1'b0;
                window <= 1'b0;
            end else if (start) begin
                phase       <= GAP;
                timer       <= '0;
                trial       <= '0;
                band        <= 5'd16;
                window      <= 1'b0;
                busy        <= 1'b1;
                fail        <= 1'b0;
                fine_preset <= MID_FINE;
            end else if (busy) begin
                case (phase)
                    GAP: begin
                        timer <= timer + 10'd1;
                        if (timer == 10'(SETTLE - 1)) begin
                            phase  <= OPEN;
                            timer  <= '0;
                            window <= 1'b1;
                        end
                    end

                    OPEN: begin
                        timer <= timer + 10'd1;
                        if (timer == window_cycles) begin
                            phase  <= DRAIN;
                            timer  <= '0;
                            window <= 1'b0;
                        end
                    end

                    DRAIN: begin
                        timer          <= timer + 10'd1;
                        drain_error    <= chosen_error;
                        product_low    <= 17'(drain_error) * $signed({1'b0, fine_per_count[3:0]});
                        product_high   <= 17'(drain_error) * $signed({1'b0, fine_per_count[7:4]});
                        if (timer == 10'(SETTLE - 1)) begin
                            phase <= DECIDE;
                            timer <= '0;
                        end
                    end

                    DECIDE: begin
                        last_count     <= count_fb;
                        previous_band  <= chosen_band;
                        previous_count <= chosen;
                        phase          <= GAP;

                        if (trial < 3'd4) begin
                            band  <= decided | (bit_mask >> 1);
                            trial <= trial + 3'd1;
                        end else if (trial == 3'd4 && !(fast && band == 5'd31)) begin
                            band  <= fast ? band + 5'd1 : decided;
                            trial <= 3'd5;
                        end else if (trial == 3'd5 && outward_open) begin
                            band  <= outward_up ? chosen_band + 5'd1 : chosen_band - 5'd1;
                            trial <= 3'd6;
                        end else begin
                            band         <= chosen_band;
                            chosen_count <= chosen;
                            busy         <= 1'b0;
                            done         <= 1'b1;
                            fail         <= chosen_miss;
                            if (preset_sum[31])
                                fine_preset <= '0;
                            else if (preset_sum[30:18] != '0)
                                fine_preset <= FULL[17:0];
                            else
                                fine_preset <= preset_sum[17:0];
                        end
                    end
                endcase
            end
        end
    end

endmodule
