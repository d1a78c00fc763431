import pytest

from kawmon.measure import MeasureError, droop_figures
from records import droop_record, load_case, run


def test_known_slope():
    case = load_case("droop.json")
    figures = run(droop_figures, *droop_record(case))
    assert list(figures) == list(case["expected"])
    for name, value in case["expected"].items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


def test_record_too_short_raises():
    case = load_case("droop.json")
    with pytest.raises(MeasureError, match="past the phase"):
        run(droop_figures, *droop_record(case, record_us=case["short_record_us"]))


def test_sample_outside_window_raises():
    case = load_case("droop.json")
    case["toggle_period_us"] = 40
    with pytest.raises(MeasureError, match="outside a select-(low|high) window"):
        run(droop_figures, *droop_record(case))


def test_select_never_toggling_raises():
    case = load_case("droop.json")
    case["toggle_period_us"] = 10_000
    with pytest.raises(MeasureError, match="no complete select"):
        run(droop_figures, *droop_record(case))
