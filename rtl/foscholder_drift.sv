// ----------------------------------------------------------------------------
// foscholder_drift.sv -- coarse swaps that recentre the fine code
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_drift #(
    parameter int FINE_LOW  = 12,
    parameter int FINE_HIGH = 52,
    parameter int STEP_MIN  = 128,    // 8 LSB in 1/16 LSB
    parameter int STEP_MAX  = 767     // 48 LSB - 1/16
) (
    input  logic               clk_ref,
    input  logic               reset_n,
    input  logic               clear,
    input  logic               run,
    input  logic               enable,
    input  logic               gain_valid,
    input  logic               lock,
    input  logic               normal_gear,
    input  logic [17:0]        integrator,
    input  logic [4:0]         band,
    input  logic [9:0]         ratio,         // designed step, 1/16 LSB
    output logic               swap,
    output logic               swap_up,       // band + 1, fine code down
    output logic signed [18:0] adjust,        // 2^-12 LSB, the swap cycle only
    output logic [9:0]         step,          // learned step, 1/16 LSB
    output logic               step_valid,
    output logic               limit,
    output logic               reject
);

    typedef enum logic [1:0] {TRACK, SWAP, SETTLE, RELOCK} state_t;

    state_t             state;
    logic [17:0]        start_point;
    logic [9:0]         step_used;
    logic signed [18:0] step_wide;
    logic               fine_high;
    logic               fine_low;
    logic signed [18:0] adjust_next;
    logic [19:0]        moved;
    logic [19:0]        moved_low;
    logic [19:0]        moved_high;
    logic [9:0]         measured;
    logic               measured_legal;
    logic [5:0]         fine;
    logic               ready;

    assign fine  = integrator[17:12];
    assign ready = enable && gain_valid && lock && normal_gear;

    // ------------------------------------------------------------ swap
    // The swap cycle moves the band, shifts the integrator by the step and
    // restarts gear. The adjust is registered on entry to the swap, so the
    // loop core takes it straight from a flop.

    assign swap        = (state == SWAP);
    assign fine_high   = ready && fine > 6'(FINE_HIGH);
    assign fine_low    = ready && fine < 6'(FINE_LOW);
    assign step_used   = step_valid ? step : ratio;
    assign step_wide   = $signed({9'd0, step_used}) <<< 8;
    assign adjust_next = fine_high ? -step_wide : step_wide;

    // ------------------------------------------------------------ learning
    // The step is the integrator's whole move from just before the swap to the
    // end of gear, which has by then taken up the frequency error. The move
    // is rounded to 1/16 LSB, and each limit is checked on a sum of its own
    // so that no compare waits for the rounding.

    function automatic logic [19:0] move(input logic [17:0] from, input logic [17:0] to,
                                         input int offset);
        return {2'd0, to} - {2'd0, from} + 20'(offset);
    endfunction

    assign moved      = swap_up ? move(integrator, start_point, 128)
                                : move(start_point, integrator, 128);
    assign moved_low  = swap_up ? move(integrator, start_point, 128 - STEP_MIN * 256)
                                : move(start_point, integrator, 128 - STEP_MIN * 256);
    assign moved_high = swap_up ? move(integrator, start_point, 128 - (STEP_MAX + 1) * 256)
                                : move(start_point, integrator, 128 - (STEP_MAX + 1) * 256);

    assign measured       = moved[17:8];
    assign measured_legal = !moved_low[19] && moved_high[19];

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            state       <= TRACK;
            swap_up     <= 1'b0;
            adjust      <= '0;
            start_point <= '0;
            step        <= '0;
            step_valid  <= 1'b0;
            limit       <= 1'b0;
            reject      <= 1'b0;
        end else begin
            limit  <= 1'b0;
            reject <= 1'b0;
            adjust <= '0;

            if (clear) begin
                state      <= TRACK;
                step_valid <= 1'b0;
            end else if (!run) begin
                state <= TRACK;
            end else begin
                case (state)
                    TRACK: begin
                        if (fine_high) begin
                            if (band == 5'd31) begin
                                limit <= 1'b1;
                            end else begin
                                state   <= SWAP;
                                swap_up <= 1'b1;
                                adjust  <= adjust_next;
                            end
                        end else if (fine_low) begin
                            if (band == 5'd0) begin
                                limit <= 1'b1;
                            end else begin
                                state   <= SWAP;
                                swap_up <= 1'b0;
                                adjust  <= adjust_next;
                            end
                        end
                    end

                    SWAP: begin
                        state       <= SETTLE;
                        start_point <= integrator;
                    end

                    // The gear's restart reaches its rising-edge copy two
                    // edges after the swap, so the first edge after it still
                    // shows the old normal gear and is let pass.
                    SETTLE: state <= RELOCK;

                    RELOCK: begin
                        if (normal_gear) begin
                            state <= TRACK;
                            if (measured_legal) begin
                                step       <= measured;
                                step_valid <= 1'b1;
                            end else begin
                                reject <= 1'b1;
                            end
                        end
                    end
                endcase
            end
        end
    end

endmodule
