import numpy as np
import pytest

from kawmon.measure import (
    MeasureError,
    find_events,
    reference_time,
    select_windows,
    settling_time,
    weighted_median,
    window_mean,
    Event,
)


def test_window_mean_weights_by_time():
    # Crowded points on the low side of a step must not pull the mean down
    time = np.concatenate((np.linspace(0, 1, 1001), np.linspace(1.5, 2, 2)))
    values = np.where(time < 1.2, 0.0, 1.0)
    assert window_mean(time, values, 1.5, 2.0) == pytest.approx(1.0)
    assert window_mean(time, time, 0.25, 1.75) == pytest.approx(1.0)


def test_window_mean_outside_record_raises():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="outside the record"):
        window_mean(time, time, -0.1, 0.5)


def test_settling_time_on_a_ramp():
    # Output ramps from 0 to 1 over 100 ns, so it enters the 2% band at 98 ns
    time = np.linspace(-1e-6, 2e-6, 3001)
    out = np.clip(time / 100e-9, 0, 1)
    assert settling_time(time, out, 0.0, 0.0, 1.0) == pytest.approx(98e-9, abs=1e-12)
    assert settling_time(time, np.ones_like(time), 0.0, 0.0, 1.0) == 0.0


def test_event_start_at_two_percent_of_peak():
    time = np.linspace(0, 4e-6, 4001)
    src = np.interp(time, [1e-6, 1.01e-6, 1.1e-6, 1.11e-6], [0, -2.0, -2.0, 0], left=0, right=0)
    high = np.full_like(time, 1.8)
    [event] = find_events(time, src, high, np.zeros_like(time), high)
    assert event.start == pytest.approx(1e-6 + 0.02 * 10e-9, abs=1e-15)
    assert event.amplitude == pytest.approx(-2.0)
    assert event.full_scale == 4.0


def test_reference_is_45_us_into_first_complete_window():
    time = np.linspace(0, 400e-6, 40001)
    sel = np.where((time // 50e-6) % 2 == 1, 1.8, 0.0)
    windows = select_windows(time, sel, np.full_like(time, 1.8))
    event = Event(51e-6, 52e-6, 3.6, 4.0)
    assert reference_time(windows, event, False) == pytest.approx(145e-6, abs=10e-9)
    assert reference_time(windows, event, True) == pytest.approx(195e-6, abs=10e-9)


def test_weighted_median_ignores_crowded_samples():
    time = np.concatenate((np.linspace(0, 10, 11), np.linspace(10.001, 11, 5000)))
    values = np.where(time > 10, 1.9, 1.8)
    assert weighted_median(time, values) == 1.8
