// Model bench: the transistor start-up's stimulus, traced to a file for gielift.fit
`timescale 1ns/1ps

module gielift_model_tb;

    localparam real NS = 1e-9;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic test_en = 1'b0;
    real  vdd = 0.0;
    real  vref = 0.0;
    real  iload = 0.0;
    real  vhv;
    real  atest;
    logic trip;

    // fit.svh holds the fitted parameters as named overrides, written by gielift.fit
    gielift_model #(
`include "fit.svh"
    ) dut (
        .clk, .en, .test_en, .vdd, .vref, .iload, .vhv, .atest, .trip
    );

    // bench settings, in volts, amperes and seconds
    real supply = 1.8;
    real load = 1e-6;
    real reference = 1.0;
    real enable_at = 5.0025e-6;
    real stop_at = 160e-6;
    string trace_name = "model.trace";
    int trace;

    // CLK's 50% points as in the transistor benches: rising at k + 0.501 us, falling at k + 1.001 us
    initial begin
        #501;
        forever begin
            clk = 1'b1;
            #500;
            clk = 1'b0;
            #500;
        end
    end

    initial begin
        void'($value$plusargs("vdd=%f", supply));
        void'($value$plusargs("iload=%f", load));
        void'($value$plusargs("vref=%f", reference));
        void'($value$plusargs("enable=%f", enable_at));
        void'($value$plusargs("stop=%f", stop_at));
        void'($value$plusargs("trace=%s", trace_name));
        trace = $fopen(trace_name, "w");
        if (trace == 0) $fatal(1, "cannot open %s", trace_name);
        $fwrite(trace, "time vhv en trip kicks supply_charge load_energy\n");

        vdd = supply;
        vref = reference;
        iload = load;
        #(enable_at / NS);
        en = 1'b1;
        #((stop_at - enable_at) / NS);
        record();
        $fclose(trace);
        $finish;
    end

    task automatic record();
        $fwrite(trace, "%.9e %.6f %0d %0d %0d %.6e %.6e\n", $realtime * NS, vhv, en, trip, dut.kicks,
                dut.supply_charge, dut.load_energy);
    endtask

    always @(vhv or en or trip or dut.kicks) record();

endmodule
