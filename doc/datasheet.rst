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
with the pump core's extracted layout (Magic, capacitance only) and the other blocks as xschem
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
     - high runs the pump; low parks the clock with PH1 high, holds TRIP low and lets VHV
       discharge through its load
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
     - the pump's EN; its rise starts a count and its fall clears the result
   * - trip
     - input
     - the pump's TRIP
   * - win_lo[7:0], win_hi[7:0]
     - input
     - the pass window for the count, inclusive at both ends
   * - count[7:0]
     - output
     - SEQ_COUNT
   * - done
     - output
     - high from the first trip after enable until EN falls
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

KEY_TABLE

Absolute maximum ratings
------------------------

ABS_MAX

Operating modes
---------------

MODES

The model
---------

MODEL

Output noise
------------

NOISE

Area
----

AREA

Plots
-----

PLOTS
