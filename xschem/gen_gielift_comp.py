#!/usr/bin/env python3
"""Writes gielift_comp.sch, the hysteretic comparator with resistor bias."""
from pathlib import Path

from sheet import Sheet

# sizes in um
INPUT = (6, 1)           # per instance, two instances a side
LOAD = (6, 0.5)           # diode-connected PMOS loads
CROSS = (7.8, 0.5)           # cross-coupled PMOS, width ratio sets the hysteresis
OUTPUT_P = (3, 0.5)        # second stage copies of the loads
OUTPUT_N = (1, 2)
BIAS = (1, 4)
TAIL = (4, 4)
BIAS_RES = 590.0         # two res_xhigh_po_0p69 units in series
LOGIC_N = (0.42, 0.15)
LOGIC_P = (0.84, 0.15)


class Schematic(Sheet):
    def device(self, name, model, x, y, size, drain, gate, source, bulk, reason=None):
        width, length = size
        self.fet(name, model, x, y, drain, gate, source, bulk, width, length)
        if reason:
            self.text(x + 40, y + 20, f"{width}/{length}: {reason}")

    def nfet(self, name, x, y, size, drain, gate, source, reason=None):
        self.device(name, "nfet_01v8", x, y, size, drain, gate, source, "VSS", reason)

    def pfet(self, name, x, y, size, drain, gate, source, reason=None):
        self.device(name, "pfet_01v8", x, y, size, drain, gate, source, "VDD", reason)


def main():
    sch = Schematic()
    for index, net in enumerate(["VDD", "VSS", "EN", "INP", "INN"], start=1):
        sch.port("ipin", index, -500, -650 + 30 * index, net)
    sch.port("opin", 6, -500, -440, "TRIP")

    # enable and bias
    sch.pfet("MENP", -300, -400, LOGIC_P, "ENB", "EN", "VDD")
    sch.nfet("MENN", -300, -300, LOGIC_N, "ENB", "EN", "VSS")
    sch.pfet("MBSW", -100, -400, (1, 0.5), "rtop", "ENB", "VDD", "bias off with EN low")
    sch.resistor("R1", "res_xhigh_po_0p69", -80, -300, "rtop", "rmid", "VSS", BIAS_RES)
    sch.resistor("R2", "res_xhigh_po_0p69", -80, -200, "rmid", "vbn", "VSS", BIAS_RES)
    sch.text(-40, -260, "2 x 0.69/590 about 3.7 MOhm: 0.3 uA at tt")
    sch.nfet("MBIAS", -100, -100, BIAS, "vbn", "vbn", "VSS", "long for a quiet mirror")
    sch.nfet("MBOFF", -300, -100, LOGIC_N, "vbn", "ENB", "VSS")
    sch.nfet("MTAIL", 200, 100, TAIL, "tail", "vbn", "VSS", "4 x bias, saturated with 0.3 V at ss_cold")

    # input pair, two instances a side
    sch.nfet("M1A", 100, 0, INPUT, "outa", "INP", "tail", "12 um2 a side, 3 sigma offset about 6 mV")
    sch.nfet("M1B", 100, 100, INPUT, "outa", "INP", "tail")
    sch.nfet("M2A", 400, 0, INPUT, "outb", "INN", "tail")
    sch.nfet("M2B", 400, 100, INPUT, "outb", "INN", "tail")

    # loads with positive feedback
    sch.pfet("M3", 100, -200, LOAD, "outa", "outa", "VDD", "wide and short, keeps headroom at ss_cold")
    sch.pfet("M5", 250, -200, CROSS, "outa", "outb", "VDD", "1.3 x the load sets 9 to 14 mV of hysteresis")
    sch.pfet("M6", 400, -300, CROSS, "outb", "outa", "VDD")
    sch.pfet("M4", 550, -200, LOAD, "outb", "outb", "VDD")
    sch.pfet("MPRE", 100, -400, LOGIC_P, "outa", "EN", "VDD", "presets the low state before enable")

    # second stage
    sch.pfet("M7", 750, -200, OUTPUT_P, "mirror", "outa", "VDD")
    sch.pfet("M8", 950, -200, OUTPUT_P, "out", "outb", "VDD")
    sch.nfet("M9", 750, 0, OUTPUT_N, "mirror", "mirror", "VSS")
    sch.nfet("M10", 950, 0, OUTPUT_N, "out", "mirror", "VSS")

    # output gate, TRIP = EN and not out
    sch.pfet("MNORP1", 1200, -300, (1, 0.15), "norp", "ENB", "VDD")
    sch.pfet("MNORP2", 1200, -200, (1, 0.15), "TRIP", "out", "norp")
    sch.nfet("MNORN1", 1200, 0, LOGIC_N, "TRIP", "out", "VSS")
    sch.nfet("MNORN2", 1350, 0, LOGIC_N, "TRIP", "ENB", "VSS")

    sch.write(Path(__file__).with_name("gielift_comp.sch"), "gen_gielift_comp.py", -500, -700)


if __name__ == "__main__":
    main()
