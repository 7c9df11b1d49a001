"""Edges, windows and figures on sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level in one direction, by linear interpolation."""
    above = wave >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, wave, level, after=0.0, rising=True):
    edges = crossings(time, wave, level, rising)
    edges = edges[edges >= after]
    if edges.size == 0:
        raise MeasureError(f"wave never crosses {level:g} after {after:g} s")
    return float(edges[0])


def sample(time, wave, at):
    return np.interp(at, time, wave)


def window(time, wave, start, stop):
    """Samples of wave from start to stop, with both ends interpolated in."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g}..{stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([sample(time, wave, start)], wave[inside], [sample(time, wave, stop)]))
    return t, v


def time_mean(time, wave, start, stop):
    t, v = window(time, wave, start, stop)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def peak_to_peak(time, wave, start, stop):
    _, v = window(time, wave, start, stop)
    return float(v.max() - v.min())


def burst_starts(kicks, period):
    """Kicks that begin a burst: the first, and each one more than 1.5 periods after the one before."""
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size == 0:
        return kicks
    gaps = np.diff(kicks)
    return np.concatenate((kicks[:1], kicks[1:][gaps > 1.5 * period]))


def cycle_window(kicks, period, settle, stop):
    """Whole kick-to-kick limit cycles between settle and stop.

    The window runs from the first burst start at or after settle to the last burst start
    before stop. A loop that never parks has a burst start only at its first kick, so its
    cycles are then single clock periods.
    """
    starts = burst_starts(kicks, period)
    starts = starts[(starts >= settle) & (starts <= stop)]
    if starts.size >= 2:
        return float(starts[0]), float(starts[-1]), starts.size - 1
    kicks = np.asarray(kicks, dtype=float)
    kicks = kicks[(kicks >= settle) & (kicks <= stop)]
    if starts.size <= 1 and kicks.size >= 2 and np.all(np.diff(kicks) <= 1.5 * period):
        return float(kicks[0]), float(kicks[-1]), kicks.size - 1
    raise MeasureError(f"fewer than one whole limit cycle between {settle:g} and {stop:g} s")


def largest(values):
    """Largest of named values, as (name, value); fails on an empty or non-finite set."""
    items = list(values.items()) if isinstance(values, dict) else list(values)
    if not items:
        raise MeasureError("nothing to take the largest of")
    for name, value in items:
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return max(items, key=lambda item: item[1])
