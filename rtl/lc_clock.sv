// ----------------------------------------------------------------------------
// lc_clock.sv    reset synchroniser and chopping clock divider
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module lc_clock (
    input  wire CLK,
    input  wire RESET_N,
    output reg  CHOP,
    output reg  RUN
);

    // last count of the 16-period hold
    localparam [3:0] HOLD_LAST = 4'd15;

    reg       sync_first;
    reg       sync_second;
    reg [3:0] count;

    // Reset synchroniser
    always @(posedge CLK or negedge RESET_N)
        if (!RESET_N) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first  <= 1'b1;
            sync_second <= sync_first;
        end

    // Hold, then divide by 8. After the hold only the two low bits of count
    // run, so the first half period after RUN rises has CHOP low.
    always @(posedge CLK or negedge RESET_N)
        if (!RESET_N) begin
            count <= 4'd0;
            RUN   <= 1'b0;
            CHOP  <= 1'b0;
        end else if (!sync_second) begin
            count <= 4'd0;
            RUN   <= 1'b0;
            CHOP  <= 1'b0;
        end else if (!RUN) begin
            count <= count + 4'd1;
            if (count == HOLD_LAST)
                RUN <= 1'b1;
        end else begin
            count <= {2'b00, count[1:0] + 2'd1};
            if (count[1:0] == 2'd3)
                CHOP <= ~CHOP;
        end

endmodule
