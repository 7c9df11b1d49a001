"""Model bench: fits the SystemVerilog model from block runs at the corner and checks its start-up.

Usage: python3 -m gielift.fit                               (signoff command bench, in $SIGNOFF_DIR)
       python3 -m gielift.fit --sweep DIR --params FIT.svh [--vdd VOLTS]
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import post
from . import waves as w
from .raw import read_raw

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
MODEL = [ROOT / "model" / "gielift_model.sv", ROOT / "model" / "gielift_model_tb.sv"]

PERIOD = post.PERIOD
SETTLED = 100e-6
OPEN_LOOP_VDD = 1.62
OPEN_LOOP_STOP = 1e-3
# Far above any tap, so the comparator never trips.
OPEN_LOOP_VREF = 10.0
LOAD = 1e-6

# A transfer that ends further apart than this was stopped by its gate drive.
LIMITED = 0.03
# held outputs at and above this are the regulation regime, where the switch loss is read
REGULATING = 4.5

SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
SPICE_ERROR = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
    r"no such vector|Unable to open|failed!|^Undefined parameter", re.M)


class FitError(RuntimeError):
    pass


# Running the decks

def deck_text(name, header, netlist):
    """A run deck: the deck's title, the corner's models and the cells, then the deck's body."""
    lines = (DECKS / f"{name}.sp").read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return f'{lines[0]}\n.include "{header}"\n.include "{netlist}"\n{body}\n'


def simulate(name, folder, header, netlist):
    (folder / f"{name}.sp").write_text(deck_text(name, header, netlist))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = SPICE_ERROR.search(log)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise FitError(f"ngspice failed on {name}.sp: {reason}; see {folder / (name + '.log')}")
    return log


def printed(log, names):
    """The values that a deck echoed as 'name = number'; every name must be there once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
        if len(found) != 1:
            raise FitError(f"{name} was printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise FitError(f"{name} = {found[0]} is not a number") from None
        if not np.isfinite(values[name]):
            raise FitError(f"{name} is not finite")
    return values


# Pump core

def step_ratio(t, node, phase, edge, before=5e-9, after=10e-9):
    """Node step over phase step across one edge: C/(C+Cs)."""
    start, stop = edge - before, edge + after
    moved = w.sample(t, phase, stop) - w.sample(t, phase, start)
    if abs(moved) < 1e-3:
        raise w.MeasureError(f"the phase does not move across {edge:g} s")
    return float((w.sample(t, node, stop) - w.sample(t, node, start)) / moved)


def chained_capacitance(first, pairs):
    """Node capacitances up the ladder from the first, by charge conservation in each transfer.

    pairs[k] holds (fall of the giving node, rise of the receiving node) for each transfer into
    node k + 2; a least-squares ratio weights the larger transfers.
    """
    capacitance = [first]
    for pair in pairs:
        pair = np.asarray(pair, dtype=float)
        if pair.size == 0:
            raise w.MeasureError("a switch transferred nothing to fit its node's capacitance by")
        given, taken = pair[:, 0], pair[:, 1]
        capacitance.append(capacitance[-1] * float(np.sum(given * taken) / np.sum(taken * taken)))
    return capacitance


def cutoff_law(drops, drives):
    """Gate drive left at the end of limited transfers against their drop: drive = V - slope * drop."""
    drops, drives = np.asarray(drops, dtype=float), np.asarray(drives, dtype=float)
    if drops.size < 3 or np.ptp(drops) < 0.05:
        return None
    matrix = np.column_stack([np.ones_like(drops), -drops])
    (drive, slope), *_ = np.linalg.lstsq(matrix, drives, rcond=None)
    return float(drive), float(slope)


def log_slope(times, values):
    """Fall of values for each e-fold of time: values = a - slope * ln(times)."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    matrix = np.column_stack([np.ones_like(times), -np.log(times)])
    (_, slope), *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return float(slope)


def diode_fit(data, settle):
    """The output diode's drop while PH1 stays high after one kick, from settle on."""
    t = data["time"]
    vdd = float(np.median(data["vdd"]))
    rises = w.crossings(t, data["ph1"], 0.5 * vdd, rising=True)
    if rises.size != 1 or w.crossings(t, data["ph2"], 0.5 * vdd, rising=True).size:
        raise FitError("the parked run of the pump core did not park after one kick")
    times = np.geomspace(settle, t[-1] - rises[0], 12)
    drop = w.sample(t, data["xdut.n5"], rises[0] + times) - w.sample(t, data["vhv"], rises[0] + times)
    return log_slope(times, drop)


class HeldRun:
    """One run of the pump deck with VHV held: nodes 0 (VDD) to 6 (VHV) and the phase edges."""

    def __init__(self, path):
        data = read_raw(path)
        self.t = data["time"]
        self.supply = data["i(vdd)"]
        vdd = float(np.median(data["vdd"]))
        self.held = float(np.median(data["vhv"]))
        self.nodes = [data["vdd"]] + [data[f"xdut.n{k}"] for k in range(1, 6)] + [data["vhv"]]
        self.phases = {1: data["ph1"], 2: data["ph2"]}
        # The first period starts from a guessed ladder, so only later edges are used.
        self.rises, self.falls = {}, {}
        for p, phase in self.phases.items():
            rises = w.crossings(self.t, phase, 0.5 * vdd, rising=True)
            falls = w.crossings(self.t, phase, 0.5 * vdd, rising=False)
            self.rises[p] = rises[rises > PERIOD]
            self.falls[p] = falls[(falls > PERIOD) & (falls < self.t[-1] - 20e-9)]

    def at(self, k, moment):
        return float(w.sample(self.t, self.nodes[k], moment))

    def moved(self, k, ratio, start, end):
        """Charge moved at node k over C+Cs: its change less what its own phase moved it by,
        since the phases sag under the transfer current."""
        phase = self.phases[1 if k % 2 else 2]
        swing = float(w.sample(self.t, phase, end) - w.sample(self.t, phase, start))
        return self.at(k, end) - self.at(k, start) - ratio * swing

    def transfers(self):
        """(phase, rise, end of transfer) of each high phase; transfers end 3 ns before the fall."""
        for p in self.phases:
            for rise in self.rises[p]:
                later = self.falls[p][self.falls[p] > rise]
                if later.size:
                    yield p, rise, float(later[0]) - 3e-9


def pump_fit(folder):
    """Step ratios, capacitances, switch losses, gate-drive limits and diode drop of the core."""
    runs = [HeldRun(path) for path in sorted(folder.glob("pump_*.raw"))]
    if len(runs) < 4:
        raise FitError(f"{len(runs)} held-output runs of the pump core in {folder}, 4 or more expected")

    # node steps across the falling edges
    steps = {k: [] for k in range(1, 6)}
    for run in runs:
        for p, phase in run.phases.items():
            for edge in run.falls[p]:
                for k in range(p, 6, 2):
                    steps[k].append(step_ratio(run.t, run.nodes[k], phase, edge))
    ratio = {k: float(np.mean(values)) for k, values in steps.items()}
    for k, value in ratio.items():
        if not 0.5 < value <= 1.0:
            raise FitError(f"node {k} steps by {value:.3f} of the clock swing")

    # transfers: the high phase holds node k-1 high, PH2 for odd switches and PH1 for even ones
    first, pairs = [], {k: [] for k in range(2, 6)}
    ends = {k: [] for k in range(1, 7)}
    diode_times = []
    for run in runs:
        for p, rise, end in run.transfers():
            sample = [run.at(k, end) for k in range(7)]
            for k in (range(1, 6, 2) if p == 2 else range(2, 7, 2)):
                drive = sample[k - 1] - sample[k - 2] if k >= 3 else np.inf
                ends[k].append((run.held, sample[k - 1] - sample[k], drive))
            if p == 1:
                diode_times.append(end - rise)
                switches = (2, 4)
            else:
                # Node 1's capacitance comes from the supply's charge through switch 1.
                start = rise - 3e-9
                charge = -w.time_mean(run.t, run.supply, start, end) * (end - start)
                rise_1 = run.at(1, end) - run.at(1, start)
                if rise_1 > 0.05:
                    first.append(charge / rise_1)
                switches = (3, 5)
            for k in switches:
                given = -run.moved(k - 1, ratio[k - 1], rise + 6e-9, end)
                taken = run.moved(k, ratio[k], rise + 6e-9, end)
                if taken > 0.05:
                    pairs[k].append((given, taken))
    if not first:
        raise FitError("switch 1 never transferred, so node 1's capacitance is unknown")
    total = chained_capacitance(float(np.median(first)), [pairs[k] for k in range(2, 6)])

    fit = {}
    for k in range(1, 6):
        fit[f"FLYING_C{k}"] = total[k - 1] * ratio[k]
        fit[f"PARASITIC_C{k}"] = total[k - 1] * (1.0 - ratio[k])

        held, drop, drive = np.array(ends[k]).T
        regulating = drop[held >= REGULATING]
        if regulating.size == 0:
            raise FitError(f"no transfer of switch {k} with the output held at {REGULATING} V or more")
        fit[f"SWITCH_LOSS{k}"] = max(float(np.median(regulating)), 0.0)

        # Where no limited transfer was seen, the switch is taken to stop only when its source
        # falls to its gate rail.
        if k >= 3:
            limited = drop > LIMITED
            law = cutoff_law(drop[limited], drive[limited]) or (0.0, 0.0)
            fit[f"CUTOFF_DRIVE{k}"], fit[f"CUTOFF_SLOPE{k}"] = law

    _, diode_drop, _ = np.array(ends[6]).T
    fit["DIODE_DROP"] = float(np.median(diode_drop))
    fit["DIODE_TIME"] = float(np.median(diode_times))
    fit["DIODE_SLOPE"] = diode_fit(read_raw(folder / "park.raw"), fit["DIODE_TIME"])
    if not 0.0 <= fit["DIODE_SLOPE"] < 0.2:
        raise FitError(f"the diode's drop falls by {fit['DIODE_SLOPE']:g} V an e-fold while parked")
    return fit


# Comparator, clock driver and the VHV load

COMPARATOR = ["vth_up_mv", "vth_lo_mv", "idd_low_ua", "idd_high_ua", "enable_delay_ns",
              "delay_up10_ns", "delay_up15_ns"]
LOAD_FIGURES = ["op_ratio", "op_divider_ua", "vhv_cap_pf", "ramp_ratio"]


def delay_law(first, second, overdrive_first=10e-3, overdrive_second=15e-3):
    """Decision delay = floor + slope / overdrive through two measured delays (s, V)."""
    slope = (first - second) / (1.0 / overdrive_first - 1.0 / overdrive_second)
    return first - slope / overdrive_first, slope


def comparator_fit(values):
    upper, lower = 1e-3 * values["vth_up_mv"], 1e-3 * values["vth_lo_mv"]
    if not upper > lower:
        raise FitError(f"upper threshold {upper:g} V is not above the lower {lower:g} V")
    floor, slope = delay_law(1e-9 * values["delay_up10_ns"], 1e-9 * values["delay_up15_ns"])
    if slope < 0.0:
        floor, slope = 1e-9 * values["delay_up10_ns"], 0.0
    return {
        "TRIP_UPPER": upper,
        "TRIP_LOWER": lower,
        "DELAY_FLOOR": floor,
        "DELAY_SLOPE": slope,
        "ENABLE_DELAY": 1e-9 * values["enable_delay_ns"],
        "COMPARATOR_CURRENT_LOW": 1e-6 * values["idd_low_ua"],
        "COMPARATOR_CURRENT_HIGH": 1e-6 * values["idd_high_ua"],
    }


def edge_after(edges, moment):
    later = edges[edges > moment]
    if later.size == 0:
        raise w.MeasureError(f"no edge after {moment:g} s")
    return float(later[0])


def clock_fit(data, vdd, loads=50.3e-12):
    """Phase edges after the CLK edge that starts them, retiming, and the driver's supply charge.

    The deck runs for three periods, parks by RUN from the fourth to the fifth and by EN from
    the sixth to the seventh; loads is its PH1, PH2 and PH1B capacitance.
    """
    t = data["time"]
    level = 0.5 * vdd
    edges = {}
    for name in ("clk", "ph1", "ph2", "run", "en"):
        edges[name] = (w.crossings(t, data[name], level, rising=True),
                       w.crossings(t, data[name], level, rising=False))
    clk_rise, clk_fall = edges["clk"]

    running = clk_rise[1]
    fit = {
        "PH1_RISE_DELAY": edge_after(edges["ph1"][0], running) - running,
        "PH2_FALL_DELAY": edge_after(edges["ph2"][1], running) - running,
        "PH1_FALL_DELAY": edge_after(edges["ph1"][1], clk_fall[1]) - clk_fall[1],
        "PH2_RISE_DELAY": edge_after(edges["ph2"][0], clk_fall[1]) - clk_fall[1],
    }
    if not (fit["PH2_FALL_DELAY"] < fit["PH1_RISE_DELAY"] and fit["PH1_FALL_DELAY"] < fit["PH2_RISE_DELAY"]):
        raise FitError("the phases overlap")

    stop, restart = edges["run"][1][0], edges["run"][0][0]
    parked_ph2 = edges["ph2"][0][(edges["ph2"][0] > stop) & (edges["ph2"][0] < restart)]
    if parked_ph2.size:
        raise FitError("PH2 ran while RUN was low")
    sampled = edge_after(clk_fall, restart)
    latency = edge_after(edges["ph2"][0], restart) - sampled
    off, on = edges["en"][1][0], edges["en"][0][0]
    enabled = edge_after(edges["ph2"][0], on) - edge_after(clk_fall, on)
    if edges["ph2"][0][(edges["ph2"][0] > off) & (edges["ph2"][0] < on)].size:
        raise FitError("PH2 ran while EN was low")

    supply = data["i(vdd)"]
    fit["DRIVER_CHARGE"] = -w.time_mean(t, supply, clk_rise[1], clk_rise[3]) * PERIOD - loads * vdd
    fit["PARKED_CURRENT"] = -w.time_mean(t, supply, stop + 0.3 * PERIOD, restart - 0.05 * PERIOD)
    return fit, latency, enabled


def load_fit(values):
    if abs(values["op_ratio"] - 0.2) > 0.01 or abs(values["ramp_ratio"] - values["op_ratio"]) > 0.002:
        raise FitError(f"divider ratio {values['op_ratio']:g} at the operating point, {values['ramp_ratio']:g} on the ramp")
    return {
        "OUTPUT_C": 1e-12 * values["vhv_cap_pf"],
        "DIVIDER_R": 5.0 / (1e-6 * values["op_divider_ua"]),
        "DIVIDER_RATIO": values["op_ratio"],
    }


# Start-up, as gielift.post measures it

def startup_time(t, vhv, enable, kick_times):
    """Enable to the first crossing of 98% of the final mean over whole limit cycles; (s, V)."""
    mean, _ = post.final_mean(t, vhv, kick_times, SETTLED, t[-1])
    return w.first_crossing(t, vhv, 0.98 * mean, after=enable) - enable, mean


def transistor_startup(folder, vdd):
    data = read_raw(folder / "startup.raw")
    t = data["time"]
    enable = w.first_crossing(t, data[post.EN], 0.5 * vdd)
    return startup_time(t, data["vhv"], enable, post.kicks(data, vdd))


# The model in Icarus

def parameter_file(fit):
    return ",\n".join(f"    .{name}({value:.6e})" for name, value in sorted(fit.items())) + "\n"


def compile_model(folder):
    binary = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary), *map(str, MODEL)],
                          capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip():
        raise FitError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:300]}")
    return binary


def run_model(binary, folder, name, **settings):
    trace = folder / f"{name}.trace"
    arguments = [f"+{key}={value:.9g}" for key, value in settings.items()] + [f"+trace={trace}"]
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "$finish called" not in done.stdout + done.stderr:
        raise FitError(f"the model run {name} failed; see {folder / (name + '.log')}")
    return read_trace(trace)


def read_trace(path):
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise FitError(f"{path}: unparsed line ({error})") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names):
        raise FitError(f"{path}: no trace")
    if np.any(np.diff(table[:, 0]) < 0) or not np.all(np.isfinite(table)):
        raise FitError(f"{path}: time runs backwards or a value is not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def trace_kicks(trace):
    return trace["time"][1:][np.diff(trace["kicks"]) > 0]


def model_startup(trace):
    enable = trace["time"][np.argmax(trace["en"] > 0.5)]
    return startup_time(trace["time"], trace["vhv"], enable, trace_kicks(trace))


def open_loop(trace, window=100e-6):
    t = trace["time"]
    return w.time_mean(t, trace["vhv"], t[-1] - window, t[-1])


# The bench

# what a run writes, removed first so that a rerun in the same folder never reads an old result
OUTPUTS = ["*.raw", "*.trace", "fit.svh", "model.vvp"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FitError(f"{name} is not set; run this as a signoff command bench")
    return value


def bench():
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    vdd = float(environment("SIGNOFF_VDD"))
    for path in (header, netlist):
        if not path.is_file():
            raise FitError(f"{path} is missing")
    for pattern in OUTPUTS:
        for path in folder.glob(pattern):
            path.unlink()
    (folder / ".spiceinit").write_text(SPICE_INIT)

    fit = {}
    simulate("pump", folder, header, netlist)
    fit |= pump_fit(folder)
    fit |= comparator_fit(printed(simulate("comp", folder, header, netlist), COMPARATOR))
    simulate("clkgen", folder, header, netlist)
    clock, latency, _ = clock_fit(read_raw(folder / "clkgen.raw"), vdd)
    fit |= clock
    fit |= load_fit(printed(simulate("load", folder, header, netlist), LOAD_FIGURES))
    (folder / "fit.svh").write_text(parameter_file(fit))

    binary = compile_model(folder)
    open_v = open_loop(run_model(binary, folder, "model_open", vdd=OPEN_LOOP_VDD, iload=LOAD, vref=OPEN_LOOP_VREF,
                                 stop=OPEN_LOOP_STOP))
    loss = max(fit[f"SWITCH_LOSS{k}"] for k in range(1, 6))
    figures = {
        "vhv_open_v": open_v,
        "cs_ratio_pct": 100.0 * max(fit[f"PARASITIC_C{k}"] / fit[f"FLYING_C{k}"] for k in range(1, 6)),
        "switch_loss_mv": 1e3 * loss,
        "diode_drop_mv": 1e3 * fit["DIODE_DROP"],
        "comp_delay_ns": 1e9 * (fit["DELAY_FLOOR"] + fit["DELAY_SLOPE"] / 10e-3),
        "hysteresis_mv": 1e3 * (fit["TRIP_UPPER"] - fit["TRIP_LOWER"]),
        "divider_ratio": fit["DIVIDER_RATIO"],
        "gating_latency_ns": 1e9 * latency,
    }

    # A start-up that has not settled within 4.8 to 5.2 V by the end of its run has no start-up
    # time. The comparison is then left out, so model_startup fails as not measured, while the
    # fitted figures, which do not depend on it, are still printed.
    simulate("startup", folder, header, netlist)
    starts = {}
    for side, measure in (
            ("model", lambda: model_startup(run_model(binary, folder, "model_startup", vdd=vdd, iload=LOAD,
                                                      vref=1.0))),
            ("transistor", lambda: transistor_startup(folder, vdd))):
        try:
            starts[side] = measure()
        except w.MeasureError as error:
            print(f"gielift.fit: no {side} start-up time: {error}", file=sys.stderr)
    if "model" in starts:
        figures["model_startup_us"] = 1e6 * starts["model"][0]
        figures["model_final_mean_v"] = starts["model"][1]
    if "transistor" in starts:
        figures["startup_us"] = 1e6 * starts["transistor"][0]
        figures["final_mean_v"] = starts["transistor"][1]
    if len(starts) == 2:
        model_time, transistor_time = starts["model"][0], starts["transistor"][0]
        figures["startup_error_pct"] = 100.0 * abs(model_time - transistor_time) / transistor_time
    return figures


# Sweeps of a fitted model, for the datasheet

SWEEP_LOADS = [0.0, 0.5e-6, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6, 6e-6, 8e-6, 10e-6]
SWEEP_SUPPLIES = [1.62, 1.68, 1.74, 1.80, 1.86, 1.92, 1.98]
SWEEP_STOP = 1e-3
SWEEP_SETTLED = 600e-6


def regulated(trace, vdd):
    """Mean VHV, supply current and efficiency over whole limit cycles after settling."""
    t = trace["time"]
    start, stop, _ = w.cycle_window(trace_kicks(trace), PERIOD, SWEEP_SETTLED, t[-1])
    charge, energy = np.interp([start, stop], t, trace["supply_charge"]), np.interp([start, stop], t, trace["load_energy"])
    supply = (charge[1] - charge[0]) / (stop - start)
    return (w.time_mean(t, trace["vhv"], start, stop), supply,
            (energy[1] - energy[0]) / (vdd * (charge[1] - charge[0])))


def write_csv(path, header, rows):
    lines = [",".join(header)] + [",".join(f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def plot(path, x, curves, xlabel, ylabel):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=120)
    for label, y in curves:
        axes.plot(x, y, marker="o", markersize=3, label=label)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    if len(curves) > 1:
        axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def sweep(folder, parameters, vdd):
    """VHV and efficiency against load, and start-up against supply, from one fit file."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fit.svh").write_text(Path(parameters).read_text())
    binary = compile_model(folder)

    rows = []
    for load in SWEEP_LOADS:
        open_v = open_loop(run_model(binary, folder, "sweep_open", vdd=vdd, iload=load, vref=OPEN_LOOP_VREF,
                                     stop=OPEN_LOOP_STOP))
        mean, supply, efficiency = regulated(
            run_model(binary, folder, "sweep_regulated", vdd=vdd, iload=load, vref=1.0, stop=SWEEP_STOP), vdd)
        rows.append((1e6 * load, open_v, mean, 1e6 * supply, 100.0 * efficiency))
    write_csv(folder / "load_sweep.csv", ["iload_ua", "vhv_open_v", "vhv_regulated_v", "idd_ua", "efficiency_pct"], rows)

    starts = []
    for supply in SWEEP_SUPPLIES:
        time, _ = model_startup(run_model(binary, folder, "sweep_startup", vdd=supply, iload=LOAD, vref=1.0))
        starts.append((supply, 1e6 * time))
    write_csv(folder / "supply_sweep.csv", ["vdd_v", "startup_us"], starts)

    load, open_v, mean, _, efficiency = np.array(rows).T
    plot(folder / "vhv_load.png", load, [("open loop", open_v), ("regulated", mean)], "photodiode current (uA)", "VHV (V)")
    plot(folder / "efficiency_load.png", load, [("regulated", efficiency)], "photodiode current (uA)", "efficiency (%)")
    supply, time = np.array(starts).T
    plot(folder / "startup_supply.png", supply, [("1 uA", time)], "supply (V)", "start-up to 98% (us)")
    for name in ("sweep_open", "sweep_regulated", "sweep_startup"):
        for path in folder.glob(f"{name}.*"):
            path.unlink()
    return rows, starts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gielift.fit")
    parser.add_argument("--sweep", type=Path, help="folder for the sweep's CSV files and plots")
    parser.add_argument("--params", type=Path, help="fit.svh from a model run folder, for --sweep")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply of the load sweep, for --sweep")
    args = parser.parse_args(argv)
    if (args.sweep is None) != (args.params is None):
        parser.error("--sweep and --params go together")
    errors = (OSError, ValueError, RuntimeError, KeyError, subprocess.SubprocessError)
    if args.sweep is not None:
        try:
            sweep(args.sweep, args.params, args.vdd)
        except errors as error:
            print(f"gielift.fit: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        result = bench()
    except errors as error:
        print(f"gielift.fit: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not np.isfinite(value):
            print(f"gielift.fit: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
