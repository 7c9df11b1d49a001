Runs outside CI
===============

These runs were made once while designing and are not repeated by CI. All are schematic runs in
ngspice.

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

The clock driver's dead time comes from a res_xhigh_po, and the kit model has no temperature
coefficient in ngspice. With the silicon's +17% at -40 C on top of high passives the estimate is
about 28 ns, against a 30 ns limit; that case was not simulated. The pump core and the whole
circuit have not been run at the crossings (see ``signoff/pending``).

Comparator offset
-----------------

Forty fixed seeds of the comparator's block bench with the kit's mismatch models (tt_mm) gave an
input offset of 2.05 mV (one sigma) and hysteresis from 3.1 to 17.9 mV. The mismatch rows of the
sign-off run cover the divider and comparator together at VHV.
