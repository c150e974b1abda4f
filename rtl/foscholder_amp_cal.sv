// ----------------------------------------------------------------------------
// foscholder_amp_cal.sv -- tail code search for the DCO swing
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module foscholder_amp_cal #(
    parameter int TAIL_START = 4,
    parameter int SETTLE     = 20     // cycles a tail code, amp_detect and sync
) (
    input  logic       clk_ref,
    input  logic       reset_n,
    input  logic       preload,
    input  logic [4:0] preload_code,
    input  logic       start,
    input  logic       amp_ok,        // already synchronised
    output logic [4:0] tail_code,
    output logic       busy,
    output logic       done,
    output logic       fail
);

    logic [7:0] count;

    // ------------------------------------------------------------ search
    // preload sets a code without a search, and start loads TAIL_START. Each code is held for SETTLE cycles and amp_ok
    // is read on the last of them. A miss at code 31 ends with fail.

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            tail_code <= 5'(TAIL_START);
            busy      <= 1'b0;
            done      <= 1'b0;
            fail      <= 1'b0;
            count     <= '0;
        end else begin
            done <= 1'b0;
            fail <= 1'b0;

            if (preload) begin
                tail_code <= preload_code;
                busy      <= 1'b0;
                count     <= '0;
            end else if (start) begin
                tail_code <= 5'(TAIL_START);
                busy      <= 1'b1;
                count     <= '0;
            end else if (busy) begin
                if (count != 8'(SETTLE - 1)) begin
                    count <= count + 8'd1;
                end else if (amp_ok) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else if (tail_code == 5'd31) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    fail <= 1'b1;
                end else begin
                    tail_code <= tail_code + 5'd1;
                    count     <= '0;
                end
            end
        end
    end

endmodule
