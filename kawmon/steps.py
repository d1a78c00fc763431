import numpy as np

from kawmon.measure import (
    FIT_LIMIT,
    TRANSFER_FRACTIONS,
    MeasureError,
    fit_line,
    runs,
    settling_time,
    value_at,
    window_mean,
    worst,
)

# DETECTOR STEP BENCHES
FULL_SCALE = 4.0  # V at the pad, 4 V range
STEP_THRESHOLD = 0.02  # V on v(src)
AMPLITUDE_TOLERANCE = 0.02  # of full scale
BEFORE = (-200e-9, -20e-9)  # baseline window, from the event start
PEAK_SPAN = 300e-9  # store peak searched from the event start
PULSE_LENGTH = 100e-9
HELD_AT = 1.0e-6  # after the pulse ends, where the held step is read
HELD_SPAN = 20e-9
SHIFT_FROM = 100e-9  # hold movement between these two delays after the pulse ends
SHIFT_TO = 1.0e-6
ACQUIRE_FRACTION = 0.1


def step_events(time, src):
    """Start time and programmed fraction of every pad event, in order."""
    magnitude = np.abs(src)
    spans = runs(magnitude > STEP_THRESHOLD)
    if not spans:
        raise MeasureError("no events found")
    if spans[0][0] == 0 or spans[-1][1] == time.size - 1:
        raise MeasureError("record starts or ends inside an event")

    events = []
    for first, last in spans:
        start = float(time[first - 1])
        peak = float(src[first + int(np.argmax(magnitude[first : last + 1]))])
        fraction = abs(peak) / FULL_SCALE
        match = [f for f in TRANSFER_FRACTIONS if abs(f - fraction) < AMPLITUDE_TOLERANCE]
        if not match:
            raise MeasureError(f"{peak:+.4g} V event at {start * 1e6:.4f} us is no programmed amplitude")
        events.append((start, match[0], peak > 0))
    return events


def step_points(time, src, store, hold):
    """Held step over store step for each event, with its hold shift and acquisition time."""
    events = step_events(time, src)
    points = {}
    for start, fraction, positive in events:
        if fraction in points:
            raise MeasureError(f"second event of {fraction:.0%} full scale at {start * 1e6:.4f} us")
        end = start + PULSE_LENGTH
        if end + HELD_AT + HELD_SPAN > time[-1]:
            raise MeasureError(f"record ends before the {fraction:.0%} event is held")

        store_base = window_mean(time, store, start + BEFORE[0], start + BEFORE[1])
        hold_base = window_mean(time, hold, start + BEFORE[0], start + BEFORE[1])
        inside = (time >= start) & (time <= start + PEAK_SPAN)
        store_peak = float(store[inside].max() if positive else store[inside].min())
        store_step = store_peak - store_base
        if store_step == 0 or (store_step > 0) != positive:
            raise MeasureError(f"store does not follow the {fraction:.0%} event at {start * 1e6:.4f} us")

        held = window_mean(time, hold, end + HELD_AT - HELD_SPAN, end + HELD_AT)
        held_step = held - hold_base
        shift = value_at(time, hold, end + SHIFT_TO) - value_at(time, hold, end + SHIFT_FROM)
        acquire = settling_time(time, hold, start, hold_base, held_step)
        points[fraction] = {
            "ratio": held_step / store_step,
            "store_step": store_step,
            "held_step": held_step,
            "shift": shift,
            "acquire": acquire,
        }
    missing = [f for f in TRANSFER_FRACTIONS if f not in points]
    if missing:
        raise MeasureError(f"no event of {', '.join(f'{f:.0%}' for f in missing)} full scale")
    return points


def steps_figures(rect, decay):
    """Figures of a detector step bench from its 66 ps record and its decaying-pulse record."""
    sharp = step_points(*rect)
    slow = step_points(*decay)

    fitted = [f for f in TRANSFER_FRACTIONS if f <= FIT_LIMIT]
    slope, _ = fit_line([sharp[f]["store_step"] for f in fitted], [sharp[f]["held_step"] for f in fitted])

    figures = {
        "slope_error_pct": (slope - 1) * 100,
        "worst_ratio_error_pct": worst([p["ratio"] - 1 for p in (*sharp.values(), *slow.values())]) * 100,
        "hold_shift_mv": worst([p["shift"] for p in sharp.values()]) * 1e3,
        "acquire_10_ns": sharp[ACQUIRE_FRACTION]["acquire"] * 1e9,
    }
    for name, points in (("rect", sharp), ("decay", slow)):
        for fraction in TRANSFER_FRACTIONS:
            figures[f"error_{name}_{round(fraction * 100)}_pct"] = (points[fraction]["ratio"] - 1) * 100
    return figures
