`timescale 1ns/1ps

// Real-number model of the Gielift pump with its divider, comparator and clock gating. At each
// phase edge the flying capacitors on that phase step by the swing times C/(C+Cs), and each
// switch of the rising phase then shares charge between its two nodes until its switch loss is
// left or, for stages 3 to 5, until its gate drive from node k-2 is used up. VHV integrates the
// photodiode and divider currents between events, and the comparator's decisions are predicted
// from that decay, so the model wakes only at clock edges and decisions.
module gielift_model #(
    // The defaults are the fit at tt (1.8 V, 27 C, extracted pump core).

    // flying capacitance C and node parasitic Cs of nodes 1 to 5 (F)
    parameter real FLYING_C1 = 1.0353e-11,
    parameter real FLYING_C2 = 1.0373e-11,
    parameter real FLYING_C3 = 1.0287e-11,
    parameter real FLYING_C4 = 1.0369e-11,
    parameter real FLYING_C5 = 1.0233e-11,
    parameter real PARASITIC_C1 = 1.5972e-13,
    parameter real PARASITIC_C2 = 2.1616e-13,
    parameter real PARASITIC_C3 = 2.1170e-13,
    parameter real PARASITIC_C4 = 1.7791e-13,
    parameter real PARASITIC_C5 = 7.3790e-14,

    // drop left across switch k when its transfer completes (V)
    parameter real SWITCH_LOSS1 = 4.3472e-5,
    parameter real SWITCH_LOSS2 = 9.6998e-4,
    parameter real SWITCH_LOSS3 = 8.9026e-6,
    parameter real SWITCH_LOSS4 = 4.4891e-5,
    parameter real SWITCH_LOSS5 = 3.3073e-6,

    // Gate-drive limit of stages 3 to 5: a transfer stops once node k-1 is no more than
    // CUTOFF_DRIVE - CUTOFF_SLOPE * (node k-1 - node k) above node k-2, the switch's gate rail.
    parameter real CUTOFF_DRIVE3 = 0.8913,
    parameter real CUTOFF_DRIVE4 = 1.126,
    parameter real CUTOFF_DRIVE5 = 1.189,
    parameter real CUTOFF_SLOPE3 = 2.743,
    parameter real CUTOFF_SLOPE4 = 0.5104,
    parameter real CUTOFF_SLOPE5 = 0.5782,

    // Output diode, node 5 to VHV: its drop at DIODE_TIME after PH1 rises (V, s), and how much
    // it falls for each e-fold of time after that while PH1 stays high (V).
    parameter real DIODE_DROP = 0.9204,
    parameter real DIODE_TIME = 4.7499e-7,
    parameter real DIODE_SLOPE = 0.04919,

    // VHV: decoupling, divider and mux load (F), bench photodiode (F), divider (ohm)
    parameter real OUTPUT_C = 1.0224e-10,
    parameter real PHOTODIODE_C = 2.0e-12,
    parameter real PHOTODIODE_SLOPE = 0.026,
    parameter real DIVIDER_R = 1.9997e7,
    parameter real DIVIDER_RATIO = 0.2002,

    // comparator: thresholds of the tap against VREF (V), and its decision delay
    // = DELAY_FLOOR (s) + DELAY_SLOPE (V s) / overdrive past the upper threshold
    parameter real TRIP_UPPER = 6.3996e-3,
    parameter real TRIP_LOWER = -6.3998e-3,
    parameter real DELAY_FLOOR = 6.5359e-8,
    parameter real DELAY_SLOPE = 9.9327e-10,
    parameter real ENABLE_DELAY = 2.8212e-7,

    // clock driver: phase edges after the CLK edge that starts them (s)
    parameter real PH1_RISE_DELAY = 2.1339e-8,
    parameter real PH1_FALL_DELAY = 9.1219e-9,
    parameter real PH2_RISE_DELAY = 2.5525e-8,
    parameter real PH2_FALL_DELAY = 4.9304e-9,

    // supply: driver's own charge per period (C), parked driver, comparator (A)
    parameter real DRIVER_CHARGE = 3.3139e-12,
    parameter real PARKED_CURRENT = 1.1881e-7,
    parameter real COMPARATOR_CURRENT_LOW = 1.8738e-6,
    parameter real COMPARATOR_CURRENT_HIGH = 2.4480e-6
) (
    input  logic clk, en, test_en,
    input  real  vdd, vref, iload,   // supply (V), reference (V), photodiode current (A)
    output real  vhv, atest,
    output logic trip
);

    localparam real NS = 1e-9;
    localparam real LONG_AGO = -1.0;

    // Pump state: node 0 is VDD, nodes 1 to 5 the flying capacitors' top plates
    real node [0:5];
    real node_before [1:5];
    real output_v = 0.0;
    real phase_level [1:2];
    logic ph1_high = 1'b1;
    logic ph2_high = 1'b0;

    // Retiming flip-flops, comparator and mux
    logic run_q = 1'b0;
    logic en_first = 1'b0;
    logic en_q = 1'b0;
    logic trip_q = 1'b0;
    logic armed = 1'b0;
    real enable_time = LONG_AGO;

    // Accounts, read by benches
    real supply_charge = 0.0;
    real load_energy = 0.0;
    int kicks = 0;

    real last_update = 0.0;
    real load_current = 0.0;
    real ph1_rise_time = 0.0;

    initial begin
        for (int k = 0; k <= 5; k++) node[k] = 0.0;
        phase_level[1] = 0.0;
        phase_level[2] = 0.0;
    end

    assign trip = trip_q;

    function automatic real now();
        return $realtime * NS;
    endfunction

    function automatic real delay_to(input real moment);
        return moment > now() ? (moment - now()) / NS : 0.0;
    endfunction

    function automatic real flying_c(input int k);
        case (k)
            1: return FLYING_C1;
            2: return FLYING_C2;
            3: return FLYING_C3;
            4: return FLYING_C4;
            default: return FLYING_C5;
        endcase
    endfunction

    function automatic real node_c(input int k);
        case (k)
            1: return FLYING_C1 + PARASITIC_C1;
            2: return FLYING_C2 + PARASITIC_C2;
            3: return FLYING_C3 + PARASITIC_C3;
            4: return FLYING_C4 + PARASITIC_C4;
            default: return FLYING_C5 + PARASITIC_C5;
        endcase
    endfunction

    function automatic real switch_loss(input int k);
        case (k)
            1: return SWITCH_LOSS1;
            2: return SWITCH_LOSS2;
            3: return SWITCH_LOSS3;
            4: return SWITCH_LOSS4;
            default: return SWITCH_LOSS5;
        endcase
    endfunction

    function automatic real cutoff_drive(input int k);
        case (k)
            3: return CUTOFF_DRIVE3;
            4: return CUTOFF_DRIVE4;
            default: return CUTOFF_DRIVE5;
        endcase
    endfunction

    function automatic real cutoff_slope(input int k);
        case (k)
            3: return CUTOFF_SLOPE3;
            4: return CUTOFF_SLOPE4;
            default: return CUTOFF_SLOPE5;
        endcase
    endfunction

    // VHV between events

    function automatic real output_c();
        return OUTPUT_C + PHOTODIODE_C;
    endfunction

    function automatic real photodiode(input real volts, input real amps);
        return amps * (1.0 - $exp(-volts / PHOTODIODE_SLOPE));
    endfunction

    // The photodiode current is taken at the start of the interval, so VHV decays towards
    // -I*R with the divider's time constant and stops at 0 V, where the photodiode stops.
    function automatic real decayed(input real start, input real amps, input real span);
        real floor_v;
        floor_v = -photodiode(start, amps) * DIVIDER_R;
        return floor_v + (start - floor_v) * $exp(-span / (DIVIDER_R * output_c()));
    endfunction

    // time for VHV to decay to level, or -1 where it never gets there
    function automatic real time_to_fall(input real start, input real amps, input real level);
        real floor_v;
        floor_v = -photodiode(start, amps) * DIVIDER_R;
        if (start <= level) return 0.0;
        if (level <= floor_v) return -1.0;
        return DIVIDER_R * output_c() * $ln((start - floor_v) / (level - floor_v));
    endfunction

    function automatic real static_current();
        real amps;
        amps = 0.0;
        if (en) amps += trip_q ? COMPARATOR_CURRENT_HIGH : COMPARATOR_CURRENT_LOW;
        if (ph1_high && !ph2_high && !(run_q && en_q)) amps += PARKED_CURRENT;
        return amps;
    endfunction

    task automatic advance();
        real span, settled;
        span = now() - last_update;
        if (span > 0.0) begin
            settled = decayed(output_v, load_current, span);
            if (settled < 0.0) settled = 0.0;
            load_energy += 0.5 * (output_v + settled) * photodiode(output_v, load_current) * span;
            supply_charge += static_current() * span;
            output_v = settled;
        end
        last_update = now();
        load_current = iload;
    endtask

    // Pump

    // Charge through switch k from node k-1 to node k. Node 0 is the supply itself.
    task automatic transfer(input int k);
        real from_c, to_c, drop, moved, limit;
        to_c = node_c(k);
        drop = node[k - 1] - node[k];
        if (drop <= switch_loss(k)) return;
        if (k == 1) begin
            moved = (drop - switch_loss(k)) * to_c;
            supply_charge += moved;
        end else begin
            from_c = node_c(k - 1);
            moved = (drop - switch_loss(k)) / (1.0 / from_c + 1.0 / to_c);
            if (k >= 3) begin
                limit = (node[k - 1] - node[k - 2] + cutoff_slope(k) * drop - cutoff_drive(k))
                        / (1.0 / from_c + cutoff_slope(k) * (1.0 / from_c + 1.0 / to_c));
                if (limit < moved) moved = limit;
                if (moved <= 0.0) return;
            end
            node[k - 1] -= moved / from_c;
        end
        node[k] += moved / to_c;
    endtask

    // The diode goes on conducting below threshold while PH1 stays high, so its drop falls
    // logarithmically with the time since PH1 rose.
    task automatic diode();
        real held, target, moved;
        held = now() - ph1_rise_time;
        target = DIODE_DROP;
        if (held > DIODE_TIME) target -= DIODE_SLOPE * $ln(held / DIODE_TIME);
        if (node[5] - output_v <= target) return;
        moved = (node[5] - output_v - target) / (1.0 / node_c(5) + 1.0 / output_c());
        node[5] -= moved / node_c(5);
        output_v += moved / output_c();
    endtask

    // One phase moves to level. Its capacitors step by C/(C+Cs) of the swing, and on a rise its
    // switches transfer, lowest stage first, since each gate rail is the node two stages down.
    // The driver supplies what the bottom plates take while the phase is high.
    task automatic phase_edge(input int phase, input real level);
        real swing;
        swing = level - phase_level[phase];
        phase_level[phase] = level;
        for (int k = 1; k <= 5; k++) begin
            node_before[k] = node[k];
            if ((k % 2 == 1) == (phase == 1)) node[k] += swing * flying_c(k) / node_c(k);
        end
        if (swing <= 0.0) return;
        if (phase == 1) begin
            ph1_rise_time = now();
            kicks++;
            transfer(2);
            transfer(4);
            diode();
        end else begin
            transfer(1);
            transfer(3);
            transfer(5);
        end
        for (int k = 1; k <= 5; k++)
            if ((k % 2 == 1) == (phase == 1))
                supply_charge += flying_c(k) * (swing - (node[k] - node_before[k]));
    endtask

    // The parked PH1 follows the supply, so a supply step kicks the odd capacitors.
    task automatic follow_supply();
        node[0] = vdd;
        if (ph1_high && phase_level[1] != vdd) phase_edge(1, vdd);
        if (ph2_high && phase_level[2] != vdd) phase_edge(2, vdd);
    endtask

    // Comparator and mux

    real decision_time = 0.0;
    logic decision_level = 1'b0;
    logic decision_planned = 1'b0;
    event replan;

    function automatic real overdrive();
        return DIVIDER_RATIO * output_v - vref;
    endfunction

    task automatic plan_decision();
        real due;
        if (!en) begin
            decision_planned = 1'b0;
        end else if (!trip_q && overdrive() > TRIP_UPPER) begin
            due = now() + DELAY_FLOOR + DELAY_SLOPE / (overdrive() - TRIP_UPPER);
            if (due < enable_time + ENABLE_DELAY) due = enable_time + ENABLE_DELAY;
            if (!decision_planned || decision_level != 1'b1 || due < decision_time) begin
                decision_time = due;
                decision_level = 1'b1;
                decision_planned = 1'b1;
            end
        end else if (trip_q) begin
            due = time_to_fall(output_v, load_current, (vref + TRIP_LOWER) / DIVIDER_RATIO);
            decision_time = now() + due;
            decision_level = 1'b0;
            decision_planned = due >= 0.0;
        end
        ->replan;
    endtask

    task automatic publish();
        vhv = output_v;
        if (!en) atest = 0.0;
        else if (test_en && armed) atest = DIVIDER_RATIO * output_v;
        else atest = vref;
        plan_decision();
    endtask

    always begin : decisions
        if (decision_planned) begin
            fork
                #(delay_to(decision_time));
                @(replan);
            join_any
            disable fork;
            // within the 1 ps resolution, so a rounded wake-up still decides
            if (decision_planned && delay_to(decision_time) < 1e-3) begin
                advance();
                trip_q = decision_level;
                if (trip_q) armed = 1'b1;
                decision_planned = 1'b0;
                publish();
            end
        end else begin
            @(replan);
        end
    end

    // Clock driver: RUN and EN are retimed on CLK's falling edge, and the gate is CLK or not
    // (RUN and EN), so a stopped clock parks with PH1 high and PH2 low. EN reaches the gate one
    // CLK fall after the fall that took it, and only if it stayed high in between.

    always @(negedge clk) begin
        advance();
        follow_supply();
        if (ph1_high) diode();
        en_q = en_first && en;
        en_first = en;
        run_q = !trip_q;
        publish();
        if (en_q && run_q && ph1_high) begin
            #(PH1_FALL_DELAY / NS);
            advance();
            ph1_high = 1'b0;
            phase_edge(1, 0.0);
            publish();
            #((PH2_RISE_DELAY - PH1_FALL_DELAY) / NS);
            advance();
            ph2_high = 1'b1;
            phase_edge(2, vdd);
            supply_charge += DRIVER_CHARGE;
            publish();
        end
    end

    always @(posedge clk) begin
        advance();
        follow_supply();
        if (ph1_high) diode();
        publish();
        if (ph2_high) begin
            #(PH2_FALL_DELAY / NS);
            advance();
            ph2_high = 1'b0;
            phase_edge(2, 0.0);
            publish();
            #((PH1_RISE_DELAY - PH2_FALL_DELAY) / NS);
            advance();
            ph1_high = 1'b1;
            phase_edge(1, vdd);
            publish();
        end
    end

    always @(vdd) begin
        advance();
        follow_supply();
        publish();
    end

    always @(vref or iload or test_en) begin
        advance();
        publish();
    end

    // TRIP is held low while EN is low, and the mux's changeover is armed by the first trip
    // after enable.
    always @(en) begin
        advance();
        if (en) begin
            enable_time = now();
        end else begin
            en_first = 1'b0;
            trip_q = 1'b0;
            armed = 1'b0;
            decision_planned = 1'b0;
        end
        publish();
    end

endmodule
