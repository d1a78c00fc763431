import json
from pathlib import Path

import numpy as np

from kawmon.raw import BENCH_VECTORS as NAMES

CASES = Path(__file__).parent / "cases"
NS = 1e-9
US = 1e-6
MV = 1e-3


def load_case(name):
    return json.loads((CASES / name).read_text())


# RAW FILE WRITER

def raw_bytes(time, vectors, title="kawmon test record"):
    """ngspice binary raw format, as written by its write command."""
    names = ["time", *vectors]
    lines = [
        f"Title: {title}",
        "Date: Thu Jan  1 00:00:00  1970",
        "Command: kawmon tests",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(time)}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    header = ("\n".join(lines) + "\n").encode("ascii")
    columns = np.column_stack([np.asarray(time, float)] + [np.asarray(v, float) for v in vectors.values()])
    return header + columns.astype("<f8").tobytes()


def write_raw(path, time, waves, names=NAMES):
    vectors = {names[key]: values for key, values in waves.items()}
    Path(path).write_bytes(raw_bytes(time, vectors))
    return path


# WAVEFORM PIECES

def steps(time, edges, levels, ramp=1 * NS):
    """Level levels[k] from edges[k - 1] on, with a linear ramp at each edge."""
    points, values = [time[0]], [levels[0]]
    for edge, before, after in zip(edges, levels[:-1], levels[1:]):
        points += [edge, edge + ramp]
        values += [before, after]
    return np.interp(time, points, values)


def pulse(time, start, amplitude, shape):
    if shape == "rect":
        corners = [start, start + 1 * NS, start + 101 * NS, start + 102 * NS]
        return np.interp(time, corners, [0, amplitude, amplitude, 0], left=0, right=0)
    rise = start + 2 * NS
    edge = amplitude * (time - start) / (2 * NS)
    tail = amplitude * np.exp(-(time - rise) / (150 * NS))
    wave = np.where(time < rise, edge, tail)
    return np.where(time < start, 0.0, wave)


def settling(time, start, step, tau):
    return np.where(time > start, step * (1 - np.exp(-np.clip(time - start, 0, None) / tau)), 0.0)


def grid(stop, coarse, fine_spans):
    parts = [np.arange(0, stop, coarse), [stop]]
    for begin, end, step in fine_spans:
        parts.append(np.arange(begin, end, step))
    time = np.unique(np.concatenate(parts))
    return time[(time >= 0) & (time <= stop)]


# EVENT RECORDS

def event_record(events, shape, spacing, vdd, vrest):
    """events: dicts of amplitude, full_scale, reading, tau, delay, baseline_error in SI units."""
    starts = [1 * US + k * spacing for k in range(len(events))]
    stop = starts[-1] + spacing
    edges = [t - spacing / 2 for t in starts[1:]]
    spans = [(t - 300 * NS, t + 1100 * NS, 0.5 * NS) for t in starts]
    spans += [(edge, edge + 2 * NS, 0.25 * NS) for edge in edges]
    time = grid(stop, 10 * NS, spans)

    segment = np.searchsorted(edges, time, side="right")
    src = np.zeros_like(time)
    out = np.empty_like(time)
    for k, (event, start) in enumerate(zip(events, starts)):
        inside = segment == k
        src[inside] = pulse(time[inside], start, event["amplitude"], shape)
        rise = settling(time[inside], start + event["delay"], event["reading"], event["tau"])
        out[inside] = vrest + event["baseline_error"] + rise

    select_high = [event.get("select_high", event["amplitude"] < 0) for event in events]
    range_high = [event["full_scale"] == 16 for event in events]
    waves = {
        "src": src,
        "out": out,
        "sel": steps(time, edges, [vdd * s for s in select_high]),
        "rng": steps(time, edges, [vdd * r for r in range_high]),
        "vdd": np.full_like(time, vdd),
        "vrest": np.full_like(time, vrest),
    }
    return time, waves


def cycled(value, k):
    return value[k % len(value)] if isinstance(value, list) else value


def transfer_events(case, swap_negative=False):
    full_scale = case["full_scale"]
    ratio = 1 / 16 if full_scale == 4 else 1 / 64
    events = []
    for fraction in case["fractions"]:
        for polarity, name in ((1, "pos"), (-1, "neg")):
            k = len(events)
            amplitude = polarity * fraction * full_scale
            gain = case["gain"][name] * (case["gain_at_full_scale"] if fraction == 1.0 else 1)
            reading = gain * amplitude * ratio + case["offset_mv"][name] * MV
            if swap_negative and polarity < 0:
                reading = -reading
            events.append({
                "amplitude": amplitude,
                "full_scale": full_scale,
                "reading": reading,
                "tau": cycled(case["tau_ns"], k) * NS,
                "delay": case["delay_ns"] * NS,
                "baseline_error": cycled(case["baseline_error_mv"], k) * MV,
            })
    return events


def function_events(case):
    events = []
    for k, item in enumerate(case["events"]):
        full_scale = item["full_scale"]
        amplitude = item["polarity"] * item["fraction"] * full_scale
        ratio = 1 / 16 if full_scale == 4 else 1 / 64
        events.append({
            "amplitude": amplitude,
            "full_scale": full_scale,
            "reading": item["gain"] * amplitude * ratio,
            "tau": cycled(case["tau_ns"], k) * NS,
            "delay": case["delay_ns"] * NS,
            "baseline_error": cycled(case["baseline_error_mv"], k) * MV,
        })
    return events


def case_record(case, events):
    return event_record(events, case["shape"], case["spacing_us"] * US, case["vdd"], case["vrest"])


# DROOP RECORD

def droop_record(case, record_us=None):
    vdd, vrest = case["vdd"], case["vrest"]
    stop = (record_us or case["record_us"]) * US
    first, second = (t * US for t in case["event_us"])
    arm = second - case["arm_before_us"] * US
    period = case["toggle_period_us"] * US
    tau = case["tau_ns"] * NS

    # Select edges: scan toggles after each event, high set before the negative one
    edges, states = [], [False]
    t = first + case["toggle_after_us"] * US
    while t < second - case["select_set_before_us"] * US:
        edges.append(t)
        states.append(not states[-1])
        t += period
    if not states[-1]:
        edges.append(second - case["select_set_before_us"] * US)
        states.append(True)
    t = second + case["toggle_after_us"] * US
    while t < stop:
        edges.append(t)
        states.append(not states[-1])
        t += period

    spans = [(e - 1 * US, e + 2 * US, 1 * NS) for e in (first, second)]
    spans += [(e, e + 2 * US, 10 * NS) for e in edges]
    time = grid(stop, 100 * NS, spans)

    def rate(table, name):
        return table[name] * MV / 1e-3  # V/s

    base_pos = vrest + case["baseline_error_mv"]["pos"] * MV
    base_neg = vrest + case["baseline_error_mv"]["neg"] * MV
    after_first = np.clip(time - first, 0, None)
    after_second = np.clip(time - second, 0, None)
    reading_pos = settling(time, first, case["reading_mv"]["pos"] * MV, 40 * NS)
    reading_neg = settling(time, second, case["reading_mv"]["neg"] * MV, 40 * NS)
    hold_pos = np.where(
        time < arm,
        base_pos + reading_pos + rate(case["held_mv_per_ms"], "pos") * after_first,
        base_pos + rate(case["idle_mv_per_ms"], "pos") * after_second,
    )
    hold_neg = np.where(
        time < arm,
        base_neg + rate(case["idle_mv_per_ms"], "neg") * after_first,
        base_neg + reading_neg + rate(case["held_mv_per_ms"], "neg") * after_second,
    )

    # Buffer output follows the selected hold with its own time constant
    index = np.searchsorted(edges, time, side="right")
    high = np.array(states)[index]
    out = np.where(high, hold_neg, hold_pos)
    for k, edge in enumerate(edges):
        after = index == k + 1
        if not np.any(after):
            continue
        jump = np.interp(edge, time, hold_pos if states[k + 1] else hold_neg) - np.interp(
            edge, time, hold_neg if states[k + 1] else hold_pos
        )
        out[after] += jump * np.exp(-(time[after] - edge) / tau)

    amplitude = case["fraction"] * case["full_scale"]
    waves = {
        "src": pulse(time, first, amplitude, "rect") + pulse(time, second, -amplitude, "rect"),
        "out": out,
        "sel": steps(time, edges, [vdd * s for s in states]),
        "rng": np.zeros_like(time),
        "vdd": np.full_like(time, vdd),
        "vrest": np.full_like(time, vrest),
    }
    return time, waves


# BURST RECORD

def burst_shape(time, start, length, period, edge, low, high):
    phase = np.mod(time - start, period)
    wave = np.interp(phase, [0, edge, period / 2, period / 2 + edge, period], [low, high, high, low, low])
    envelope = np.clip((time - start) / edge, 0, 1) * np.clip((start + length - time) / edge, 0, 1)
    return wave * envelope


def burst_record(case, levels_mv=None, phases=None):
    """Four arms, each with a supply burst: two idle (select low, then high), one after a
    positive event and one after a negative event, in the order of phases."""
    nominal, vrest = case["vdd"], case["vrest"]
    stop = case["record_us"] * US
    arms = [t * US for t in case["arm_us"]]
    phases = phases or case["phases"]
    length = case["burst_us"] * US
    period = 1 / (case["burst_mhz"] * 1e6)
    edge = case["edge_ns"] * NS
    low, high = (v * MV for v in (levels_mv or case["burst_mv"]))
    event_delay = case["event_after_us"] * US
    burst_delay = case["burst_after_us"] * US
    ready_span = case["ready_us"] * US
    amplitude = case["fraction"] * case["full_scale"]

    bursts = [arm + burst_delay for arm in arms]
    events = [(arm + event_delay, phase) for arm, phase in zip(arms, phases) if not phase.endswith("idle")]
    spans = [(t - 1 * US, t + 2 * US, 1 * NS) for t, _ in events]
    spans += [(b - 10 * NS, b + length + 10 * NS, 0.2 * NS) for b in bursts]
    spans += [(a - 10 * NS, a + 10 * NS, 1 * NS) for a in arms]
    time = grid(stop, 10 * NS, spans)

    ramp = case["supply_ramp_us"] * US
    vdd = nominal * np.clip(time / ramp, 0, 1)
    for start in bursts:
        vdd += burst_shape(time, start, length, period, edge, low, high)

    # Each arm starts from the baseline; the selected hold keeps its event and steps during the burst
    base = vrest + case["baseline_error_mv"] * MV
    tau = case["tau_ns"] * NS
    out = np.full_like(time, base)
    sel = np.zeros_like(time)
    ready = np.zeros_like(time)
    src = np.zeros_like(time)
    for arm, burst, phase in zip(arms, bursts, phases):
        inside = (time >= arm - 1 * US) & (time < arm - 1 * US + case["arm_spacing_us"] * US)
        high = phase.startswith("neg")
        held = 0.0
        if not phase.endswith("idle"):
            start = arm + event_delay
            src += pulse(time, start, amplitude if phase == "pos" else -amplitude, "rect")
            held = settling(time, start, case["reading_mv"][phase] * MV, tau)
        step = case["step_mv"][phase] * MV * np.clip((time - burst) / length, 0, 1)
        out[inside] = (base + held + step)[inside]
        sel[inside] = vdd[inside] if high else 0.0
        ready[(time >= arm) & (time < arm + ready_span)] = vdd[(time >= arm) & (time < arm + ready_span)]
    out += case["coupling"] * (vdd - nominal)

    waves = {
        "src": src,
        "out": out,
        "sel": sel,
        "rng": vdd.copy() if case["full_scale"] == 16 else np.zeros_like(time),
        "vdd": vdd,
        "vrest": np.full_like(time, vrest),
        "ready": ready,
    }
    return time, waves


# DETECTOR STEP RECORDS

def step_record(case, shape, order=None, scale_held=1.0, drop_event=None):
    """One run of a detector step bench: pad, store and hold around six arms and events."""
    polarity = case["polarity"]
    starts = [t * US for t in case["starts_us"]]
    fractions = [case["fractions"][k] for k in (order or range(len(starts)))]
    spans = [(t - 300 * NS, t + 1300 * NS, 0.25 * NS) for t in starts]
    time = grid(case["record_us"] * US, 20 * NS, spans)

    src = np.zeros_like(time)
    store = np.full_like(time, case["store_rest"])
    hold = np.full_like(time, case["store_rest"] + case["hold_offset_mv"] * MV)
    tau = case["tau_ns"][shape] * NS
    for k, (start, fraction) in enumerate(zip(starts, fractions)):
        if k == drop_event:
            continue
        amplitude = polarity * fraction * 4.0
        shape_wave = pulse(time, start, amplitude, shape)
        src += shape_wave
        store += shape_wave * case["ratio"]
        store_step = amplitude * case["ratio"]
        held = case["held_slope"][shape] * store_step + polarity * case["held_offset_mv"][shape] * MV
        hold += scale_held * settling(time, start + case["delay_ns"] * NS, held, tau)
        drift = case["drift_mv_per_us"][shape][k] * MV / US
        end = start + 100 * NS
        hold += drift * np.clip(time - end, 0, 1.2 * US)
    return time, src, store, hold


def run(figures, time, waves):
    return figures(time, **waves)
