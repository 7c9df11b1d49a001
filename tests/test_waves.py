import numpy as np
import pytest

from gielift import waves as w


def square(period=1e-6, high=1.8, points=20001, length=10e-6, delay=0.25e-6):
    t = np.linspace(0, length, points)
    v = np.where(((t - delay) % period) < period / 2, high, 0.0)
    v[t < delay] = 0.0
    return t, v


def test_crossings_rising_and_falling_are_distinct():
    t = np.linspace(0, 1, 1001)
    v = np.sin(2 * np.pi * 2 * t)  # rises through 0 at 0, 0.5; falls at 0.25, 0.75
    rising = w.crossings(t, v, 0.5, rising=True)
    falling = w.crossings(t, v, 0.5, rising=False)
    assert rising == pytest.approx([1 / 24, 0.5 + 1 / 24], abs=1e-4)
    assert falling == pytest.approx([0.25 - 1 / 24, 0.75 - 1 / 24], abs=1e-4)


def test_first_crossing_after_and_missing():
    t = np.linspace(0, 10, 101)
    v = t.copy()
    assert w.first_crossing(t, v, 4.0) == pytest.approx(4.0)
    with pytest.raises(w.MeasureError):
        w.first_crossing(t, v, 20.0)
    with pytest.raises(w.MeasureError):
        w.first_crossing(t, v, 4.0, after=5.0)


def test_time_mean_weights_by_time_not_samples():
    # dense samples at 1 V for 1 s and sparse at 3 V for 3 s: the time mean is 2.5, the sample mean is near 1
    t = np.concatenate((np.linspace(0, 1, 1001), np.linspace(1.000001, 4, 4)))
    v = np.where(t <= 1, 1.0, 3.0)
    assert w.time_mean(t, v, 0, 4) == pytest.approx(2.5, abs=1e-3)


def test_peak_to_peak_and_window_limits():
    t = np.linspace(0, 1, 1001)
    v = 5 + 0.1 * np.sin(2 * np.pi * 5 * t)
    assert w.peak_to_peak(t, v, 0.0, 1.0) == pytest.approx(0.2, rel=1e-3)
    with pytest.raises(w.MeasureError):
        w.peak_to_peak(t, v, 0.5, 1.5)


def test_burst_starts_and_whole_cycles():
    period = 1e-6
    # bursts of two kicks every 10 us, from 3 us
    kicks = np.array([b + k * period for b in np.arange(3e-6, 60e-6, 10e-6) for k in (0, 1)])
    starts = w.burst_starts(kicks, period)
    assert starts == pytest.approx(np.arange(3e-6, 60e-6, 10e-6))
    first, last, cycles = w.cycle_window(kicks, period, 20e-6, 60e-6)
    assert (first, last, cycles) == (pytest.approx(23e-6), pytest.approx(53e-6), 3)


def test_cycle_window_of_a_loop_that_never_parks():
    period = 1e-6
    kicks = np.arange(0.5e-6, 50e-6, period)
    first, last, cycles = w.cycle_window(kicks, period, 20e-6, 50e-6)
    assert first == pytest.approx(20.5e-6)
    assert cycles == 29


def test_cycle_window_needs_a_whole_cycle():
    with pytest.raises(w.MeasureError):
        w.cycle_window(np.array([1e-6, 30e-6]), 1e-6, 20e-6, 50e-6)
    with pytest.raises(w.MeasureError):
        w.cycle_window(np.array([]), 1e-6, 0, 50e-6)


def test_whole_cycle_mean_of_a_sawtooth_is_exact():
    # a kick of +100 mV then a linear droop back over each 10 us cycle: mean 5.05 over whole cycles
    t = np.linspace(0, 100e-6, 100001)
    phase = (t % 10e-6) / 10e-6
    v = 5.1 - 0.1 * phase
    kicks = np.arange(0, 100e-6, 10e-6)
    first, last, _ = w.cycle_window(kicks, 1e-6, 15e-6, 100e-6)
    assert w.time_mean(t, v, first, last) == pytest.approx(5.05, abs=1e-4)
    # a window cut mid-cycle reads off; whole cycles do not
    assert abs(w.time_mean(t, v, 15e-6, 100e-6) - 5.05) > 1e-3


@pytest.mark.parametrize("order", [1, -1])
def test_largest_in_both_orders(order):
    items = [("a", 0.1), ("b", 0.3), ("c", 0.2)][::order]
    assert w.largest(items) == ("b", 0.3)
    assert w.largest(dict(items)) == ("b", 0.3)


def test_largest_rejects_empty_and_nan():
    with pytest.raises(w.MeasureError):
        w.largest({})
    with pytest.raises(w.MeasureError):
        w.largest({"a": 1.0, "b": float("nan")})
