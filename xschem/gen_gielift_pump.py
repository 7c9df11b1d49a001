#!/usr/bin/env python3
"""Types out gielift_pump.sch, the five-stage charge-transfer-switch pump core."""

import sys
from pathlib import Path

from sheet import Sheet

# device sizes (W, L, nf)
SWITCH = (4, 0.5, 2)
PULL_UP = (6, 0.5, 1)
PULL_DOWN_FAST = (1, 0.5, 1)
PULL_DOWN_SLOW = (0.42, 20, 1)
SELECTOR = (6, 0.5, 1)
DISCHARGE = (0.42, 1, 1)
OUTPUT = (10, 0.5, 2)

# flying capacitor, a 3 x 2 array of 28.7 um squares (10.0 pF typical)
CAP_SIDE = 28.7
CAP_UNITS = 6

# No estimated wire or well loads: this sheet is what LVS compares, and the extracted
# layout carries the wiring, n-well and deep n-well capacitance.


class Pump(Sheet):
    def switch(self, kind, name, size, x, y, drain, gate, source, bulk, reason):
        w, l, nf = size
        self.fet(name, f"{kind}_g5v0d10v5", x, y, drain, gate, source, bulk, w, l, nf)
        self.text(x + 60, y - 10, f"{w}/{l} nf={nf}: {reason}", 0.15)

    def flying(self, name, x, y, top, bottom):
        self.mim(name, x, y, top, bottom, CAP_SIDE, CAP_SIDE, CAP_UNITS)
        self.text(x + 30, y - 10, f"{CAP_UNITS} x {CAP_SIDE}/{CAP_SIDE}: 10 pF flying", 0.15)


def node(k):
    return "VDD" if k == 0 else f"n{k}"


def stage(sheet, k):
    x = 1400 * k - 1200
    previous, here = node(k - 1), node(k)
    gate, well = f"gate{k}", f"well{k}"

    sheet.text(x, -400, f"stage {k}", 0.4)
    clock = "PH1" if k % 2 else "PH2"
    sheet.flying(f"C{k}", x, -250, here, clock)

    sheet.switch("pfet", f"MS{k}", SWITCH, x, 0, here, gate, previous, well,
              "transfer settles, little backward charge")

    if k == 1:
        drive, rail, bulk = "PH2", "VSS", "VSS"
        pull_down, reason = PULL_DOWN_FAST, "off in dead time"
    elif k == 2:
        drive, rail, bulk = "n1", "PH1B", "VSS"
        pull_down, reason = PULL_DOWN_FAST, "PH1B nested in PH1"
    else:
        drive, rail, bulk = node(k - 1), node(k - 2), f"n{k - 2}"
        pull_down = PULL_DOWN_SLOW
        reason = "too slow to open the switch in dead time"
    sheet.switch("pfet", f"MP{k}", PULL_UP, x, 200, gate, drive, here, well,
              "turns the switch off as node k-1 falls")
    sheet.switch("nfet", f"MN{k}", pull_down, x, 400, gate, drive, rail, bulk, reason)

    sheet.switch("pfet", f"MA{k}", SELECTOR, x + 400, 0, well, here, previous, well,
              "well to higher side")
    sheet.switch("pfet", f"MB{k}", SELECTOR, x + 400, 200, well, previous, here, well,
              "well to higher side")

    if k >= 2:
        sheet.switch("pfet", f"MD{k}", DISCHARGE, x + 400, 400, here, here, previous,
                  well, "ladder follows VHV down when parked")

    if k >= 3:
        sheet.switch("pfet", f"MK{k}", DISCHARGE, x + 800, 400, here, here, gate, well,
                  "holds the gate within a threshold of node k when parked")


def output(sheet):
    x = 1400 * 6 - 1200
    sheet.text(x, -400, "output diode", 0.4)
    sheet.switch("pfet", "MO", OUTPUT, x, 0, "VHV", "VHV", "n5", "well_out",
              "diode drop ~1 V at 10 uA")
    sheet.switch("pfet", "MOA", SELECTOR, x + 400, 0, "well_out", "VHV", "n5", "well_out",
              "well to higher side")
    sheet.switch("pfet", "MOB", SELECTOR, x + 400, 200, "well_out", "n5", "VHV", "well_out",
              "well to higher side")


def main():
    sheet = Pump()

    for index, (kind, net) in enumerate(
            [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "PH1"), ("ipin", "PH2"),
             ("ipin", "PH1B"), ("opin", "VHV")], start=1):
        sheet.port(kind, index, -100, -600 + 40 * index, net)

    for k in range(1, 6):
        stage(sheet, k)
    output(sheet)

    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("gielift_pump.sch")
    sheet.write(target, "gen_gielift_pump.py", -200, -700)


if __name__ == "__main__":
    main()
