Runs outside CI
===============

These runs were made once while designing and are not repeated by CI. All are ngspice runs. Those
made after the pump core was drawn use its extracted netlist (Magic, capacitance only) with the other
blocks as schematics, and each section says which it used.

Mean against the precharge
--------------------------

The regulation bench at tt with no load, started from VHV precharged to 4.9 V and to 5.1 V
(``signoff sim signoff/gielift.toml regulation --corner tt --samples 0 --at iload=0 --at
precharge=4.9``, and the same with 5.1), gave means of 5.0315 V and 5.0308 V over five whole limit
cycles each, so the two agree within 0.7 mV. With the earlier 260 us run the same pair read
5.0218 V and 5.0325 V over three cycles. The bursts at no load alternate between one kick and two,
and those cycles' means differ by about 36 mV, so three cycles were too few. The no-load run is
now 400 us long. These two runs were made with the earlier 100 ns step limit, which is sound at tt.

Block crossings
---------------

The comparator, the mux and the clock driver were run with their block benches
(``benches/comp_block.sp``, ``benches/mux_block.sp``, ``benches/clkgen_block.sp``) at the crossings
outside the four corners. Those runs used model sections assembled from the kit's own parameter
files for the combinations that the kit's library has no section for, and those decks were not
kept.

.. list-table::
   :header-rows: 1

   * - Block
     - Crossing
     - Result
   * - comparator
     - bias resistor at 0.74 and 1.36 times nominal, at all four corners
     - delay at most 264 ns (ss_hot, 1.36 times, 10 mV overdrive, rising), hysteresis 9.1 to 14.4 mV
   * - comparator
     - ff at -40 C, ss with high passives at -40 C, ff with low passives, ff at 85 C and 1.62 V
     - delay at most 257 ns
   * - mux
     - the same crossings
     - ATEST within 0.0003% of the tap, leakage under 17 pA
   * - clock driver
     - ff at -40 C with low passives
     - dead time 11.5 ns (9.1 ns with both phases below 10%), the shortest
   * - clock driver
     - ss at -40 C with high passives
     - dead time 25.5 ns, the longest
   * - clock driver
     - ff at 85 C and 1.62 V
     - dead time 20.2 ns

Those clock-driver figures were taken with the earlier res_xhigh_po dead-time resistor. Its
replacement is in the section on the dead time below.

Comparator offset
-----------------

Forty fixed seeds of the comparator's block bench with the kit's mismatch models (tt_mm) gave an
input offset of 2.05 mV (one sigma) and hysteresis from 3.1 to 17.9 mV. The mismatch rows of the
sign-off run cover the divider and comparator together at VHV.

Whole circuit at the crossings
------------------------------

``make crossings`` runs the regulation bench (0 and 1 uA, and the slow-clock case), the start-up
bench (with TEST_EN low and rising with EN) and the re-enable bench (from about 2 V and 4 V with
TEST_EN low and rising with EN, and the 300 ns disable from a regulated VHV) at seven crossings,
through ``crossings/gielift.toml``, which adds those corners to the sign-off configuration. The
kit's res_xhigh_po has no temperature coefficient in ngspice, so the comparator's bias resistor
is scaled where the silicon's coefficient would move it: 1.36 times nominal for high passives at
-40 C and 0.74 times for low passives at 85 C. Where the passive corner and the temperature pull
opposite ways the two are taken to cancel. The pump core is extracted and the other blocks are
schematics.

The figures below are from one run of every crossing on the present revision (static retiming
latches, EN admitted at the second CLK fall). To use the cores, the seven crossings were run as
two ``make crossings`` commands at once, the second with ``CROSSINGS="fs_cold_1v98:1.00
sf_hot_1v62:1.00 ss_cold_1v98:1.00"``. Both commands held ``ss_cold_1v98`` and ``sf_hot_1v62``
at first; the first command's copies were stopped and their results are not used, since two runs
shared one output folder.

Every row was met at every crossing, with no malformed phase and no burst before the
comparator's first decision after the short disable. The efficiency stretch row, which the
specification states at the typical corner only, read 18.9% at ff, 85 C with low passives (19.7%
on the previous revision) and 20.8 to 31.3% at the others. The largest switch drop at the end of
transfer was 2.58 mV (ss, -40 C, high passives, no load).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Resistor
     - Mean 0 / 1 uA (V)
     - Ripple 0 / 1 uA (mV)
     - Start-up (us)
     - First trip, TEST_EN low / with EN (V)
     - First trip after each re-enable (V)
     - Slow clock mean, ripple
     - Largest gate voltage (V)
     - Supply at 1 uA (uA)
   * - ff, -40 C, low passives, 1.98 V
     - 1.00
     - 5.016 / 5.004
     - 94.5 / 98.5
     - 51.5
     - 5.059 / 5.059
     - 5.048 to 5.086
     - 5.004 V, 98.5 mV
     - 4.19 (start-up)
     - 11.86
   * - ss, -40 C, high passives, 1.62 V
     - 1.36
     - 5.028 / 5.013
     - 108.6 / 106.1
     - 75.5
     - 5.035 / 5.035
     - 5.061 to 5.069
     - 5.015 V, 106.5 mV
     - 3.46 (re-enable)
     - 9.88
   * - ff, 85 C, high passives, 1.62 V
     - 1.00
     - 5.025 / 5.011
     - 120.0 / 109.0
     - 63.6
     - 5.075 / 5.075
     - 5.056 to 5.085
     - 5.011 V, 115.6 mV
     - 3.45 (start-up)
     - 10.46
   * - ff, 85 C, low passives, 1.98 V
     - 0.74
     - 5.007 / 5.032
     - 99.8 / 180.5
     - 46.5
     - 5.112 / 5.113
     - 5.088 to 5.102
     - 5.035 V, 180.1 mV
     - 4.04 (start-up)
     - 13.46
   * - ss, -40 C, low passives, 1.98 V
     - 1.00
     - 5.014 / 5.001
     - 90.3 / 96.0
     - 52.6
     - 5.065 / 5.058
     - 5.048 to 5.089
     - 5.001 V, 99.0 mV
     - 4.23 (start-up)
     - 12.13
   * - sf, 85 C, high passives, 1.62 V
     - 1.00
     - 5.018 / 5.017
     - 113.0 / 153.7
     - 68.9
     - 5.070 / 5.069
     - 5.076 to 5.080
     - 5.020 V, 153.4 mV
     - 3.44 (start-up)
     - 10.13
   * - fs, -40 C, low passives, 1.98 V
     - 1.00
     - 5.017 / 5.006
     - 94.4 / 96.6
     - 49.5
     - 5.095 / 5.098
     - 5.052 to 5.066
     - 5.007 V, 95.1 mV
     - 4.19 (start-up)
     - 12.11

The crossings were last run before the clock driver and the pump core's discharge devices
changed, at four crossings and with the start-up's gate stress read at the 20 ns step, and the
largest gate voltage then read 4.65 V at ff, -40 C, low passives, 1.98 V. The present revision,
with the converged window after each enable, reads 4.19 V there and 4.23 V at ss, -40 C, low
passives, 1.98 V, the largest of all crossings.

Dead time
---------

The dead time is now set by a 200 um res_high_po_0p69 (about 95 kOhm) into a 10 x 10 um MIM. The
kit models that resistor with its corner and a temperature coefficient. Measured on the clock
driver's block bench (``benches/clkgen_block.sp``), schematic, with decks for the crossings
assembled from the kit's own parameter files:

.. list-table::
   :header-rows: 1

   * - Case
     - Dead time PH1 to PH2 / PH2 to PH1 (ns)
     - PH1B lead / lag inside PH1 (ns)
   * - tt
     - 16.9 / 17.1
     - 4.80 / 4.42
   * - ss_cold
     - 17.9 / 18.1
     - 7.07 / 5.70
   * - ss_hot
     - 24.2 / 24.3
     - 7.22 / 6.37
   * - ff_hot
     - 19.8 / 19.9
     - 3.93 / 3.70
   * - ff, -40 C, low passives, 1.98 V
     - 11.7 / 11.8
     - 3.11 / 2.97
   * - ss, -40 C, high passives, 1.62 V
     - 25.7 / 25.8
     - 7.07 / 5.70
   * - ff, 85 C, high passives, 1.62 V
     - 21.7 / 21.7
     - 5.71 / 5.22
   * - ff, 85 C, low passives, 1.98 V
     - 12.8 / 12.9
     - 3.93 / 3.70

The parked current on that bench is 0.15 to 0.28 uA. With the new resistor the regulation bench at
tt and 1 uA gave the same figures as with the old one within 0.1 mV of mean and 0.7 mV of ripple
(extracted core).

Slow clock edges and the step limit
-----------------------------------

The slow-clock rows run the regulation bench with a clock of 30 ns edges and 45% duty through
50 ohm, at 1 uA, with the step limited to 2 ns. At ss_cold the same deck was also run with a 1 ns
limit (the sign-off run's deck, copied, its ``tran`` changed to ``tran 1n 100u 0 1n`` and read by
``python3 -m gielift.post regulation``). Extracted core, retiming flip-flops of ratioed latches:

.. list-table::
   :header-rows: 1

   * - Step limit
     - Mean (V)
     - Ripple (mV)
     - Switch drop (mV)
     - Supply (uA)
     - Largest gate voltage (V)
     - Whole cycles
   * - 2 ns
     - 5.0113
     - 107.7
     - 1.09
     - 11.17
     - 3.30
     - 7
   * - 1 ns
     - 5.0089
     - 109.3
     - 0.99
     - 11.24
     - 3.32
     - 7

The same case with the bench's ordinary 20 ns limit gave 5.0083 V and 102.1 mV at ss_cold, but at
tt it showed a PH1 runt (7.6 ns) and 4.68 V on a well selector, which a 1 ns run does not show.
With the earlier transmission-gate flip-flops the 20 ns run at ss_cold gave 5.250 V and 651 mV of
ripple against 5.010 V and 109 mV at 1 ns, with 24 of 31 kicks coming after TRIP had been high for
over a microsecond. The ordinary regulation rows keep the 20 ns limit, because their 2 ns clock
edges are crossed in short steps.

Pump core alone
---------------

``signoff sim signoff/gielift_pump.toml pump_core`` on the extracted core, phases from the bench
with 3 ns edges through 50 ohm, the 100 pF decoupling MIM, 2 pF and 1 uA of photodiode and a
20 MOhm res_xhigh_po for the divider's current. VHV passes through 4.94 to 5.67 V during the three
periods where the drops are read.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest drop at the end of transfer (mV)
     - VHV over the read periods (V)
   * - tt
     - 1.00
     - 5.19 to 5.38
   * - ss_cold
     - 0.99
     - 4.94 to 5.07
   * - ss_hot
     - 1.47
     - 5.03 to 5.19
   * - ff_hot
     - 1.00
     - 5.42 to 5.67

Model sweeps
------------

``make model-sweeps`` runs the model bench at tt (fits from the extracted pump core and the
schematic blocks) and then the tt fit in Icarus over load and supply. The figures are in the
datasheet's section on the model. The model regulates within 4.98 to 5.04 V up to 8 uA at 1.8 V
and reaches 4.85 V at 10 uA, where it no longer trips. Start-up at 1 uA runs from 64.5 us at
1.62 V to 44.5 us at 1.98 V with the tt fit at every supply, so the sweep leaves out the other
corners' process and temperature.

The model bench's own transistor start-up deck (``benches/model/startup.sp``) was run once at tt
with a 2 ns step limit: the start-up came out at 52.558 us against 52.556 us with its 20 ns limit.

Output noise
------------

``make noise`` runs three ``.noise`` decks in ``benches/noise/`` at the four corners, with the
schematic blocks: the parked output (pump parked with PH1 high, VHV held at 5.0 V by noiseless
bench currents, the divider, the tap's dummy and the output capacitance), the comparator 1 mV below
its upper threshold referred to its input, and the tap with VHV held. The results are in the
datasheet's noise section (0.36 to 0.49 mV rms of trip-level wander at VHV). Two things were found on
the way. The kit's res_xhigh_po is silent in ``.noise`` (a 1 MOhm unit read 1.75 nV/rtHz, the noise
of its end resistors alone, against 129 nV/rtHz for 4kTR), so the decks add each resistor's thermal
noise by a linear resistor beside a noiseless negative one. And a DC sweep of the comparator took
the other branch under gmin stepping and gave a threshold of +0.85 mV, so the threshold comes from
a 0.5 mV/us transient ramp (+6.15 mV at tt). Pump switch XMN2, fully on, reads nan noise at tt
with no load and at ss_cold, which is the kit's negative thermal noise; its share is about
4e-23 V2 and the runner leaves it out.

VREF above 1.0 V
----------------

The regulation bench at ff_hot with 1 uA and VREF at 1.1 and 1.2 V (``signoff sim
signoff/gielift.toml regulation --corner ff_hot --samples 0 --at iload=1e-6 --at vref=1.1,1.2``,
extraction), with the normal clock and with the slow clock of 30 ns edges and 45% duty:

.. list-table::
   :header-rows: 1

   * - VREF (V)
     - Mean VHV (V)
     - Ripple (mV)
     - Largest gate voltage (V)
     - Same, slow clock (V)
   * - 1.1
     - 5.539
     - 177.5
     - 3.90
     - 4.01
   * - 1.2
     - 6.030
     - 157.8
     - 3.92
     - 4.02

Planted circuit fault on the model
----------------------------------

With ``tests/cases/faults/stage2_rail_on_vss.patch`` applied to a copy, the pump core's own bench
(``signoff sim signoff/gielift_pump.toml pump_core``, extraction) left 1.547 V across switch 2 at the
end of transfer at ss_cold. The model bench on such a copy (``signoff sim signoff/gielift.toml model
--corner tt,ss_cold,ss_hot,ff_hot``) gave these figures, against 0.97 to 1.96 mV of switch loss and
7.70 to 8.23 V open loop without the fault:

.. list-table::
   :header-rows: 1

   * - Fault
     - Corner
     - Switch loss (mV)
     - Open-loop VHV (V)
     - Start-up, transistors / model (us)
   * - pull-down on VSS
     - tt / ss_cold / ss_hot / ff_hot
     - 1682 / 1550 / 1658 / 1819
     - 5.87 / 5.79 / 6.19 / 5.90
     - 79.5 / 76.5 at tt; the transistors did not settle by 160 us elsewhere
   * - pull-down on VDD
     - tt / ss_cold / ss_hot / ff_hot
     - 899 / 995 / 764 / 805
     - 7.03 / 6.56 / 7.35 / 7.42
     - 75.5 / 67.5 at tt, 97.6 / 81.5 at ss_hot, 47.6 / 46.5 at ff_hot; not settled at ss_cold

The second row (``tests/cases/faults/stage2_rail_on_vdd.patch``) is the same slip made the other
way, stage 2 given node k-2 (node 0, VDD) as its rail like stages 3 to 5, in the schematic and in the layout (the pull-down's source dropped to the
VDD bar, extended to reach it). LVS of that copy matched its own schematic. It is the failing case
of the plan's review, finding 1, and it is not a planted fault of CI. Both copies miss
model_switch_loss at every corner. The model's start-up then departs from the transistors by up to
16%, since the model's gate-drive limit covers stages 3 to 5 only.

Sequencer mutations
-------------------

Besides the planted counter fault (8 failures), eight changes to copies of
``rtl/gielift_seq.sv`` were run once through the sequencer's testbench, among them window compares
off by one, a one-flip-flop synchroniser, no clear when EN falls, an asynchronous reset release,
PASS without DONE, and later trips not ignored. Each gave 5 to 65 failures. A copy with the reset
taken off COUNT gave 13 unknowns in the reset test.

Hand-written subcircuits against the xschem netlists
----------------------------------------------------

The five leaf blocks are now hand-written SPICE subcircuits in ``spice/``. Before the xschem
sheets and their generator scripts were removed, each new file was compared with the xschem
netlist of the same block (``build/schematic/gielift_X.spice``, as ``make`` wrote it from the
sheets) with netgen and the kit's setup::

   netgen -batch lvs "build/schematic/gielift_X.spice gielift_X" "spice/gielift_X.spice gielift_X" \
       $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl build/subckt/gielift_X.out

Every block ended in "Circuits match uniquely" with no property errors. netgen reports its
counts after merging parallel devices and series resistors, so the divider's 22 units count as
three.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices, both sides (after merging)
     - Nets, both sides
     - Result
   * - ``gielift_clkgen``
     - 117
     - 60
     - Circuits match uniquely, no property errors
   * - ``gielift_pump``
     - 40
     - 22
     - Circuits match uniquely, no property errors
   * - ``gielift_divider``
     - 5
     - 3
     - Circuits match uniquely, no property errors
   * - ``gielift_comp``
     - 22
     - 15
     - Circuits match uniquely, no property errors
   * - ``gielift_mux``
     - 49
     - 28
     - Circuits match uniquely, no property errors

The kit's netgen setup drops nf, the junction areas and perimeters, nrd, nrs and sa/sb/sd from
the comparison of MOS devices, and MF from MIMs. A script that evaluates the symbols'
expressions of the xschem netlist and compares device by device (name, nodes in order, model and
every parameter to a relative 1e-5) found all 117, 40, 24, 25 and 49 devices identical, ports in
the same order. It also found identical the netlists that the old generator-script versions of
the planted faults (divider tap one unit low, stage 2's pull-down rail on VSS or VDD) gave and
the new file-level patches give.

One ngspice comparison was run: the comparator's block bench (``benches/comp_block.sp``, tt) on
the xschem netlist and on ``spice/gielift_comp.spice``. Thresholds (+-6.136 mV), hysteresis
(12.271 mV), the four delays (169.55, 164.72, 131.66, 129.52 ns), supply currents and the
disable time agreed in every printed digit. The offset at enable agreed to 1e-6 of its value and
the disabled current (28 pA) to 2e-5, because the junction figures are rounded to six digits.

After the switch, ``signoff sim signoff/gielift.toml regulation --corner tt --samples 0 --at
iload=1e-6 --out build/subckt/reg_tt`` (extracted pump core, the other blocks from ``spice/``)
gave a mean VHV of 5.0328 V, 150.2 mV peak-to-peak, 1.02 mV switch drop, 10.84 uA supply
current, 25.8% efficiency, 3.62 V largest gate voltage and no malformed phase. With the clock
of 30 ns edges and 45% duty it gave 5.0266 V and 148.2 mV. ``signoff extract
signoff/gielift_pump.toml gielift_pump`` matched the drawn core against
``spice/gielift_pump.spice``.

Re-enable after a discharge
---------------------------

``benches/reenable.sp`` starts from the precharged ladder of the regulation bench, regulates for
ten clock periods, takes EN low, lets VHV fall through the photodiode's 1 uA and the divider to
``reenable_vhv`` (2 V, and 4 V as a second case) and enables again, 0.2 us after a CLK fall. The
run stops two periods after TRIP's first rise following the re-enable. The time to the re-enable
is found in the deck: a first pass holds CLK and EN low, starts VHV above 5.05 V and times the
parked circuit's fall from 5.05 V to the level, because the flying capacitors that follow VHV
down make that time depend on the corner and on the core. The table gives the VHV reached.

ngspice has one step limit for a whole run, so the bench places breakpoints. Every 0.4 ns from
0.1 us before the first clock edge after each enable, for 1.2 us, they hold the steps at or
below 0.2 ns (ngspice restarts at a tenth of the gap after each breakpoint), and the gate stress
peaks at the first PH1 fall and PH2 rise there. Every 5 ns while the clock runs, they hold the
steps at 2 ns or less. While parked the 20 ns limit holds. In a first version with 20 ns steps
in regulation, the RUN latch of the clock driver flipped inside one step as TRIP fell at ss_cold
and the bench counted four malformed phases; with the 5 ns breakpoints there are none. The method
is gear.

Largest gate voltage to source, drain or bulk over each run (``gate_max_v``), before and after the
change to the discharge devices and to the capacitors' top-plate contacts described in the pump
sizing note. The worst devices are MA5 (gate on node 5, source on node 4), MP5 and MB5 (gate on
node 4 against node 5). Runs with VHV discharged to about 4 V are worst in the first enable, on
stage 1 and 2 devices at twice the supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, to 2 V (V)
     - After, to 2 V (V)
     - Before / after, to 4 V (V)
     - VHV at the re-enable, after (V)
     - Node 4 above node 5 when parked, before / after (V)
   * - tt
     - 4.318
     - 3.754
     - 3.546 / 3.544
     - 2.009, 3.997
     - 1.015 / 0.260
   * - ss_cold
     - 4.180
     - 3.449
     - 3.197 / 3.195
     - 1.993, 3.952
     - 1.149 / 0.301
   * - ss_hot
     - 3.981
     - 3.405
     - 3.198 / 3.197
     - 2.037, 4.010
     - 0.972 / 0.249
   * - ff_hot
     - 4.376
     - 4.015
     - 3.892 / 3.890
     - 1.988, 4.000
     - 0.863 / 0.224
   * - ss, 1.98 V, -40 C, low passives
     - 4.817
     - 4.137
     - 3.893 / 3.889
     - 2.018, 4.030
     - 1.174 / 0.301

With the same runs at breakpoints every 0.2 ns (steps at or below 0.1 ns), the 2 V case read
3.753, 3.449, 3.405, 4.012 and 4.137 V after the change (tt, ss_cold, ss_hot, ff_hot and the
crossing), within 2 mV of the table, and 4.318, 4.178, 3.981, 4.375 and 4.816 V before it,
within 3 mV. VHV at TRIP's first rise after each enable was 5.034 to 5.109 V after the change,
and no run counted a malformed phase. With TEST_EN rising together with each EN rise
(``--at test_with_en=1``) the 2 V case read 4.015 V at ff_hot and 4.137 V at the crossing, with
first trips at 5.109 and 5.056 V. A run to 2 V
takes 199 to 235 s of CPU (ngspice's own count), one to 4 V 97 to 115 s, and one at 0.2 ns about
4 to 5 minutes.

As a check beyond the bench's two levels, VHV was also discharged to 0.5 V at ff_hot and at the
crossing (``--at reenable_vhv=0.5``). The largest gate voltage was 4.427 and 4.824 V before the
change and 4.111 and 4.161 V after it, again on MA5, MP5 and MB5. At that depth node 2 also
follows node 3 down; before the change it rested 0.32 V above node 3 at ff_hot, and after it
0.09 V.

The clock driver's netlist changed while these runs were made: the runs at 0.4 ns used an
earlier revision of it, and the runs at 0.2 ns and to 0.5 V the current one. The two agree within
2 mV at 2 V.

The runs after the change are ``signoff sim signoff/gielift.toml reenable --corner
tt,ss_cold,ss_hot,ff_hot --samples 0 --at reenable_vhv=2,4`` and ``signoff sim
crossings/gielift.toml reenable --corner ss_cold_1v98 --samples 0 --at reenable_vhv=2,4``, and
the same with ``--at window_step=0.2n``. The runs before it used a copy of the previous core
(MD3 and MD5 diode-connected, capacitor top plates contacted over their whole area) and its GDS.
The crossing is also in ``crossings/gielift.toml``, and ``make crossings`` runs the bench there.

Clock driver edges and step limit
---------------------------------

In this section "before" is the clock driver with two-latch flip-flops that sample on the CLK
fall, and "after" is ``spice/gielift_clkgen.spice`` as it stands, with RUN and EN latched while
CLK is high and the clocked devices at the foot of the write stacks. The clock driver runs are of
the driver alone (schematic); the whole-circuit runs use the extracted pump core and the other
blocks as schematics.

Edge sweep of the clock driver
   ``python3 -m gielift.sweep`` runs ``benches/clkgen_trip_sweep.sp`` on the driver alone at the four
   corners of the limits file, with the kit's corner sections as sign-off includes them. CLK comes
   through 50 ohm with 2 ns edges, and RUN and EN each from a 100 ns ramp through two minimum
   inverters (as TRIP reaches RUN through the top's inverter), so their edges take about 1.2 ns and
   carry no source breakpoint. One run sweeps one edge kind: RUN falling, RUN rising, EN falling or
   EN rising. Point k puts the edge 20 ns before to 60 ns after a CLK fall in 0.5 ns steps
   (161 points; measured pin to pin the edges fall 21 ns before to 65 ns after), takes it back
   250 ns after the next CLK fall, and lets the clock park or run for a whole period before the
   next point. A malformed phase is a PH1 or PH2 pulse, high or low, under 400 ns; a PH1 fall more
   than 60 ns after the CLK fall before it (PH1 falls 7 to 30 ns after it at every corner, so
   60 ns catches the late burst starts of 163 to 281 ns seen in the whole circuit); PH1 and PH2
   both above 10% of VDD; PH1B low while PH1 is low; a PH1 fall from the first CLK fall that comes
   more than 100 ns after a falling EN or RUN until the input comes back (no park); and no PH1
   fall by 60 ns after the first CLK fall that comes more than 100 ns after a rising EN or RUN
   (no start).

   .. list-table::
      :header-rows: 1

      * - Driver, step limit
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
      * - before, 0.5 ns
        - 0
        - 0
        - 0
        - 0
      * - before, 20 ns
        - 16
        - 931
        - 4
        - 0
      * - after, 0.5 ns
        - 0
        - 0
        - 0
        - 0
      * - after, 20 ns
        - 1
        - 0
        - 0
        - 0

   Each cell counts malformed phases over the four edge kinds, 644 points. The driver after the
   rework was also swept with RUN and EN rising from 20 ns before to 40 ns after the CLK rise
   (``--first 480n --points 121``), where its sample window opens, and made none at any corner.
   The runs at 0.5 ns cost about 450 s of CPU each (483 us simulated), those at 20 ns about 60 s.
   The runs of the driver before the rework used an earlier form of the deck, with a second pulse
   source for the input not swept whose corners lay after the run's end; the swept edges were the
   same.

   ::

      python3 -m gielift.sweep --step 0.5n --out build/sound/after_0p5n
      python3 -m gielift.sweep --step 20n --out build/sound/after_20n
      python3 -m gielift.sweep --first 480n --points 121 --kinds run_rise en_rise --step 0.5n

Clock driver before and after the rework
   ``benches/clkgen_block.sp`` at the four corners (corner sections as above), before / after:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
      * - Dead time PH1 to PH2 (ns)
        - 16.9 / 16.9
        - 17.9 / 17.9
        - 24.2 / 24.2
        - 19.8 / 19.8
      * - Dead time PH2 to PH1 (ns)
        - 17.0 / 17.0
        - 18.1 / 18.1
        - 24.3 / 24.3
        - 19.9 / 19.9
      * - PH1B lead inside PH1 (ns)
        - 4.80 / 4.80
        - 7.07 / 7.07
        - 7.22 / 7.22
        - 3.94 / 3.94
      * - PH1B lag inside PH1 (ns)
        - 4.42 / 4.38
        - 5.69 / 5.72
        - 6.36 / 6.38
        - 3.69 / 3.69
      * - PH1 fall after the CLK fall (ns)
        - 9.4 / 19.4
        - 13.2 / 28.1
        - 13.4 / 28.7
        - 7.6 / 14.9
      * - PH1 rise after the CLK rise (ns)
        - 22.5 / 19.9
        - 25.3 / 22.1
        - 32.2 / 28.4
        - 24.4 / 22.3
      * - PH2 pulse on restart (ns)
        - 479 / 467
        - 476 / 458
        - 470 / 451
        - 477 / 468
      * - Supply charge per period, less the load (pC)
        - 3.27 / 3.36
        - 2.65 / 2.72
        - 2.97 / 3.09
        - 4.09 / 4.15
      * - Parked supply current, CLK running (uA)
        - 0.18 / 0.31
        - 0.16 / 0.27
        - 0.17 / 0.29
        - 0.28 / 0.47

   PH1 now rises 2 to 4 ns earlier after the CLK rise and falls 7 to 15 ns later after the CLK
   fall, so PH1's high pulse is 9 to 19 ns longer and PH2's shorter by as much. The sampling
   instant is still the CLK fall, so a trip stops the pump at the same CLK fall as before. The
   parked current rose by 0.13 uA (tt) and 0.19 uA (ff_hot), by our estimate mostly the gate
   charge of the long-channel clock delay (about 60 fF), which toggles while parked.

Step-limit comparison
   The regulation bench at tt and 1 uA over the 16 mismatch samples, with the reworked driver,
   at four step limits (extracted core):

   ::

      signoff sim signoff/gielift.toml regulation --corner tt --samples 16 --at iload=1e-6 \
          --at step_limit=1e-9 -j 1 --out build/sound/reg_1n
      (the same with step_limit=2e-9, 5e-9 and 2e-8)
      signoff sim signoff/gielift.toml startup --corner tt --at test_with_en=0 --at step_limit=1e-9
      signoff sim signoff/gielift.toml testmode --corner tt --at step_limit=1e-9
      signoff sim signoff/gielift.toml loadstep --corner tt --at step_limit=1e-9
      (the last three also with step_limit=2e-8)

   Each regulation command also runs the nominal sample and the slow-clock case (30 ns edges, 45%
   duty), since ``--at step_limit`` overrides that row's own 2 ns.

   .. list-table::
      :header-rows: 1

      * - Run
        - Mean VHV (V), 20 / 5 / 2 / 1 ns
        - Ripple (mV)
        - Switch drop (mV)
        - Malformed phases
      * - nominal
        - 5.0249 / 5.0249 / 5.0249 / 5.0281
        - 148.6 / 148.5 / 148.6 / 148.6
        - 0.81 / 0.82 / 1.24 / 1.15
        - 0 / 0 / 0 / 0
      * - sample 2
        - 5.0118 / 5.0117 / 5.0117 / 5.0103
        - 141.9 / 141.8 / 141.8 / 140.6
        - 0.80 / 0.81 / 1.25 / 1.13
        - 0 / 0 / 0 / 0
      * - sample 7
        - 5.0051 / 5.0051 / 5.0051 / 5.0039
        - 148.3 / 148.3 / 148.3 / 148.2
        - 0.82 / 0.82 / 1.24 / 1.14
        - 0 / 0 / 0 / 0
      * - sample 8
        - 4.9996 / 4.9996 / 4.9996 / 5.0000
        - 148.4 / 148.4 / 148.4 / 148.4
        - 0.84 / 0.79 / 1.25 / 1.17
        - 0 / 0 / 0 / 0
      * - sample 9
        - 5.0220 / 5.0220 / 5.0220 / 5.0216
        - 148.5 / 148.5 / 148.5 / 139.8
        - 0.81 / 0.79 / 1.23 / 1.13
        - 0 / 0 / 0 / 0
      * - sample 13
        - 5.0169 / 5.0169 / 5.0169 / 5.0053
        - 138.2 / 138.2 / 138.2 / 134.5
        - 1.20 / 1.20 / 1.24 / 1.13
        - 0 / 0 / 0 / 0
      * - sample 16
        - 5.0005 / 5.0005 / 5.0005 / 4.9990
        - 148.7 / 148.6 / 148.6 / 148.6
        - 0.81 / 1.20 / 1.24 / 1.16
        - 0 / 0 / 0 / 0
      * - all 16 samples, largest difference to 1 ns
        - 11.6 mV (20, 5 and 2 ns)
        - 8.7 mV
        - 0.37 mV (20 ns), 0.12 mV (2 ns)
        - none
      * - slow clock, nominal sample
        - 5.0231 / 5.0243 / 5.0233 / 5.0234
        - 148.6 / 148.6 / 148.6 / 148.6
        - 1.13 / 1.21 / 1.05 / 1.06
        - 2 / 0 / 0 / 0

   The runs at 20, 5 and 2 ns agree with each other within 0.6 mV of mean and 1.6 mV of ripple in
   every sample (20 and 5 ns within 0.1 mV of both). The 1 ns run differs from all three in
   samples 9 and 13 only, with no malformed phase: in sample 13 the settled window holds 7 limit
   cycles at 1 ns and 6 at the other limits, and in sample 9 the ripple differs by 8.7 mV over the
   same 5 cycles. Since 2 ns sides with 5 and 20 ns, we read this as the loop's burst sequence
   following a different path, not as an error of the longer steps. No run of the 16
   samples and the nominal sample made a malformed phase at any limit. The slow-clock case made 2
   at 20 ns, a RUN latch flipped inside a 4.5 ns step across the slow CLK edge (see the failure
   notes), and none at 5 ns and below.

   .. list-table::
      :header-rows: 1

      * - Bench (tt)
        - 20 ns
        - 1 ns
      * - startup: start-up (us), VHV at first trip (V), final mean (V)
        - 56.53, 5.088, 5.0258
        - 56.55, 5.080, 5.0248
      * - startup: largest gate voltage (V), malformed phases
        - 3.86, 0
        - 3.99, 0
      * - testmode: ATEST error (%), largest gate voltage (V), malformed phases
        - -0.2033, 3.68, 0
        - -0.2020, 3.70, 0
      * - loadstep: VHV peak-to-peak (mV), malformed phases
        - 167.9, 0
        - 167.4, 0

   One regulation run of 100 us (sample 1, the run folder's deck rerun under ``/usr/bin/time``)
   took 29 s of CPU at 20 ns, 52 s at 5 ns and 173 s at 1 ns, so 0.29, 0.52 and 1.73 s per
   simulated us, with two other simulations running on the machine.

   With this driver the 20 ns limit gives the figures of the shorter limits and no malformed
   phase in every run with the bench's 2 ns clock edges, so the regulation, start-up, test-mode
   and load-step rows can keep 20 ns. The largest gate voltage is the exception, as before: it
   needs the converged steps that the re-enable bench places after each enable (3.86 V at 20 ns
   against 3.99 V at 1 ns in the start-up). The slow-clock rows must keep a short limit, since
   20 ns flipped the latch there; 5 ns was clean in that one run and 2 ns, their present limit,
   is the one with a converged comparison behind it. The clock driver's sweep at 20 ns still made
   one malformed phase in 2576 points (tt, RUN rising 8 ns after a CLK fall), so the
   malformed-phase rows remain the check on every run.

Static retiming latches and EN one period later
-----------------------------------------------

In this section "previous" is the clock driver with stack latches written while CLK is high, and
"present" is ``spice/gielift_clkgen.spice`` as it stands: every retiming latch a static
transmission-gate latch, and EN passed through three latches (open while CLK is high, low and
high again, each driving the next through a buffer), so the clock starts at the second CLK fall
after EN rises. The clock driver runs are of the driver alone (schematic); the whole-circuit runs
use the extracted pump core and the other blocks as schematics.

Clock driver alone
   ``benches/clkgen_block.sp`` at tt, previous / present: dead time 16.9 / 17.0 ns and 17.0 /
   17.0 ns, PH1B lead and lag inside PH1 4.80 / 4.79 ns and 4.38 / 4.37 ns, PH1 fall after the CLK
   fall 19.4 / 19.4 ns, supply charge per period less the load 3.36 / 3.41 pC, parked current
   0.31 / 0.32 uA. The latches changed nothing that the phases show. Only the restart after EN
   moved, by one period.

Edge sweep of the clock driver
   ``python3 -m gielift.sweep --step 0.5n`` (``make clkgen-sweep``), as described above, with two
   changes. The EN points are four periods apart and a rising EN is held for two periods, since
   the driver admits EN one period later. A rising EN now also fails on a PH1 fall less than 900 ns
   after it (``early_start``), and on no PH1 fall by 60 ns after the second CLK fall that comes
   more than 100 ns after it (``no_start``). The phase checks are ``phase_faults`` of
   ``gielift/post.py``, the same as in every whole-circuit bench. Present driver, 0.5 ns:

   .. list-table::
      :header-rows: 1

      * - Edge kind
        - tt
        - ss_cold
        - ff_hot
        - PH1 fall after the CLK fall (ns)
      * - RUN falling, RUN rising
        - 0, 0
        - 0, 0
        - 0, 0
        - 18.8 to 19.4, 27.4 to 27.7, 14.6 to 14.9
      * - EN falling, EN rising
        - 0, 0
        - 0, 0
        - 0, 0
        - 18.7 to 19.2, 27.4 to 27.7, 14.6 to 14.9

   Each cell counts malformed phases over 161 points. The runs took 514 to 871 s of CPU each. The
   first sweep of EN rising at ss_cold, with ``early_start`` taken as a PH1 fall by the first CLK
   fall after the edge, counted one at an EN edge 0.01 ns after the CLK fall. The driver takes
   such an edge at that fall, since its sample window closes a few ns after the CLK pin falls, and
   starts the clock a whole period after the edge, so the check was changed to the 900 ns above
   and that kind rerun. The other tt and ss_cold kinds ran with the earlier form of the check,
   which is stricter. ss_hot was not swept on this revision, and no sweep was made at 20 ns.

Mismatch set at three corners
   The regulation bench at 1 uA over the 16 mismatch samples and the nominal sample, at the
   bench's own 20 ns step limit and at 1 ns, at tt, ss_cold and ff_hot (``make mismatch-steps``,
   figures from each run folder's ``post.log``). Present driver:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Malformed phases, 20 / 1 ns
        - Largest mean difference (mV)
        - Largest ripple difference (mV)
        - Largest switch drop, 20 / 1 ns (mV)
        - Mean VHV over the samples, 20 ns (V)
      * - tt
        - 0 / 0
        - 1.7 (sample 9)
        - 7.7 (sample 3)
        - 1.22 / 1.17
        - 4.9708 to 5.0564
      * - ss_cold
        - 0 / 0
        - 4.0 (sample 15)
        - 31.0 (sample 4)
        - 1.29 / 1.16
        - 4.9628 to 5.0407
      * - ff_hot
        - 0 / 0
        - 1.5 (sample 14)
        - 9.4 (sample 12)
        - 1.23 / 1.18
        - 4.9854 to 5.0776

   Per sample, mean VHV (V) and largest switch drop (mV) at 20 ns / 1 ns. No run of the 51 at
   either limit counted a malformed phase.

   .. list-table::
      :header-rows: 1

      * - Sample
        - tt mean
        - tt drop
        - ss_cold mean
        - ss_cold drop
        - ff_hot mean
        - ff_hot drop
      * - nominal
        - 5.0253 / 5.0264
        - 0.79 / 1.15
        - 5.0071 / 5.0084
        - 1.15 / 1.05
        - 5.0478 / 5.0473
        - 1.23 / 1.05
      * - 1
        - 5.0190 / 5.0190
        - 0.82 / 1.17
        - 5.0075 / 5.0072
        - 0.92 / 1.06
        - 5.0029 / 5.0029
        - 1.18 / 1.05
      * - 2
        - 4.9708 / 4.9714
        - 0.80 / 1.15
        - 4.9628 / 4.9629
        - 0.90 / 1.03
        - 4.9854 / 4.9849
        - 1.18 / 1.06
      * - 3
        - 5.0249 / 5.0244
        - 0.82 / 1.17
        - 5.0067 / 5.0054
        - 0.92 / 1.03
        - 5.0436 / 5.0434
        - 0.75 / 1.07
      * - 4
        - 4.9822 / 4.9823
        - 0.78 / 1.02
        - 4.9774 / 4.9780
        - 1.22 / 1.07
        - 4.9919 / 4.9913
        - 0.73 / 1.18
      * - 5
        - 5.0134 / 5.0137
        - 1.20 / 1.17
        - 5.0128 / 5.0136
        - 1.05 / 1.04
        - 5.0179 / 5.0175
        - 1.19 / 1.05
      * - 6
        - 5.0002 / 5.0011
        - 1.19 / 1.15
        - 4.9948 / 4.9959
        - 1.03 / 1.04
        - 5.0099 / 5.0097
        - 1.18 / 1.18
      * - 7
        - 5.0320 / 5.0306
        - 0.82 / 1.08
        - 5.0157 / 5.0152
        - 1.03 / 1.16
        - 5.0566 / 5.0562
        - 1.17 / 1.04
      * - 8
        - 4.9989 / 4.9990
        - 0.80 / 1.14
        - 4.9911 / 4.9909
        - 1.27 / 1.10
        - 5.0112 / 5.0110
        - 1.18 / 1.04
      * - 9
        - 5.0564 / 5.0547
        - 1.21 / 1.13
        - 5.0407 / 5.0396
        - 1.25 / 1.15
        - 5.0776 / 5.0773
        - 0.75 / 1.05
      * - 10
        - 5.0057 / 5.0064
        - 1.18 / 1.13
        - 5.0099 / 5.0087
        - 1.25 / 1.04
        - 5.0167 / 5.0173
        - 1.16 / 1.03
      * - 11
        - 5.0294 / 5.0282
        - 1.22 / 1.15
        - 5.0110 / 5.0105
        - 1.29 / 1.09
        - 5.0463 / 5.0460
        - 1.20 / 1.05
      * - 12
        - 5.0266 / 5.0259
        - 1.20 / 1.16
        - 5.0055 / 5.0069
        - 0.90 / 1.05
        - 5.0498 / 5.0509
        - 1.22 / 1.06
      * - 13
        - 5.0199 / 5.0204
        - 0.79 / 1.16
        - 5.0012 / 5.0015
        - 0.91 / 1.14
        - 5.0432 / 5.0428
        - 1.17 / 1.16
      * - 14
        - 5.0282 / 5.0293
        - 0.80 / 1.11
        - 5.0096 / 5.0110
        - 0.91 / 1.12
        - 5.0335 / 5.0350
        - 1.22 / 1.05
      * - 15
        - 5.0010 / 4.9996
        - 1.20 / 1.17
        - 4.9927 / 4.9967
        - 0.91 / 1.04
        - 5.0229 / 5.0226
        - 1.23 / 1.06
      * - 16
        - 4.9893 / 4.9878
        - 1.18 / 1.16
        - 4.9824 / 4.9845
        - 1.24 / 1.06
        - 5.0096 / 5.0094
        - 0.75 / 1.06

   At tt and ff_hot the two limits hold the same number of whole limit cycles in every sample and
   agree within 1.7 mV of mean and 9.4 mV of ripple. At ss_cold five samples (4, 5, 10, 15 and 16)
   hold one cycle more or less at one limit than at the other, so the burst pattern took another
   path, and there the means differ by up to 4.0 mV (sample 15) and the ripple by up to 31.0 mV
   (sample 4, 59.9 against 90.9 mV). Samples 4 and 15 were also rerun from their run folders'
   decks at 2 ns and 0.5 ns. Sample 4 read 4.9774, 4.9760, 4.9780 and 4.9759 V at 20, 2, 1 and
   0.5 ns over 14, 15, 15 and 16 cycles, and sample 15 read 4.9927, 4.9927, 4.9967 and 4.9986 V
   over 6, 6, 5 and 4 cycles. The cycle count moves with the step with no trend toward the smaller
   steps, and the mean stays within 6 mV, so we read these as the loop's burst sequence following
   another path and not as an error of the 20 ns step. No malformed phase was counted at any
   step. Every figure of the 51 runs lies far inside its
   row. With the previous driver ff_hot sample 14 and ss_cold sample 9 made three malformed phases
   each at 20 ns. The draws of the present set differ from those, since the driver has more
   devices, so the samples are not the same circuits by number.

   The slow-clock case (30 ns CLK edges, 45% duty) at 20 ns made 14 / 1 / 8 malformed phases (tt,
   ss_cold, ff_hot), and none at 1 ns. Read with ``phase_faults`` and rerun with the latch nodes
   saved, each fault followed one step of 3.6 to 7.1 ns ending 10 to 22 ns into a slow CLK rise,
   in which a storage node (of the RUN latch, or of one of the EN latches) changed state while its
   latch was closed. PH1 then fell for 2.8 to 7.9 ns, and at ss_cold one burst period was skipped.
   The tt deck rerun at 2 ns and 1 ns showed no such flip. A 20 ns step across a slow CLK edge
   still flips a latch, as with every latch tried before, so the slow-clock rows keep their 2 ns
   limit.

CPU per simulated microsecond
   Sample 1's deck of each run folder, rerun under ``/usr/bin/time`` (user plus system CPU, 100 us
   simulated), the three corners of a setting together with two to four other simulations on the
   8-core machine. The reruns gave exactly the figures of the mismatch runs.

   .. list-table::
      :header-rows: 1

      * - Setting
        - tt (s per us)
        - ss_cold (s per us)
        - ff_hot (s per us)
      * - 20 ns
        - 0.28
        - 0.33
        - 0.27
      * - 20 ns with ``.option trtol=1``
        - 0.56
        - 0.64
        - 0.50
      * - 1 ns
        - 1.58
        - 1.70
        - 1.67

   The nominal decks at tt and ss_cold, rerun the same way with 11 to 13 other simulations on the
   machine, took 0.48 and 0.50 s per us at 20 ns, 0.93 and 1.05 at 20 ns with trtol=1, and 2.20
   and 2.29 at 1 ns, so the load adds about 40% to each figure.

   ``.option trtol=1``, which ngspice takes by itself once a deck holds an XSPICE device (these
   decks have none and run at the default of 7), was also run over the whole mismatch set at
   20 ns at ss_cold and ff_hot. It made no malformed phase and brought the switch drops within
   0.13 mV of the 1 ns figures, but its means were no closer to 1 ns (up to 6.0 mV off at ss_cold,
   1.9 mV at ff_hot), and its largest gate voltage read 0.12 to 0.18 V low in every run (3.195 V
   at ss_cold against 3.314 to 3.323 V at 1 ns, 3.543 V against 3.693 V at tt in sample 1). It
   doubles the CPU and is not used. A bench that gains an XSPICE device must be compared again
   before its gate figures are trusted.

Short disable from a regulated VHV
   The re-enable bench's short-disable case (``--at short_disable=1``): regulating at 1 uA from the
   precharge, EN low for 300 ns from 385 ns before the first CLK fall that comes a period or more
   after the loop's first trip, so EN comes back 85 ns before that fall. Run on the previous driver
   at tt (a copy of the project with the previous clock driver's netlist), the case let one burst
   through: TRIP was low for 562.2 ns, PH1 fell at 7.019 us and the kick took VHV from 5.091 to
   5.151 V. The present driver starts no burst at any corner (``signoff sim
   signoff/gielift.toml reenable --corner tt,ss_cold,ss_hot,ff_hot --at short_disable=1 --at
   reenable_vhv=2 --at test_with_en=0``, and the same with ``--at step_limit=1e-9``):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Bursts before the first decision, 20 / 1 ns
        - VHV at the re-enable, 20 / 1 ns (V)
        - Malformed phases, 20 / 1 ns
      * - tt
        - 0 / 0
        - 5.081 / 5.081
        - 0 / 0
      * - ss_cold
        - 0 / 0
        - 5.055 / 5.055
        - 0 / 0
      * - ss_hot
        - 0 / 0
        - 5.084 / 5.084
        - 0 / 0
      * - ff_hot
        - 0 / 0
        - 5.092 / 5.092
        - 0 / 0

   At every corner VHV was above the comparator's upper threshold at the re-enable, so its first
   decision was a trip. The row ``reenable_first_decision`` counts PH1 falls between EN's rise and
   that trip. A disable from a VHV below the threshold would make the first decision "pump", and
   the row would then count a burst that the loop needs, so the case disables a period after a
   TRIP rise. A first version of the case disabled after ten periods of regulation and cost about
   four times the CPU. On it the previous driver likewise let a burst through (PH1 at 22.019 us,
   VHV from 5.088 to 5.149 V at tt), and the present one did not.

Gate stress windows in the start-up and test-mode benches
   Both benches now place breakpoints every 0.4 ns over the first clock edges after each enable
   (the start-up from 5.9 to 8.2 us, which covers a start at the CLK fall at 6 us or 7 us; the test
   mode from 3.9 to 5.1 us and from 29.9 to 31.1 us, after EN and after TEST_EN). At tt, present
   driver, 20 ns with the windows against 1 ns: start-up 3.855 / 3.855 V, peak at 7.5175 us on
   the first PH1 rise after the clock starts; test mode 3.680 / 3.693 V, where the 1 ns peak lies
   at 184.5 us in an ordinary burst, outside the windows. So the test mode's largest gate voltage
   at 20 ns can read 13 mV low, against 1.3 V of margin to the row's 5 V.
