// ----------------------------------------------------------------------------
// foscholder_fb_counter.sv -- feedback edge counter for band search
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_fb_counter (
    input  logic        clk_fb,
    input  logic        reset_n,
    input  logic        window,       // clk_ref domain
    output logic [11:0] count         // clk_fb domain, static once closed
);

    logic window_sync;
    logic window_last;

    foscholder_sync window_sync_stage (
        .clk     (clk_fb),
        .reset_n (reset_n),
        .in      (window),
        .out     (window_sync)
    );

    // ------------------------------------------------------------ count
    // Start and stop pass the same two flops, so the count is the number of
    // feedback edges in the window to within one. The reference side reads
    // count only after the stop has had time to pass.

    always_ff @(posedge clk_fb or negedge reset_n) begin
        if (!reset_n) begin
            window_last <= 1'b0;
            count       <= '0;
        end else begin
            window_last <= window_sync;
            if (window_sync && !window_last)
                count <= 12'd1;
            else if (window_sync && count != 12'hfff)
                count <= count + 12'd1;
        end
    end

endmodule
