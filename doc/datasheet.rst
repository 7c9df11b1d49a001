Gielift datasheet
=================

Gielift is a regulated 5.0 V charge pump for SKY130 that reverse-biases the on-chip photodiode of a
short-reach optical receiver from the 1.8 V supply. A five-stage charge-transfer-switch pump runs
from a non-overlapping two-phase clock made from the 1 MHz bench clock. A 20 MOhm divider feeds
VHV/5 to a hysteretic comparator against the 1.0 V reference, and the comparator gates the clock,
so the pump runs in short bursts and VHV stays inside a window of about 150 mV. In test mode a mux
puts the divider tap on ATEST, and a small sequencer counts clocks from enable to the comparator's
first trip and compares the count with a window for production test.

::

                 +------------- RUN = not TRIP ---------------+
                 v                                            |
   CLK, EN --> clkgen --PH1, PH2, PH1B--> pump --VHV--+-- 100 pF
                                                      +-- photodiode (2 pF, 0 to 1 uA)
                                                      v          |
                                          divider /5 --TAP--> comp +--TRIP--> gielift_seq
                                                        |       ^               |
                                                        |      VREF     COUNT, DONE, PASS
                              EN, TEST_EN, TRIP --> mux (10 pF dummy) <-- VREF
                                                        +--> ATEST

Every figure below names the run that made it and its source: *extraction* is the whole circuit
with the pump core's extracted layout (Magic, capacitance only) and the other blocks as SPICE
schematics with junction areas and estimated wire loads; *schematic* is a block or the circuit
with no extracted part; *model* is the real-number SystemVerilog model fitted at the corner.
"CI sign-off" is ``signoff run signoff/gielift.toml`` from ``make test`` at the four corners of the
specification (tt at 1.8 V and 27 C; ss at 1.62 V and -40 C with low passives; ss at 1.62 V and
85 C with high passives; ff at 1.98 V and 85 C with high passives).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V core supply and ground (one substrate net)
   * - CLK
     - input
     - 1 MHz clock, fed through 50 Ohm with edges up to 30 ns and 45 to 55% duty
   * - EN
     - input
     - high runs the pump from the second CLK fall after its rise; low parks the clock with PH1
       high, holds TRIP low and lets VHV discharge through its load
   * - VREF
     - input
     - 1.0 V reference; VHV regulates at 5 VREF
   * - TEST_EN
     - input
     - high puts the divider tap on ATEST, from the comparator's first trip after enable
   * - VHV
     - output
     - regulated 5.0 V, for the photodiode's cathode; carries the on-chip 100 pF
   * - ATEST
     - output
     - in test mode the divider tap (VHV/5), else held at VREF; for a 10 pF, 1 GOhm tester load
   * - TRIP
     - output
     - comparator output, high while the tap is above its upper threshold; low while EN is low

The sequencer ``gielift_seq`` (``rtl/gielift_seq.sv``) sits in the chip's digital supply domain.

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - the same 1 MHz clock
   * - rst_n
     - input
     - power-on reset, low active, asserted asynchronously and released on the clock
   * - en
     - input
     - the pump's EN; its rise starts a count and its fall clears COUNT, DONE and PASS on the third
       CLK rise after it. EN is sampled only at CLK rises, so it must stay low for at least one CLK
       period (1 us) to clear the result; a shorter gap that holds no CLK rise is not seen
   * - trip
     - input
     - the pump's TRIP, sampled only at CLK rises. A trip is counted only if TRIP stays high for at
       least one CLK period (1 us); a shorter pulse that holds no CLK rise is not seen. The
       comparator holds TRIP high for microseconds at each trip, since the clock then parks
   * - win_lo[7:0], win_hi[7:0]
     - input
     - the pass window for the count, inclusive at both ends
   * - count[7:0]
     - output
     - CLK rising edges from EN's rise to TRIP's first rise, held at 255; the running count
       while counting and 0 while EN is low
   * - done
     - output
     - high from the third CLK rise after the first trip after enable, until the result is cleared
   * - pass
     - output
     - high while done is high and win_lo <= count <= win_hi

Operating conditions
--------------------

VDD 1.62 to 1.98 V, junction temperature -40 to 85 C, CLK 1 MHz, VREF 1.0 V, photodiode 2 pF with
0 to 1 uA, ATEST load 10 pF and 1 GOhm. The process corners run are tt, ss and ff with the
resistor and capacitor corners given above. There is no trim, so every offset is untrimmed.

Characteristics
---------------

Typical is tt. Minimum and maximum are over the four corners, and for the mean VHV also over
the 16 fixed-seed mismatch samples at tt with 0 and 1 uA. The whole-circuit rows come from the CI
sign-off run; the block figures come from the model bench's fits in the same run or from the runs
in ``doc/runs.rst``.

.. list-table::
   :header-rows: 1
   :widths: 26 20 8 8 8 6 24

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source, run
   * - Mean VHV
     - 1 uA
     - 5.005
     - 5.025
     - 5.048
     - V
     - extraction, CI sign-off (regulation)
   * - Mean VHV
     - 0 uA
     - 5.012
     - 5.040
     - 5.040
     - V
     - extraction, CI sign-off (regulation)
   * - Mean VHV, mismatch
     - tt, 0 and 1 uA, 16 samples
     - 4.971
     -
     - 5.075
     - V
     - extraction, CI sign-off (regulation)
   * - Ripple
     - 0 to 1 uA
     - 100.3
     - 149.6
     - 183.1
     - mV pp
     - extraction, CI sign-off (regulation)
   * - Load step
     - 0 to 1 uA and back, 100 ns edges
     - 123.2
     - 167.9
     - 188.9
     - mV pp
     - extraction, CI sign-off (loadstep)
   * - Start-up to 98% of the final mean
     - 1 uA, from EN's rise
     - 45.6
     - 57.5
     - 78.5
     - us
     - extraction, CI sign-off (startup)
   * - VHV at TRIP's first rise
     - after enable, TEST_EN low or rising with EN
     - 5.064
     - 5.085
     - 5.115
     - V
     - extraction, CI sign-off (startup)
   * - Supply current
     - 1 uA, tt
     -
     - 10.92
     -
     - uA
     - extraction, CI sign-off (regulation)
   * - Power efficiency
     - 1 uA, tt
     -
     - 25.6
     -
     - %
     - extraction, CI sign-off (regulation)
   * - Switch drop at the end of transfer
     - 1 uA, in regulation
     - 0.79
     - 0.79
     - 1.58
     - mV
     - extraction, CI sign-off (regulation)
   * - ATEST against VHV/5
     - test mode, 10 pF and 1 GOhm, settled (production test, step 5)
     - -0.367
     - -0.203
     - -0.175
     - %
     - extraction, CI sign-off (testmode)
   * - Largest gate voltage
     - regulation / start-up / test-mode entry
     -
     - 3.68 / 3.85 / 3.68
     - 4.01 / 4.05 / 4.02
     - V
     - extraction, CI sign-off
   * - Largest gate voltage
     - disable, discharge to 2 V or 4 V and re-enable, 0.2 ns steps after each enable
     -
     - 3.75
     - 4.02
     - V
     - extraction, CI sign-off (reenable)
   * - VHV at TRIP's first rise
     - each re-enable from 2 V or 4 V, TEST_EN low or rising with EN
     - 5.058
     - 5.080
     - 5.105
     - V
     - extraction, CI sign-off (reenable)
   * - Open-loop VHV
     - 1.62 V, 1 uA
     - 7.64
     - 7.96
     - 8.20
     - V
     - model, CI sign-off (model)
   * - Load for regulation
     - tt, 1.8 V
     -
     - 8
     -
     - uA
     - model, ``make model-sweeps``
   * - Comparator hysteresis at the tap
     -
     - 9.7
     - 12.8
     - 15.1
     - mV
     - schematic, CI sign-off (model fit)
   * - Comparator decision delay
     - 10 mV overdrive
     - 158.3
     - 165.4
     - 204.4
     - ns
     - schematic, CI sign-off (model fit)
   * - Clock gating latency
     - CLK fall to the first PH2 after RUN rises
     - 34.7
     - 36.0
     - 52.1
     - ns
     - schematic, CI sign-off (model fit)
   * - Dead time between phases
     -
     - 16.9
     - 17.0
     - 24.3
     - ns
     - schematic, ``doc/runs.rst`` (clock-driver block bench)
   * - Divider ratio
     -
     -
     - 0.2002
     -
     -
     - schematic, CI sign-off (model fit)
   * - Output noise (estimate)
     - random, 1 Hz to 1 MHz, ripple excluded
     - 0.36
     - 0.41
     - 0.49
     - mV rms
     - schematic, ``make noise``

At tt with 1.8 V the model regulates VHV within 4.98 to 5.04 V for loads up to 8 uA and falls to
4.85 V at 10 uA, where the pump no longer keeps up. The regulated bursts then run back to back.

Absolute maximum ratings
------------------------

These ratings come from the runs made. No run went beyond them, so they are not the devices'
own limits, and nothing outside them is characterised.

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Quantity
     - Rating
     - Basis
   * - VDD
     - 1.98 V
     - the specification's range; the ff_hot corner at 1.98 V is the highest supply run
   * - Junction temperature
     - -40 to 85 C
     - the corners run
   * - VREF
     - 1.2 V
     - VHV regulates at 5 VREF. The regulation bench at ff_hot with 1 uA and VREF at 1.1 and
       1.2 V (``signoff sim signoff/gielift.toml regulation --corner ff_hot --at iload=1e-6
       --at vref=1.1,1.2``, extraction) gave a mean VHV of 5.54 and 6.03 V with the largest gate
       voltage at 3.90 and 3.92 V, and 4.01 and 4.02 V with the slow clock of 30 ns edges. The
       start-up, disable and re-enable sequence was run at VREF = 1.0 V only, where its gate
       stress is 4.25 V at worst.
   * - VHV
     - 6.0 V
     - the highest VHV run in regulation (VREF = 1.2 V). The open loop reaches 7.7 to 8.2 V at
       1.62 V and 9.5 V at 1.8 V with no load (model), so VREF must stay at or below 1.2 V
       whenever EN is high. A VDD loss while VHV is charged also breaks this rating when VDD
       returns, if VREF falls with VDD, because the mux's PMOS switches, with their gates and
       n-wells at 0 V, pull the tap toward VREF while VDD is off, and the pump then runs open
       loop until the divider has recharged the tap.
   * - Gate to source, drain or bulk of any pump device
     - 5.0 V
     - the specification's limit; 4.25 V is the largest seen (start-up at ff_hot)

Operating modes
---------------

.. list-table::
   :header-rows: 1
   :widths: 16 20 64

   * - Mode
     - Inputs
     - Behaviour
   * - Disabled
     - EN low
     - The clock parks with PH1 high and PH2 low, so every switch is off or finishing a forward
       transfer. The comparator is off and holds TRIP low. The 10 pF dummy stays on the tap and
       the mux holds ATEST at VSS. VHV discharges through the divider (about 0.25 uA at 5 V) and the photodiode.
   * - Start-up
     - EN rises
     - The clock runs from the second CLK fall after EN's rise, so the comparator has decided
       before the first kick, and a short disable from a regulated VHV starts no burst. The pump
       raises VHV by about 12 pC a period until
       the tap passes the comparator's upper threshold, 47.6 to 81.6 us after enable at 1 uA.
       TRIP's first rise comes at 5.06 to 5.12 V.
   * - Regulation
     - EN high
     - TRIP high stops the clock before its next PH1 kick, and the tap's decay through the
       lower threshold starts the next burst of one or two kicks. At 1 uA a limit cycle lasts
       about 16 us at tt.
   * - Test mode
     - EN and TEST_EN high
     - From the first trip after enable, the mux puts the tap on ATEST and holds the dummy at
       VREF, so the tap keeps about 10 pF in both modes. Before the first trip ATEST stays at
       VREF. TEST_EN may rise before EN, together with it or later.

The production test uses the sequencer with the pump in test mode:

1. Release rst_n after power-up, with EN low, and set WIN_LO and WIN_HI.
2. Raise EN, with TEST_EN high. The sequencer's count starts two CLK edges after EN's rise.
3. At the first trip the sequencer latches the count and raises DONE on the third CLK edge after
   TRIP's rise. The count is the number of CLK rising edges between EN's rise and TRIP's rise, so
   at 1 MHz it is the time to the first trip in microseconds, and it stops at 255.
4. PASS is high while DONE is high and WIN_LO <= COUNT <= WIN_HI. A pump that never trips leaves
   DONE and PASS low.
5. Let ATEST settle, then read it against VREF. After the fast start-up ramp the tap is held
   below VHV/5 by the speed-up capacitor against the tap's capacitance, and it recovers only
   through the divider's resistance, far more slowly than the three CLK periods to DONE. A
   reading taken at DONE after a cold start can fail the specification's 1% limit. The
   characteristics table gives ATEST against VHV/5 as the testmode bench reads it, over the limit
   cycles 70 to 170 us after the changeover, with VHV precharged to 4.95 V and the tap at VHV/5.
   The wait that a cold start needs was not characterised.
6. Drop EN. The sequencer clears COUNT, DONE and PASS three CLK edges later and is ready for the
   next test.

A cold start with every node at 0 V and 1 uA counted 55 at tt, 75 at ss_cold, 65 at ss_hot and 44
at ff_hot, the same with TEST_EN rising together with EN (CLK rising edges between EN's rise and
TRIP's first rise in the start-up bench of the previous revision's CI sign-off, extraction; not
counted again after the clock driver's retiming changed, which moved start-up by 2 to 6 us, nor
after EN was admitted one CLK period later, which delays the first trip by one period). The
model's testbench counts 55 at tt. The mismatch run, other loads and the tester's own timing were
not run for the count, so the window is left to the test program; a window of 44 to 75 held the
four corners of that revision with no margin.

The model
---------

``model/gielift_model.sv`` is a real-number SystemVerilog model of the pump, divider,
comparator, clock gating and mux with the same pins as the circuit (VDD, VREF and the photodiode
current are real inputs). It wakes only at clock edges and comparator decisions, so 1 ms of
operation takes under half a second in Icarus. At each phase edge the flying capacitors on that
phase step by the swing times C/(C+Cs), and each switch of the rising phase shares charge between
its two nodes until its fitted switch loss is left or, for stages 3 to 5, until the gate drive
from node k-2 runs out. The output diode's drop falls slowly while PH1 stays high. Between events
VHV decays through the photodiode and the divider on its capacitance, and the comparator's
decisions are predicted from that decay with the fitted thresholds and delay. TRIP is low while EN
is low, and ATEST follows the tap in test mode from the first trip. The model also counts supply
charge, which gives the efficiency against load.

The model bench (``python3 -m gielift.fit``) fits every parameter at the corner under test from
block runs made in the same sign-off run: the extracted pump core with bench-driven phases and its
output held from 0.5 to 5.0 V (C, Cs, switch loss and gate-drive limit of each stage, the diode),
the comparator (thresholds, delay against overdrive, enable delay, current), the clock driver
(gating latency, driver charge) and the VHV network (divider ratio, output capacitance). It then
runs the model and a 160 us transistor start-up of the whole circuit at the same corner.

.. list-table:: Model against transistors, CI sign-off (model bench)
   :header-rows: 1

   * - Corner
     - Start-up, transistors (us)
     - Start-up, model (us)
     - Difference (%)
     - Final mean, transistors / model (V)
     - Open-loop VHV at 1.62 V, 1 uA (V)
   * - tt
     - 57.54
     - 57.51
     - 0.06
     - 5.028 / 5.026
     - 7.96
   * - ss_cold
     - 78.52
     - 77.52
     - 1.28
     - 5.008 / 5.011
     - 7.64
   * - ss_hot
     - 66.73
     - 66.53
     - 0.31
     - 5.008 / 5.006
     - 8.10
   * - ff_hot
     - 45.57
     - 46.50
     - 2.06
     - 5.030 / 5.045
     - 8.20

The specification allows 15% on start-up and asks at least 6.0 V open loop. The model leaves out
backward conduction in the dead time, the ladder's discharge devices and leakage, and its
start-up time lands on a kick, so it resolves about 1 us.

``make model-sweeps`` runs the model bench at tt and then the tt fit over load and supply. Its
results at 1.8 V:

.. list-table:: Model sweeps at tt (``make model-sweeps``)
   :header-rows: 1

   * - Load (uA)
     - 0
     - 0.5
     - 1
     - 2
     - 4
     - 6
     - 8
     - 10
   * - Open-loop VHV (V)
     - 9.51
     - 9.28
     - 9.04
     - 8.58
     - 7.65
     - 6.71
     - 5.78
     - 4.85
   * - Regulated VHV (V)
     - 5.043
     - 5.037
     - 5.031
     - 5.014
     - 4.994
     - 4.976
     - 4.978
     - 4.851
   * - Supply current (uA)
     - 4.1
     - 7.2
     - 10.3
     - 16.4
     - 28.9
     - 41.5
     - 54.3
     - 66.9
   * - Efficiency (%)
     - 0
     - 19.4
     - 27.2
     - 33.9
     - 38.3
     - 39.9
     - 40.7
     - 40.3

Start-up at 1 uA against supply (model, tt fit): 64.5 us at 1.62 V, 53.5 us at 1.80 V and 44.5 us
at 1.98 V.

Output noise
------------

The output noise is an estimate from ngspice ``.noise`` at fixed operating points
(``make noise``, schematic blocks), because ngspice has no periodic noise analysis and its devices
make no noise in a transient. Between bursts, with the clock parked and VHV held at 5.0 V by
noiseless bench currents, the output noise density at tt is 42 nV/rtHz at 1 kHz, 1.9 nV/rtHz at
100 kHz and 0.2 nV/rtHz at 1 MHz. That integrates to 6.2 uV rms from 1 Hz to 100 MHz, close to
the kT/C of the output capacitance, and most of it is the divider's. The comparator, biased 1 mV
below its upper threshold, has 81 uV rms of input noise from 1 Hz to 1 MHz, and the divider adds
18 uV rms at the tap. Multiplied by the divider's ratio of 5 they move the VHV level at which a
burst stops by 0.41 mV rms, which is the estimate at tt (0.36 to 0.49 mV rms over the four
corners). The limit cycle's ripple of about 150 mV pp is deterministic and comes on top. The
estimate treats each trip as a linear shift of the threshold, and it leaves out the noise of the
reference, the supply, the photodiode's shot noise and the mux switch. The kit's res_xhigh_po
makes no noise in ngspice, so the noise benches add the thermal noise of the divider and of the
comparator's bias resistor as a linear resistor beside a noiseless negative one.

Area
----

Areas are reported, not limited. Only the pump core is drawn. For the other blocks the figure
is the sum of their device bodies from the schematic netlists (``python3 -m gielift.area
spice/*.spice``): MIM plates, poly resistor bodies and MOS gates,
with no wiring or spacing. It is a lower bound, and the drawn pump core is about twice its own
device bodies (24,806 um2).

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Basis
   * - gielift_pump
     - 48,584
     - drawn, 493.7 x 98.4 um (``layout/gielift_pump.tcl``)
   * - 100 pF decoupling (top level)
     - 49,500
     - device bodies, 55 plates of 30 x 30 um
   * - gielift_divider
     - 6,121
     - device bodies
   * - gielift_mux
     - 5,014
     - device bodies (the 10 pF dummy)
   * - gielift_comp
     - 880
     - device bodies
   * - gielift_clkgen
     - 571
     - device bodies
   * - gielift_seq
     - 1,434
     - standard cells after routing (179 instances with taps and port buffers) in a 60 x 60 um
       block, stock sky130hd flow (CI sign-off, flow bench)

Plots
-----

.. figure:: startup_tt.png

   Start-up at tt with 1 uA: EN rises at 5 us (extraction, ``signoff sim signoff/gielift.toml
   startup --corner tt``; the first 150 us of the bench).

.. figure:: regulation_tt.png

   Regulation at tt with 1 uA, the limit cycle (extraction, ``make sim``).

.. figure:: loadstep_tt.png

   Photocurrent steps 0 to 1 uA at 60 us and back at 130 us, tt (extraction, ``signoff sim
   signoff/gielift.toml loadstep --corner tt``).

.. figure:: vhv_load.png

   VHV against load at tt, open loop and regulated (model, ``make model-sweeps``).

.. figure:: efficiency_load.png

   Power efficiency against load at tt (model, ``make model-sweeps``).

.. figure:: startup_supply.png

   Start-up to 98% against supply at 1 uA (model with the tt fit, ``make model-sweeps``).

.. figure:: layout_pump.png

   The pump core's layout, 493.7 x 98.4 um (``make layout-png``).
