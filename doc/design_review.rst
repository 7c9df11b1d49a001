Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases by hand through the
specification and the plan. A second reading of the plan added four cases on mode changes and on the
start-up measurement. This table keeps the findings, what was done about each, and the bench, row or
test that would fail if the fault came back. Rows named here are those of ``signoff/gielift.toml``.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Stage 2's pull-down on node 0 (VDD) gives its switch one supply of gate drive. At ss_cold the
       transfer stops a threshold early, the pump tops out near 4 uA and 0.7 to 1.05 V stays across
       switch 2.
     - serious
     - Stage 2's pull-down rail is PH1B, which is low only inside PH1's high pulse, so the gate goes to
       0 V during the transfer.
     - ``switch_drop`` and ``startup`` at every corner.
   * - 2
     - A speed-up capacitor sized for the test-mode load makes the divider a lead network in normal
       mode. The comparator trips near 2.6 V and start-up follows the 43 us zero, 145 to 224 us.
     - serious
     - The tap carries about 10 pF in both modes (the mux swaps a 10 pF dummy for ATEST), and the
       speed-up capacitor is a quarter of the tap's capacitance, so the divider is flat in both modes.
     - ``startup`` and ``model_startup`` at every corner, and the ``testmode`` bench, which
       enters test mode with ATEST's load at 0 V.
   * - 3
     - The same lead network leaves the tap 32 mV low when the comparator releases, so the mean sits
       0.15 to 0.19 V high at ff_hot before any mismatch.
     - serious
     - The flat divider of finding 2.
     - ``vhv_mean`` and ``vhv_mismatch``.
   * - 4
     - An 80 us regulation run at 0 uA holds one to three kicks, so its mean cannot read below 4.90 V
       and a settled mean of 4.74 V read 4.99 V.
     - serious
     - The 0 uA run lasts 260 us (three limit cycles at ff_hot after 20 us of settling), the 1 uA run
       100 us, and mean and peak-to-peak are taken over whole kick-to-kick cycles.
     - ``tests/test_waves.py`` (whole-cycle windows on a sawtooth of known mean) and the recorded
       precharge run in ``doc/runs.rst``.
   * - 5
     - The kit's res_xhigh_po has no temperature coefficient in ngspice, so the corners never reach
       the resistor's real range (0.74 to 1.36 times nominal with temperature).
     - moderate
     - The flat divider makes the ratio independent of the resistance. The comparator's bias must hold
       its delay and hysteresis with its resistor anywhere in that range.
     - A crossing run of the comparator with its bias resistor at 0.74 and 1.36 times nominal, outside
       CI, recorded in ``doc/runs.rst``.
   * - 6
     - The switch_drop row names the extracted core, but no configuration ran DRC, LVS or extraction.
     - moderate
     - Once drawn, the pump core gets its layout key and a configuration of kind analog.
     - ``signoff/gielift_pump.toml`` (kind analog: DRC, LVS, extraction and ``core_switch_drop``),
       and every row of ``signoff/gielift.toml`` on the extracted core.
   * - 7
     - The sequencer had no reset, and with WIN_LO at 0 it passed a pump that never trips.
     - moderate
     - A power-on reset, DONE set only by the first trip, PASS only while DONE is high.
     - ``sequencer_reset`` (no unknown output after reset in Icarus) and ``sequencer_bench``, whose
       cases include a pump that never trips (DONE and PASS stay low) and windows at both edges.
   * - 8
     - In each dead time, and while parked with both phases low, the pull-down of stages 3 to 5 opens
       its switch while node k sits above node k-1. At ss_cold switch 5 returns about 18% of a kick.
     - moderate
     - The clock parks with PH1 high and PH2 low, and the pull-downs of stages 3 to 5 are long devices
       that cannot open their switch within a 30 ns dead time.
     - ``switch_drop``, ``startup`` and ``vhv_mean`` at ss_cold and ss_hot.
   * - 9
     - At cold start stage 3's p-well (node 1) forward-biases into a deep n-well tied to well 3.
     - minor
     - Stage k's deep n-well is tied to well k-1, the higher of nodes k-2 and k-1, and the p-well to
       deep n-well junction is the kit's diode in the schematic.
     - The start-up bench's ``junction_forward_v`` figure.
   * - C
     - With the flat divider a kick moves the tap only 20 to 26 mV against about 10 mV of hysteresis,
       so a slow comparator lets a second kick through and the ripple reaches about 275 mV.
     - condition
     - The comparator decides within about 400 ns at 10 to 15 mV of overdrive.
     - ``ripple`` at every corner.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - EN falls and VHV discharges while the clock is parked with PH1 high. Nodes 3 and 4 keep about
       4.3 V while node 5 follows VHV down, so on re-enable stage 5's auxiliary PMOS sees up to 7 V.
     - serious
     - A small diode-connected PMOS from node k-1 to node k in stages 2 to 5 lets the ladder discharge
       with VHV.
     - The start-up bench disables, discharges VHV to about 0 V and re-enables, all inside
       ``gate_startup``. A diode-connected PMOS from each gate of stages 3 to 5 to its node was also
       needed (``doc/failures.rst``).
   * - R2
     - EN and TEST_EN rise together with ATEST's 10 pF held at VREF. The tap jumps to 0.8 V and the
       comparator trips at about half of VHV.
     - serious
     - The mux takes EN, and while EN is low it holds whichever capacitor is off the tap at VSS.
     - The row ``startup_test_entry``: the start-up bench with TEST_EN rising together with EN, VHV at
       TRIP's first rise (met at every corner since the mux changes over only after the first trip,
       finding S3). The sequencer's testbench raises EN and TEST_EN together around the model.
   * - R3
     - TRIP has no defined level while disabled, so a sequencer can latch a false first trip.
     - moderate
     - TRIP is low while EN is low and until the comparator's bias has settled.
     - The row ``startup_trip``: VHV at TRIP's first rise after enable, at every corner. The model
       holds TRIP low while EN is low, and the sequencer's testbench holds EN low for 6 ms before an
       enable and checks that nothing is counted.
   * - R4
     - A cold start that settles at 4.0 V passes the start-up row, since 98% of a wrong mean is crossed
       early.
     - serious
     - The start-up measurement gives no figure unless its final mean lies within 4.8 to 5.2 V.
     - ``tests/test_post.py`` (a start-up that settles at 4.0 V must fail).

Findings of the review of the first whole circuit
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A 1 MHz clock with 30 ns edges and 45% duty at ss_cold, 1 uA. The retiming flip-flops change
       state at CLK edges with steady inputs, so the pump kicks on after TRIP. VHV reached 5.22 V
       and the ripple 269 mV.
     - serious
     - Each retiming latch is a cross-coupled pair that no clock opens, written by NMOS stacks that
       overpower it. ngspice can still lose a latch's state inside a long step across a slow edge,
       so the slow-clock rows limit the step to 2 ns.
     - Rows ``slow_clock_mean`` and ``slow_clock_ripple`` at every corner, and the 2 ns and 1 ns
       runs at ss_cold in ``doc/runs.rst``.
   * - S2
     - The dead time comes from a 30 um res_xhigh_po with no temperature coefficient in ngspice and
       a model that runs away beyond about 200 V. With the silicon's coefficient the estimate at
       -40 C and high passives is 28 ns against 30 ns.
     - moderate
     - The resistor is a res_high_po, which the kit models with its corner and temperature
       coefficient and with a plain body.
     - The dead time at the corners and crossings in ``doc/runs.rst`` (11.7 to 25.8 ns).
   * - S3
     - With TEST_EN rising together with EN the first trip came at 5.2005 V at ss_cold, because in
       test mode the tap carries the tester's fixed 10 pF while the speed-up MIM moves with its
       corner.
     - moderate
     - The mux changes over only after the comparator's first trip since enable, so the start-up
       ramp always sees the on-chip dummy that tracks the speed-up capacitor.
     - Row ``startup_test_entry`` at every corner, and ``benches/mux_block.sp``.
   * - S4
     - The drains of the pull-downs of stages 3 to 5 are forward-biased by 1.0 to 1.1 V into their
       isolated p-wells for some tens of microseconds after enable and after re-enable.
     - minor
     - Kept. The charge moves forward along the ladder and its vertical collector is a pump well,
       so nothing reaches the substrate (``doc/pump_sizing.rst``).
     - ``junction_forward_v`` printed by the start-up bench.
   * - S5
     - The pump core's own bench named the kit's absolute path and ran outside sign-off.
     - minor
     - It is the deck of the core's configuration, with no ``.lib`` of its own.
     - Row ``core_switch_drop`` of ``signoff/gielift_pump.toml`` at every corner.

Findings of the review of the signed-off circuit
------------------------------------------------

The signed-off circuit was read again, this time with its CI runs: the mismatch runs' waveforms,
every TRIP and EN edge against the clock, and restarts from the same state at smaller steps.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In 4 of the 16 mismatch runs of the regulation bench (tt, 1 uA, 20 ns step limit) the clock
       driver made phases that it must never make: a 2.0 ns PH2 pulse and a 19 ns PH1 low pulse that
       left 1227 mV across switch 3 (sample 2), bursts starting in mid-period and 163 to 281 ns after
       the CLK fall (samples 8 and 16), and at ff_hot with a 0.8 MHz clock 990 mV across switches 1, 3
       and 5. A RUN retiming latch changed state inside one step of 3 to 20 ns with both of its write
       stacks off. At a 0.5 ns limit no RUN or EN edge timing cut a phase.
     - serious
     - RUN and EN are latched once, written only while CLK is high and the gate is held high, and the
       gate's clock input rises 10 to 20 ns after the CLK fall, so the latch outputs move only where
       they cannot cut a phase and have that long to settle. The clocked device of each write stack is
       at its foot with its source on VSS, and each latch node carries a 5 x 5 um MIM. The clock
       driver's edge sweep at 20 ns went from 951 malformed phases to 1 in 2576 points. The slow-clock
       rows keep their 2 ns limit, since a 20 ns step across a 30 ns CLK edge still flipped a latch.
     - The malformed-phase rows at every corner and over the mismatch run, and the clock driver's edge
       sweep (``python3 -m gielift.sweep``, ``benches/clkgen_trip_sweep.sp``) at 0.5 ns, recorded in
       ``doc/runs.rst`` with the step-limit comparison.
   * - R2
     - Re-enable at tt with 0.5 uA and VHV discharged only to 1.97 V (tap 0.39 V). TRIP rose within
       1 ns of EN and stayed high for 225 ns, because the comparator's output stage kept the low
       level of the last trip while EN was low and the output gate passed it before the bias had
       settled. A CLK rise inside the pulse gives the sequencer a count of 0 and arms the mux's
       changeover before regulation.
     - serious
     - A PMOS holds the comparator's ``out`` high while EN is low, so TRIP can only rise after a
       decision.
     - Rows ``reenable_trip`` and ``reenable_test_entry`` at every corner (VHV at the first trip
       after each enable, from about 2 V and about 4 V), ``startup_trip``, and the block bench
       ``benches/comp_enable.sp``.
   * - R3
     - Gate stress was read at the 20 ns step, which misses the peak at the first edges after an
       enable (4.25 V at ff_hot against 4.40 V at 0.1 ns), and the worst case lies outside the four
       corners. Slow devices at 1.98 V and -40 C with low passives, re-enabled after VHV has fallen
       to about 2 V, put 4.82 V between nodes 4 and 5: MD5 leaves node 4 a whole threshold above
       node 5 while parked, and the first PH1 fall and PH2 rise add nearly twice the supply.
     - moderate
     - MD5 takes its gate from VHV and MD3 from node 4, so the parked difference falls to 0.22 to
       0.30 V, and the largest gate voltage on re-enable to 4.14 V at that crossing and 4.02 V at
       the four corners. The re-enable has a bench of its own, which places breakpoints for steps
       of 0.2 ns after each enable.
     - Rows ``gate_reenable`` (4.5 V), ``reenable_trip`` and ``phases_reenable`` from about 2 V and
       4 V at every corner, the crossing ``ss_cold_1v98`` of ``make crossings``, and the runs at
       half the step in ``doc/runs.rst``.
   * - R4
     - The sequencer sees TRIP and EN only at CLK rises. A 300 ns TRIP inside CLK's high phase is
       never counted, and a 300 ns EN gap between rises does not clear the result.
     - minor
     - Kept, and stated in the datasheet's pin table: TRIP must stay high, and EN low, for at least
       one CLK period. The comparator holds TRIP high for microseconds at every trip. The pin table
       also says that COUNT clears on the third CLK rise after EN falls.
     - Sequencer bench cases ``short_trip``, ``period_trip``, ``short_en_gap`` and
       ``period_en_gap`` (row ``sequencer_bench``).
   * - R5
     - The extracted core carried about 449 fF of metal4 over metal3 beside each 10 pF MIM, 4.5%
       more flying capacitance than the device model, so every extracted row ran on a slightly
       strong pump.
     - minor
     - It was counted twice: the capm plate lies between the metal4 and the bottom plate and is the
       same net as the metal4, and the MIM model already holds the plate's capacitance. The top
       plates are now contacted along a strip (the generator's contact coverage at 2%), and each
       node extracts 37.9 fF to its clock, most of it real metal4 over metal3 outside the plates.
     - DRC and LVS of ``signoff/gielift_pump.toml``, and every whole-circuit row on the
       re-extracted core.
   * - R6
     - The start-up bench's operating point at ss_cold with 2 uA of photocurrent printed
       ``5.61255e+174, 2 out of range for ^`` from a res_xhigh_po and went on by gmin stepping,
       and sign-off voided the run.
     - minor
     - The start-up bench skips the operating point (``uic``). Every source is at 0 V at time
       zero, which is the real power-up state.
     - Rows ``startup``, ``startup_trip`` and ``gate_startup`` at every corner.

Findings of the review of the sound-run revision
------------------------------------------------

The sound-run revision was read again and run against cases its benches did not hold: short
disables, re-enables from 1 to 4.5 V, the mismatch set at ff_hot and ss_cold, and cold crossings
at every process. The rows below are those that the present revision answers, under the review's
own numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Regulated and parked at tt and 1 uA, EN low for 300 ns and back 85 ns before a CLK fall
       held TRIP low for 562 ns, the comparator's enable delay included, while RUN was high. Both
       retiming latches took the same CLK-high window, PH1 fell at the next CLK fall and the kick
       took VHV from 5.083 to 5.149 V. A re-enable from 5.127 V with EN 100 ns before a CLK fall
       let a burst through in the same way.
     - moderate
     - EN passes three latches, open while CLK is high, low and high again, each driving the next
       through a buffer, so the clock starts at the second CLK fall after EN rises and the RUN
       latch holds TRIP as it was close to a whole period after the enable. EN low still parks
       the clock as soon as before.
     - Rows ``reenable_first_decision`` (bursts before TRIP's first rise after a 300 ns disable
       from a regulated VHV, EN back 85 ns before a CLK fall, 0 at every corner) and
       ``phases_short_disable``, and the clock driver's edge sweep, whose EN points fail on a
       burst at the first CLK fall after EN rises (``early_start``).
   * - 20
     - The whole-circuit phase count looked only at 50% crossings of PH1 and PH2, so overlapping
       phases, PH1B outside PH1 and pulses that never reach half the supply went uncounted.
     - moderate
     - One function, ``phase_faults`` in ``gielift/post.py``, counts short pulses, runts, overlap,
       PH1B outside PH1, late PH1 falls and the TRIP checks. Every whole-circuit bench and the
       clock driver's sweep call it.
     - Every ``phases_*`` row, and a unit test of each kind on a short synthetic record
       (``tests/test_post.py``).
   * - 21
     - The start-up and test-mode rows read the gate stress at the 20 ns step (3.86 V against
       3.99 V at 1 ns, tt start-up).
     - minor
     - Both benches place breakpoints every 0.4 ns over the first clock edges after each enable,
       as the re-enable bench does.
     - Rows ``gate_startup`` and ``gate_testmode`` at every corner, and the 20 ns against 1 ns
       comparison in ``doc/runs.rst``.
   * - 22
     - At the 20 ns step the RUN latch flipped inside one step in one of 16 mismatch samples at
       ff_hot and at ss_cold, through a floating stack node, and cut PH2 to 23 and 313 ns. Every
       tt sample was clean, and CI ran the mismatch set at tt only.
     - serious
     - Every retiming latch is a static transmission-gate latch, so no node floats whatever the
       clock.
     - The mismatch set at 20 ns and 1 ns at tt, ss_cold and ff_hot (``make mismatch-steps``,
       ``doc/runs.rst``), and the rows ``phases_regulation`` at every corner and
       ``phases_mismatch`` at tt.

Findings on the datasheet
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ATEST read at DONE after a cold start can miss VHV/5 by over 1%. A VDD loss with VREF
       lets the pump run open loop past the VHV rating.
     - minor
     - The datasheet's production test and ratings say so.
     - None.
