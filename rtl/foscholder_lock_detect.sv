// ----------------------------------------------------------------------------
// foscholder_lock_detect.sv -- lock and loss-of-lock detection
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_lock_detect #(
    parameter int LOSS_COUNT  = 16,
    parameter int DRIFT_LIMIT = 4096     // 1 fine LSB in 2^-12 LSB
) (
    input  logic        clk_ref,
    input  logic        reset_n,
    input  logic        run,
    input  logic [7:0]  lock_count,
    input  logic        in_window,
    input  logic        saturated,
    input  logic [5:0]  code,
    input  logic [17:0] integrator,
    output logic        lock
);

    localparam logic [19:0] LIMIT = 20'(DRIFT_LIMIT);

    logic [7:0]         window_count;
    logic [8:0]         count_now;
    logic [17:0]        anchor;
    logic [19:0]        rise;
    logic [19:0]        fall;
    logic [8:0]         count_left;
    logic               drifted;
    logic               counting;
    logic               restart;
    logic [4:0]         saturated_count;
    logic [4:0]         rail_count;
    logic               at_rail;
    logic               lock_reached;
    logic               loss;

    assign at_rail = (code == 6'd0) || (code == 6'd63);
    assign loss    = (saturated && saturated_count == 5'(LOSS_COUNT - 1))
                  || (at_rail && rail_count == 5'(LOSS_COUNT - 1));

    // ------------------------------------------------------------ lock count
    // A cycle counts while the code lies within two steps of zero and the
    // fine code is off its rails. The integrator is compared with its value
    // on the first counted cycle, and a change of DRIFT_LIMIT or more starts
    // a new count from the present cycle. Each compare is the sign of one
    // sum straight from the registers, so none waits for another.

    assign rise       = {2'd0, integrator} - {2'd0, anchor} - LIMIT;
    assign fall       = {2'd0, anchor} - {2'd0, integrator} - LIMIT;
    assign count_left = {1'b0, window_count} + 9'd1 - {1'b0, lock_count};

    assign drifted      = !rise[19] || !fall[19];
    assign counting     = in_window && !at_rail;
    assign restart      = (window_count == 8'd0) || drifted;
    assign count_now    = restart ? 9'd1 : {1'b0, window_count} + 9'd1;
    assign lock_reached = counting && (restart ? (lock_count <= 8'd1) : !count_left[8]);

    // ------------------------------------------------------------ run lengths

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            saturated_count <= '0;
            rail_count      <= '0;
        end else if (!run) begin
            saturated_count <= '0;
            rail_count      <= '0;
        end else begin
            if (!saturated)
                saturated_count <= '0;
            else if (saturated_count != 5'(LOSS_COUNT - 1))
                saturated_count <= saturated_count + 5'd1;

            if (!at_rail)
                rail_count <= '0;
            else if (rail_count != 5'(LOSS_COUNT - 1))
                rail_count <= rail_count + 5'd1;
        end
    end

    // ------------------------------------------------------------ lock flag

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            lock         <= 1'b0;
            window_count <= '0;
            anchor       <= '0;
        end else if (!run) begin
            lock         <= 1'b0;
            window_count <= '0;
            anchor       <= '0;
        end else if (lock) begin
            window_count <= '0;
            if (loss)
                lock <= 1'b0;
        end else if (!counting) begin
            window_count <= '0;
        end else if (lock_reached) begin
            lock         <= 1'b1;
            window_count <= '0;
        end else begin
            window_count <= count_now[7:0];
            if (restart)
                anchor <= integrator;
        end
    end

endmodule
