"""Figures of the Gielift benches, printed as 'name = number' from a run's raw file.

Usage: python3 -m gielift.post BENCH [--dir DIR] [--vdd VOLTS] [--iload AMPS]
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import waves as w
from .junctions import forward_bias, gate_stress
from .raw import read_raw

PERIOD = 1e-6
PUMP = "gielift_pump"
PH1, PH2, EN, TRIP = "xdut.ph1", "xdut.ph2", "en", "trip"
NODES = ["vdd"] + [f"xdut.xpump.n{k}" for k in range(1, 6)]
SETTLE = 20e-6
TARGET = (4.8, 5.2)


def kicks(data, vdd):
    return w.crossings(data["time"], data[PH1], 0.5 * vdd, rising=True)


def transfer_ends(data, vdd, phase, start, stop):
    """Last instants of each transfer: 1 ns before the phase that holds node k-1 high starts to fall.

    The start of a fall is the last sample at 90% of VDD or above before a falling 50% crossing, so a
    dip of the phase earlier in its pulse is not taken for an edge.
    """
    t, v = data["time"], data[phase]
    falls = w.crossings(t, v, 0.5 * vdd, rising=False)
    falls = falls[(falls >= start) & (falls <= stop)]
    high = t[v >= 0.9 * vdd]
    last = np.searchsorted(high, falls) - 1
    return high[last[last >= 0]] - 1e-9


def switch_drops(data, vdd, start, stop):
    """Largest drop, node k-1 minus node k at the end of each transfer, for each switch k."""
    t = data["time"]
    drops = {}
    for k in range(1, 6):
        # Odd switches transfer while PH2 holds node k-1 high (node 0 is VDD itself).
        phase = PH2 if k % 2 else PH1
        ends = transfer_ends(data, vdd, phase, start, stop)
        if ends.size == 0:
            raise w.MeasureError(f"no transfer of switch {k} in the window")
        upper = w.sample(t, data[NODES[k - 1]], ends)
        lower = w.sample(t, data[NODES[k]], ends)
        drops[f"switch{k}"] = float(np.max(upper - lower))
    return drops


def netlist_text(directory):
    parts = []
    for name in ("cells.spice", "run.sp"):
        path = directory / name
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing")
        parts.append(path.read_text())
    return "\n".join(parts)


def stress(directory, data):
    text = netlist_text(directory)
    gate = w.largest(gate_stress(text, data, PUMP))
    junction = w.largest(forward_bias(text, data, PUMP))
    return gate, junction


def regulation(data, directory, vdd, iload):
    t = data["time"]
    start, stop, cycles = w.cycle_window(kicks(data, vdd), PERIOD, SETTLE, t[-1])
    mean = w.time_mean(t, data["vhv"], start, stop)
    idd = -w.time_mean(t, data["i(vdd)"], start, stop)
    drop = w.largest(switch_drops(data, vdd, start, stop))
    gate, _ = stress(directory, data)
    return {
        "vhv_mean_v": mean,
        "vhv_pp_mv": 1e3 * w.peak_to_peak(t, data["vhv"], start, stop),
        "switch_drop_mv": 1e3 * drop[1],
        "idd_ua": 1e6 * idd,
        "efficiency_pct": 100.0 * mean * iload / (vdd * idd),
        "gate_max_v": gate[1],
        "cycles": cycles,
    }


def final_mean(t, vhv, kick_times, start, stop):
    """Mean over whole limit cycles in start..stop; fails outside the regulation target."""
    first, last, cycles = w.cycle_window(kick_times, PERIOD, start, stop)
    mean = w.time_mean(t, vhv, first, last)
    if not TARGET[0] <= mean <= TARGET[1]:
        raise w.MeasureError(
            f"final mean {mean:.3f} V lies outside {TARGET[0]} to {TARGET[1]} V, so no start-up time is given")
    return mean, cycles


def startup(data, directory, vdd, settled_from, disable_at):
    """Start-up from enable, then the final mean over the last limit cycles before disable_at."""
    t, vhv = data["time"], data["vhv"]
    enable = w.first_crossing(t, data[EN], 0.5 * vdd)
    mean, cycles = final_mean(t, vhv, kicks(data, vdd), settled_from, disable_at)
    crossing = w.first_crossing(t, vhv, 0.98 * mean, after=enable)
    trip = w.first_crossing(t, data[TRIP], 0.5 * vdd, after=enable)
    gate, junction = stress(directory, data)
    return {
        "startup_us": 1e6 * (crossing - enable),
        "final_mean_v": mean,
        "trip_vhv_v": float(w.sample(t, vhv, trip)),
        "gate_max_v": gate[1],
        "junction_forward_v": junction[1],
        "cycles": cycles,
    }


def testmode(data, directory, vdd, settled_from):
    t = data["time"]
    start, stop, cycles = w.cycle_window(kicks(data, vdd), PERIOD, settled_from, t[-1])
    tap = w.time_mean(t, data["vhv"], start, stop) / 5.0
    atest = w.time_mean(t, data["atest"], start, stop)
    gate, _ = stress(directory, data)
    return {
        "atest_error_pct": 100.0 * (atest - tap) / tap,
        "gate_max_v": gate[1],
        "cycles": cycles,
    }


def loadstep(data, directory, vdd):
    t = data["time"]
    return {"vhv_pp_mv": 1e3 * w.peak_to_peak(t, data["vhv"], SETTLE, t[-1])}


def figures(bench, directory, vdd, iload):
    directory = Path(directory)
    data = read_raw(directory / f"{bench}.raw")
    if bench == "regulation":
        return regulation(data, directory, vdd, iload)
    if bench == "startup":
        return startup(data, directory, vdd, settled_from=150e-6, disable_at=250e-6)
    if bench == "testmode":
        return testmode(data, directory, vdd, settled_from=100e-6)
    if bench == "loadstep":
        return loadstep(data, directory, vdd)
    raise ValueError(f"unknown bench {bench}")


def _environment(name):
    value = os.environ.get(name)
    return None if value in (None, "") else float(value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gielift.post")
    parser.add_argument("bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=_environment("SIGNOFF_VDD"))
    parser.add_argument("--iload", type=float, default=_environment("SIGNOFF_ILOAD"))
    args = parser.parse_args(argv)
    if args.dir is None or args.vdd is None:
        parser.error("the run folder and the supply are needed (--dir, --vdd or SIGNOFF_DIR, SIGNOFF_VDD)")
    if args.bench == "regulation" and args.iload is None:
        parser.error("the regulation bench needs its load (--iload or SIGNOFF_ILOAD)")
    try:
        result = figures(args.bench, args.dir, args.vdd, args.iload)
    except (OSError, ValueError) as error:
        print(f"gielift.post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
