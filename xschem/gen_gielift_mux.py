#!/usr/bin/env python3
"""Writes gielift_mux.sch, the test-mode changeover with its 10 pF dummy."""
from pathlib import Path

from sheet import Sheet

# sizes in um
TAP_SWITCH = (10, 0.5)   # low-Vt pair, the only one that conducts near 1.0 V at ss and -40 C
HOLD_SWITCH = (2, 0.5)   # low Vt as well, so ATEST reaches VREF before a changeover
GROUND_SWITCH = (1, 1)
LOGIC_N = (0.42, 0.15)
LOGIC_P = (0.84, 0.15)
DUMMY_SIDE = 70.6        # cap_mim_m3_1, 10.0 pF


class Schematic(Sheet):
    def fet(self, name, model, x, y, size, drain, gate, source, bulk, reason=None):
        width, length = size
        super().fet(name, model, x, y, drain, gate, source, bulk, width, length)
        if reason:
            self.text(x + 40, y + 20, f"{width}/{length}: {reason}")

    def inverter(self, name, x, y, input_net, output_net):
        self.fet(f"{name}P", "pfet_01v8", x, y, LOGIC_P, output_net, input_net, "VDD", "VDD")
        self.fet(f"{name}N", "nfet_01v8", x, y + 100, LOGIC_N, output_net, input_net, "VSS", "VSS")

    def nand(self, name, x, y, first, second, output_net):
        self.fet(f"{name}P1", "pfet_01v8", x, y, LOGIC_P, output_net, first, "VDD", "VDD")
        self.fet(f"{name}P2", "pfet_01v8", x + 120, y, LOGIC_P, output_net, second, "VDD", "VDD")
        self.fet(f"{name}N1", "nfet_01v8", x, y + 100, LOGIC_N, output_net, first, f"{name.lower()}_stack", "VSS")
        self.fet(f"{name}N2", "nfet_01v8", x, y + 200, LOGIC_N, f"{name.lower()}_stack", second, "VSS", "VSS")

    def nor(self, name, x, y, first, second, output_net):
        self.fet(f"{name}P1", "pfet_01v8", x, y, LOGIC_P, f"{name.lower()}_stack", first, "VDD", "VDD")
        self.fet(f"{name}P2", "pfet_01v8", x, y + 100, LOGIC_P, output_net, second, f"{name.lower()}_stack", "VDD")
        self.fet(f"{name}N1", "nfet_01v8", x, y + 200, LOGIC_N, output_net, first, "VSS", "VSS")
        self.fet(f"{name}N2", "nfet_01v8", x + 120, y + 200, LOGIC_N, output_net, second, "VSS", "VSS")

    def gate_pair(self, name, x, y, model_suffix, size, side_a, side_b, on_high, on_low, reason=None):
        self.fet(f"{name}N", f"nfet_01v8{model_suffix}", x, y, size, side_a, on_high, side_b, "VSS", reason)
        self.fet(f"{name}P", f"pfet_01v8{model_suffix}", x + 150, y, size, side_a, on_low, side_b, "VDD")


def main():
    sch = Schematic()
    for index, net in enumerate(["VDD", "VSS", "EN", "TEST_EN", "TRIP"], start=1):
        sch.port("ipin", index, -600, -650 + 30 * index, net)
    for index, net in enumerate(["TAP", "VREF", "ATEST"], start=6):
        sch.port("iopin", index, -600, -650 + 30 * index, net)

    # The changeover waits for the first trip after enable, so the start-up ramp always sees the
    # on-chip dummy, whose MIM tracks the speed-up capacitor, and never the tester's fixed load.
    sch.inverter("ENI", -400, -1000, "EN", "en_b")
    sch.nor("ARMR", -200, -1000, "en_b", "armed_b", "armed")
    sch.nor("ARMS", 100, -1000, "TRIP", "armed", "armed_b")
    sch.nand("TSEL", 400, -1000, "TEST_EN", "armed", "test_b")
    sch.inverter("TSELI", 700, -1000, "test_b", "test")
    sch.text(-400, -1100, "Armed by TRIP, cleared while EN is low (TRIP is held low then)")

    # select logic
    sch.inverter("SEL", -400, -400, "test", "normal")
    sch.nand("DHOLD", -200, -400, "test", "EN", "dummy_hold_b")
    sch.inverter("DHOLDI", 100, -400, "dummy_hold_b", "dummy_hold")
    sch.nand("AHOLD", 300, -400, "normal", "EN", "atest_hold_b")
    sch.inverter("AHOLDI", 600, -400, "atest_hold_b", "atest_hold")
    sch.nor("DGND", 800, -400, "normal", "EN", "dummy_ground")
    sch.nor("AGND", 1100, -400, "test", "EN", "atest_ground")
    sch.text(-400, -500, "With EN low the unselected side goes to VSS, not VREF, so a tap at 0 V is never hit by 10 pF at 1.0 V")

    # tap changeover
    sch.gate_pair("MTD", 0, 200, "_lvt", TAP_SWITCH, "TAP", "dummy", "normal", "test",
                  "low Vt, 2.6 kOhm at 1.0 V in ss_cold")
    sch.gate_pair("MTA", 400, 200, "_lvt", TAP_SWITCH, "TAP", "ATEST", "test", "normal")

    # holding switches
    sch.gate_pair("MDH", 0, 500, "_lvt", HOLD_SWITCH, "dummy", "VREF", "dummy_hold", "dummy_hold_b",
                  "sees only the tap ripple when off")
    sch.gate_pair("MAH", 400, 500, "_lvt", HOLD_SWITCH, "ATEST", "VREF", "atest_hold", "atest_hold_b")
    sch.fet("MDG", "nfet_01v8", 0, 800, GROUND_SWITCH, "dummy", "dummy_ground", "VSS", "VSS",
            "long, holds 1.0 V off in test mode with little leakage")
    sch.fet("MAG", "nfet_01v8", 400, 800, GROUND_SWITCH, "ATEST", "atest_ground", "VSS", "VSS")

    # dummy load, bottom plate on VSS
    sch.mim("C1", 800, 600, "dummy", "VSS", DUMMY_SIDE, DUMMY_SIDE)
    sch.text(860, 580, "10 pF, stands in for the ATEST bench load in normal mode")

    sch.write(Path(__file__).with_name("gielift_mux.sch"), "gen_gielift_mux.py", -600, -700)


if __name__ == "__main__":
    main()
