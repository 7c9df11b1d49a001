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
PH1, PH2, EN, TRIP, CLK = "xdut.ph1", "xdut.ph2", "en", "trip", "clk"
NODES = ["vdd"] + [f"xdut.xpump.n{k}" for k in range(1, 6)]
SETTLE = 20e-6
TARGET = (4.8, 5.2)

# Phase checks: the shortest whole phase pulse, and the longest a PH1 fall may trail the CLK fall
# that starts it (also the gating latency after TRIP), both far from the driver's own figures
SHORTEST_PULSE = 400e-9
LATENCY = 100e-9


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


def edges(t, v, level):
    """All crossings of level, in time order, each as (time, rising)."""
    rise = w.crossings(t, v, level, rising=True)
    fall = w.crossings(t, v, level, rising=False)
    times = np.concatenate((rise, fall))
    order = np.argsort(times, kind="stable")
    return times[order], np.concatenate((np.ones(rise.size, bool), np.zeros(fall.size, bool)))[order]


def short_pulses(t, wave, level, begin, shortest=SHORTEST_PULSE):
    """Times of the edges that end a pulse, high or low, shorter than shortest, from begin on."""
    times, _ = edges(t, wave, level)
    times = times[times >= begin]
    return times[1:][np.diff(times) < shortest]


def late_falls(clock_falls, falls, latency=LATENCY):
    """Falls more than latency after the last clock fall before them, or with none before them."""
    last = np.searchsorted(clock_falls, falls, side="right") - 1
    return falls[(last < 0) | (falls - clock_falls[np.maximum(last, 0)] > latency)]


def high_intervals(t, v, level):
    """(start, stop) of each interval in which v is above level; open ends at the record's ends."""
    times, rising = edges(t, v, level)
    starts = list(times[rising])
    stops = list(times[~rising])
    if v[0] >= level:
        starts.insert(0, t[0])
    if v[-1] >= level:
        stops.append(t[-1])
    return list(zip(starts, stops))


def malformed_phases(data, vdd):
    """Count of phase faults once VDD is within 10% of its level.

    A fault is a PH1 or PH2 pulse (high or low) shorter than SHORTEST_PULSE, a PH1 fall more than
    LATENCY after the last CLK fall, a PH1 edge more than a period plus LATENCY after TRIP rose
    while TRIP is still high, and a clock still parked two periods after TRIP fell with EN high.
    """
    t = data["time"]
    level = 0.5 * vdd
    in_range = t[data["vdd"] >= 0.9 * vdd]
    if in_range.size == 0:
        raise w.MeasureError("VDD never reaches 90% of its level")
    begin = in_range[0]
    count = 0

    for phase in (PH1, PH2):
        count += short_pulses(t, data[phase], level, begin).size

    clock_falls = w.crossings(t, data[CLK], level, rising=False)
    ph1_falls = w.crossings(t, data[PH1], level, rising=False)
    ph1_falls = ph1_falls[ph1_falls >= begin]
    ph1_edges, _ = edges(t, data[PH1], level)
    count += late_falls(clock_falls, ph1_falls).size

    enabled = high_intervals(t, data[EN], level)
    for rise, fall in high_intervals(t, data[TRIP], level):
        if fall < begin:
            continue
        inside = (ph1_edges > max(rise, begin) + PERIOD + LATENCY) & (ph1_edges < fall)
        count += int(np.sum(inside))
        # TRIP's fall at the end of the record, or with EN, starts no burst
        deadline = fall + 2 * PERIOD
        if fall >= t[-1] or deadline > t[-1]:
            continue
        if not any(start <= fall and deadline <= stop for start, stop in enabled):
            continue
        if not np.any((ph1_falls > fall) & (ph1_falls <= deadline)):
            count += 1
    return count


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
        "malformed_phases": malformed_phases(data, vdd),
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


def trip_levels(data, vdd):
    """VHV at TRIP's first rise after each EN rise, before EN falls again; fails on an enable with no trip."""
    t, level = data["time"], 0.5 * vdd
    enables = w.crossings(t, data[EN], level, rising=True)
    disables = w.crossings(t, data[EN], level, rising=False)
    trips = w.crossings(t, data[TRIP], level, rising=True)
    if enables.size == 0:
        raise w.MeasureError("EN never rises")
    levels = []
    for enable in enables:
        later = disables[disables > enable]
        until = later[0] if later.size else t[-1]
        inside = trips[(trips > enable) & (trips < until)]
        if inside.size == 0:
            raise w.MeasureError(f"no TRIP rise after the enable at {enable:g} s")
        levels.append(float(w.sample(t, data["vhv"], inside[0])))
    return levels


def farthest(levels, target=5.0):
    return max(levels, key=lambda level: abs(level - target))


def startup(data, directory, vdd, settled_from):
    """Start-up from the first enable, then the final mean over the limit cycles after settled_from."""
    t, vhv = data["time"], data["vhv"]
    enable = w.first_crossing(t, data[EN], 0.5 * vdd)
    mean, cycles = final_mean(t, vhv, kicks(data, vdd), settled_from, t[-1])
    crossing = w.first_crossing(t, vhv, 0.98 * mean, after=enable)
    gate, junction = stress(directory, data)
    return {
        "startup_us": 1e6 * (crossing - enable),
        "final_mean_v": mean,
        "trip_vhv_v": farthest(trip_levels(data, vdd)),
        "gate_max_v": gate[1],
        "junction_forward_v": junction[1],
        "malformed_phases": malformed_phases(data, vdd),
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
        "malformed_phases": malformed_phases(data, vdd),
        "cycles": cycles,
    }


def loadstep(data, directory, vdd):
    t = data["time"]
    return {
        "vhv_pp_mv": 1e3 * w.peak_to_peak(t, data["vhv"], SETTLE, t[-1]),
        "malformed_phases": malformed_phases(data, vdd),
    }


def reenable(data, directory, vdd):
    """Stress over a first enable, a disable and a re-enable, and VHV at each enable's first trip."""
    t = data["time"]
    enables = w.crossings(t, data[EN], 0.5 * vdd, rising=True)
    if enables.size < 2:
        raise w.MeasureError(f"EN rises {enables.size} times, where the bench enables twice")
    gate, junction = stress(directory, data)
    return {
        "gate_max_v": gate[1],
        "trip_vhv_v": farthest(trip_levels(data, vdd)),
        "vhv_at_enable_v": float(w.sample(t, data["vhv"], enables[-1])),
        "junction_forward_v": junction[1],
        "malformed_phases": malformed_phases(data, vdd),
    }


def figures(bench, directory, vdd, iload):
    directory = Path(directory)
    data = read_raw(directory / f"{bench}.raw")
    if bench == "regulation":
        return regulation(data, directory, vdd, iload)
    if bench == "startup":
        return startup(data, directory, vdd, settled_from=120e-6)
    if bench == "testmode":
        return testmode(data, directory, vdd, settled_from=100e-6)
    if bench == "loadstep":
        return loadstep(data, directory, vdd)
    if bench == "reenable":
        return reenable(data, directory, vdd)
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
