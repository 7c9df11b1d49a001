#!/usr/bin/env python3
"""Write xschem/gielift_clkgen.sch from the device list below."""

import sys
from pathlib import Path

import sheet as base

PORTS = [
    ("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "CLK"), ("ipin", "EN"),
    ("ipin", "RUN"), ("opin", "PH1"), ("opin", "PH2"), ("opin", "PH1B"),
]

# pfet_01v8 at L=0.15 leaks about 57 nA/um at ff and 85 C, so every pfet here is at
# least 0.18 long (1.4 nA/um)
P_LENGTH = 0.18
COLUMN = 360
ROW = 260

# The dead-time resistor is res_high_po, whose model follows corner and temperature. The
# res_xhigh_po used before had neither temperature coefficient nor a bounded body model.
DEAD_TIME_LENGTH = 200


class Sheet(base.Sheet):
    """Devices on a grid of rows, named in order of placement."""

    def __init__(self):
        super().__init__()
        self.devices = {"M": 0, "R": 0, "C": 0}
        self.row = 0
        self.column = 0
        # xschem orders the subcircuit pins by the port instances, so they come first
        for index, (kind, net) in enumerate(PORTS):
            self.port(kind, index + 1, -200, -200 + 40 * index, net)

    def spot(self):
        x = 200 + self.column * COLUMN
        y = -200 - self.row * ROW
        self.column += 1
        return x, y

    def new_row(self, title):
        if self.column or self.row:
            self.row += 1
        self.column = 0
        if title:
            self.text(60, -200 - self.row * ROW - 110, title, 0.35)

    def name(self, prefix):
        self.devices[prefix] += 1
        return f"{prefix}{self.devices[prefix]}"

    def transistor(self, kind, drain, gate, source, width, length=0.15, fingers=1, note=""):
        x, y = self.spot()
        body = "VSS" if kind == "nfet_01v8" else "VDD"
        self.fet(self.name("M"), kind, x, y, drain, gate, source, body, width, length, fingers)
        if note:
            self.text(x + 60, y + 40, note, 0.18)

    def poly(self, plus, minus, length, note=""):
        x, y = self.spot()
        self.resistor(self.name("R"), "res_high_po_0p69", x, y, plus, minus, "VSS", length)
        if note:
            self.text(x + 40, y + 40, note, 0.18)

    def plate(self, top, bottom, width, length, note=""):
        x, y = self.spot()
        self.mim(self.name("C"), x, y, top, bottom, width, length)
        if note:
            self.text(x + 40, y + 40, note, 0.18)

    def wire_load(self, net, farads):
        x, y = self.spot()
        self.capacitor(self.name("C"), x, y, net, "VSS", farads)
        self.text(x + 30, y + 40, "est. wire", 0.18)

    # gates

    def inverter(self, a, y, wn, wp, ln=0.15, lp=P_LENGTH, nfn=1, nfp=1, note=""):
        self.transistor("pfet_01v8", y, a, "VDD", wp, lp, nfp, note)
        self.transistor("nfet_01v8", y, a, "VSS", wn, ln, nfn)

    def nand(self, inputs, y, wn, wp, tag, note=""):
        for a in inputs:
            self.transistor("pfet_01v8", y, a, "VDD", wp, P_LENGTH, note=note)
            note = ""
        chain = [y] + [f"{tag}_stack{k}" for k in range(1, len(inputs))] + ["VSS"]
        for k, a in enumerate(inputs):
            self.transistor("nfet_01v8", chain[k], a, chain[k + 1], wn)

    def nor(self, inputs, y, wn, wp, tag, note=""):
        chain = ["VDD"] + [f"{tag}_stack{k}" for k in range(1, len(inputs))] + [y]
        for k, a in enumerate(inputs):
            self.transistor("pfet_01v8", chain[k + 1], a, chain[k], wp, P_LENGTH, note=note)
            note = ""
        for a in inputs:
            self.transistor("nfet_01v8", y, a, "VSS", wn)

    def latch(self, true, complement, clock, set_by, reset_by, tag):
        """Cross-coupled pair that is never opened, written by two NMOS stacks while clock is high."""
        self.inverter(true, complement, 0.42, 0.42, 0.5, 0.5, note="weak pair, never opened")
        self.inverter(complement, true, 0.42, 0.42, 0.5, 0.5)
        self.transistor("nfet_01v8", complement, clock, f"{tag}_set", 1, note="1/0.15 stack overpowers the pair")
        self.transistor("nfet_01v8", f"{tag}_set", set_by, "VSS", 1)
        self.transistor("nfet_01v8", true, clock, f"{tag}_reset", 1)
        self.transistor("nfet_01v8", f"{tag}_reset", reset_by, "VSS", 1)

    def flip_flop(self, d, name):
        """Falling-edge master-slave flip-flop, Q on <name>_q."""
        # Each latch holds its state in a cross-coupled pair that no clock opens, so a step across
        # a slow clock edge never has to settle a freshly closed loop. A loop closed inside one long
        # step lost its state to the simulator with the transmission-gate flip-flop.
        master, slave = f"{name}_master", f"{name}_slave"
        self.new_row(f"{name.upper()} retiming flip-flop, samples on the falling CLK edge")
        self.inverter(d, f"{name}_d_n", 0.42, 0.84)
        self.latch(master, f"{master}_n", "clk_int", d, f"{name}_d_n", master)
        self.new_row("")
        self.latch(slave, f"{slave}_n", "clk_n", master, f"{master}_n", slave)
        self.inverter(f"{slave}_n", f"{name}_q", 0.42, 0.84, note="buffer, keeps the gate's load off the pair")

    def delay_chain(self, a, y, tag, stages, length, note=""):
        """Odd number of slow minimum inverters, output inverted."""
        nodes = [a] + [f"{tag}_delay{k}" for k in range(1, stages)] + [y]
        for k in range(stages):
            self.inverter(nodes[k], nodes[k + 1], 0.42, 0.84, length, length, note=note if k == 0 else "")

    def driver(self, a, y, tag, final_n, final_p, note):
        """Four-stage taper, output in phase with the input."""
        self.inverter(a, f"{tag}_drive1", 1, 2.5, note="taper 1")
        self.inverter(f"{tag}_drive1", f"{tag}_drive2", 4, 10, nfn=2, nfp=2, note="taper x4")
        self.inverter(f"{tag}_drive2", f"{tag}_drive3", 12, 30, nfn=4, nfp=6, note="taper x3")
        self.inverter(f"{tag}_drive3", y, final_n, final_p, nfn=int(final_n / 4), nfp=int(final_p / 5), note=note)

    def feedback(self, phase, late, resistor_length, cap_side):
        """Phase sensed at the driver output and delayed by an RC."""
        sense, node = f"{phase.lower()}_sense", f"{phase.lower()}_rc"
        self.inverter(phase, sense, 0.42, 0.84, note="senses the phase at the load")
        self.poly(sense, node, resistor_length, note=f"0.69x{resistor_length:g}: about 95k, RC sets the dead time")
        self.plate(node, "VSS", cap_side, cap_side, note=f"{cap_side:g}x{cap_side:g} MIM: about 0.21 pF")
        self.inverter(node, late, 0.42, 0.84, 0.5, 0.5, note="L=0.5 limits crowbar on the slow RC edge")


def build():
    sheet = Sheet()

    sheet.new_row("Clock input")
    sheet.inverter("CLK", "clk_n", 1, 2, note="1/2: small input load, 3 ns bench edges")
    sheet.inverter("clk_n", "clk_int", 1, 2, note="drives both flip-flops")
    sheet.wire_load("CLK", "20f")
    sheet.wire_load("clk_int", "20f")
    sheet.wire_load("clk_n", "20f")

    sheet.flip_flop("RUN", "run")
    sheet.flip_flop("EN", "en")

    # The gate must see the clock fall only after the flip-flops have switched, so a
    # stop or start at the same edge never leaves a runt at the gate output.
    sheet.new_row("Clock delay ahead of the gate, longer than clock-to-Q")
    sheet.delay_chain("clk_int", "clk_late_n", "clk", 3, 1.5, note="L=1.5: a few ns, well beyond clock-to-Q")

    sheet.new_row("Gate: CLK or not (RUN_q and EN_q)")
    sheet.nand(["clk_late_n", "run_q", "en_q"], "gate", 1.5, 1, "gate", note="three-input NAND")
    # PH1 falls a few ns after the gate so that PH1B, which rises on the gate itself,
    # is back high before PH1 starts to fall.
    sheet.delay_chain("gate", "gate_n", "gate", 3, 1.5, note="L=1.5: holds PH1 about 3 ns after PH1B")
    sheet.wire_load("gate", "10f")

    sheet.new_row("Non-overlap NOR pair")
    sheet.nor(["gate_n", "ph2_late"], "ph1_nor", 1, 4, "ph1_nor", note="PH1 side")
    sheet.nor(["gate", "ph1_late"], "ph2_nor", 1, 4, "ph2_nor", note="PH2 side")

    sheet.new_row("PH1 driver, 30 pF flying-capacitor load")
    sheet.driver("ph1_nor", "PH1", "ph1", 40, 100, "40/100: 30 pF edges in about 5 ns")
    sheet.wire_load("PH1", "150f")
    sheet.new_row("PH2 driver, 20 pF flying-capacitor load")
    sheet.driver("ph2_nor", "PH2", "ph2", 28, 70, "28/70: 20 pF edges in about 5 ns")
    sheet.wire_load("PH2", "100f")

    sheet.new_row("Dead-time feedback from the driver outputs")
    sheet.feedback("PH1", "ph1_late", DEAD_TIME_LENGTH, 10)
    sheet.new_row("")
    sheet.feedback("PH2", "ph2_late", DEAD_TIME_LENGTH, 10)

    # PH1B rises on the gate, a driver delay before PH1 falls, and falls only once
    # PH1 has passed a high threshold, so it stays nested inside PH1.
    sheet.new_row("PH1B, nested inside PH1")
    sheet.inverter("PH1", "ph1_high_n", 0.42, 2, 0.5, P_LENGTH, note="high threshold, waits for PH1 near the rail")
    sheet.delay_chain("ph1_high_n", "ph1_high", "ph1_high", 3, 1.5, note="L=1.5: PH1B falls a few ns into PH1")
    sheet.nand(["gate", "ph1_high"], "PH1B", 3, 3, "ph1b", note="3/3: a few hundred fF in about 1 ns")
    sheet.wire_load("PH1B", "30f")

    return sheet


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_name("gielift_clkgen.sch")
    sheet = build()
    sheet.write(target, "gen_gielift_clkgen.py", 60, -200 - (sheet.row + 1) * ROW - 200)
