"""Malformed phases of the clock driver alone, with RUN and EN edges swept across a CLK edge.

Usage: python3 -m gielift.sweep [--corners tt ss_cold] [--kinds run_fall en_rise] [--step 0.5n]
       [--first -20n] [--points 161] [--netlist spice/gielift_clkgen.spice] [--jobs 3]
"""

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import waves as w
from .noise import CORNERS, corner_header
from .post import PERIOD, phase_faults
from .raw import read_raw

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "clkgen_trip_sweep.sp"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

KINDS = {"run_fall": (1, "run", False), "run_rise": (2, "run", True),
         "en_fall": (3, "en", False), "en_rise": (4, "en", True)}
# CLK periods from one point to the next: the driver admits an EN rise one period later than a
# RUN rise, so the EN points are one period further apart (as the bench's spacing parameter)
SPACING = {"run": 3, "en": 4}
FIRST = -20e-9
INCREMENT = 0.5e-9
POINTS = 161

# A whole phase pulse lasts 450 to 520 ns. PH1 falls 7 to 32 ns after the CLK fall at every
# corner, so a fall 60 ns late can only come from a start that the gate let through late.
SHORTEST_PULSE = 400e-9
LATENCY = 60e-9
# An edge this long before a CLK fall must be taken at that fall
SETUP = 100e-9
NAMES = {"ph1": "ph1", "ph2": "ph2", "ph1b": "ph1b", "clk": "clk"}


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def write_deck(folder, corner, kind, step, netlist, points, probes=(), bench=BENCH, first=FIRST):
    _, vdd, temperature, _, _ = CORNERS[corner]
    replacements = [
        (r"^\.param vdd=1\.8$", f".param vdd={vdd}"),
        (r"^\.lib \S+sky130\.lib\.spice tt$", corner_header(corner)),
        (r"^\.temp 27$", f".temp {temperature}"),
        (r"^\.include \S+gielift_clkgen\.spice$", f".include {Path(netlist).resolve()}"),
        (r"^\.param swept=1$", f".param swept={KINDS[kind][0]}"),
        (r"^\.param step_limit=\S+$", f".param step_limit={step:g}"),
        (r"^\.param points=\S+$", f".param points={points}"),
        (r"^\.param first=\S+$", f".param first={first:g}"),
        (r"^save clk run en ph1 ph2 ph1b$", " ".join(["save clk run en ph1 ph2 ph1b", *probes])),
    ]
    text = Path(bench).read_text()
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, lambda _: replacement, text, flags=re.M)
        if count != 1:
            raise RuntimeError(f"{bench}: expected one line matching {pattern}")
    deck = folder / BENCH.name
    deck.write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return deck


def simulate(folder, deck):
    (folder / "clkgen_trip_sweep.raw").unlink(missing_ok=True)
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0 or not (folder / "clkgen_trip_sweep.raw").exists():
        raise RuntimeError(f"ngspice failed in {folder}")
    return usage.ru_utime + usage.ru_stime


def faults(data, vdd, kind, begin):
    """Every malformed phase in the record after begin, as (time, what): the phase checks that
    every whole-circuit bench makes (gielift.post.phase_faults, at this record's LATENCY), and
    the starts and parks that the swept input asks for."""
    t = data["time"]
    level = 0.5 * vdd
    found = phase_faults(data, vdd, begin, names=NAMES, latency=LATENCY, shortest=SHORTEST_PULSE)
    clock_falls = w.crossings(t, data["clk"], level, rising=False)
    ph1_falls = w.crossings(t, data["ph1"], level, rising=False)
    ph1_falls = ph1_falls[ph1_falls >= begin]

    # every edge of the swept input, swept or taken back: parks and starts. RUN starts the
    # clock at the first CLK fall after it; EN at the second, so that the comparator has decided
    # (early_start: a PH1 fall less than a period minus SETUP after an EN rise). An EN edge a few
    # ns after a CLK fall is still taken at that fall, since the sample window closes late.
    name = KINDS[kind][1]
    later = 1 if name == "en" else 0
    for rising in (True, False):
        for edge in w.crossings(t, data[name], level, rising=rising):
            if edge < begin:
                continue
            # a rising EN is due at the second CLK fall, every other edge at the first
            index = later if rising else 0
            due = clock_falls[clock_falls > edge + SETUP]
            if due.size <= index:
                continue
            if rising and later:
                early = (ph1_falls > edge) & (ph1_falls < edge + PERIOD - SETUP)
                found += [(stamp, "early_start") for stamp in ph1_falls[early]]
            due = due[index]
            if rising:
                if not np.any((ph1_falls > edge) & (ph1_falls <= due + LATENCY)):
                    found.append((edge, "no_start"))
            else:
                # parked from the due fall until the input comes back
                back = w.crossings(t, data[name], level, rising=True)
                back = back[back > edge]
                until = back[0] if back.size else t[-1]
                for stamp in ph1_falls[(ph1_falls >= due) & (ph1_falls <= until)]:
                    found.append((stamp, "no_park"))
    return found


def analyse(raw, vdd, kind, points):
    data = read_raw(raw)
    t = data["time"]
    level = 0.5 * vdd
    _, name, rising = KINDS[kind]
    clock_falls = w.crossings(t, data["clk"], level, rising=False)
    # the source goes on past the last point
    edges = w.crossings(t, data[name], level, rising=rising)[:points]
    if edges.size != points:
        raise RuntimeError(f"{raw}: {edges.size} swept edges for {points} points")

    # point k belongs to the CLK fall at 1.6 + spacing*k us and runs from 200 ns before it to
    # 200 ns before point k+1's
    nearest = clock_falls[1 + SPACING[name] * np.arange(points)]
    bounds = np.concatenate((nearest - 200e-9, [t[-1]]))
    found = faults(data, vdd, kind, begin=bounds[0])
    rows = []
    for k in range(points):
        inside = [what for stamp, what in found if bounds[k] <= stamp < bounds[k + 1]]
        rows.append({"point": k, "delay_ns": round(1e9 * (edges[k] - nearest[k]), 3),
                     "malformed": len(inside), "faults": " ".join(sorted(set(inside)))})
    ph1_falls = w.crossings(t, data["ph1"], level, rising=False)
    last = np.searchsorted(clock_falls, ph1_falls, side="right") - 1
    ok = (last >= 0) & (ph1_falls >= bounds[0])
    latency = ph1_falls[ok] - clock_falls[last[ok]]
    return rows, latency


def run_one(job):
    corner, kind, step, netlist, out, points, keep, probes, bench, first = job
    folder = out / corner / kind
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(folder, corner, kind, step, netlist, points, probes, bench, first)
    cpu = simulate(folder, deck)
    vdd = CORNERS[corner][1]
    rows, latency = analyse(folder / "clkgen_trip_sweep.raw", vdd, kind, points)
    with open(folder / "points.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    if not keep:
        (folder / "clkgen_trip_sweep.raw").unlink()
    return corner, kind, rows, latency, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gielift.sweep")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--kinds", nargs="+", default=list(KINDS), choices=list(KINDS))
    parser.add_argument("--step", type=spice_number, default=0.5e-9)
    parser.add_argument("--netlist", default=str(ROOT / "spice" / "gielift_clkgen.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "clkgen_sweep"))
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--first", type=spice_number, default=FIRST,
                        help="delay of the first point after its CLK fall")
    parser.add_argument("--bench", default=str(BENCH))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--keep", action="store_true", help="keep the raw files")
    parser.add_argument("--probe", nargs="*", default=[], help="inner nets to save, as xdut.NET")
    args = parser.parse_args(argv)

    out = Path(args.out)
    jobs = [(corner, kind, args.step, args.netlist, out, args.points, args.keep, args.probe,
             args.bench, args.first)
            for corner in args.corners for kind in args.kinds]
    total = 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for corner, kind, rows, latency, cpu in pool.map(run_one, jobs):
            bad = [row for row in rows if row["malformed"]]
            count = sum(row["malformed"] for row in rows)
            total += count
            print(f"{corner} {kind} step {args.step:g}: {count} malformed in {len(bad)} of "
                  f"{len(rows)} points, PH1 fall {1e9 * latency.min():.1f} to "
                  f"{1e9 * latency.max():.1f} ns after CLK, {cpu:.0f} s CPU", flush=True)
            for row in bad:
                print(f"  delay {row['delay_ns']:7.2f} ns: {row['faults']}")
    print(f"malformed_phases = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
