// ----------------------------------------------------------------------------
// foscholder_sequencer.sv -- start-up, standby and resume sequence
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_sequencer #(
    parameter int BIAS_CYCLES      = 100,
    parameter int DIV_RESET_CYCLES = 4,
    parameter int WAKE_CYCLES      = 20     // DCO start before the divider
) (
    input  logic       clk_ref,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       preset_mode,
    input  logic       standby,
    input  logic       amp_done,
    input  logic       search_done,
    output logic [3:0] state,
    output logic       amp_start,
    output logic       search_start,
    output logic       bias_en,
    output logic       dco_en,
    output logic       div_rst,
    output logic       tdc_arm,
    output logic       out_en,
    output logic       run,
    output logic       keep
);

    // ------------------------------------------------------------ states
    localparam logic [3:0] OFF       = 4'd0;
    localparam logic [3:0] BIAS      = 4'd1;
    localparam logic [3:0] AMP_MID   = 4'd2;
    localparam logic [3:0] SEARCH    = 4'd3;
    localparam logic [3:0] AMP_FINAL = 4'd4;
    localparam logic [3:0] RELEASE   = 4'd5;
    localparam logic [3:0] ARM       = 4'd6;
    localparam logic [3:0] RUN       = 4'd7;
    localparam logic [3:0] STANDBY   = 4'd8;
    localparam logic [3:0] WAKE      = 4'd9;

    logic [3:0] state_next;
    logic [7:0] count;

    always_comb begin
        state_next = state;
        if (!enable)
            state_next = OFF;
        else
            case (state)
                OFF:       state_next = preset_mode ? RELEASE : BIAS;
                BIAS:      if (count == 8'(BIAS_CYCLES - 1)) state_next = AMP_MID;
                AMP_MID:   if (amp_done) state_next = SEARCH;
                SEARCH:    if (search_done) state_next = AMP_FINAL;
                AMP_FINAL: if (amp_done) state_next = RELEASE;
                RELEASE:   if (count == 8'(DIV_RESET_CYCLES - 1)) state_next = ARM;
                ARM:       state_next = RUN;
                RUN:       if (standby) state_next = STANDBY;
                STANDBY:   if (!standby) state_next = WAKE;
                WAKE:      if (count == 8'(WAKE_CYCLES - 1)) state_next = RELEASE;
                default:   state_next = OFF;
            endcase
    end

    // ------------------------------------------------------------ outputs
    // Every output is registered from the next state, so the analog
    // enables never see a decode glitch.

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            state        <= OFF;
            count        <= '0;
            amp_start    <= 1'b0;
            search_start <= 1'b0;
            bias_en      <= 1'b0;
            dco_en       <= 1'b0;
            div_rst      <= 1'b1;
            tdc_arm      <= 1'b0;
            out_en       <= 1'b0;
            run          <= 1'b0;
            keep         <= 1'b0;
        end else begin
            state        <= state_next;
            count        <= (state_next != state) ? 8'd0 : count + 8'd1;
            amp_start    <= (state_next != state) && (state_next == AMP_MID || state_next == AMP_FINAL);
            search_start <= (state_next != state) && (state_next == SEARCH);
            bias_en      <= (state_next != OFF);
            dco_en       <= (state_next != OFF) && (state_next != BIAS) && (state_next != STANDBY);
            div_rst      <= (state_next != SEARCH) && (state_next != ARM) && (state_next != RUN);
            tdc_arm      <= (state_next == RELEASE) || (state_next == ARM) || (state_next == RUN);
            out_en       <= (state_next == RELEASE) || (state_next == ARM) || (state_next == RUN);
            run          <= (state_next == RUN);

            if (state_next == STANDBY || state_next == WAKE)
                keep <= 1'b1;
            else if (state_next != RELEASE && state_next != ARM)
                keep <= 1'b0;
        end
    end

endmodule
