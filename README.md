# Gielift

Gielift is a regulated 5.0 V charge pump in SKY130 that reverse-biases the on-chip photodiode of a
short-reach optical receiver from the 1.8 V supply. A five-stage charge-transfer-switch pump runs
from a non-overlapping two-phase clock. Each switch is a 5 V PMOS whose gate is driven from the
neighbouring pump nodes, so it swings about a stage step plus the supply below the source during
transfer, and whose n-well is tied to the higher of its source and drain by a cross-coupled pair.
A 20 MOhm divider feeds VHV/5 to a hysteretic comparator against the 1.0 V reference, and the
comparator gates the clock, so the pump runs in bursts. In test mode a mux puts the divider tap on
ATEST.

```
                 +------------- RUN = not TRIP ---------------+
                 v                                            |
CLK, EN --> clkgen --PH1, PH2, PH1B--> pump --VHV--+-- 100 pF |
                                                   +-- photodiode (2 pF, 0 to 1 uA)
                                                   v          |
                                       divider /5 --TAP--> comp +--TRIP-->
                                                     |       ^
                                                     |      VREF
                                 EN, TEST_EN --> mux (10 pF dummy) <-- VREF
                                                     +--> ATEST
```

## Results

Every figure below is from the schematic (xschem netlists with junction areas and estimated
wire loads) in ngspice, from the sign-off run `signoff run signoff/gielift.toml` of `make test` on
this revision, at the four corners of `signoff/gielift.limits.toml` (tt; ss at 1.62 V and -40 C
with low passives; ss at 1.62 V and 85 C with high passives; ff at 1.98 V and 85 C with high
passives). `build/signoff/gielift/spec/table.md` holds the same run's full table. Nothing is
extracted yet, and there is no model yet.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| Mean VHV, 1 uA (V) | 4.8 to 5.2 | 5.028 | 5.008 | 5.005 | 5.031 | met |
| Mean VHV, 0 uA (V) | 4.8 to 5.2 | 5.042 | 5.026 | 5.017 | 5.012 | met |
| Mean VHV over 16 mismatch samples, 0 and 1 uA (V) | 4.8 to 5.2 | 4.978 to 5.070 | | | | met |
| Start-up, enable to 98% of the final mean (us) | at most 200 | 54.6 | 74.5 | 64.5 | 43.6 | met |
| Ripple, worst of 0 and 1 uA (mV) | at most 250 | 152.7 | 110.1 | 114.8 | 183.3 | met |
| Load step 0 to 1 uA and back (mV peak-to-peak) | at most 250 | 150.1 | 128.8 | 135.0 | 190.5 | met |
| Switch drop at the end of transfer, 1 uA (mV) | at most 300 | 0.49 | 0.53 | 1.13 | 0.48 | met |
| Supply current, 1 uA (uA) | at most 25 | 10.73 | | | | met |
| ATEST against VHV/5 (%) | -1 to 1 | -0.213 | -0.156 | -0.172 | -0.155 | met |
| Largest gate voltage in regulation (V) | at most 5 | 3.62 | 3.28 | 4.18 | 4.54 | met |
| Largest gate voltage in start-up, disable and re-enable (V) | at most 5 | 4.21 | 4.02 | 3.83 | 4.24 | met |
| Largest gate voltage entering test mode (V) | at most 5 | 3.63 | 3.27 | 4.18 | 4.54 | met |
| VHV at TRIP's first rise after enable (V) | 4.8 to 5.2 | 5.077 | 5.069 | 5.059 | 5.112 | met |
| VHV at TRIP's first rise, TEST_EN with EN (V) | 4.8 to 5.2 | 5.075 | 5.2005 | 4.842 | 4.845 | open at ss_cold |
| Power efficiency, 1 uA (%, stretch) | at least 20 | 26.0 | | | | met |
| Model start-up agreement, open-loop VHV, sequencer and flow rows | | | | | | not built |

Open rows and parts not yet built are listed in `signoff/pending`, each with its reason.

![VHV and the clock's bursts at tt with 1 uA](doc/regulation_tt.png)

The plot is the regulation bench at tt with 1 uA of photocurrent, on the schematic, from
`make sim`. Each burst starts when TRIP falls, and two PH1 kicks of about 70 mV take VHV back
over the comparator's upper threshold.

## Blocks

| Cell | Ports | Schematic |
|---|---|---|
| `gielift_clkgen` | VDD VSS CLK EN RUN PH1 PH2 PH1B | input inverters, EN and RUN flip-flops on CLK's falling edge, NOR non-overlap, PH1B, tapered drivers |
| `gielift_pump` | VDD VSS PH1 PH2 PH1B VHV | five stages of 10 pF cap_mim_m3_1, switch, auxiliary inverter, well selectors, discharge and gate-clamp diodes; output diode |
| `gielift_divider` | VHV TAP VSS | 20 x 1 MOhm res_xhigh_po units with dummies, 2.6 pF speed-up capacitor |
| `gielift_comp` | VDD VSS EN INP INN TRIP | resistor-biased NMOS pair with cross-coupled load, output stage; TRIP low while EN is low |
| `gielift_mux` | VDD VSS EN TEST_EN TAP VREF ATEST | two transmission-gate changeovers, 10 pF dummy; the unselected side held at VREF, or at VSS while EN is low |
| `gielift` (top, `spice/gielift.spice`) | VDD VSS CLK EN VREF TEST_EN VHV ATEST TRIP | the leaves, the RUN inverter and 100 pF of cap_mim_m3_1 on VHV |

The schematics in `xschem/` are typed out by the `gen_*.py` script beside each one, which carries
the reason for every size; `doc/pump_sizing.rst` works the stage sizing from the pumping-gain
equation. `doc/design_review.rst` is the review of the plan and what covers each finding, and
`doc/failures.rst` the design failures met on the way. `doc/runs.rst` records the runs made once
outside CI (precharge agreement, block crossings, comparator offset).

## Use

```
make          # netlist every schematic into build/schematic
make sim      # typical regulation bench, and its plot in doc/regulation_tt.png
make test     # measurement tests, then signoff run on each configuration in signoff/
make blocks   # the block benches at tt, outside sign-off
```

These need ngspice, xschem and the SKY130 PDK under `$PDK_ROOT`, and the `signoff` command, which
judges the benches against the specification's rows. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
list. `make sim` and `make test` install numpy, matplotlib and pytest for `python3` where they
are missing.

The benches in `benches/` are plain ngspice decks on the whole circuit (`regulation`, `startup`,
`testmode`, `loadstep`). Their figures come from `python3 -m gielift.post BENCH`, which reads the
run's waveforms: means and peak-to-peak over whole kick-to-kick limit cycles, switch drops at the
end of each transfer, and gate and junction stress over every pump device.
