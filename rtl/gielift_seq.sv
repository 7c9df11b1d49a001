// The production-test sequencer counts CLK from enable to the pump's first trip and judges the
// count against a window. EN and TRIP each pass two flip-flops, and while the retimed EN is high
// COUNT runs from zero, one step a CLK and held at 255, until the retimed TRIP freezes it and
// raises DONE, so the final count is the number of CLK rising edges between EN's rise and TRIP's.
// PASS is DONE with WIN_LO <= COUNT <= WIN_HI, and a low EN, or rst_n (asserted at once and
// released on the second CLK edge), clears COUNT, DONE and PASS.

module gielift_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       trip,
    input  logic [7:0] win_lo,
    input  logic [7:0] win_hi,
    output logic [7:0] count,
    output logic       done,
    output logic       pass
);

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] en_sync;
    logic [1:0] trip_sync;
    logic       enabled;
    logic       tripped;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // input synchronisers
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            en_sync   <= 2'b00;
            trip_sync <= 2'b00;
        end else begin
            en_sync   <= {en_sync[0], en};
            trip_sync <= {trip_sync[0], trip};
        end
    end

    assign enabled = en_sync[1];
    assign tripped = trip_sync[1];

    // count and latch
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count <= 8'd0;
            done  <= 1'b0;
        end else if (!enabled) begin
            count <= 8'd0;
            done  <= 1'b0;
        end else if (!done) begin
            if (tripped)               done  <= 1'b1;
            else if (count != 8'd255) count <= count + 8'd1;
        end
    end

    // window compare
    assign pass = done && (count >= win_lo) && (count <= win_hi);

endmodule
