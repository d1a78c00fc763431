import numpy as np
import pytest

from kawmon.measure import MeasureError, function_figures
from records import case_record, function_events, load_case, run


def record(case):
    return case_record(case, function_events(case))


def test_known_readings():
    case = load_case("function.json")
    figures = run(function_figures, *record(case))
    assert list(figures) == list(case["expected"])
    assert figures["captures"] == case["expected"]["captures"]
    for name, value in case["expected"].items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


def test_every_reading_captured_at_nominal_gain():
    case = load_case("function.json")
    for event in case["events"]:
        event["gain"] = 1.0
    assert run(function_figures, *record(case))["captures"] == 4


@pytest.mark.parametrize("variant", range(2))
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_baseline_error_keeps_sign(variant, reverse):
    case = load_case("function.json")
    values = case["baseline_variants"][variant]
    errors = values["baseline_error_mv"]
    case["baseline_error_mv"] = errors[::-1] if reverse else errors
    figures = run(function_figures, *record(case))
    assert figures["baseline_error_mv"] == pytest.approx(values["expected_mv"], abs=0.01)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_settle_in_both_orders(reverse):
    case = load_case("function.json")
    if reverse:
        case["tau_ns"] = case["tau_ns"][::-1]
    figures = run(function_figures, *record(case))
    assert figures["settle_ns"] == pytest.approx(5 + max(case["tau_ns"]) * np.log(50) - 0.02, abs=0.05)


def test_wrong_amplitude_raises():
    case = load_case("function.json")
    case["events"][2]["fraction"] = 0.9
    with pytest.raises(MeasureError, match="not at 50%"):
        run(function_figures, *record(case))


def test_missing_range_raises():
    case = load_case("function.json")
    for event in case["events"]:
        event["full_scale"] = 4
    with pytest.raises(MeasureError, match="second event"):
        run(function_figures, *record(case))
