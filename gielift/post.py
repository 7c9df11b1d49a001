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
PH1, PH2, PH1B = "xdut.ph1", "xdut.ph2", "xdut.ph1b"
EN, TRIP, CLK = "en", "trip", "clk"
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


def runs_of(t, condition):
    """Start times of each run of samples where condition holds."""
    starts = np.nonzero(condition[1:] & ~condition[:-1])[0] + 1
    if condition[0]:
        starts = np.concatenate(([0], starts))
    return t[starts]


def runts(t, wave, vdd, begin):
    """Start times of the pulses that leave a rail by more than 10% of VDD and turn back before
    reaching half of it: a rise from low that stays under 50%, or a dip from high that stays over.

    Pulses cut by begin or by the record's end are not judged.
    """
    found = []
    for away, inside in ((wave > 0.1 * vdd, lambda v: np.max(v) < 0.5 * vdd),
                         (wave < 0.9 * vdd, lambda v: np.min(v) > 0.5 * vdd)):
        index = np.nonzero(np.diff(away.astype(np.int8)))[0] + 1
        bounds = np.concatenate(([0], index, [t.size]))
        for first, stop in zip(bounds[:-1], bounds[1:]):
            if not away[first] or first == 0 or stop == t.size or t[first] < begin:
                continue
            if inside(wave[first:stop]):
                found.append(t[first])
    return sorted(found)


def phase_faults(data, vdd, begin, names=None, latency=LATENCY, shortest=SHORTEST_PULSE):
    """Every malformed phase from begin on, as (time, kind), sorted by time.

    The kinds:
      short_ph1, short_ph2   a pulse, high or low, shorter than shortest between 50% crossings
      runt_ph1, runt_ph2     a pulse that leaves a rail by 10% of VDD and never reaches 50%
      overlap                PH1 and PH2 both above 10% of VDD at one sample
      ph1b_outside           PH1B low (active) while PH1 is below 50%
      late_fall              a PH1 fall more than latency after the last CLK fall, or with none
      running                a PH1 edge more than a period plus latency after TRIP rose, with
                             TRIP still high
      parked                 the clock parked while EN is high and TRIP low (stalls)
    names maps ph1, ph2, ph1b, clk, trip and en to the record's wave names; the TRIP kinds are
    looked for only when trip and en are named.
    """
    names = names or {"ph1": PH1, "ph2": PH2, "ph1b": PH1B, "clk": CLK, "trip": TRIP, "en": EN}
    t = data["time"]
    ph1, ph2, ph1b = (data[names[key]] for key in ("ph1", "ph2", "ph1b"))
    level = 0.5 * vdd
    found = []

    for key, wave in (("ph1", ph1), ("ph2", ph2)):
        found += [(stamp, f"short_{key}") for stamp in short_pulses(t, wave, level, begin, shortest)]
        found += [(stamp, f"runt_{key}") for stamp in runts(t, wave, vdd, begin)]

    after = t >= begin
    found += [(stamp, "overlap")
              for stamp in runs_of(t, after & (ph1 > 0.1 * vdd) & (ph2 > 0.1 * vdd))]
    found += [(stamp, "ph1b_outside")
              for stamp in runs_of(t, after & (ph1b < level) & (ph1 < level))]

    clock_falls = w.crossings(t, data[names["clk"]], level, rising=False)
    ph1_falls = w.crossings(t, ph1, level, rising=False)
    ph1_falls = ph1_falls[ph1_falls >= begin]
    found += [(stamp, "late_fall") for stamp in late_falls(clock_falls, ph1_falls, latency)]

    if names.get("trip") and names.get("en"):
        ph1_edges, _ = edges(t, ph1, level)
        for rise, fall in high_intervals(t, data[names["trip"]], level):
            if fall < begin:
                continue
            inside = (ph1_edges > max(rise, begin) + PERIOD + latency) & (ph1_edges < fall)
            found += [(stamp, "running") for stamp in ph1_edges[inside]]
        found += [(stamp, "parked") for stamp in stalls(t, data[names["en"]], data[names["trip"]],
                                                        ph1_falls, level, begin, latency)]
    return sorted(found, key=lambda item: item[0])


def stalls(t, en, trip, ph1_falls, level, begin, latency=LATENCY):
    """Start times of the gaps in which the clock stays parked while EN is high and TRIP low.

    The first PH1 fall is due two periods plus latency after EN rises or TRIP falls (the clock
    driver admits EN at the second CLK fall), and each next one a period plus latency after the
    last. A gap counts only if its deadline falls inside the interval; an interval that is open
    at the record's start is not judged.
    """
    demand = (en >= level) & (trip < level)
    found = []
    for start in runs_of(t, demand):
        if start == t[0]:
            continue
        after = np.nonzero(~demand & (t > start))[0]
        stop = t[after[0]] if after.size else t[-1]
        last, allowance = max(start, begin), 2 * PERIOD + latency
        for fall in list(ph1_falls[(ph1_falls > last) & (ph1_falls <= stop)]) + [None]:
            deadline = last + allowance
            if deadline >= stop:
                break
            if fall is None or fall > deadline:
                found.append(last)
                break
            last, allowance = fall, PERIOD + latency
    return found


def supply_up(data, vdd):
    """First instant at which VDD is within 10% of its level."""
    in_range = data["time"][data["vdd"] >= 0.9 * vdd]
    if in_range.size == 0:
        raise w.MeasureError("VDD never reaches 90% of its level")
    return in_range[0]


def malformed_phases(data, vdd):
    """Count of phase faults (phase_faults) once VDD is within 10% of its level."""
    return len(phase_faults(data, vdd, supply_up(data, vdd)))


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


def kicks_before_trip(data, vdd):
    """PH1 falls (burst starts) after the last EN rise and before TRIP's first rise after it.

    From a regulated VHV that first rise is the comparator's first decision after the enable.
    """
    t = data["time"]
    level = 0.5 * vdd
    enable = w.crossings(t, data[EN], level, rising=True)
    if enable.size == 0:
        raise w.MeasureError("EN never rises")
    decision = w.first_crossing(t, data[TRIP], level, after=enable[-1])
    falls = w.crossings(t, data[PH1], level, rising=False)
    return int(np.sum((falls > enable[-1]) & (falls < decision)))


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
        "kicks_before_trip": kicks_before_trip(data, vdd),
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
