import numpy as np
import pytest

from kawmon.measure import MeasureError
from kawmon.steps import steps_figures
from records import load_case, step_record


def figures_of(case, **changes):
    return steps_figures(step_record(case, "rect", **changes), step_record(case, "decay", **changes))


def test_known_answer():
    case = load_case("steps.json")
    figures = figures_of(case)
    for name, value in case["expected"].items():
        assert figures[name] == pytest.approx(value, abs=0.01), name
    assert figures["error_decay_10_pct"] == pytest.approx(0.2, abs=0.01)
    assert figures["error_rect_100_pct"] == pytest.approx(0.68, abs=0.01)


def test_half_held_step_is_seen():
    case = load_case("steps.json")
    figures = figures_of(case, scale_held=0.5)
    assert figures["slope_error_pct"] == pytest.approx(-49.0, abs=0.01)
    assert figures["worst_ratio_error_pct"] < -50


def test_negative_detector_gives_the_same_figures():
    case = load_case("steps.json")
    case["polarity"] = -1
    case["drift_mv_per_us"]["rect"] = [-d for d in case["drift_mv_per_us"]["rect"]]
    figures = figures_of(case)
    assert figures["slope_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["worst_ratio_error_pct"] == pytest.approx(-10.0, abs=0.01)
    assert figures["hold_shift_mv"] == pytest.approx(0.27, abs=0.01)


def test_hold_against_store_sign_is_seen():
    case = load_case("steps.json")
    figures = figures_of(case, scale_held=-1.0)
    assert figures["slope_error_pct"] == pytest.approx(-202.0, abs=0.01)


def test_worst_does_not_depend_on_event_order():
    case = load_case("steps.json")
    forward = figures_of(case)
    case["drift_mv_per_us"]["rect"] = case["drift_mv_per_us"]["rect"][::-1]
    backward = figures_of(case, order=[5, 4, 3, 2, 1, 0])
    for name in ("slope_error_pct", "worst_ratio_error_pct", "hold_shift_mv"):
        assert backward[name] == pytest.approx(forward[name], abs=0.01), name


def test_missing_event_raises():
    case = load_case("steps.json")
    with pytest.raises(MeasureError, match="no event of 30%"):
        steps_figures(step_record(case, "rect", drop_event=1), step_record(case, "decay"))


def test_record_cut_before_the_last_hold_raises():
    case = load_case("steps.json")
    time, src, store, hold = step_record(case, "rect")
    keep = time < 32.0e-6
    with pytest.raises(MeasureError, match="before the 100% event is held"):
        steps_figures((time[keep], src[keep], store[keep], hold[keep]), step_record(case, "decay"))


def test_unprogrammed_amplitude_raises():
    case = load_case("steps.json")
    case["fractions"][2] = 0.4
    with pytest.raises(MeasureError, match="no programmed amplitude"):
        figures_of(case)


def test_store_that_does_not_move_raises():
    case = load_case("steps.json")
    time, src, store, hold = step_record(case, "rect")
    with pytest.raises(MeasureError, match="store does not follow"):
        steps_figures((time, src, np.full_like(store, 1.0), hold), step_record(case, "decay"))
