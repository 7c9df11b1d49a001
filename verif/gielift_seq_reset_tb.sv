// Reset test of the sequencer: no output may be unknown in reset or after its release
`timescale 1ns/1ps

module gielift_seq_reset_tb;

    localparam real PERIOD = 1000.0;
    localparam int  SEED = 1;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en;
    logic       trip;
    logic [7:0] win_lo;
    logic [7:0] win_hi;
    logic [7:0] count;
    logic       done;
    logic       pass;

    gielift_seq dut (
        .clk, .rst_n, .en, .trip, .win_lo, .win_hi, .count, .done, .pass
    );

    always #(PERIOD / 2) clk = ~clk;

    int seed = SEED;
    int samples = 0;
    int unknowns = 0;

    // known random inputs, changed away from the clock edges
    task automatic randomise();
        en = $random(seed);
        trip = $random(seed);
        win_lo = $random(seed);
        win_hi = $random(seed);
    endtask

    task automatic sample(input string phase);
        samples++;
        if ($isunknown(count)) begin
            unknowns++;
            $display("unknown count %b %s at %0t", count, phase, $realtime);
        end
        if ($isunknown(done)) begin
            unknowns++;
            $display("unknown done %b %s at %0t", done, phase, $realtime);
        end
        if ($isunknown(pass)) begin
            unknowns++;
            $display("unknown pass %b %s at %0t", pass, phase, $realtime);
        end
    endtask

    task automatic cycles(input string phase, input int edges);
        repeat (edges) begin
            @(posedge clk);
            #(0.3 * PERIOD);
            randomise();
            #(0.4 * PERIOD);
            sample(phase);
        end
    endtask

    initial begin
        // Power-on reset before any clock edge. It is asserted 1 ns in, so that the flip-flops'
        // processes are already waiting for its edge, as they would be in silicon.
        randomise();
        #1;
        rst_n = 1'b0;
        #1;
        sample("at power-on");
        cycles("in reset", 10);

        #(0.1 * PERIOD);
        rst_n = 1'b1;
        cycles("after release", 300);

        // a second reset, asserted between clock edges
        #(0.1 * PERIOD);
        rst_n = 1'b0;
        #1;
        sample("at assertion");
        cycles("in reset", 5);
        #(0.1 * PERIOD);
        rst_n = 1'b1;
        cycles("after release", 50);

        $display("%0d output samples", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
