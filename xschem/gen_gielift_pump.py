#!/usr/bin/env python3
"""Types out gielift_pump.sch, the five-stage charge-transfer-switch pump core."""

import sys
from pathlib import Path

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

# estimated parasitics
WIRE_NODE = "80f"
WIRE_OUT = "40f"
WIRE_PH1 = "250f"
WIRE_PH2 = "180f"
WIRE_PH1B = "30f"
# The combined models have no n-well to substrate diode, so each n-well is a
# capacitor: about 140 um2 and 48 um of edge at 3 V reverse, from the ps2nw figures
# of the kit's older ngspice library.
NWELL_STAGE = "30f"
NWELL_OUT = "25f"
DNW_AREA, DNW_PERIM = 80, 36
# The isolated p-well (35 um2, 24 um of edge) is an estimated capacitor, not the
# kit's pw2dn diode. That level-3 diode stalls ngspice's time step whenever the
# p-well leads its deep n-well by a few hundred millivolts at a clock edge, and a
# 20-cycle cold start then ran for over 300 s instead of about 2 s.
PWELL_JUNCTION = "15f"

FET_TEMPLATE = """name={name}
W={w}
L={l}
nf={nf}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X
"""

PINS = {
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
    "diode": {"anode": (0, 30), "cathode": (0, -30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}


class Sheet:
    def __init__(self):
        self.lines = [
            "v {xschem version=3.4.5 file_version=1.2}",
            "G {}", "K {}", "V {}", "S {}", "E {}",
        ]
        self.label_count = 0

    def text(self, words, x, y, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def labels(self, kind, x, y, nets):
        for pin, net in nets.items():
            dx, dy = PINS[kind][pin]
            self.label_count += 1
            self.lines.append(
                f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 0 "
                f"{{name=l{self.label_count} lab={net}}}")

    def fet(self, kind, name, size, x, y, drain, gate, source, bulk, reason):
        w, l, nf = size
        model = f"{kind}_g5v0d10v5"
        attrs = FET_TEMPLATE.format(name=name, w=w, l=l, nf=nf, model=model)
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{{attrs}}}")
        self.labels(kind, x, y, {"D": drain, "G": gate, "S": source, "B": bulk})
        self.text(f"{w}/{l} nf={nf}: {reason}", x + 60, y - 10, 0.15)

    def mim(self, name, x, y, top, bottom):
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
            f"{{name={name} model=cap_mim_m3_1 W={CAP_SIDE} L={CAP_SIDE} "
            f"MF={CAP_UNITS} spiceprefix=X}}")
        self.labels("cap", x, y, {"c0": top, "c1": bottom})
        self.text(f"{CAP_UNITS} x {CAP_SIDE}/{CAP_SIDE}: 10 pF flying", x + 30, y - 10, 0.15)

    def diode(self, name, model, x, y, anode, cathode, area, perim, reason):
        self.lines.append(
            f"C {{sky130_fd_pr/diode.sym}} {x} {y} 0 0 "
            f"{{name={name} model={model} area={area} perim={perim} spiceprefix=X}}")
        self.labels("diode", x, y, {"anode": anode, "cathode": cathode})
        self.text(reason, x + 30, y - 10, 0.15)

    def capacitor(self, name, x, y, plus, minus, value, reason):
        self.lines.append(
            f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        self.labels("capa", x, y, {"p": plus, "m": minus})
        self.text(f"{value} {reason}", x + 30, y - 10, 0.15)

    def wire(self, name, x, y, net, value, reason="est. wire"):
        self.capacitor(name, x, y, net, "VSS", value, reason)

    def port(self, kind, index, x, y, net):
        self.lines.append(
            f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{index} lab={net}}}")


def node(k):
    return "VDD" if k == 0 else f"n{k}"


def stage(sheet, k):
    x = 1400 * k - 1200
    previous, here = node(k - 1), node(k)
    gate, well = f"gate{k}", f"well{k}"

    sheet.text(f"stage {k}", x, -400, 0.4)
    clock = "PH1" if k % 2 else "PH2"
    sheet.mim(f"C{k}", x, -250, here, clock)
    sheet.wire(f"Cw{k}", x + 250, -250, here, WIRE_NODE)
    sheet.wire(f"Cnw{k}", x + 500, -250, well, NWELL_STAGE,
               "est. n-well to substrate")

    sheet.fet("pfet", f"MS{k}", SWITCH, x, 0, here, gate, previous, well,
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
    sheet.fet("pfet", f"MP{k}", PULL_UP, x, 200, gate, drive, here, well,
              "turns the switch off as node k-1 falls")
    sheet.fet("nfet", f"MN{k}", pull_down, x, 400, gate, drive, rail, bulk, reason)

    sheet.fet("pfet", f"MA{k}", SELECTOR, x + 400, 0, well, here, previous, well,
              "well to higher side")
    sheet.fet("pfet", f"MB{k}", SELECTOR, x + 400, 200, well, previous, here, well,
              "well to higher side")

    if k >= 2:
        sheet.fet("pfet", f"MD{k}", DISCHARGE, x + 400, 400, here, here, previous,
                  well, "ladder follows VHV down when parked")

    if k >= 3:
        sheet.fet("pfet", f"MK{k}", DISCHARGE, x + 800, 400, here, here, gate, well,
                  "holds the gate within a threshold of node k when parked")
        sheet.capacitor(f"Cpw{k}", x + 800, 0, f"n{k - 2}", f"well{k - 1}",
                        PWELL_JUNCTION, "est. isolated p-well to deep n-well")
        sheet.diode(f"Ddn{k}", "model__parasitic__diode_ps2dn", x + 800, 250,
                    "VSS", f"well{k - 1}", DNW_AREA, DNW_PERIM,
                    f"deep n-well {DNW_AREA} um2 to substrate")


def output(sheet):
    x = 1400 * 6 - 1200
    sheet.text("output diode", x, -400, 0.4)
    sheet.fet("pfet", "MO", OUTPUT, x, 0, "VHV", "VHV", "n5", "well_out",
              "diode drop ~1 V at 10 uA")
    sheet.fet("pfet", "MOA", SELECTOR, x + 400, 0, "well_out", "VHV", "n5", "well_out",
              "well to higher side")
    sheet.fet("pfet", "MOB", SELECTOR, x + 400, 200, "well_out", "n5", "VHV", "well_out",
              "well to higher side")
    sheet.wire("Cnwo", x + 500, -250, "well_out", NWELL_OUT, "est. n-well to substrate")
    sheet.wire("Cwo", x + 250, -250, "VHV", WIRE_OUT)


def main():
    sheet = Sheet()
    sheet.text("Generated by gen_gielift_pump.py, edit the script and rerun it", -200, -700, 0.4)

    for index, (kind, net) in enumerate(
            [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "PH1"), ("ipin", "PH2"),
             ("ipin", "PH1B"), ("opin", "VHV")], start=1):
        sheet.port(kind, index, -100, -600 + 40 * index, net)

    sheet.wire("Cph1", 100, -560, "PH1", WIRE_PH1, "est. wire and MIM bottom plates")
    sheet.wire("Cph2", 300, -560, "PH2", WIRE_PH2, "est. wire and MIM bottom plates")
    sheet.wire("Cph1b", 500, -560, "PH1B", WIRE_PH1B)

    for k in range(1, 6):
        stage(sheet, k)
    output(sheet)

    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("gielift_pump.sch")
    target.write_text("\n".join(sheet.lines) + "\n")


if __name__ == "__main__":
    main()
