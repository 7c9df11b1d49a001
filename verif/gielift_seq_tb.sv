// Self-checking testbench of the sequencer, with TRIP from the pump's real-number model
`timescale 1ns/1ps

module gielift_seq_tb;

    localparam real PERIOD = 1000.0;
    localparam int  FULL_SCALE = 255;

    // EN, TRIP and a released rst_n each reach the counter two CLK edges late, and DONE follows
    // the retimed TRIP one edge later. Every expected value below is built from these two numbers
    // and the edge and TRIP times that the testbench records.
    localparam int SYNC_EDGES = 2;
    localparam int DONE_EDGES = SYNC_EDGES + 1;

    // stimulus off the clock edges
    localparam real OFFSET = 0.3 * PERIOD;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en;
    logic       test_en;
    logic       trip;
    logic [7:0] win_lo;
    logic [7:0] win_hi;
    logic [7:0] count;
    logic       done;
    logic       pass;
    real        vdd;
    real        vref;
    real        iload;
    real        vhv;
    real        atest;

    gielift_model pump (
        .clk, .en, .test_en, .vdd, .vref, .iload, .vhv, .atest, .trip
    );

    // pulses forced onto the sequencer's own TRIP and EN inputs, past the model
    logic trip_pulse = 1'b0;
    logic en_gap = 1'b0;

    gielift_seq dut (
        .clk, .rst_n, .en(en & ~en_gap), .trip(trip | trip_pulse), .win_lo, .win_hi, .count,
        .done, .pass
    );

    always #(PERIOD / 2) clk = ~clk;

    int checks = 0;
    int failures = 0;

    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // TRIP timestamps
    realtime trip_time;
    int      trip_rises = 0;
    int      trips_while_disabled = 0;

    always @(posedge trip) begin
        if (trip_rises == 0) trip_time = $realtime;
        trip_rises++;
        if (en !== 1'b1) trips_while_disabled++;
    end

    function automatic int min_int(input int a, input int b);
        return a < b ? a : b;
    endfunction

    function automatic int max_int(input int a, input int b);
        return a > b ? a : b;
    endfunction

    // Stimulus

    task automatic enable(input bit with_test);
        @(posedge clk);
        #(OFFSET);
        trip_rises = 0;
        en = 1'b1;
        if (with_test) test_en = 1'b1;
    endtask

    task automatic switch_off(input string name);
        @(posedge clk);
        #(OFFSET);
        en = 1'b0;
        test_en = 1'b0;
        win_lo = 8'd0;
        win_hi = 8'd255;
        repeat (DONE_EDGES) @(posedge clk);
        #1;
        check({name, ".cleared"}, count === 8'd0 && done === 1'b0 && pass === 1'b0,
              $sformatf("count %0d done %b pass %b after EN fell", count, done, pass));
    endtask

    // EN low with the clock running: nothing may count, and the model must keep TRIP low
    task automatic idle(input string name, input int edges);
        int errors = 0;
        string first = "";
        repeat (edges) begin
            @(posedge clk);
            #1;
            if (count !== 8'd0 || done !== 1'b0 || pass !== 1'b0 || trip !== 1'b0) begin
                if (errors == 0)
                    first = $sformatf("at %0t: count %0d done %b pass %b trip %b",
                                      $realtime, count, done, pass, trip);
                errors++;
            end
        end
        check({name, ".idle"}, errors == 0, $sformatf("%0d edges wrong, first %s", errors, first));
    endtask

    // Measurement

    // Follows the count edge by edge from `start`, the time after which CLK edges count (EN's
    // rise, or the edge that ends the synchronous release of rst_n). Returns the expected final
    // count and whether a trip arrived within `limit` edges.
    task automatic measure(input string name, input realtime start, input int limit,
                           output int expected, output bit tripped, output int before_trip);
        int      edges = 0;
        int      errors = 0;
        int      counted;
        bit      due;
        realtime edge_time;
        string   first = "";

        before_trip = -1;
        expected = 0;
        tripped = 1'b0;
        while (edges < limit) begin
            @(posedge clk);
            edge_time = $realtime;
            #1;
            edges++;

            // edges strictly between start and the trip
            if (before_trip < 0 && trip_rises > 0) begin
                if (trip_time <= start) before_trip = 0;
                else if (trip_time > edge_time) before_trip = edges;
                else before_trip = edges - 1;
                check({name, ".trip_clear_of_clock"}, trip_time != edge_time,
                      $sformatf("TRIP rose at a CLK edge (%0t), so its count is ambiguous",
                                trip_time));
            end

            counted = before_trip < 0 ? edges : before_trip;
            expected = min_int(FULL_SCALE, max_int(0, min_int(edges - SYNC_EDGES, counted)));
            due = before_trip >= 0 && edges - before_trip >= DONE_EDGES;
            if (count !== expected[7:0] || done !== due) begin
                if (errors == 0)
                    first = $sformatf("edge %0d: count %0d done %b, expected %0d and %b",
                                      edges, count, done, expected, due);
                errors++;
            end

            // one edge past DONE shows that it holds
            if (before_trip >= 0 && edges - before_trip > DONE_EDGES) break;
        end
        tripped = before_trip >= 0;

        check({name, ".running_count"}, errors == 0,
              $sformatf("%0d edges wrong, first %s", errors, first));
        check({name, ".count"}, count === expected[7:0],
              $sformatf("count %0d, expected %0d", count, expected));
        check({name, ".done"}, done === tripped,
              $sformatf("done %b, expected %b", done, tripped));
        if (tripped)
            $display("%s: TRIP %0.2f us after start, %0d edges, count %0d",
                     name, (trip_time - start) / 1000.0, before_trip, expected);
        else
            $display("%s: no TRIP in %0d edges, count %0d", name, edges, expected);
    endtask

    task automatic check_window(input string name, input string which, input int lo,
                                input int hi, input int expected, input bit tripped);
        bit due;
        win_lo = lo[7:0];
        win_hi = hi[7:0];
        @(posedge clk);
        #1;
        due = tripped && lo <= expected && expected <= hi;
        check({name, ".window_", which}, pass === due,
              $sformatf("pass %b with window %0d to %0d and count %0d, expected %b",
                        pass, lo, hi, expected, due));
    endtask

    task automatic windows(input string name, input int expected, input bit tripped);
        check_window(name, "full", 0, 255, expected, tripped);
        check_window(name, "exact", expected, expected, expected, tripped);
        check_window(name, "lo_at_count", expected, 255, expected, tripped);
        if (expected < 255) check_window(name, "lo_above_count", expected + 1, 255, expected, tripped);
        check_window(name, "hi_at_count", 0, expected, expected, tripped);
        if (expected > 0) check_window(name, "hi_below_count", 0, expected - 1, expected, tripped);
        win_lo = 8'd0;
        win_hi = 8'd255;
    endtask

    // After the first trip the pump regulates, so TRIP keeps toggling and nothing may change
    task automatic hold(input string name, input int edges, input int expected);
        int rises = trip_rises;
        int errors = 0;
        repeat (edges) begin
            @(posedge clk);
            #1;
            if (count !== expected[7:0] || done !== 1'b1) errors++;
        end
        check({name, ".later_trip_seen"}, trip_rises > rises,
              $sformatf("no TRIP rise in %0d edges after the first", edges));
        check({name, ".later_trips_ignored"}, errors == 0,
              $sformatf("%0d edges with count or DONE off their latched values", errors));
    endtask

    task automatic full_test(input string name, input bit with_test, input int limit);
        int expected;
        int before_trip;
        bit tripped;
        realtime start;
        enable(with_test);
        start = $realtime;
        measure(name, start, limit, expected, tripped, before_trip);
        windows(name, expected, tripped);
        if (tripped) hold(name, 100, expected);
        switch_off(name);
    endtask

    // Cases

    localparam int IDLE_EDGES = 2000;
    localparam int LIMIT = 1000;

    initial begin
        int      expected;
        int      before_trip;
        int      errors;
        bit      tripped;
        realtime start;

        rst_n = 1'b0;
        en = 1'b0;
        test_en = 1'b0;
        win_lo = 8'd0;
        win_hi = 8'd255;
        vdd = 1.8;
        vref = 1.0;
        iload = 1e-6;

        repeat (5) @(posedge clk);
        #(OFFSET);
        rst_n = 1'b1;
        idle("power_up", 20);

        full_test("enable", 1'b0, LIMIT);
        idle("enable", IDLE_EDGES);

        test_en = 1'b1;
        idle("test_mode", 10);
        full_test("test_mode", 1'b0, LIMIT);
        idle("test_mode", IDLE_EDGES);

        full_test("test_with_en", 1'b1, LIMIT);

        // a long EN-low stretch must not count
        idle("long_idle", 3 * IDLE_EDGES);
        full_test("long_idle", 1'b0, LIMIT);

        // counted again after a short EN-low gap
        idle("second_enable", 20);
        full_test("second_enable", 1'b0, LIMIT);
        idle("second_enable", IDLE_EDGES);

        // Pulses between CLK rises. A TRIP pulse that holds no rise is never seen, and one that
        // spans a rise is; an EN gap between rises keeps the result, and a gap of a whole period
        // clears it three rises after EN fell. The model is held off by a load it cannot carry.
        iload = 30e-6;
        enable(1'b0);
        repeat (20) @(posedge clk);
        #(0.1 * PERIOD) trip_pulse = 1'b1;
        #(0.3 * PERIOD) trip_pulse = 1'b0;
        repeat (DONE_EDGES + 1) @(posedge clk);
        #1;
        check("short_trip.missed", done === 1'b0 && count > 8'd20,
              $sformatf("count %0d done %b after a 300 ns TRIP inside CLK high", count, done));
        #(OFFSET) trip_pulse = 1'b1;
        #(PERIOD) trip_pulse = 1'b0;
        repeat (DONE_EDGES) @(posedge clk);
        #1;
        check("period_trip.counted", done === 1'b1,
              $sformatf("done %b after a TRIP of one period", done));
        expected = count;
        @(posedge clk);
        #(0.1 * PERIOD) en_gap = 1'b1;
        #(0.3 * PERIOD) en_gap = 1'b0;
        repeat (DONE_EDGES) @(posedge clk);
        #1;
        check("short_en_gap.kept", done === 1'b1 && count === expected[7:0],
              $sformatf("count %0d done %b after a 300 ns EN gap, expected %0d and 1",
                        count, done, expected));
        @(posedge clk);
        #(OFFSET) en_gap = 1'b1;
        fork
            #(PERIOD) en_gap = 1'b0;
        join_none
        repeat (DONE_EDGES - 1) @(posedge clk);
        #1;
        check("period_en_gap.held", done === 1'b1 && count === expected[7:0],
              $sformatf("count %0d done %b two rises after EN fell", count, done));
        @(posedge clk);
        #1;
        check("period_en_gap.cleared", done === 1'b0 && count === 8'd0 && pass === 1'b0,
              $sformatf("count %0d done %b pass %b three rises after EN fell", count, done, pass));
        switch_off("pulses");
        iload = 1e-6;
        idle("pulses", IDLE_EDGES);

        // rst_n in the middle of a count
        enable(1'b0);
        repeat (20) @(posedge clk);
        #(OFFSET);
        check("reset_mid_count.counting", count !== 8'd0 && done === 1'b0,
              $sformatf("count %0d done %b before the reset", count, done));
        rst_n = 1'b0;
        #1;
        check("reset_mid_count.async_clear", count === 8'd0 && done === 1'b0 && pass === 1'b0,
              $sformatf("count %0d done %b pass %b 1 ns into the reset", count, done, pass));
        errors = 0;
        repeat (10) begin
            @(posedge clk);
            #1;
            if (count !== 8'd0 || done !== 1'b0 || pass !== 1'b0) errors++;
        end
        check("reset_mid_count.held", errors == 0, $sformatf("%0d edges not cleared", errors));
        @(posedge clk);
        #(OFFSET);
        rst_n = 1'b1;
        errors = 0;
        repeat (SYNC_EDGES) begin
            @(posedge clk);
            start = $realtime;
            #1;
            if (count !== 8'd0 || done !== 1'b0) errors++;
        end
        check("reset_mid_count.sync_release", errors == 0,
              $sformatf("%0d edges changed while the release was retimed", errors));
        measure("reset_mid_count", start, LIMIT, expected, tripped, before_trip);
        windows("reset_mid_count", expected, tripped);
        switch_off("reset_mid_count");
        idle("reset_mid_count", IDLE_EDGES);

        // a load that the pump cannot carry to 5 V never trips
        iload = 30e-6;
        full_test("no_trip", 1'b0, 600);
        idle("no_trip", IDLE_EDGES);

        // A trip later than the counter's full scale: the load holds VHV down, then steps back
        // to 1 uA. A steady load or a low supply alone puts the trip either well inside the range
        // or so close to the pump's limit that a small change in the fit moves it a long way.
        iload = 30e-6;
        enable(1'b0);
        start = $realtime;
        fork
            begin
                repeat (300) @(posedge clk);
                #(OFFSET);
                iload = 1e-6;
            end
        join_none
        measure("late_trip", start, LIMIT, expected, tripped, before_trip);
        check("late_trip.after_full_scale", before_trip > FULL_SCALE,
              $sformatf("the model tripped after %0d edges, expected more than %0d",
                        before_trip, FULL_SCALE));
        windows("late_trip", expected, tripped);
        if (tripped) hold("late_trip", 100, expected);
        switch_off("late_trip");

        check("model.trip_low_while_disabled", trips_while_disabled == 0,
              $sformatf("%0d TRIP rises with EN low", trips_while_disabled));

        $display("%0d checks run", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #100ms;
        $display("FAIL watchdog: the testbench did not finish");
        $fatal(1);
    end

endmodule
