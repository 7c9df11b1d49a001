Pump core sizing
================

The core is five charge-transfer-switch stages and a diode-connected output PMOS. Node 0 is VDD and
nodes 1 to 5 are the top plates of the flying capacitors, odd ones on PH1 and even ones on PH2.
Switch k is a pfet_g5v0d10v5 from node k-1 to node k, and an auxiliary inverter drives its gate.
Every device is a 5 V device. The figures below are from the schematic (then an xschem sheet, now the hand-written
``spice/gielift_pump.spice`` with the same devices and nets) in design runs of the core alone, with the phases
driven by the bench through 50 ohm. Those runs used decks like ``benches/pump_core.sp`` at each
corner; the decks were not kept, and CI does not repeat them.

Stage gain
----------

Each stage adds

.. math::

   \Delta V = V_{DD}\frac{C}{C+C_s} - \frac{I}{f\,(C+C_s)} - V_s

and the open-loop output is :math:`V_{DD} + 5\,\Delta V - V_d`. We use C = 10.0 pF (six 28.7 um
squares of cap_mim_m3_1 each, 9.99 pF typical, 8.83 pF low, 11.21 pF high) at f = 1 MHz.

The node parasitic Cs was taken from an AC analysis of the netlist with the clocks parked and the
other nodes held, minus the flying capacitor. It comes to 0.18 to 0.22 pF per node at tt and
ff_hot, so Cs/C is 1.8 to 2.2%. About 80 fF of it is the estimated top-plate wiring, and the rest is
switch, selector and diode junctions, the gates of the next stage's inverter, the n-well (30 fF
estimated) and, for nodes 1 to 3, the isolated p-well of the pull-down two stages up.

Worked at tt (1.8 V) with the 1.25 uA that the load and divider draw at 5 V:

* 1.8 V x 0.98 = 1.764 V of clock step per stage
* 1.25 uA / (1 MHz x 10.2 pF) = 0.12 V lost to the load per stage
* open loop 1.8 + 5 x 1.64 - 0.90 = 9.1 V predicted, 8.6 V simulated

At ss_cold (1.62 V, low capacitors) the same sum gives 7.7 V and the schematic gives 7.2 V. The
difference is the switch loss Vs, about 0.1 V per stage. It is mostly charge that flows back
through switches 3 to 5 in the dead time after their input node falls, before the pull-up has
turned them off (see below). With VHV held at 5.0 V the core delivers 9.2 uA at tt and 5.8 uA at
ss_cold, against 9.5 and 6.2 uA from the equation.

Device sizes
------------

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Device
     - W/L (um)
     - Reason
   * - switch MSk
     - 4/0.5, nf=2
     - Settles each transfer well inside the phase and leaves no measurable drop. A 10 um
       switch pumped less, because it passes more charge backwards in the few nanoseconds
       before it turns off at the falling edge.
   * - pull-up MPk
     - 6/0.5
     - Turns the switch off when node k-1 falls. It sees only the clock swing (1.57 V at ss_cold
       against a threshold near 1.2 V), so it has to be wide.
   * - pull-down MN1, MN2
     - 1/0.5
     - PH2 and PH1B are already off in the dead time, so speed costs nothing.
   * - pull-down MN3 to MN5
     - 0.42/20
     - Slow on purpose. In the dead time it sees a clock swing of gate drive and must not open
       the switch within 30 ns, while it still has 480 ns to open it during the transfer.
   * - well selectors MAk, MBk
     - 6/0.5
     - With 2 um selectors the n-well lagged its rising node by 0.44 V at each edge. At 6 um
       the lag is 0.25 V on wells 2 to 5.
   * - discharge device MDk
     - 0.42/1
     - Lets nodes 2 to 5 follow VHV down while the clock is parked. MD2 and MD4 are
       diode-connected. MD3 takes its gate from node 4 and MD5 from VHV, so node 2 follows node 3
       and node 4 follows node 5 to within a threshold difference (see Re-enable below).
   * - gate clamp MKk, stages 3 to 5
     - 0.42/1
     - Diode-connected from the gate to node k, so a parked gate follows its node down and is not
       coupled above 5 V on re-enable. It is off whenever the gate sits at or below node k.
   * - output diode MO
     - 10/0.5, nf=2
     - Drops 0.9 V (tt) to 1.08 V (ss_cold) at about 9 uA.

Results
-------

Schematic, bench-driven phases (2 ns edges, 20 ns dead time), 100 pF cap_mim_m3_1 plus 2 pF on
VHV. Open loop is VHV after 400 us from all nodes at 0 V with 1.25 uA of load, still rising by
25 to 45 mV per 100 us. Drop and delivered current are with VHV held at 5.0 V, so the core pumps continuously as
it does within a burst. Backward charge is per cycle, through switches 3, 4 and 5.

.. list-table::
   :header-rows: 1

   * - Corner
     - Open loop (V)
     - Current at 5 V (uA)
     - Cold start to 5 V (us)
     - Largest drop (mV)
     - Largest gate voltage (V)
     - Backward charge at 5 V (pC)
   * - tt
     - 8.63
     - 9.2
     - 55
     - under 1
     - 4.30
     - 0.23, 0.22, 0.21
   * - ss_cold
     - 7.18
     - 5.8
     - 77
     - under 1
     - 4.16
     - 0.36, 0.32, 0.31
   * - ss_hot
     - 7.82
     - 8.1
     - 66
     - 1
     - 4.02
     - 0.22, 0.21, 0.21
   * - ff_hot
     - 9.99
     - 13.2
     - 44
     - under 1
     - 4.38
     - 0.16, 0.16, 0.16

The largest gate voltage is over a cold start from 0 V and over pumping into 5 V, on every
device. This table was simulated with the core bench before the gate clamps were added; the
whole-circuit figures in the README are with them. The output diode drop (0.78 to 1.08 V) is not counted as a switch drop.

Known limits
------------

The isolated p-well to deep n-well junction of stages 3 to 5 is an estimated 15 fF capacitor and
not the kit's pw2dn diode. With that diode in place ngspice stopped on a vanishing time step at
the first clock edge where the p-well led its deep n-well by a few hundred millivolts, and a
20-cycle cold start ran for over 300 s. The junction's bias is therefore read from the node
voltages. It leads by up to 0.24 V at each edge while pumping into 5 V and by up to 0.78 V in the
first 20 us of a cold start. The p+ junctions into each n-well lead the same way at clock edges,
up to 0.6 V on well 1 and on the output well, because a cross-coupled selector only turns on a
threshold after its node has risen.

Re-enabling after the output has been discharged needed one more device. The discharge diodes
bring node 4 to about a threshold above node 5, but the first PH1 fall and PH2 rise then open
2 x VDD plus a threshold between them, and the floating gate of switch 5 was pushed above node 4
(5.27 V gate to drain at tt in the core bench). A diode-connected PMOS (0.42/1) from each gate of
stages 3 to 5 to its own node now holds the gate within a threshold of the node while the clock is
parked. The start-up bench disables, discharges VHV to about 0 V and re-enables, and its largest
gate voltage over the whole run is 4.21 V at tt and 4.24 V at ff_hot (schematic, ``signoff sim
signoff/gielift.toml startup --corner tt,ff_hot``). That run was made before the discharge devices below were changed.

While the clock is parked, PH1 is high, so nodes 1 and 2 rest at one level and nodes 3 and 4 at
another, and node 5 sits a diode drop above VHV. As VHV falls through the load, node 5 follows
it, and node 4 must follow node 5 through MD5. The first PH1 fall and PH2 rise after enable move
node 4 up and node 5 down by nearly a supply each before switch 5 closes the gap, so whatever
node 4 is left above node 5 while parked reaches the gates of MA5, MP5 and MB5 with twice the
supply on top. With MD5 diode-connected that was a whole PMOS threshold, 1.17 V with slow devices
at -40 C, and 4.82 V in all at 1.98 V. MD5 now takes its gate from VHV. Node 4 then follows VHV
a threshold of MD5 above it, while node 5 sits a threshold of the output diode above it, and
only the difference remains, 0.22 V at ff_hot to 0.30 V at ss and -40 C. MD3 takes its gate from
node 4 for the same reason, so node 2 cannot rest above node 3 when VHV has fallen further. The
largest gate voltage on re-enable from 2 V is 4.14 V (ss, 1.98 V, -40 C, low passives) and 4.02 V
at ff_hot (``benches/reenable.sp``, extraction, ``doc/runs.rst``).

Both devices stay 0.42/1. A parked node follows VHV at about 10 mV/us, so each needs only about
0.1 uA per capacitor that it carries. Both can conduct backwards for a moment: MD5 from node 5 to
node 4 while node 5 is more than a threshold above VHV, which is when the output diode conducts, and
MD3 from node 3 to node 2 at each PH1 rise until switch 4 has brought node 4 up to node 3. MD5 has
the same gate drive as the output diode at 1/48 of its W/L, so by their sizes it returns about 2% of
the output current to node 4, where the pump lifts it again. A gate two nodes up would avoid the
second effect, but MD3 with its gate on node 5 would see node 5's high level against node 2's low
level, 5.13 V at tt in regulation (node voltages of the re-enable bench's first regulation at tt).
With the change every regulation and start-up row stays met: at tt with 1 uA the supply current is
10.91 uA and the efficiency 25.6%, and the slowest start-up is 77.5 us at ss_cold (``signoff sim
signoff/gielift.toml regulation --corner tt,ff_hot --at iload=1e-6`` and ``startup --corner
ss_cold``, extraction). Runs at all four corners of the regulation bench at 0 and 1 uA and of the
start-up bench, made with the previous revision of the clock driver, gave start-up times of 45.5 to
77.6 us, ripple up to 183 mV and switch drops up to 1.3 mV.

Layout
------

``layout/gielift_pump.tcl`` draws the core in Magic from the kit's device generators
(``make`` writes ``build/layout/gielift_pump.gds``). The five flying capacitors sit in a row on
top, fed from a PH1 bus on metal3 and a PH2 bus on metal2 above them. Under each capacitor runs a
routing channel and then one row of devices: stage k's PMOS in their merged n-well on the left, and
on the right the pull-down of stage k+1, in its isolated p-well and deep n-well for stages 3 to 5,
so the nets that cross a stage boundary stay short. The output diode and its selectors end the
last row, and VSS taps form a ladder through the rows. The core is 493.7 x 98.4 um (48,584 um2).

.. image:: layout_pump.png

The schematic that LVS compares has no estimated wire or well loads, and the whole circuit runs on
the extracted core (``signoff extract signoff/gielift_pump.toml gielift_pump``). Besides its own
flying capacitor, each node carries 46 to 111 fF of wiring and well capacitance, of which 17 to
28 fF is to VSS and about 24 fF to each neighbouring node. Magic gives each well by area only,
0.12 fF/um2: the n-wells to the substrate (11 to 17 fF, 47 to 49 fF where a deep n-well island
shares the net), and each isolated p-well to its deep n-well (16 fF). It gives no perimeter term
of any well, and the device junctions come from the device models. The p-well to deep n-well
junction is therefore a capacitor in the simulated netlist, as the estimate was before, and its bias
is read from the node voltages.

Magic's extraction of the core gave each node about 449 fF to its own clock besides the flying
capacitor, 2244 fF over the five nodes (``signoff extract signoff/gielift_pump.toml
gielift_pump``, summing the capacitors between each node and PH1 or PH2). The kit's generator
covers each capacitor's capm plate with a via3 array and metal4 at full contact coverage, and
Magic's rules for the kit keep the MIM layers on planes of their own, so metal4 over the metal3
bottom plate is counted at 84 aF/um2 with its fringe, also where the capm plate lies between
them. Of the 449 fF, about 410 fF is metal4 over the 4,810 um2 of capm under it. In silicon the
capm plate, which is the top plate and the same net as the metal4, lies between the two and
shields them, and the kit's cap_mim_m3_1 model already holds the plate's capacitance to metal3
with its fringe (2 fF/um2 over the drawn size grown by 0.15 um), so that part was counted twice.
The generator's contact coverage is now 2%: each unit is contacted along a 0.57 um strip down its
middle, and the node bar's straps still land on it. The core now extracts 37.9 fF from each node
to its clock (189.5 fF in all). About 30 fF of that is still metal4 over capm, on the contact
strips, which cannot go, and the rest is metal4 over metal3 outside the capm plates, which is
real. The extracted flying capacitance is thus within 0.4% of the model's instead of 4.5% above
it, and every whole-circuit row runs on a pump about 4% weaker than before, as the silicon will
be. DRC (KLayout and Magic) is clean and LVS matches (``signoff run
signoff/gielift_pump.toml``).

Forward bias of the pull-down drains
------------------------------------

The start-up bench's ``junction_forward_v`` figure is about 1.0 to 1.1 V. It is the drain of the
pull-down NMOS of stages 3 to 5 (on the gate net) below that device's isolated p-well (node k-2).
While VHV is still low after enable, node 5's low level sits far below node 3's high level. The
clamp MK5 then pulls gate 5 down to a threshold above node 5, which is more than a diode drop
below node 3, so the drain junction of MN5 conducts. The same happens in stages 3 and 4 for the
first few cycles.

We integrated the bulk-to-drain junction current of the three pull-downs (the BSIM4 ``ibd``
output) over the first 40 us of one start-up run (ss_cold, TEST_EN rising with EN, schematic
core without wire loads, the sign-off deck run by hand with those currents saved). Stage 5
passes 1 to 2 pC a cycle from 7 us to 20 us after enable, falling to nothing by 30 us, when VHV
passes 1.7 V, and 26 pC in all. Stages 3 and 4 pass 0.14 pC and 0.44 pC in all. The peak current
is 0.30 mA in MN5. The same pattern repeats on re-enable after VHV has discharged, and none of it
is seen in regulation.

The charge is harmless. It flows from node 3 into gate 5 and through MK5 to node 5, so it moves
forward along the ladder and ends on VHV. The drain, p-well and deep n-well also form a vertical
NPN, whose collector is the deep n-well on well k-1, a pump node that is always the highest
nearby, so the electrons it collects also stay inside the pump. The deep n-well itself is never
forward-biased into the substrate, so nothing is injected into the substrate that the photodiode
shares. No bipolar device is simulated, so that last point rests on the structure and not on a
run. Cutting the forward bias would mean taking out the gate clamps, which keep the switch gates
within 5 V on re-enable, so it was kept and is printed as a figure.

