import numpy as np
import pytest

from gielift import sweep

VDD = 1.8
STEP = 0.5e-9


def square(t, high_from, high_to, period=1e-6):
    """VDD where (t mod period) lies in [high_from, high_to), with 1 ns edges."""
    phase = np.mod(t, period)
    rise = np.clip((phase - high_from) / 1e-9, 0, 1)
    fall = np.clip((high_to - phase) / 1e-9, 0, 1)
    return VDD * np.minimum(rise, fall)


def driver_waves():
    """CLK high in the first half of each period; PH1 10 ns behind it, PH2 in CLK's low half."""
    t = np.arange(0, 6e-6, STEP)
    return {"time": t, "clk": square(t, 0, 0.5e-6), "ph1": VDD - square(t, 0.51e-6, 0.99e-6),
            "ph2": square(t, 0.53e-6, 0.97e-6), "ph1b": VDD - square(t, 0.005e-6, 0.495e-6),
            "run": np.full_like(t, VDD)}


def test_clean_driver_has_no_faults():
    assert sweep.faults(driver_waves(), VDD, "run_fall", begin=0.2e-6) == []


def test_runt_and_overlap_are_found():
    waves = driver_waves()
    t = waves["time"]
    runt = (t > 2.2e-6) & (t < 2.203e-6)
    waves["ph2"] = np.where(runt, VDD, waves["ph2"])
    kinds = {what for _, what in sweep.faults(waves, VDD, "run_fall", begin=0.2e-6)}
    assert {"short_ph2", "overlap"} <= kinds


def test_a_missing_wave_fails():
    waves = driver_waves()
    del waves["clk"]
    with pytest.raises(KeyError):
        sweep.faults(waves, VDD, "run_fall", begin=0.2e-6)


def enabled_at(first_fall):
    """EN rising at 2.3 us with the clock parked (PH1 high) until first_fall, then running."""
    waves = driver_waves()
    t = waves["time"]
    waves["en"] = np.where(t >= 2.3e-6, VDD, 0.0)
    parked = t < first_fall - 0.01e-6
    waves["ph1"] = np.where(parked, VDD, waves["ph1"])
    waves["ph2"] = np.where(parked, 0.0, waves["ph2"])
    waves["ph1b"] = np.where(parked, VDD, waves["ph1b"])
    return waves


def test_en_starts_the_clock_at_the_second_clock_fall():
    # CLK falls at 2.5 and 3.5 us after EN's rise: the clock is due at 3.5 us
    assert sweep.faults(enabled_at(3.5e-6), VDD, "en_rise", begin=0.2e-6) == []


def test_en_start_at_the_first_clock_fall_is_early():
    kinds = [what for _, what in sweep.faults(enabled_at(2.5e-6), VDD, "en_rise", begin=0.2e-6)]
    assert kinds == ["early_start"]


def test_en_start_a_period_late_is_no_start():
    kinds = [what for _, what in sweep.faults(enabled_at(4.5e-6), VDD, "en_rise", begin=0.2e-6)]
    assert kinds == ["no_start"]
