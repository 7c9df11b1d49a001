import shutil

import numpy as np
import pytest

from conftest import CASES
from gielift import post
from gielift.waves import MeasureError

VDD = 1.8
STEP = 1e-9
# drops of switches 1 to 5 at the end of their transfers, in volts
DROPS = [0.05, 0.12, 0.08, 0.02, 0.10]


def phase(t, starts, high_from, high_to):
    """1 where t - start lies in [high_from, high_to) for any start, with 2 ns linear edges."""
    v = np.zeros_like(t)
    for start in starts:
        rise, fall = start + high_from, start + high_to
        v = np.maximum(v, np.clip(np.minimum((t - rise) / 2e-9, (fall - t) / 2e-9), 0, 1))
    return v


def pump_waves(t, bursts):
    """Phases that park PH1 high, with one kick (PH1 rising) at each burst time."""
    low = phase(t, bursts, -0.5e-6, 0.0)             # PH1 low for the half period before each kick
    # a droop to 92% just after each kick, as the flying capacitors take their charge
    droop = 0.08 * phase(t, bursts, 5e-9, 15e-9)
    ph1 = VDD * (1 - low - droop)
    ph2 = VDD * phase(t, bursts, -0.48e-6, -0.02e-6)
    lows = [1.75]
    for drop in DROPS[1:]:
        lows.append(lows[-1] + VDD - drop)
    nodes = {"vdd": np.full_like(t, VDD)}
    for k, level in enumerate(lows, start=1):
        nodes[f"xdut.xpump.n{k}"] = level + (ph1 if k % 2 else ph2)
    return ph1, ph2, nodes


def common(t, ph1, ph2, nodes):
    # PH1B low (active) only while PH1 is near its rail, so nested inside PH1
    waves = {"time": t, "xdut.ph1": ph1, "xdut.ph2": ph2,
             "xdut.ph1b": np.where(ph1 > 0.95 * VDD, 0.0, VDD)}
    waves.update(nodes)
    # well selectors: each well at the higher of its switch's two nodes
    waves["xdut.xpump.g1"] = np.full_like(t, -1.0)
    waves["xdut.xpump.g2"] = np.full_like(t, 2.0)
    waves["xdut.xpump.w1"] = np.maximum(nodes["vdd"], nodes["xdut.xpump.n1"])
    waves["xdut.xpump.w2"] = np.maximum(nodes["xdut.xpump.n1"], nodes["xdut.xpump.n2"])
    waves["xdut.xpump.n5"] = nodes["xdut.xpump.n5"]
    return waves


def sawtooth(t, kicks, top, depth, period):
    """top at each kick, falling linearly by depth over one period; kicks must cover t."""
    last = np.asarray(kicks)[np.searchsorted(kicks, t, side="right") - 1]
    return top - depth * (t - last) / period


@pytest.fixture
def run_folder(tmp_path):
    for name in ("cells.spice", "run.sp"):
        shutil.copy(CASES / "run" / name, tmp_path / name)
    return tmp_path


def clock(t, kicks):
    """CLK low for half a period from 8 ns before each PH1 fall."""
    low = np.zeros_like(t, dtype=bool)
    for kick in kicks:
        fall = kick - 0.508e-6
        low |= (t >= fall) & (t < fall + 0.5e-6)
    return np.where(low, 0.0, VDD)


def trip_between(t, intervals):
    v = np.zeros_like(t)
    for rise, fall in intervals:
        v[(t >= rise) & (t < fall)] = VDD
    return v


BURSTS = np.arange(5e-6, 100e-6, 10e-6)
# TRIP high from 0.2 us after each kick to 0.3 us before the next burst's PH1 fall
TRIPS = [(kick + 0.2e-6, kick + 9.2e-6) for kick in BURSTS]


def regulation_waves(trips=TRIPS, clock_kicks=BURSTS):
    t = np.arange(0, 100e-6 + STEP / 2, STEP)
    ph1, ph2, nodes = pump_waves(t, BURSTS)
    vhv = sawtooth(t, np.concatenate(([-5e-6], BURSTS)), 5.1, 0.1, 10e-6)
    waves = common(t, ph1, ph2, nodes)
    waves.update({"vhv": vhv, "i(vdd)": np.full_like(t, -12e-6), "clk": clock(t, clock_kicks),
                  "en": np.full_like(t, VDD), "trip": trip_between(t, trips)})
    return waves


def test_regulation_figures(run_folder, raw_writer):
    raw_writer(run_folder / "regulation.raw", regulation_waves())
    result = post.figures("regulation", run_folder, VDD, 1e-6)
    assert result["vhv_mean_v"] == pytest.approx(5.05, abs=2e-4)
    assert result["vhv_pp_mv"] == pytest.approx(100, abs=0.5)
    assert result["switch_drop_mv"] == pytest.approx(120, abs=0.5)
    assert result["idd_ua"] == pytest.approx(12, rel=1e-6)
    assert result["efficiency_pct"] == pytest.approx(100 * 5.05e-6 / (VDD * 12e-6), rel=1e-3)
    # xs1: gate at -1 V against its drain n1, which peaks at 3.55 V
    assert result["gate_max_v"] == pytest.approx(4.55, abs=1e-3)


def test_clean_phases_have_no_faults(run_folder, raw_writer):
    raw_writer(run_folder / "regulation.raw", regulation_waves())
    assert post.figures("regulation", run_folder, VDD, 1e-6)["malformed_phases"] == 0


def kinds(waves):
    return [kind for _, kind in post.phase_faults(waves, VDD, begin=0.0)]


def test_clean_record_has_no_fault_of_any_kind():
    assert kinds(regulation_waves()) == []


def test_short_phase_pulse_is_a_fault():
    # a full 2 ns PH2 pulse while PH1 is high: short, and overlapping PH1
    waves = regulation_waves()
    t = waves["time"]
    waves["xdut.ph2"] = np.where((t > 50e-6) & (t < 50.002e-6), VDD, waves["xdut.ph2"])
    assert sorted(kinds(waves)) == ["overlap", "short_ph2"]
    assert post.malformed_phases(waves, VDD) == 2


def test_runt_that_never_reaches_half_the_supply_is_a_fault():
    # PH1 dips to 60% for 50 ns while high: no 50% crossing, so no short pulse either
    waves = regulation_waves()
    t = waves["time"]
    dip = (t > 50e-6) & (t < 50.05e-6)
    waves["xdut.ph1"] = np.where(dip, 0.6 * VDD, waves["xdut.ph1"])
    waves["xdut.ph1b"] = np.where(dip, VDD, waves["xdut.ph1b"])
    assert kinds(waves) == ["runt_ph1"]


def test_runt_of_ph2_while_ph1_is_high_also_overlaps():
    waves = regulation_waves()
    t = waves["time"]
    waves["xdut.ph2"] = np.where((t > 50e-6) & (t < 50.05e-6), 0.4 * VDD, waves["xdut.ph2"])
    assert sorted(kinds(waves)) == ["overlap", "runt_ph2"]


def test_overlapping_phases_are_a_fault():
    # one PH2 pulse starts 20 ns before PH1 has fallen: long enough, but overlapping
    waves = regulation_waves()
    t = waves["time"]
    kick = BURSTS[3]
    waves["xdut.ph2"] = np.where((t > kick - 0.52e-6) & (t < kick - 0.47e-6), VDD, waves["xdut.ph2"])
    assert kinds(waves) == ["overlap"]


def test_ph1b_outside_ph1_is_a_fault():
    waves = regulation_waves()
    t = waves["time"]
    kick = BURSTS[3]
    waves["xdut.ph1b"] = np.where((t > kick - 0.3e-6) & (t < kick - 0.2e-6), 0.0, waves["xdut.ph1b"])
    assert kinds(waves) == ["ph1b_outside"]


def test_sweep_names_and_no_trip_checks():
    # the clock driver's own record: short names, no TRIP or EN
    waves = regulation_waves()
    short = {"time": waves["time"], "ph1": waves["xdut.ph1"], "ph2": waves["xdut.ph2"],
             "ph1b": waves["xdut.ph1b"], "clk": waves["clk"]}
    names = {"ph1": "ph1", "ph2": "ph2", "ph1b": "ph1b", "clk": "clk"}
    assert post.phase_faults(short, VDD, 0.0, names=names) == []
    del short["ph1b"]
    with pytest.raises(KeyError):
        post.phase_faults(short, VDD, 0.0, names=names)


def test_burst_away_from_a_clock_fall_is_a_fault():
    assert kinds(regulation_waves(clock_kicks=np.delete(BURSTS, 3))) == ["late_fall"]


def test_clock_still_running_a_period_after_trip_is_a_fault():
    # TRIP stays high through the next burst, whose PH1 fall and rise both count
    trips = TRIPS[:2] + [(TRIPS[2][0], TRIPS[3][1])] + TRIPS[4:]
    assert kinds(regulation_waves(trips=trips)) == ["running", "running"]


def test_clock_parked_two_periods_after_trip_fell_is_a_fault():
    trips = list(TRIPS)
    trips[4] = (trips[4][0], trips[4][1] - 3e-6)
    assert kinds(regulation_waves(trips=trips)) == ["parked"]


def enabled_waves(first_burst, stop_after=None):
    """EN rises at 10.2 us with TRIP low throughout; the clock runs from first_burst (a PH1 fall
    on each CLK fall) until stop_after, and is parked before and after."""
    t = np.arange(0, 30e-6, STEP)
    falls = np.arange(first_burst, stop_after or 30e-6, 1e-6) if first_burst else np.array([])
    low = np.zeros_like(t, dtype=bool)
    for fall in falls:
        low |= (t >= fall) & (t < fall + 0.5e-6)
    ph1 = np.where(low, 0.0, VDD)
    clk_low = (np.mod(t, 1e-6) >= 0.99e-6) | (np.mod(t, 1e-6) < 0.49e-6)
    return {"time": t, "xdut.ph1": ph1, "xdut.ph2": np.zeros_like(t), "xdut.ph1b": np.full_like(t, VDD),
            "clk": np.where(clk_low, 0.0, VDD), "en": np.where(t >= 10.2e-6, VDD, 0.0),
            "trip": np.zeros_like(t), "vdd": np.full_like(t, VDD)}


def test_clock_started_at_the_second_clock_fall_after_enable_is_no_fault():
    # CLK falls at 0.99 us past each whole us; the second after EN's rise is at 11.99 us
    assert kinds(enabled_waves(11.995e-6)) == []


def test_clock_that_never_starts_after_enable_is_a_fault():
    assert kinds(enabled_waves(None)) == ["parked"]


def test_clock_that_stops_with_trip_low_is_a_fault():
    assert kinds(enabled_waves(11.995e-6, stop_after=20e-6)) == ["parked"]


def test_parking_while_disabled_is_no_fault():
    # EN falls with TRIP at 60 us and the clock stays parked to the end
    waves = regulation_waves(trips=TRIPS[:6])
    t = waves["time"]
    waves["en"] = np.where(t < 64.2e-6, VDD, 0.0)
    waves["trip"] = np.where(t < 64.2e-6, waves["trip"], 0.0)
    for name in ("xdut.ph1", "xdut.ph2"):
        waves[name] = np.where(t < 64e-6, waves[name], VDD if name == "xdut.ph1" else 0.0)
    assert post.malformed_phases(waves, VDD) == 0


def test_phase_faults_before_the_supply_is_up_are_not_counted():
    waves = regulation_waves()
    t = waves["time"]
    waves["vdd"] = np.where(t < 51e-6, 0.5 * VDD, VDD)
    waves["xdut.ph2"] = np.where((t > 50e-6) & (t < 50.002e-6), VDD, waves["xdut.ph2"])
    assert post.malformed_phases(waves, VDD) == 0


def test_regulation_switch_drop_takes_the_worst_switch_in_either_order(run_folder, raw_writer):
    global DROPS
    saved = DROPS
    try:
        DROPS = saved[::-1]
        raw_writer(run_folder / "regulation.raw", regulation_waves())
        assert post.figures("regulation", run_folder, VDD, 1e-6)["switch_drop_mv"] == pytest.approx(120, abs=0.5)
    finally:
        DROPS = saved


def startup_waves(final):
    t = np.arange(0, 260e-6 + STEP / 2, STEP)
    ramp_end = 105e-6
    running = np.arange(5.5e-6, ramp_end, 1e-6)
    bursts = np.arange(ramp_end, 260e-6, 10e-6)
    ph1, ph2, nodes = pump_waves(t, np.concatenate((running, bursts)))
    vhv = np.where(t < 5e-6, 0.0, final * (t - 5e-6) / 100e-6)
    regulated = sawtooth(t, bursts, final + 0.05, 0.1, 10e-6)
    vhv = np.where(t >= ramp_end, regulated, vhv)
    waves = common(t, ph1, ph2, nodes)
    trip = np.zeros_like(t)
    trip[(t > 106e-6) & (t < 110e-6)] = VDD
    waves.update({"vhv": vhv, "en": np.where(t < 5e-6, 0.0, VDD), "trip": trip,
                  "clk": clock(t, np.concatenate((running, bursts)))})
    return waves


def test_startup_time_from_enable_to_98_percent(run_folder, raw_writer):
    raw_writer(run_folder / "startup.raw", startup_waves(5.0))
    result = post.figures("startup", run_folder, VDD, None)
    assert result["final_mean_v"] == pytest.approx(5.0, abs=1e-3)
    # 4.9 V is crossed 98 us into the ramp
    assert result["startup_us"] == pytest.approx(98.0, abs=0.05)
    assert result["trip_vhv_v"] == pytest.approx(5.04, abs=2e-3)
    assert result["junction_forward_v"] == pytest.approx(0.0, abs=1e-9)


def enable_waves(first, second):
    """Two enables, TRIP rising with VHV at first, then at second."""
    t = np.arange(0, 40e-6, 10e-9)
    en = np.where((t > 2e-6) & (t < 15e-6) | (t > 22e-6), VDD, 0.0)
    trip = np.where((t > 10e-6) & (t < 15e-6) | (t > 30e-6), VDD, 0.0)
    vhv = np.where(t < 20e-6, first, second)
    return {"time": t, "en": en, "trip": trip, "vhv": vhv}


def test_trip_levels_are_read_at_every_enable_and_the_farthest_is_kept():
    assert post.trip_levels(enable_waves(5.02, 4.7), VDD) == pytest.approx([5.02, 4.7])
    assert post.farthest(post.trip_levels(enable_waves(5.02, 4.7), VDD)) == pytest.approx(4.7)
    assert post.farthest(post.trip_levels(enable_waves(4.7, 5.02), VDD)) == pytest.approx(4.7)
    assert post.farthest(post.trip_levels(enable_waves(5.1, 4.95), VDD)) == pytest.approx(5.1)


def test_an_enable_without_a_trip_fails():
    waves = enable_waves(5.0, 5.0)
    waves["trip"] = np.where(waves["time"] > 20e-6, 0.0, waves["trip"])
    with pytest.raises(MeasureError, match="no TRIP rise"):
        post.trip_levels(waves, VDD)


def test_kicks_before_trip_counts_ph1_falls_between_the_last_enable_and_its_trip():
    waves = enable_waves(5.05, 5.05)
    t = waves["time"]
    # PH1 parked high, with falls at 5 us (first enable, not counted), 25 and 26 us
    low = ((t > 5e-6) & (t < 5.5e-6)) | ((t > 25e-6) & (t < 25.5e-6)) | ((t > 26e-6) & (t < 26.5e-6))
    waves["xdut.ph1"] = np.where(low, 0.0, VDD)
    assert post.kicks_before_trip(waves, VDD) == 2
    waves["trip"] = np.where((t > 24e-6) & (t < 25.5e-6), VDD, waves["trip"])
    assert post.kicks_before_trip(waves, VDD) == 0


def test_kicks_before_trip_needs_a_trip_after_the_last_enable():
    waves = enable_waves(5.05, 5.05)
    waves["xdut.ph1"] = np.full_like(waves["time"], VDD)
    waves["trip"] = np.where(waves["time"] > 20e-6, 0.0, waves["trip"])
    with pytest.raises(MeasureError):
        post.kicks_before_trip(waves, VDD)


def test_startup_settling_at_the_wrong_voltage_gives_no_time(run_folder, raw_writer):
    raw_writer(run_folder / "startup.raw", startup_waves(4.0))
    with pytest.raises(MeasureError, match="outside"):
        post.figures("startup", run_folder, VDD, None)


def test_startup_reports_a_well_below_its_drain(run_folder, raw_writer):
    waves = startup_waves(5.0)
    dip = (waves["time"] > 50e-6) & (waves["time"] < 51e-6)
    waves["xdut.xpump.w2"] = np.where(dip, waves["xdut.xpump.w2"] - 0.3, waves["xdut.xpump.w2"])
    raw_writer(run_folder / "startup.raw", waves)
    assert post.figures("startup", run_folder, VDD, None)["junction_forward_v"] == pytest.approx(0.3, abs=1e-6)


def test_missing_raw_file_fails(run_folder, capsys):
    assert post.main(["regulation", "--dir", str(run_folder), "--vdd", "1.8", "--iload", "1e-6"]) == 1
    assert "regulation.raw" in capsys.readouterr().err


def test_missing_netlist_fails(run_folder, raw_writer):
    (run_folder / "cells.spice").unlink()
    raw_writer(run_folder / "regulation.raw", regulation_waves())
    with pytest.raises(FileNotFoundError):
        post.figures("regulation", run_folder, VDD, 1e-6)


def test_garbled_raw_fails(run_folder, capsys):
    shutil.copy(CASES / "garbled.raw", run_folder / "regulation.raw")
    assert post.main(["regulation", "--dir", str(run_folder), "--vdd", "1.8", "--iload", "1e-6"]) == 1
    assert "garbled variable line" in capsys.readouterr().err


def test_main_prints_figures(run_folder, raw_writer, capsys):
    raw_writer(run_folder / "regulation.raw", regulation_waves())
    assert post.main(["regulation", "--dir", str(run_folder), "--vdd", "1.8", "--iload", "1e-6"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "vhv_mean_v = 5.05" in lines
    assert "switch_drop_mv = 120" in lines


def test_main_needs_its_inputs(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_ILOAD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        post.main(["regulation"])
