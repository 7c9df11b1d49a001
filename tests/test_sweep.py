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
