Design failures
===============

Each entry is a failure met while designing, with its cause and its fix. Figures are from the
schematic, in ngspice.

Clock driver
------------

Parked current of 6.1 uA at ff_hot
   About half of the driver's PMOS width is off while the clock is parked, and a pfet_01v8 of
   0.15 um length leaks about 57 nA/um at ff and 85 C. Every PMOS in the clock driver is now at
   least 0.18 um long (about 1.4 nA/um), and the parked current fell to 0.28 uA.

PH1B nested by only 1 ns
   PH1B came from PH1 through one gate, so it fell and rose within about 1 ns of PH1. The gate
   signal into PH1's NOR is now delayed by about 3 ns, so PH1 falls after PH1B has risen, and the
   high-threshold sense of PH1 is delayed, so PH1B falls later into PH1. The margins are 3.7 to
   7.2 ns over the corners.

Both phases stuck low after a power-up with initial conditions
   A start-up run that skipped the operating point (``uic``) never clocked. The dead-time delay
   uses a 30 um res_xhigh_po, and the kit model's body resistance turns negative beyond about
   200 V across so short a resistor. The zero initial state pushed the delay node onto that
   branch, where it ran away to 100 kV and held PH2's NOR. The start-up bench now starts from the
   operating point with every source at 0 V, which is the real power-up state. The resistor
   was later replaced, see the next entry.

Dead time without a temperature coefficient
   The dead time was set by a 30 um res_xhigh_po, whose ngspice model keeps the same resistance
   from -40 to 85 C, while the silicon is about 17% higher at -40 C. With high passives at -40 C
   that put the estimate at 28 ns against the 30 ns limit. The resistor is now a 200 um
   res_high_po_0p69 of about the same value, which the kit models with its corner and a
   temperature coefficient of 0.05%/C and with a plain resistor body, so the runaway with
   ``uic`` is gone too. The dead time is 11.7 to 25.8 ns over the corners and crossings.

Retiming latches flip across slow clock edges
   With 30 ns clock edges at ss_cold and a 20 ns step limit, the transmission-gate flip-flops
   changed state while their inputs were steady, so the clock kept running after TRIP and VHV
   reached 5.25 V with 651 mV of ripple. With a 1 ns step limit the same run was clean. A block
   bench that samples RUN at 57 random phases, checked three times each, read 55 of 171 wrong at
   ss and -40 C with the 20 ns limit and none with 1 ns. The flip happens inside one step in which
   the clock inverters switch: the solver settles a latch whose loop has just been closed in the
   state of its other basin, and the change is too small a charge for the step control to refuse.
   C2MOS latches behind a Schmitt trigger, and latch clocks handed over 30 ns apart, were tried
   and still flipped. Each latch is now a cross-coupled pair that no clock ever opens, written by
   two NMOS stacks (1/0.15) that overpower its weak 0.42/0.5 inverters. That cut the block's
   errors to 7 of 171 at 20 ns and none at 5, 2 and 1 ns. The whole circuit at tt still showed a
   PH1 runt with a 20 ns limit, so the slow-clock rows run the regulation bench with a 2 ns limit,
   and the runs at 2 ns and 1 ns agree (``doc/runs.rst``). Tighter step control (trtol=1,
   chgtol=1e-16) also cleared the block but cost 2 to 3 times the run time, and a PH1 runt at tt
   remained on the whole circuit with trtol=1 and the 20 ns limit.

The new flip-flop powered up set in the operating point
   The regulation bench starts from a precharged ladder with the clock parked, but the operating
   point left the new EN flip-flop set, so the clock ran from time zero against a ladder charged
   for the parked state, and the first kick put 4.7 V between nodes 2 and 3 at tt. The benches
   that start precharged now also start with the EN flip-flop cleared (``.ic`` on its two
   latches), which is the state that EN low gives within one clock period.

Netlist without a subcircuit
   xschem keeps only the last ``--tcl`` option, so ``set top_is_subckt 1`` given on its own was
   lost and the netlist came out as ``**.subckt``. Both settings now go in one ``--tcl``, and the
   Makefile fails on a netlist without its ``.subckt`` line.

Phases cut by a retiming latch that flipped inside one step
   In mismatch sample 2 of the regulation bench (tt, 1 uA, 20 ns step limit) PH2 made a 2.0 ns
   pulse at 52.02 us and PH1 a 19 ns low pulse, and 1227 mV stayed across switch 3. A rerun of
   that sample with the latch nodes saved showed the RUN master latch falling from 1.80 V to
   0.55 V within one 3.0 ns step, while clk_int was at 0 V and RUN was still at 1.80 V, so with
   both of its write stacks off. The slave, open while CLK is low, followed, run_q fell about
   24 ns after the CLK fall and the gate cut PH2 and PH1's low half. TRIP's rise 22 ns after that
   CLK fall was only the event the solver stepped across. No RUN or EN timing cuts a phase in the
   circuit itself: the driver alone, with RUN and EN edges swept from 20 ns before to 60 ns after
   a CLK fall at a 0.5 ns limit, made no malformed phase at any corner, and a bisection of the
   RUN edge onto the sampling instant at ff_hot left run_q at most 1.85 ns after the CLK fall,
   against about 3.5 ns before the gate's clock input rose. The same sweep at a 20 ns limit made
   951 malformed phases, 931 of them at ss_cold. The clocked NMOS sat at the top of each write
   stack with its source on the stack's middle node, which floats while the data device is off
   and moves with the input and its neighbours. We think the solver, within one long step, passed
   through states in which that device conducted, and settled the 5 fF pair in its other state.

   The driver now latches RUN and EN once, in a latch written only while CLK is high and the
   gate is already held high. The gate's clock input falls with CLK but rises 13 ns (tt) after
   the CLK fall, so a latch output moves only where it cannot cut a phase, and a latch left
   undecided by an edge at the CLK fall has 10 to 19 ns to settle. The clocked NMOS of each stack
   is at the foot with its source on VSS, so only the sample clock itself can open a write path,
   and a 5 x 5 um MIM on each latch node keeps the charge shared with a floating stack node to
   about 70 mV. The sweep reads no malformed phase at any corner at 0.5 ns, and 1 in 2576 points
   at 20 ns (tt, RUN rising 8 ns after a CLK fall) against 951 before. Bisecting the RUN edge onto
   the sampling instant at ff_hot left run_q at most 2.45 ns after the CLK fall, against 10.2 ns
   before the gate's clock input rises. In the whole circuit at 20 ns, the first version of the
   new latch, with its clocked devices still at the top of the stacks, flipped in mismatch
   sample 4 when RUN rose within one 20 ns step; with the clocked devices at the foot that sample
   and all others were clean.

   A long step can still flip the new latch where the solver crosses a slow (30 ns) CLK edge. In
   the slow-clock case of the regulation bench at tt with a 20 ns limit, the RUN latch went from
   0 to 1.26 V within one 4.5 ns step in which clk_n had just begun to fall and the sample clock
   stayed at 0 V, and PH1 made a 6.5 ns low pulse. The same case at 1 ns is clean, and the
   slow-clock rows keep their 2 ns limit.

The RUN latch flipped inside one 20 ns step at ff_hot and ss_cold
   The regulation bench over the 16 mismatch samples at 1 uA and a 20 ns step limit cut phases
   in one sample at ff_hot (14) and one at ss_cold (9), while every tt sample was clean. At
   ff_hot, in the step in which TRIP fell, the floating middle node of one of the RUN latch's
   write stacks went from -0.05 to 1.36 V, and in the next 14.3 ns step the latch went over with
   both stacks off. PH1 fell 461 ns after the CLK fall, PH2 was cut to 23 ns and 1142.5 mV stayed
   across switch 5. At ss_cold the floating node read 2.71 V on a 1.62 V supply. Both samples
   were clean at 2 ns and 1 ns, and the driver alone was clean in its edge sweep, so the solver
   and the latch did this together. A latch with a node that floats can be moved by an input edge
   inside one long step, and the step control does not see it.

   Every retiming latch is now a static transmission-gate latch. Its storage node is driven
   through the input gate while the latch is open and through the feedback gate while it is
   closed, and every other node is an inverter or gate output, so no node floats whatever the
   clock. The 5 x 5 um MIM stays on each storage node. The mismatch comparison at 20 ns and 1 ns
   at tt, ss_cold and ff_hot is in ``doc/runs.rst``, with no malformed phase at either limit.
   These latches still flip inside one 20 ns step across a slow (30 ns) CLK edge, so the
   slow-clock rows keep their 2 ns limit.

A short disable let one burst through before the comparator decided
   At tt and 1 uA, regulated and parked, EN low for 300 ns and back 85 ns before a CLK fall held
   TRIP low for 562 ns, since TRIP is low while EN is and for the comparator's enable delay
   after it. RUN was high through that CLK-high window and both latches took it, so PH1 fell at
   the next CLK fall, and the kick took VHV from 5.091 to 5.151 V (the re-enable bench's new
   short-disable case, run on the previous driver). The driver now admits EN one CLK period later: three
   latches in a row, open while CLK is high, low and high again, pass EN to the gate, so the clock
   starts at the second CLK fall after EN rises. The RUN latch then holds TRIP as it was close to
   a whole period after EN's rise, well after the comparator's first decision. EN low clears the
   first two latches at once, and the third follows in the next CLK-high window, so a disable
   parks the clock as soon as before. The same case now starts no burst at any corner. Start-up
   takes one period longer, and the production test's count is one higher.

An EN latch lost its state as the next one opened
   In the first version of the three EN latches, each latch's own loop node drove the next
   latch's input gate. In mismatch sample 2 at tt (1 uA, 20 ns) the clock never started: as the
   second latch opened, 13 ns after a CLK fall, its 58 fF storage MIM at 0 V pulled the first
   latch's output from 1.80 to 0.03 V within one 3 ns step, the first latch's feedback inverter
   turned over, and the closed first latch took the cleared state. This happened at every CLK
   fall, so EN never reached the gate and VHV fell from 4.95 to 3.88 V over the run. The phase
   count did not see it, since TRIP never rose. Each latch now drives the next through an
   inverter of its own, and the first latch takes EN through an inverter apart from the one that
   drives the clears, so no storage MIM shares its charge with a loop node. The same mismatch
   set then ran clean, and the phase count now also fails a clock that stays parked while EN is
   high and TRIP is low.

``.ic`` on a latch output left the latch in either state
   The first whole-circuit run of the new driver started with the clock running and a PH1 fall
   4 ns into the run. The benches' ``.ic`` named the EN latch's output inverter, which lies
   outside the latch's loop, so the operating point kept whichever state Newton found. The
   ``.ic`` is now on the storage nodes.

The short-disable case started from a discharged VHV
   The first version of the case found its disable time by stopping at TRIP high after the
   settling time, which caught a TRIP that had risen long before. VHV had then fallen to 5.020 V,
   below the comparator's upper threshold, and the comparator's first decision was to pump, so the
   count read one burst that the loop needed. The case now waits for the loop's first trip
   after the enable and disables a period after that rise, from a VHV above the threshold.

Pump core
---------

The kit's p-well to deep n-well diode stalled the simulator
   With the level-3 pw2dn diode on each isolated p-well, the time step collapsed at clock edges
   whenever the p-well led its deep n-well by a few hundred millivolts. A 100 us regulation run
   had not finished after 10 minutes. That junction is now an estimated 15 fF capacitor, and its
   bias is read from the node voltages by the start-up bench's junction figure.

A 10/0.5 switch pumped less
   The gate of switches 3 to 5 is still low when their input node falls, so a wide switch first
   passes charge backwards. The open-loop output at ss_cold was 5.6 V. A 4/0.5 switch (nf=2) with a
   6/0.5 pull-up gives 7.2 V.

Faster pull-downs cost output
   With 0.42/8 pull-downs the gate of switch 3 fell within 7 ns of the dead time, and stage 3
   returned about 2 pC a cycle. The pull-downs of stages 3 to 5 are now 0.42/20.

Well selectors too small
   With 2/0.5 selectors the n-well lagged its rising node by 0.44 V at each edge. At 6/0.5 the lag
   is 0.25 V on wells 2 to 5.

Gate stress on re-enable
   After EN falls and VHV discharges, the gate of switch 5 floats above node 5, and on re-enable
   PH1 takes node 5 below ground while PH2 lifts node 4 and couples the gate up. Switch 5 saw
   4.98 V from gate to drain at tt with VHV at 0.8 V. A diode-connected PMOS from each gate of
   stages 3 to 5 to its node now holds the gate within a threshold of the node while parked.

Gate stress on re-enable, read with too long a step
   The start-up bench read 4.25 V at ff_hot on re-enable with its 20 ns step, and 4.40 V when
   restarted from the same state with gear and 0.1 ns steps. With slow devices at 1.98 V and
   -40 C and low passives, within the specification's ranges, a re-enable from about 2 V put
   4.82 V between nodes 4 and 5. The clock parks with PH1 high, so node 4 rests at node 3's
   level. As VHV falls, node 5 follows a diode drop above it, and once node 5 is a threshold
   below node 4 the diode-connected MD5 carries node 4 down with it, a whole PMOS threshold above
   node 5 (1.17 V at that crossing). The first PH1 fall and PH2 rise after enable then add nearly
   twice the supply across the pair before switch 5, whose pull-down is slow on purpose, can
   close the gap. MD5 now takes its gate from VHV and MD3 from node 4, so while parked node 4
   follows node 5 to within the difference between two thresholds, 0.22 to 0.30 V, and node 2
   follows node 3 the same way. The largest gate voltage on re-enable from 2 V is now 4.14 V at
   that crossing and at most 4.02 V at the four corners, with steps of 0.2 ns or less after each
   enable and the same within 3 mV at half that step. The re-enable has its own bench,
   ``benches/reenable.sp``.

Divider, comparator and mux
---------------------------

Hysteresis collapsed at ss_cold
   Long, narrow PMOS loads (1.5/2) needed about 1.1 V at 1.62 V and -40 C, which pushed the input
   pair into triode and left 2.9 mV of hysteresis. Wide, short loads (6/0.5, cross pair 7.8/0.5)
   restored 9.2 mV.

Mux hold gates too weak at ss_cold
   Standard-threshold hold gates were over 30 kOhm at 1.0 V, so ATEST reached only 0.90 V before
   test-mode entry and the tap dipped 87 mV on the swap. The tap and hold gates are now low-Vt.

Divider units sized from the wrong model file
   Units sized from the kit's separate res_xhigh_po model came out at 1.087 MOhm in the library
   that is simulated. They were resized in simulation to 317.4 um (1.00 MOhm).

False TRIP at re-enable
   TRIP is EN and not out, and nothing drove the comparator's output stage while EN was low, so
   ``out`` kept the low level of the last trip through a disable. At the next enable the output
   gate passed it at once, before the bias had settled: at tt with VHV discharged to 1.97 V (tap
   0.39 V) TRIP rose within 1 ns of EN and stayed high for 225 ns, long enough for a CLK rise to
   give the sequencer a count of 0 and to arm the mux's changeover. A 0.42/0.5 PMOS now holds
   ``out`` high while EN is low. The block bench ``benches/comp_enable.sp`` (a trip, a disable with
   INP moved to 0.39 V, a re-enable) reads 1897 mV on TRIP after the re-enable before the change
   and 0.13 mV after it at tt, and the first decision delay moved from 262 to 265 ns.

Integration
-----------

Runt phases at ff_hot from too long a time step
   With the benches' step limited to 100 ns, ngspice crossed a CLK edge in one 1.3 ns step at
   ff_hot and the retiming latch's slave node flipped within it. PH1 then showed 2 ns low pulses
   while parked, and one 124 ns PH2 pulse left 107 mV across switch 1 at the end of its transfer.
   With a 20 ns limit the same run has no runt. Every bench now limits its step to 20 ns.

Switch drop read at a droop of the phase
   PH1 droops below 95% of VDD for a few nanoseconds after each kick, and the first measurement
   took that for the start of the falling edge, so switches 2 and 4 read 1.8 V. The end of a
   transfer is now found from a real falling edge (the last sample above 90% before a falling 50%
   crossing), and the measurement test has such a droop in its phases.

Regulation mean depended on the precharge
   With a 260 us no-load run the means from precharges of 4.9 V and 5.1 V differed by 10.7 mV at
   tt. At no load the bursts alternate between one and two kicks, whose cycle means differ by
   about 36 mV, and three cycles were too few to average them. The no-load run is now 400 us and
   the two means agree within 0.7 mV (``doc/runs.rst``).

First trip with TEST_EN and EN together, 0.5 mV over at ss_cold
   In test mode the tap carries the tester's fixed 10 pF, while the speed-up capacitor is a MIM
   that moves with the capacitor corner, so the divider lags at low capacitance and leads at high.
   The first trip came at 5.2005 V at ss_cold and 4.84 V at ss_hot and ff_hot. The mux now makes
   the changeover only after the comparator's first trip since enable (a NOR latch set by TRIP and
   cleared while EN is low), so the start-up ramp always sees the on-chip dummy, whose MIM tracks
   the speed-up capacitor. The first trip in test mode is then the same as in normal mode (5.036 V
   at ss_cold, schematic pump, ``signoff sim signoff/gielift.toml startup --corner ss_cold --at
   test_with_en=1``), and the sequencer's count no longer depends on the tester's load.

ATEST read before it had settled
   The datasheet's production test read ATEST right after DONE, three CLK periods after the first
   trip. After a cold start the tap is then still below VHV/5, held there by the speed-up capacitor
   against the tap's capacitance, and it recovers only through the divider's resistance, so such a
   reading can miss the 1% limit. The testmode bench did not show it, because it starts from a
   precharged VHV with the tap at VHV/5. Step 5 of the production test now lets ATEST settle first
   and names the window of the characterised figure.

An operating point at 0 V ran away in res_xhigh_po
   The start-up bench started from an operating point with every source at 0 V. With 2 uA of
   photocurrent at ss_cold that operating point printed ``5.61255e+174, 2 out of range for ^``
   from a res_xhigh_po and was found only by gmin stepping, and signoff voids
   such a run. The kit's res_xhigh_po body is a behavioural resistor that can run away from a
   poor first guess. The start-up bench now skips the operating point (``uic``): every source
   is 0 V at time zero, so the state it starts from is the real power-up state, with nothing
   left for Newton to guess. A rerun of the old operating point at ss_cold and 2 uA needed gmin
   stepping again (a singular matrix at a divider unit), and the ``uic`` start-up ran at tt and
   ss_cold with 2 uA (start-up 57.5 and 81.7 us, no malformed phase). The other whole-circuit
   benches start from a precharged ladder with ``.ic`` on its nodes.

Layout
------

Switches drawn at twice their width
   The schematic gives W as the total over all fingers, while the kit's layout generator takes
   the width of one finger. The first cut drew the two-finger switches and the output diode at
   w=4 and w=10 a finger and LVS failed on twice the width. They are now generated at 2 and 5 um
   a finger.

Thick-oxide marker disagreement
   Magic reported a CIF error on the HVI layer ("parent and child disagree") while the stage-2
   pull-down stood close to a VSS tap column. Moving it 0.5 um further away removed it.

Model and sequencer
-------------------

The plain pumping-gain model started up 10 to 18% fast
   During start-up the switches of stages 4 and 5 stop with 0.3 to 1.6 V left across them,
   because their gate rail (node k-2) lags its own node, so the transistors' ramp is nearly
   linear (about 12 pC a period at tt) and not the RC curve of the pumping-gain equation. The fit
   now reads every half period of the core's held-output runs and gives stages 3 to 5 a gate-drive
   limit, a straight line of the drive left against the drop left. With it the model is within
   2.3% at every corner.

A fixed output capacitance cost 8 to 9% at ss and ff
   The decoupling MIM moves about 12% each way with the capacitor corner (90 to 115 pF measured),
   so a fixed 102 pF in the model put its start-up off by 8 to 9% at ss_cold and ff_hot. The output
   capacitance now comes from the VHV network's own run at the corner.

The fitted capacitances fell up the ladder
   The first fit gave flying capacitances from 10.3 pF at node 1 down to 7.7 pF at node 5, because
   the transfer starts inside the clock edge and the phases sag under load. The fit now takes off
   the phase's own movement and reads both nodes of a switch in the same window.

The model's mean was 14 mV low at tt
   With the output diode treated as off once PH1 had settled, the model ran bursts of one kick
   where the transistors ran two. The diode keeps conducting below its threshold while PH1 stays
   high, its drop falling by about 49 mV an e-fold of time, and the model now follows that.

Icarus hung on a decision time
   Rounding the comparator's predicted decision to 1 ps let an event schedule itself at the
   current time, and the simulation never advanced. Decisions within 1 ps of now are taken at
   once.

The late-trip case of the sequencer's testbench never tripped
   A 1.1 V supply on the model gave a pump that never trips, and steady loads near the pump's
   limit tripped at times that moved a lot for a small change (9.3 uA tripped at 290 us, 9.5 uA
   never). The case now loads the model with 30 uA for 300 clocks and then 1 uA, which trips at
   about 351 us, past the count's full scale.

A reset at time zero raced the flip-flops
   In Icarus, asserting rst_n at exactly time zero can race the flip-flops' own processes. The
   reset test asserts it 1 ns in.

The planted stage-2 fault was not counted as caught
   With stage 2's pull-down drawn on VSS, the whole circuit no longer settled within 4.8 to
   5.2 V by the end of the model bench's 160 us start-up at ss_cold, ss_hot and ff_hot, and the
   bench exited with an error there. Sign-off takes a row that errors at some corners as not
   measured, not as a miss, so the fault did not count as caught although the switch loss read
   1682 mV at tt. The fitted figures do not depend on the transistor start-up, so the bench now
   prints them at every corner and leaves out only the start-up comparison when a start-up does
   not settle; model_startup then fails as not measured.
