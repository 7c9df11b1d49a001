# Gielift

Gielift is a regulated 5.0 V charge pump in SKY130 that reverse-biases the on-chip photodiode of a
short-reach optical receiver from the 1.8 V supply. A five-stage charge-transfer-switch pump runs
from a non-overlapping two-phase clock. Each switch is a 5 V PMOS whose gate is driven from the
neighbouring pump nodes, so it swings about a stage step plus the supply below the source during
transfer, and whose n-well is tied to the higher of its source and drain by a cross-coupled pair.
A 20 MOhm divider feeds VHV/5 to a hysteretic comparator against the 1.0 V reference, and the
comparator gates the clock, so the pump runs in bursts. In test mode a mux puts the divider tap on
ATEST, once the comparator has tripped after enable.

```
                 +------------- RUN = not TRIP ---------------+
                 v                                            |
CLK, EN --> clkgen --PH1, PH2, PH1B--> pump --VHV--+-- 100 pF |
                                                   +-- photodiode (2 pF, 0 to 1 uA)
                                                   v          |
                                       divider /5 --TAP--> comp +--TRIP-->
                                                     |       ^
                                                     |      VREF
                           EN, TEST_EN, TRIP --> mux (10 pF dummy) <-- VREF
                                                     +--> ATEST
```

## Results

Every figure below is from the sign-off run `signoff run signoff/gielift.toml` of `make test` on
this revision, at the four corners of `signoff/gielift.limits.toml` (tt; ss at 1.62 V and -40 C
with low passives; ss at 1.62 V and 85 C with high passives; ff at 1.98 V and 85 C with high
passives). The pump core is its extracted layout (Magic, capacitance only) and the other blocks are
SPICE schematics with junction areas and estimated wire loads, all in ngspice.
`build/signoff/gielift/spec/table.md` holds the same run's full table. The model rows come from the
model bench, which fits the real-number model from block runs at the corner and runs a transistor
start-up beside it. The datasheet, with every figure's run and source, is
[`doc/datasheet.rst`](doc/datasheet.rst).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| Mean VHV, 1 uA (V) | 4.8 to 5.2 | 5.025 | 5.007 | 5.005 | 5.048 | met |
| Mean VHV, 0 uA (V) | 4.8 to 5.2 | 5.040 | 5.024 | 5.019 | 5.012 | met |
| Mean VHV over 16 mismatch samples, 0 and 1 uA (V) | 4.8 to 5.2 | 4.971 to 5.075 | | | | met |
| Start-up, enable to 98% of the final mean (us) | at most 200 | 57.5 | 78.5 | 66.7 | 45.6 | met |
| Ripple, worst of 0 and 1 uA (mV) | at most 250 | 149.6 | 106.9 | 113.9 | 183.1 | met |
| Load step 0 to 1 uA and back (mV peak-to-peak) | at most 250 | 167.9 | 123.2 | 150.3 | 188.9 | met |
| Switch drop at the end of transfer, 1 uA (mV) | at most 300 | 0.79 | 1.15 | 1.58 | 1.23 | met |
| Switch drop, pump core alone near 5 V (mV) | at most 300 | 1.03 | 1.04 | 1.15 | 1.03 | met |
| Supply current, 1 uA (uA) | at most 25 | 10.92 | | | | met |
| ATEST against VHV/5 (%) | -1 to 1 | -0.203 | -0.175 | -0.265 | -0.367 | met |
| Largest gate voltage in regulation (V) | at most 5 | 3.68 | 3.31 | 3.29 | 4.01 | met |
| Largest gate voltage in start-up, TEST_EN low and with EN, 0.4 ns breakpoints after enable (V) | at most 5 | 3.85 | 3.40 | 3.47 | 4.05 | met |
| Largest gate voltage entering test mode (V) | at most 5 | 3.68 | 3.32 | 3.28 | 4.02 | met |
| Largest gate voltage through a re-enable from 2 V and 4 V, 0.2 ns steps (V) | at most 4.5 (own) | 3.75 | 3.45 | 3.40 | 4.02 | met |
| VHV at TRIP's first rise after enable (V) | 4.8 to 5.2 | 5.085 | 5.066 | 5.064 | 5.114 | met |
| VHV at TRIP's first rise, TEST_EN with EN (V) | 4.8 to 5.2 | 5.085 | 5.067 | 5.064 | 5.115 | met |
| VHV at TRIP's first rise after each re-enable from 2 V and 4 V, worst (V) | 4.8 to 5.2 | 5.080 | 5.058 | 5.077 | 5.105 | met |
| The same with TEST_EN rising with EN (V) | 4.8 to 5.2 | 5.079 | 5.058 | 5.084 | 5.105 | met |
| Bursts before the comparator's first decision after a 300 ns disable from a regulated VHV | 0 (own) | 0 | 0 | 0 | 0 | met |
| Malformed clock phases, every whole-circuit bench and the mismatch run | 0 | 0 | 0 | 0 | 0 | met |
| Mean VHV, 1 uA, clock of 30 ns edges and 45% duty (V) | 4.8 to 5.2 | 5.023 | 5.006 | 5.011 | 5.049 | met |
| Ripple, 1 uA, clock of 30 ns edges and 45% duty (mV) | at most 250 | 141.0 | 106.0 | 154.4 | 182.5 | met |
| Power efficiency, 1 uA (%, stretch) | at least 20 | 25.6 | | | | met |
| Model start-up against the transistors (%) | at most 15 | 0.06 | 1.28 | 0.31 | 2.06 | met |
| Largest switch loss in the model's fit (mV) | at most 300 | 1.01 | 1.01 | 1.50 | 1.00 | met |
| Open-loop VHV at 1.62 V and 1 uA, model (V, stretch) | at least 6.0 | 7.96 | 7.64 | 8.10 | 8.20 | met |
| Sequencer testbench failures, reset unknowns | 0, 0 | 0, 0 | | | | met |
| Sequencer setup / hold slack, slow corner (ns) | at least 0 | 596.80 / 0.21 | | | | met |
| Sequencer setup / hold slack, fast corner (ns) | at least 0 | 598.99 / 0.14 | | | | met |
| Sequencer routing violations | 0 | 0 | | | | met |

The pump core's own row comes from `signoff run signoff/gielift_pump.toml` (kind analog), which
also holds the core's DRC (KLayout and Magic, no errors), LVS (matched) and extraction. The core is
493.7 x 98.4 um (48,584 um2, reported only). The slow-clock rows run the regulation bench with a 2
ns step limit, for the reason given in `doc/failures.rst`, and the other rows run at 20 ns. Runs at
1 ns over the regulation bench's mismatch set at tt, ss_cold and ff_hot confirm both limits there
(`make mismatch-steps`, `doc/runs.rst`), and the re-enable bench's short-disable case was confirmed
at 1 ns at all four corners. The start-up and test-mode benches were compared at 1 ns at tt only,
and the load-step bench and the re-enable bench's long cases not on this revision, so their 20 ns
figures are not yet confirmed at ss_cold and ff_hot. The start-up, test-mode and re-enable benches
place breakpoints every 0.4 ns after each enable. The whole circuit was run once on this revision
at seven corner crossings outside the four corners, among them sf at 1.62 V and 85 C and fs at 1.98
V and -40 C (`make crossings`), and every row was met there (`doc/runs.rst`).

The sequencer's rows run once, at tt: its testbench and reset test in Icarus, and its flow, the
stock sky130hd OpenROAD flow at a 1 us period timed at the slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) Liberty corners with a 5% derate. `signoff/pending` lists the parts not yet
built, each with its reason: the layouts of the divider, comparator, mux and clock driver, and the
drawn macro, with their locked configurations.

Four planted faults are run by sign-off, each a patch applied to a copy: the divider's tap one
unit too low (caught by `vhv_typical`), stage 2's pull-down drawn on VSS (caught by
`model_switch_loss` through the model's fit), a selector's gates not crossed in the pump's layout
(caught by LVS in `signoff/gielift_pump.toml`), and a sequencer counter that wraps (caught by
`sequencer_bench`).

`.ci/run` on a clean clone of this revision beside the project ended in `SIGNOFF PASS` for both
configurations, lock check included, with all four faults caught. It took 31.4 minutes on 8 cores
and 212.5 CPU-minutes, over the project's budget of 30 minutes and 180 CPU-minutes. The same
circuits and benches took 33.3 minutes and 183.1 CPU-minutes in an earlier clean clone, so the CPU
time differed by 16% between two runs of the same work, and the revision before the clock driver's
rework took 22.5 minutes and 140 CPU-minutes. The new short-disable rows account for about 6 of the
209 run-minutes of the whole-circuit benches, and where the rest of the increase comes from has not
been traced. The re-enable bench takes 74 of those minutes, most of them under breakpoints every 5
ns wherever the clock runs, which were added for the earlier stack latches. Dropping them needs a 1
ns comparison of the re-enable bench at every corner first, which has not been run. A release run
was not made, since the pending list is not empty.

![VHV and the clock's bursts at tt with 1 uA](doc/regulation_tt.png)

The plot is the regulation bench at tt with 1 uA of photocurrent, with the extracted pump core and
the other blocks as schematics, from `make sim` on this revision. Each burst starts when TRIP falls,
and PH1 kicks of 10 to 70 mV take VHV back over the comparator's upper threshold.

## Blocks

| Cell | Ports | Schematic |
|---|---|---|
| `gielift_clkgen` | VDD VSS CLK EN RUN PH1 PH2 PH1B | `spice/gielift_clkgen.spice`: input inverters, static transmission-gate latches (RUN taken while CLK is high, EN passed through three so that the clock starts at the second CLK fall after EN rises), a CLK-fall delay ahead of the gate, NOR non-overlap with a res_high_po dead time, PH1B, tapered drivers |
| `gielift_pump` | VDD VSS PH1 PH2 PH1B VHV | `spice/gielift_pump.spice`: five stages of 10 pF cap_mim_m3_1, switch, auxiliary inverter, well selectors, discharge devices (MD3 and MD5 gated from the node above) and gate-clamp diodes; output diode. Drawn by `layout/gielift_pump.tcl` (493.7 x 98.4 um) |
| `gielift_divider` | VHV TAP VSS | `spice/gielift_divider.spice`: 20 x 1 MOhm res_xhigh_po units with dummies, 2.6 pF speed-up capacitor |
| `gielift_comp` | VDD VSS EN INP INN TRIP | `spice/gielift_comp.spice`: resistor-biased NMOS pair with cross-coupled load, output stage held high while EN is low, so TRIP is low then and rises only on a decision |
| `gielift_mux` | VDD VSS EN TEST_EN TRIP TAP VREF ATEST | `spice/gielift_mux.spice`: two transmission-gate changeovers, 10 pF dummy, a latch that arms the changeover at the first trip; the unselected side held at VREF, or at VSS while EN is low |
| `gielift` (top, `spice/gielift.spice`) | VDD VSS CLK EN VREF TEST_EN VHV ATEST TRIP | the leaves, the RUN inverter and 100 pF of cap_mim_m3_1 on VHV |
| `gielift` symbol (`xschem/gielift.sym`) | VDD VSS CLK EN VREF TEST_EN VHV ATEST TRIP, in that order | places the whole IP in an xschem schematic; its netlist instantiates `gielift` and includes `spice/` (`tests/test_symbol.py` checks the port order) |
| `gielift_seq` (`rtl/gielift_seq.sv`) | clk rst_n en trip win_lo[7:0] win_hi[7:0] count[7:0] done pass | SystemVerilog: reset synchroniser, two-flip-flop synchronisers on EN and TRIP, saturating 8-bit count, DONE at the first trip, window compare |
| `gielift_model` (`model/gielift_model.sv`) | CLK EN TEST_EN, real VDD VREF ILOAD, real VHV ATEST, TRIP | real-number model of the pump, divider, comparator, clock gating and mux, fitted per corner |

The blocks are hand-written SPICE subcircuits in `spice/`, one a file, with the reason for each size
beside its device, and `xschem/gielift.sym` places the whole IP in an xschem schematic (with the
repository's root on `XSCHEM_LIBRARY_PATH`, or xschem started there). The pump core's layout is
drawn by the Magic script `layout/gielift_pump.tcl` from the kit's device generators, and
`doc/pump_sizing.rst` describes its floorplan and extraction; `doc/pump_sizing.rst` works the stage
sizing from the pumping-gain equation. `doc/design_review.rst` is the review of the plan and what
covers each finding, and `doc/failures.rst` the design failures met on the way. `doc/runs.rst`
records the runs made once outside CI (precharge agreement, crossings, dead time, step-limit
comparison, comparator offset).

## Use

```
make          # the pump core's layout into build/layout
make sim      # typical regulation bench, and its plot in doc/regulation_tt.png
make test     # measurement tests, then signoff run on each configuration in signoff/
make blocks   # the block benches at tt, outside sign-off
make crossings   # the whole circuit at the corner crossings, outside CI (doc/runs.rst)
make layout-png  # doc/layout_pump.png from the drawn core
make model-sweeps  # model at tt: VHV and efficiency against load, start-up against supply (doc/)
make noise       # output noise estimate from .noise at the four corners, outside CI
```

These need ngspice, xschem, Magic, Icarus Verilog, the stock OpenROAD flow under `$FLOW_HOME` and
the SKY130 PDK under `$PDK_ROOT`, and the `signoff` command, which
judges the benches against the specification's rows. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
list. `make sim` and `make test` install numpy, matplotlib and pytest for `python3` where they
are missing.

The benches in `benches/` are plain ngspice decks on the whole circuit (`regulation`, `startup`,
`reenable`, `testmode`, `loadstep`). Their figures come from `python3 -m gielift.post BENCH`, which reads the
run's waveforms: means and peak-to-peak over whole kick-to-kick limit cycles, switch drops at the
end of each transfer, gate and junction stress over every pump device, VHV at TRIP's first rise
after every enable, and a count of malformed clock phases, which rows hold at 0. The count
(`phase_faults` in `gielift/post.py`, which the clock driver's own sweep also calls) takes a PH1
or PH2 pulse under 400 ns, a pulse that leaves a rail by 10% of VDD and turns back before half
of it, PH1 and PH2 both above 10% of VDD, PH1B low while PH1 is low, a PH1 fall more than 100 ns
after the last CLK fall, the clock still running a period after TRIP rose, and the clock parked
while EN is high and TRIP is low (the first PH1 fall is due two periods after EN rises or TRIP
falls, each next one a period after the last).
