from dataclasses import dataclass

import numpy as np

# EVENTS
EVENT_THRESHOLD = 0.05  # V on v(src)
START_FRACTION = 0.02  # of the peak
RATIO = {4.0: 1 / 16, 16.0: 1 / 64}

# READINGS
BASELINE_WINDOW = (-200e-9, -20e-9)
FINAL_WINDOW = (900e-9, 1000e-9)
SETTLE_WINDOW = 1000e-9
SETTLE_BAND = 0.02
CAPTURE_TOLERANCE = 0.05
AMPLITUDE_TOLERANCE = 0.02  # of full scale, when matching a programmed amplitude

# TRANSFER AND FUNCTION BENCHES
TRANSFER_FRACTIONS = (0.1, 0.3, 0.5, 0.7, 0.9, 1.0)
FIT_LIMIT = 0.9
SYMMETRY_FRACTION = 0.9
FUNCTION_FRACTION = 0.5

# DROOP BENCH
WINDOW_DELAY = 2e-6
SAMPLE_DELAY = 45e-6
SAMPLE_SPAN = 1e-6
DROOP_SHORT = 100e-6
DROOP_LONG = 1000e-6

# BURST BENCH
BURST_THRESHOLD = 0.02  # V from the median supply
BURST_JOIN = 0.5e-6
BURST_BEFORE = (-0.3e-6, -0.2e-6)
BURST_AFTER = (0.9e-6, 1.0e-6)
BURST_FIGURES = ("pos_shift_mv", "neg_shift_mv", "pos_idle_shift_mv", "neg_idle_shift_mv")


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Event:
    start: float
    end: float
    amplitude: float
    full_scale: float

    @property
    def positive(self):
        return self.amplitude > 0

    @property
    def ratio(self):
        return RATIO[self.full_scale]

    @property
    def nominal(self):
        return self.amplitude * self.ratio

    @property
    def fraction(self):
        return abs(self.amplitude) / self.full_scale

    def describe(self):
        return f"{self.amplitude:+.4g} V event at {self.start * 1e6:.4f} us"


@dataclass(frozen=True)
class Reading:
    event: Event
    baseline: float
    final: float
    baseline_error: float
    settle: float

    @property
    def value(self):
        return self.final - self.baseline


@dataclass(frozen=True)
class Window:
    start: float
    stop: float
    high: bool
    complete: bool  # bounded by a select edge at both ends


# WAVEFORM HELPERS

def value_at(time, values, when):
    return float(np.interp(when, time, values))


def is_high(time, signal, vdd, when):
    return value_at(time, signal, when) > value_at(time, vdd, when) / 2


def crossing(time, values, index, level):
    """Time at which values crosses level between samples index and index + 1."""
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    if v1 == v0:
        return float(t1)
    return float(t0 + (level - v0) / (v1 - v0) * (t1 - t0))


def cut(time, values, start, stop):
    """Samples inside [start, stop], with interpolated end points."""
    first = np.searchsorted(time, start, side="right")
    last = np.searchsorted(time, stop, side="left")
    t = np.concatenate(([start], time[first:last], [stop]))
    v = np.concatenate(([value_at(time, values, start)], values[first:last], [value_at(time, values, stop)]))
    return t, v


def window_mean(time, values, start, stop):
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window {start * 1e6:.4f} to {stop * 1e6:.4f} us runs outside the record "
            f"({time[0] * 1e6:.4f} to {time[-1] * 1e6:.4f} us)"
        )
    if stop <= start:
        raise MeasureError(f"empty window at {start * 1e6:.4f} us")

    # Integrate over time, because ngspice steps are far from uniform
    t, v = cut(time, values, start, stop)
    return float(np.trapezoid(v, t) / (stop - start))


def runs(mask):
    """First and last index of every run of True in mask."""
    edges = np.diff(mask.astype(np.int8))
    firsts = np.flatnonzero(edges == 1) + 1
    lasts = np.flatnonzero(edges == -1)
    if mask[0]:
        firsts = np.concatenate(([0], firsts))
    if mask[-1]:
        lasts = np.concatenate((lasts, [mask.size - 1]))
    return list(zip(firsts.tolist(), lasts.tolist()))


def weighted_median(time, values):
    # Weight each sample by its share of time. ngspice crowds points into a supply burst,
    # and a plain median of samples can land on the burst level.
    weights = np.empty_like(time)
    weights[1:-1] = (time[2:] - time[:-2]) / 2
    weights[0] = (time[1] - time[0]) / 2
    weights[-1] = (time[-1] - time[-2]) / 2
    order = np.argsort(values, kind="stable")
    cumulative = np.cumsum(weights[order])
    return float(values[order][np.searchsorted(cumulative, cumulative[-1] / 2)])


# EVENTS

def find_events(time, src, sel, rng, vdd):
    magnitude = np.abs(src)
    spans = runs(magnitude > EVENT_THRESHOLD)
    if spans and spans[0][0] == 0:
        raise MeasureError("record starts inside an event")
    if spans and spans[-1][1] == time.size - 1:
        raise MeasureError("record ends inside an event")

    events = []
    search_from = 0
    for first, last in spans:
        peak = first + int(np.argmax(magnitude[first : last + 1]))
        level = START_FRACTION * magnitude[peak]

        # The 2% level of a small event lies below the event threshold, so search back from the peak.
        below = np.flatnonzero(magnitude[search_from:peak] < level)
        if below.size == 0:
            when = time[first] * 1e6
            raise MeasureError(f"event at {when:.4f} us starts before the previous one has decayed")
        start = crossing(time, magnitude, search_from + int(below[-1]), level)

        full_scale = 16.0 if is_high(time, rng, vdd, start) else 4.0
        event = Event(start, float(time[last + 1]), float(src[peak]), full_scale)

        select_high = is_high(time, sel, vdd, start)
        if select_high == event.positive:
            state = "high" if select_high else "low"
            raise MeasureError(f"select is {state} at the {event.describe()}")

        events.append(event)
        search_from = last + 1
    return events


def check_clear(events, event, start, stop, what):
    for other in events:
        if other is not event and other.start < stop and other.end > start:
            raise MeasureError(f"{what} of the {event.describe()} runs into the {other.describe()}")


def matches(event, fraction):
    return abs(event.fraction - fraction) < AMPLITUDE_TOLERANCE


# READINGS

def settling_time(time, out, start, baseline, reading):
    t, v = cut(time, out, start, start + SETTLE_WINDOW)
    error = np.abs(v - baseline - reading)
    limit = SETTLE_BAND * abs(reading)
    outside = np.flatnonzero(error > limit)
    if outside.size == 0:
        return 0.0
    k = int(outside[-1])
    if k == t.size - 1:
        return SETTLE_WINDOW
    return crossing(t, error, k, limit) - start


def read_event(time, out, sel, vdd, vrest, event, events):
    begin = event.start + BASELINE_WINDOW[0]
    end = event.start + FINAL_WINDOW[1]
    check_clear(events, event, begin, end, "reading window")

    baseline = window_mean(time, out, begin, event.start + BASELINE_WINDOW[1])
    rest = window_mean(time, vrest, begin, event.start + BASELINE_WINDOW[1])
    final = window_mean(time, out, event.start + FINAL_WINDOW[0], end)

    # Baseline and final value must both come from the hold of the event's polarity
    inside = (time >= begin) & (time <= end)
    states = list(sel[inside] > vdd[inside] / 2) + [is_high(time, sel, vdd, t) for t in (begin, end)]
    if any(state == event.positive for state in states):
        raise MeasureError(f"select is not steady over the reading window of the {event.describe()}")

    settle = settling_time(time, out, event.start, baseline, final - baseline)
    return Reading(event, baseline, final, baseline - rest, settle)


def read_all(time, src, out, sel, rng, vdd, vrest):
    events = find_events(time, src, sel, rng, vdd)
    return [read_event(time, out, sel, vdd, vrest, event, events) for event in events]


def worst(values):
    """Value of largest magnitude, with its sign."""
    return max(values, key=abs)


def fit_line(x, y):
    slope, intercept = np.polyfit(np.asarray(x), np.asarray(y), 1)
    return float(slope), float(intercept)


# TRANSFER

def transfer_figures(time, src, out, sel, rng, vdd, vrest):
    readings = read_all(time, src, out, sel, rng, vdd, vrest)
    if not readings:
        raise MeasureError("no events found")
    scales = {reading.event.full_scale for reading in readings}
    if len(scales) != 1:
        raise MeasureError("events in both ranges, a transfer record holds one range")
    full_scale = scales.pop()
    ratio = RATIO[full_scale]

    # Every programmed amplitude exactly once in each polarity
    by_point = {}
    for reading in readings:
        event = reading.event
        fraction = next((f for f in TRANSFER_FRACTIONS if matches(event, f)), None)
        if fraction is None:
            raise MeasureError(f"{event.describe()} is no programmed amplitude of the {full_scale:g} V range")
        key = (event.positive, fraction)
        if key in by_point:
            raise MeasureError(f"second event of {fraction:.0%} full scale, the {event.describe()}")
        by_point[key] = reading
    for positive in (True, False):
        for fraction in TRANSFER_FRACTIONS:
            if (positive, fraction) not in by_point:
                sign = "+" if positive else "-"
                raise MeasureError(f"no {sign}{fraction:.0%} event")

    # Slope and offset per polarity
    figures = {}
    for positive, name in ((True, "pos"), (False, "neg")):
        points = [by_point[(positive, f)] for f in TRANSFER_FRACTIONS if f <= FIT_LIMIT]
        slope, intercept = fit_line([r.event.amplitude for r in points], [r.value for r in points])
        figures[f"{name}_slope_error_pct"] = (slope / ratio - 1) * 100
        figures[f"offset_{name}_mv"] = intercept * 1e3

    positive = by_point[(True, SYMMETRY_FRACTION)].value
    negative = by_point[(False, SYMMETRY_FRACTION)].value
    magnitude = (abs(positive) + abs(negative)) / 2
    if magnitude == 0:
        raise MeasureError("both readings at 90% of full scale are zero")

    return {
        "pos_slope_error_pct": figures["pos_slope_error_pct"],
        "neg_slope_error_pct": figures["neg_slope_error_pct"],
        "symmetry_error_pct": (positive + negative) / magnitude * 100,
        "settle_ns": max(r.settle for r in readings) * 1e9,
        "baseline_error_mv": worst([r.baseline_error for r in readings]) * 1e3,
        "offset_pos_mv": figures["offset_pos_mv"],
        "offset_neg_mv": figures["offset_neg_mv"],
    }


# FUNCTION

FUNCTION_READINGS = {
    (True, 4.0): "pos_4v_mv",
    (False, 4.0): "neg_4v_mv",
    (True, 16.0): "pos_16v_mv",
    (False, 16.0): "neg_16v_mv",
}


def function_figures(time, src, out, sel, rng, vdd, vrest):
    readings = read_all(time, src, out, sel, rng, vdd, vrest)
    names = FUNCTION_READINGS
    by_name = {}
    for reading in readings:
        event = reading.event
        name = names[(event.positive, event.full_scale)]
        if not matches(event, FUNCTION_FRACTION):
            raise MeasureError(f"{event.describe()} is not at 50% of the {event.full_scale:g} V range")
        if name in by_name:
            raise MeasureError(f"second event for {name}, the {event.describe()}")
        by_name[name] = reading
    missing = [name for name in names.values() if name not in by_name]
    if missing:
        raise MeasureError(f"no event for {', '.join(missing)}")

    captures = sum(
        abs(r.value - r.event.nominal) <= CAPTURE_TOLERANCE * abs(r.event.nominal) for r in readings
    )
    figures = {"captures": int(captures)}
    for name in names.values():
        figures[name] = by_name[name].value * 1e3
    figures["baseline_error_mv"] = worst([r.baseline_error for r in readings]) * 1e3
    figures["settle_ns"] = max(r.settle for r in readings) * 1e9
    return figures


# DROOP

def select_windows(time, sel, vdd):
    level = sel - vdd / 2
    high = level > 0
    edges = np.flatnonzero(high[1:] != high[:-1])
    bounds = [float(time[0])] + [crossing(time, level, k, 0.0) for k in edges] + [float(time[-1])]
    states = [bool(high[0])] + [bool(high[k + 1]) for k in edges]
    last = len(states) - 1
    return [
        Window(bounds[i], bounds[i + 1], states[i], 0 < i < last)
        for i in range(len(states))
    ]


def armed_windows(time, ready, vdd):
    windows = select_windows(time, ready, vdd)
    if windows[0].high:
        raise MeasureError("record starts with ready high")
    return [window for window in windows if window.high]


def reference_time(windows, event, high):
    for window in windows:
        if window.complete and window.high == high and window.start >= event.start + WINDOW_DELAY:
            return window.start + SAMPLE_DELAY
    state = "high" if high else "low"
    raise MeasureError(f"no complete select-{state} window after the {event.describe()}")


def hold_sample(time, out, windows, when, high, event, phase_end):
    state = "high" if high else "low"
    if when > phase_end:
        raise MeasureError(f"sample at {when * 1e6:.4f} us falls past the phase of the {event.describe()}")
    begin = when - SAMPLE_SPAN
    if not any(w.high == high and w.start <= begin and when <= w.stop for w in windows):
        raise MeasureError(f"sample at {when * 1e6:.4f} us falls outside a select-{state} window")
    return window_mean(time, out, begin, when)


def hold_change(time, out, windows, event, high, span, phase_end):
    reference = reference_time(windows, event, high)
    before = hold_sample(time, out, windows, reference, high, event, phase_end)
    after = hold_sample(time, out, windows, reference + span, high, event, phase_end)
    return after - before


def one_per_polarity(events):
    positives = [e for e in events if e.positive]
    negatives = [e for e in events if not e.positive]
    if len(positives) != 1 or len(negatives) != 1:
        raise MeasureError(
            f"expected one positive and one negative event, found {len(positives)} and {len(negatives)}"
        )
    return positives[0], negatives[0]


def phase_end(time, events, event):
    later = [e.start for e in events if e.start > event.start]
    return min(later) if later else float(time[-1])


def droop_figures(time, src, out, sel, rng, vdd, vrest):
    events = find_events(time, src, sel, rng, vdd)
    positive, negative = one_per_polarity(events)
    windows = select_windows(time, sel, vdd)

    figures = {}
    for event, name in ((positive, "pos"), (negative, "neg")):
        end = phase_end(time, events, event)
        held = not event.positive  # select high reads hold_neg
        figures[f"{name}_droop_mv"] = hold_change(time, out, windows, event, held, DROOP_SHORT, end) * 1e3
        figures[f"{name}_droop_1ms_mv"] = hold_change(time, out, windows, event, held, DROOP_LONG, end) * 1e3

    figures["neg_idle_drift_mv"] = hold_change(
        time, out, windows, positive, True, DROOP_LONG, phase_end(time, events, positive)
    ) * 1e3
    figures["pos_idle_drift_mv"] = hold_change(
        time, out, windows, negative, False, DROOP_LONG, phase_end(time, events, negative)
    ) * 1e3
    return figures


# BURST

def find_bursts(time, vdd):
    median = weighted_median(time, vdd)
    spans = runs(np.abs(vdd - median) > BURST_THRESHOLD)

    # A square wave passes through the band at every edge, so pieces closer than BURST_JOIN form one burst.
    bursts = []
    for first, last in spans:
        start, end = float(time[first]), float(time[last])
        if bursts and start - bursts[-1][1] < BURST_JOIN:
            bursts[-1] = (bursts[-1][0], end)
        else:
            bursts.append((start, end))
    return bursts


def burst_figures(time, src, out, sel, rng, vdd, vrest, ready):
    events = find_events(time, src, sel, rng, vdd)
    armed = armed_windows(time, ready, vdd)
    if not armed:
        raise MeasureError("ready never rises")

    # A supply ramp at the start of the record precedes the first arm and is no burst.
    bursts = [b for b in find_bursts(time, vdd) if b[0] > armed[0].start]

    # Each burst is judged on the hold that select reads, in the arm that holds it. It is an idle
    # burst where no event came between ready and the burst.
    figures = {}
    for start, stop in bursts:
        begin = start + BURST_BEFORE[0]
        finish = stop + BURST_AFTER[1]
        arm = next((w for w in armed if w.start <= begin and finish <= w.stop), None)
        if arm is None:
            raise MeasureError(f"supply burst at {start * 1e6:.4f} us does not lie inside one armed window")
        states = {is_high(time, sel, vdd, t) for t in (begin, start, stop, finish)}
        inside = (time >= begin) & (time <= finish)
        states |= set((sel[inside] > vdd[inside] / 2).tolist())
        if len(states) != 1:
            raise MeasureError(f"select is not steady over the supply burst at {start * 1e6:.4f} us")
        name = "neg" if states.pop() else "pos"  # select high reads hold_neg

        own = [e for e in events if arm.start < e.start < finish]
        if len(own) > 1:
            raise MeasureError(f"{len(own)} events in the arm of the supply burst at {start * 1e6:.4f} us")
        if own:
            event = own[0]
            if event.end > begin:
                raise MeasureError(f"the {event.describe()} runs into the window of the supply burst at {start * 1e6:.4f} us")
            if event.positive != (name == "pos"):
                raise MeasureError(f"select reads the other hold at the supply burst after the {event.describe()}")
            key = f"{name}_shift_mv"
        else:
            key = f"{name}_idle_shift_mv"
        if key in figures:
            raise MeasureError(f"second supply burst for {key}, at {start * 1e6:.4f} us")

        before = window_mean(time, out, start + BURST_BEFORE[0], start + BURST_BEFORE[1])
        after = window_mean(time, out, stop + BURST_AFTER[0], stop + BURST_AFTER[1])
        figures[key] = (after - before) * 1e3

    missing = [key for key in BURST_FIGURES if key not in figures]
    if missing:
        raise MeasureError(f"no supply burst for {', '.join(missing)}")
    return {key: figures[key] for key in BURST_FIGURES}
