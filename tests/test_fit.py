import shutil
import subprocess

import numpy as np
import pytest

from gielift import fit
from gielift import waves as w

VDD = 1.8
STEP = 0.5e-9


# Pump core: a synthetic ladder with known capacitances, losses and gate-drive law

RATIO = [None, 0.985, 0.978, 0.979, 0.982, 0.99]
TOTAL = [None, 10.5e-12, 10.4e-12, 10.45e-12, 10.3e-12, 10.2e-12]
LOSS = [None, 1e-3, 2e-3, 1e-3, 1e-3, 1e-3]
CUTOFF = {3: (1.0, 0.4), 4: (1.1, 0.5), 5: (1.2, 0.6)}
DIODE = 0.9
DIODE_SLOPE = 0.05
EDGE = 3e-9


def transfer(v, k):
    """Charge through switch k by the model's rule, as the fit reads it back."""
    drop = v[k - 1] - v[k]
    if drop <= LOSS[k]:
        return 0.0
    if k == 1:
        moved = (drop - LOSS[k]) * TOTAL[1]
        v[1] += moved / TOTAL[1]
        return moved
    a, b = TOTAL[k - 1], TOTAL[k]
    moved = (drop - LOSS[k]) / (1 / a + 1 / b)
    if k in CUTOFF:
        drive, slope = CUTOFF[k]
        limit = (v[k - 1] - v[k - 2] + slope * drop - drive) / (1 / a + slope * (1 / a + 1 / b))
        moved = max(0.0, min(moved, limit))
    v[k - 1] -= moved / a
    v[k] += moved / b
    return moved


def held_run(vout, periods=6):
    """Waves of the pump deck's run with VHV held at vout, as piecewise-linear breakpoints."""
    v = [VDD] + [VDD + k * (vout + 0.9 - VDD) / 5 - 0.95 * VDD for k in range(1, 6)] + [vout]
    points = [(0.0, list(v), 0.0, 0.0)]
    supply = []

    def mark(moment, ph1, ph2):
        points.append((moment, list(v), ph1, ph2))

    for period in range(periods):
        start = period * 1e-6
        for phase, rise, fall in ((1, 20e-9, 498e-9), (2, 520e-9, 998e-9)):
            ph = lambda level: (level, 0.0) if phase == 1 else (0.0, level)
            mark(start + rise, *ph(0.0))
            for k in range(1, 6):
                if (k % 2 == 1) == (phase == 1):
                    v[k] += RATIO[k] * VDD
            mark(start + rise + EDGE, *ph(VDD))
            mark(start + rise + 10e-9, *ph(VDD))
            if phase == 1:
                transfer(v, 2)
                transfer(v, 4)
                if v[5] - vout > DIODE:
                    v[5] = vout + DIODE
            else:
                moved = transfer(v, 1)
                supply.append((start + rise + 10e-9, start + rise + 60e-9, moved / 50e-9))
                transfer(v, 3)
                transfer(v, 5)
            mark(start + rise + 60e-9, *ph(VDD))
            mark(start + fall, *ph(VDD))
            for k in range(1, 6):
                if (k % 2 == 1) == (phase == 1):
                    v[k] -= RATIO[k] * VDD
            mark(start + fall + EDGE, *ph(0.0))

    t = np.arange(0.0, periods * 1e-6, STEP)
    moments = np.array([point[0] for point in points])
    values = np.array([point[1] for point in points])
    waves = {"time": t, "vdd": np.full_like(t, VDD), "vhv": np.full_like(t, vout)}
    for k in range(1, 6):
        waves[f"xdut.n{k}"] = np.interp(t, moments, values[:, k])
    waves["ph1"] = np.interp(t, moments, [point[2] for point in points])
    waves["ph2"] = np.interp(t, moments, [point[3] for point in points])
    current = np.zeros_like(t)
    for begin, end, amps in supply:
        current[(t >= begin) & (t < end)] = -amps
    waves["i(vdd)"] = current
    return waves


def park_run(length=12e-6):
    t = np.arange(0.0, length, 2e-9)
    ph1 = np.clip((t - 20e-9) / EDGE, 0.0, 1.0) * VDD
    since = np.maximum(t - 21.5e-9, 1e-9)
    drop = DIODE - DIODE_SLOPE * np.log(np.maximum(since / 475e-9, 1.0))
    return {"time": t, "vdd": np.full_like(t, VDD), "vhv": np.full_like(t, 5.0), "xdut.n5": 5.0 + drop,
            "ph1": ph1, "ph2": np.zeros_like(t)}


@pytest.fixture(scope="module")
def pump_folder(tmp_path_factory):
    from conftest import write_raw
    folder = tmp_path_factory.mktemp("pump")
    for tenths in (15, 25, 35, 45, 50):
        write_raw(folder / f"pump_{tenths}.raw", held_run(tenths / 10))
    write_raw(folder / "park.raw", park_run())
    return folder


def test_pump_fit_gives_back_the_ladder(pump_folder):
    result = fit.pump_fit(pump_folder)
    for k in range(1, 6):
        total = result[f"FLYING_C{k}"] + result[f"PARASITIC_C{k}"]
        assert total == pytest.approx(TOTAL[k], rel=2e-3)
        assert result[f"FLYING_C{k}"] / total == pytest.approx(RATIO[k], abs=2e-4)
        assert result[f"SWITCH_LOSS{k}"] == pytest.approx(LOSS[k], abs=2e-4)
    assert result["DIODE_DROP"] == pytest.approx(DIODE, abs=1e-4)
    assert result["DIODE_TIME"] == pytest.approx(475e-9, rel=1e-3)
    assert result["DIODE_SLOPE"] == pytest.approx(DIODE_SLOPE, rel=1e-2)


def test_pump_fit_finds_the_gate_drive_law(pump_folder):
    result = fit.pump_fit(pump_folder)
    drive, slope = CUTOFF[5]
    assert result["CUTOFF_DRIVE5"] == pytest.approx(drive, abs=2e-3)
    assert result["CUTOFF_SLOPE5"] == pytest.approx(slope, abs=5e-3)


def test_pump_fit_needs_its_runs(tmp_path):
    with pytest.raises(fit.FitError, match="held-output runs"):
        fit.pump_fit(tmp_path)


# Pieces with a known answer

def test_step_ratio_of_a_node_with_parasitic_capacitance():
    t = np.arange(0, 100e-9, 0.1e-9)
    phase = np.clip((t - 40e-9) / 3e-9, 0, 1) * VDD
    node = 3.0 + phase * 10 / (10 + 0.3)
    assert fit.step_ratio(t, node, phase, 41.5e-9) == pytest.approx(10 / 10.3, rel=1e-9)


def test_step_ratio_needs_a_moving_phase():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(w.MeasureError):
        fit.step_ratio(t, t, np.zeros_like(t), 50e-9)


def test_capacitance_chain_by_charge_conservation():
    # 2 pC moved each time: node 1 of 10 pF falls 0.2 V while node 2 of 8 pF rises 0.25 V
    pairs = [[(0.2, 0.25), (0.1, 0.125)], [(0.25, 0.5)]]
    assert fit.chained_capacitance(10e-12, pairs) == pytest.approx([10e-12, 8e-12, 4e-12])


def test_cutoff_law_from_limited_transfers():
    drops = np.array([0.1, 0.4, 0.8, 1.2])
    assert fit.cutoff_law(drops, 1.1 - 0.45 * drops) == pytest.approx((1.1, 0.45))
    assert fit.cutoff_law(drops[:2], drops[:2]) is None


def test_delay_law_through_two_overdrives():
    floor, slope = 60e-9, 1e-9 * 1e-3
    first, second = floor + slope / 10e-3, floor + slope / 15e-3
    assert fit.delay_law(first, second) == pytest.approx((floor, slope))


def test_log_slope():
    times = np.geomspace(0.5e-6, 10e-6, 9)
    assert fit.log_slope(times, 0.9 - 0.05 * np.log(times / 0.5e-6)) == pytest.approx(0.05)


def clock_waves(run_delay=(21e-9, 5e-9, 9e-9, 25e-9)):
    """Clock driver edges: PH1 rise, PH2 fall after CLK rises; PH1 fall, PH2 rise after it falls."""
    ph1_rise, ph2_fall, ph1_fall, ph2_rise = run_delay
    t = np.arange(0, 7.5e-6, 0.2e-9)
    clk_high = ((t - 0.1e-6) % 1e-6) < 0.5e-6
    run = ~((t > 3.4e-6) & (t < 4.5e-6))
    en = ~((t > 5.4e-6) & (t < 6.5e-6))
    ph1, ph2 = np.ones_like(t), np.zeros_like(t)
    running = True
    for period in range(8):
        rise, fall = period * 1e-6 + 0.1e-6, period * 1e-6 + 0.6e-6
        if running:
            ph2[(t >= rise) & (t < rise + ph2_fall)] = 1
            ph1[(t >= rise) & (t < rise + ph1_rise)] = 0
        running = bool(np.interp(fall, t, run) > 0.5 and np.interp(fall, t, en) > 0.5)
        if running:
            ph1[(t >= fall + ph1_fall) & (t < rise + 1e-6)] = 0
            ph2[(t >= fall + ph2_rise) & (t < rise + 1e-6)] = 1
    return {"time": t, "clk": VDD * clk_high, "run": VDD * run, "en": VDD * en, "ph1": VDD * ph1,
            "ph2": VDD * ph2, "i(vdd)": np.full_like(t, -60e-6)}


def test_clock_fit_delays_and_charge():
    result, latency, enabled = fit.clock_fit(clock_waves(), VDD, loads=50e-12)
    assert result["PH1_RISE_DELAY"] == pytest.approx(21e-9, abs=0.3e-9)
    assert result["PH2_FALL_DELAY"] == pytest.approx(5e-9, abs=0.3e-9)
    assert result["PH1_FALL_DELAY"] == pytest.approx(9e-9, abs=0.3e-9)
    assert result["PH2_RISE_DELAY"] == pytest.approx(25e-9, abs=0.3e-9)
    assert latency == pytest.approx(25e-9, abs=0.3e-9)
    assert enabled == pytest.approx(25e-9, abs=0.3e-9)
    assert result["DRIVER_CHARGE"] == pytest.approx(60e-12 - 50e-12 * VDD)
    assert result["PARKED_CURRENT"] == pytest.approx(60e-6)


def test_clock_fit_refuses_overlapping_phases():
    with pytest.raises(fit.FitError, match="overlap"):
        fit.clock_fit(clock_waves((4e-9, 5e-9, 9e-9, 25e-9)), VDD)


def test_startup_time_as_the_post_script_measures_it():
    # a 0.1 V/us ramp from enable at 5 us into a sawtooth between 4.95 and 5.05 V, kicked every 10 us
    t = np.arange(0, 160e-6, 10e-9)
    kicks = np.arange(56e-6, 160e-6, 10e-6)
    ramp = np.minimum(0.1e6 * np.maximum(t - 5e-6, 0), 5.05)
    last = kicks[np.maximum(np.searchsorted(kicks, t, side="right") - 1, 0)]
    vhv = np.where(t >= kicks[0], 5.05 - 0.1 * (t - last) / 10e-6, ramp)
    time, mean = fit.startup_time(t, vhv, 5e-6, kicks)
    assert mean == pytest.approx(5.0, abs=1e-4)
    assert time == pytest.approx(49e-6, abs=20e-9)


# Reading results

def test_printed_values_must_be_there_once():
    log = "vth_up_mv = 6.4\nnoise\nvth_lo_mv = -6.4\nvth_lo_mv = -6.5\nidd = nan\n"
    assert fit.printed(log, ["vth_up_mv"]) == {"vth_up_mv": 6.4}
    with pytest.raises(fit.FitError, match="2 times"):
        fit.printed(log, ["vth_lo_mv"])
    with pytest.raises(fit.FitError, match="0 times"):
        fit.printed(log, ["hysteresis_mv"])
    with pytest.raises(fit.FitError, match="not finite"):
        fit.printed(log, ["idd"])


def test_trace_with_an_unparsed_line_fails(tmp_path):
    path = tmp_path / "model.trace"
    path.write_text("time vhv\n0 0.0\n1e-6 x\n")
    with pytest.raises(fit.FitError, match="unparsed"):
        fit.read_trace(path)


def test_parameter_file_is_a_list_of_named_overrides():
    text = fit.parameter_file({"B": 2.0, "A": 1e-12})
    assert text == "    .A(1.000000e-12),\n    .B(2.000000e+00)\n"


# The model itself, with its default (tt) parameters

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_starts_up_and_regulates(tmp_path):
    (tmp_path / "fit.svh").write_text("    .DIODE_DROP(0.9204)\n")
    binary = fit.compile_model(tmp_path)
    trace = fit.run_model(binary, tmp_path, "startup", vdd=1.8, iload=1e-6, vref=1.0)
    time, mean = fit.model_startup(trace)
    assert 40e-6 < time < 70e-6
    assert 4.95 < mean < 5.1
    before = trace["time"] < 5.0e-6
    assert not np.any(trace["trip"][before] > 0.5)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_failure_is_reported(tmp_path):
    (tmp_path / "fit.svh").write_text("    .NO_SUCH_PARAMETER(1.0)\n")
    with pytest.raises((fit.FitError, subprocess.SubprocessError)):
        binary = fit.compile_model(tmp_path)
        fit.run_model(binary, tmp_path, "startup", vdd=1.8, iload=1e-6, vref=1.0)
