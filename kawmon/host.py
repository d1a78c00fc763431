import numpy as np

from kawmon.measure import EVENT_THRESHOLD, MeasureError, armed_windows, select_windows, window_mean, worst

# IDLE BENCH
IDLE_ARMS = 4
ARM_INTERVAL = 300e-6  # longest idle time the host allows between arms
ARM_INTERVAL_TOLERANCE = 1e-6
READ_DELAY = 0.5e-6  # after ready or the select edge, whichever is later
READ_SPAN = 0.5e-6
READ_LIMIT = 50e-6  # both holds read within one select half-period of ready


def check_arm_interval(armed):
    if len(armed) != IDLE_ARMS:
        raise MeasureError(f"expected {IDLE_ARMS} arms, found {len(armed)}")
    for previous, window in zip(armed, armed[1:]):
        interval = window.start - previous.start
        if abs(interval - ARM_INTERVAL) > ARM_INTERVAL_TOLERANCE:
            raise MeasureError(
                f"ready rises {interval * 1e6:.4f} us after the previous arm at "
                f"{window.start * 1e6:.4f} us, the host re-arms every {ARM_INTERVAL * 1e6:g} us"
            )


def baseline(time, out, vrest, selects, armed, high):
    """Mean of out and vrest over the first reading of one hold after ready rises."""
    state = "high" if high else "low"
    ready = armed.start
    for window in selects:
        if window.high != high or window.stop <= ready:
            continue
        begin = max(ready, window.start) + READ_DELAY
        end = begin + READ_SPAN
        if end > ready + READ_LIMIT:
            break
        if end > window.stop:
            raise MeasureError(f"select-{state} window at {window.start * 1e6:.4f} us is too short for a reading")
        if end > armed.stop:
            raise MeasureError(f"ready falls at {armed.stop * 1e6:.4f} us, before the select-{state} reading")
        return window_mean(time, out, begin, end), window_mean(time, vrest, begin, end)
    raise MeasureError(
        f"no select-{state} reading within {READ_LIMIT * 1e6:g} us of ready at {ready * 1e6:.4f} us"
    )


def idle_figures(time, src, out, sel, rng, vdd, vrest, ready):
    events = np.flatnonzero(np.abs(src) > EVENT_THRESHOLD)
    if events.size:
        raise MeasureError(f"pad event at {time[events[0]] * 1e6:.4f} us in an idle record")

    armed = armed_windows(time, ready, vdd)
    check_arm_interval(armed)
    selects = select_windows(time, sel, vdd)

    # select low reads hold_pos, high reads hold_neg
    baselines = {"pos": [], "neg": []}
    errors = []
    for window in armed:
        for name, high in (("pos", False), ("neg", True)):
            reading, rest = baseline(time, out, vrest, selects, window, high)
            baselines[name].append(reading)
            errors.append(reading - rest)

    return {
        "pos_baseline_step_mv": worst(np.diff(baselines["pos"]).tolist()) * 1e3,
        "neg_baseline_step_mv": worst(np.diff(baselines["neg"]).tolist()) * 1e3,
        "baseline_error_mv": worst(errors) * 1e3,
    }
