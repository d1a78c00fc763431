import numpy as np

from records import MV, NS, US, grid, pulse, steps

EVENT_AMPLITUDE = 0.4  # V, a 10% event in the 4 V range


def level_edges(pairs, initial):
    """Edge times and levels from (time, level) pairs, dropping those that change nothing."""
    edges, levels = [], [initial]
    for when, level in sorted(pairs):
        if level != levels[-1]:
            edges.append(when)
            levels.append(level)
    return edges, levels


def first_order(time, target, tau):
    out = np.empty_like(target)
    out[0] = target[0]
    decay = np.exp(-np.diff(time) / tau)
    for k in range(1, time.size):
        out[k] = target[k] + (out[k - 1] - target[k]) * decay[k - 1]
    return out


def idle_record(case, variant=0, reverse=False):
    vdd, vrest = case["vdd"], case["vrest"]
    stop = case["record_us"] * US
    arms = [t * US for t in case["arm_us"] if t * US < stop]
    rises = [t + case["ready_delay_us"] * US for t in arms]

    # READY
    pairs = [(t + case["ready_fall_us"] * US, 0) for t in arms] + [(t, 1) for t in rises]
    if "ready_high_us" in case:
        pairs += [(t + case["ready_high_us"] * US, 0) for t in rises]
    ready_edges, ready_levels = level_edges(pairs, int(case.get("ready_at_start", False)))

    # SELECT
    select_edges = []
    t = case["select_first_edge_us"] * US
    while t < stop:
        select_edges.append(t)
        t += case["select_half_period_us"] * US
    select_levels = [k % 2 for k in range(len(select_edges) + 1)]

    spans = [(edge, edge + 1 * US, 5 * NS) for edge in ready_edges + select_edges]
    if "event_us" in case:
        spans.append((case["event_us"] * US, case["event_us"] * US + 200 * NS, 5 * NS))
    time = grid(stop, 1 * US, spans)
    ready = steps(time, ready_edges, [vdd * level for level in ready_levels])
    sel = steps(time, select_edges, [vdd * level for level in select_levels])

    # HOLDS
    # Each hold sits at its kicked level through an arm, at its baseline from ready on, and
    # drifts once the readings are done, so a reading taken late or at the wrong edge is off.
    armed = ready > vdd / 2
    index = np.clip(np.searchsorted(rises, time, side="right") - 1, 0, None)
    since = time - np.asarray(rises)[index]
    holds = {}
    for name in ("pos", "neg"):
        values = case["variants"][variant]["baseline_mv"][name]
        values = np.asarray(values[::-1] if reverse else values) * MV
        drift = case["idle_mv_per_ms"][name] * MV / 1e-3 * np.clip(since - case["drift_after_us"] * US, 0, None)
        held = vrest + values[index] + drift
        holds[name] = np.where(armed, held, vrest + case["arm_kick_mv"][name] * MV)

    target = np.where(sel > vdd / 2, holds["neg"], holds["pos"])
    out = first_order(time, target, case["tau_ns"] * NS)

    src = np.zeros_like(time)
    if "event_us" in case:
        src += pulse(time, case["event_us"] * US, EVENT_AMPLITUDE, "rect")

    waves = {
        "src": src,
        "out": out,
        "sel": sel,
        "rng": np.zeros_like(time),
        "vdd": np.full_like(time, vdd),
        "vrest": np.full_like(time, vrest),
        "ready": ready,
    }
    return time, waves
