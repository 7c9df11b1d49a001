#!/usr/bin/env python3
"""Writes gielift_divider.sch, the 20-unit res_xhigh_po divider by five."""

from pathlib import Path

from sheet import Sheet

UNIT_LENGTH = 317.4     # um at W=0.69, about 1.0 MOhm with the heads
UNITS_ABOVE = 16
UNITS_BELOW = 4
SPEEDUP_SIDE = 36.1     # um, cap_mim_m3_1 square
WIRE_TAP = "50f"


def resistor(sheet, name, y, top, bottom):
    sheet.resistor(name, "res_xhigh_po_0p69", 0, y, top, bottom, "VSS", UNIT_LENGTH)


def main():
    sheet = Sheet()
    for index, net in enumerate(["VHV", "TAP", "VSS"], start=1):
        sheet.port("iopin", index, -300, -230 + 30 * index, net)

    # ladder, unit k runs from net k-1 to net k
    total = UNITS_ABOVE + UNITS_BELOW
    nets = ["VHV"] + [f"ladder{k}" for k in range(1, total)] + ["VSS"]
    nets[UNITS_ABOVE] = "TAP"
    resistor(sheet, "RDUMTOP", -100, "VSS", "VSS")
    for k in range(1, total + 1):
        resistor(sheet, f"R{k}", k * 100, nets[k - 1], nets[k])
    resistor(sheet, "RDUMBOT", (total + 1) * 100, "VSS", "VSS")
    sheet.text(60, -120, "end dummies have both terminals on VSS and carry no current")
    sheet.text(60, 100, f"20 x 0.69/{UNIT_LENGTH} about 1 MOhm each, equal units so the ratio rests on matching")

    # speed-up capacitor, bottom plate on the stiff VHV node
    sheet.mim("C1", 400, 500, "TAP", "VHV", SPEEDUP_SIDE, SPEEDUP_SIDE)
    sheet.text(460, 480, f"{SPEEDUP_SIDE}x{SPEEDUP_SIDE} 2.63 pF: a quarter of the tap load, ladder capacitance included")

    sheet.capacitor("C2", 700, 500, "TAP", "VSS", WIRE_TAP)
    sheet.text(760, 480, "est. wire")

    sheet.write(Path(__file__).with_name("gielift_divider.sch"), "gen_gielift_divider.py", -400, -300)


if __name__ == "__main__":
    main()
