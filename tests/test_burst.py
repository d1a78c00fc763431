import pytest

from kawmon.measure import MeasureError, burst_figures
from records import burst_record, load_case, run


@pytest.mark.parametrize("levels", ["burst_mv", "burst_mv_above"])
def test_known_step(levels):
    case = load_case("burst.json")
    figures = run(burst_figures, *burst_record(case, case[levels]))
    assert list(figures) == list(case["expected"])
    for name, value in case["expected"].items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


def test_missing_burst_raises():
    case = load_case("burst.json")
    with pytest.raises(MeasureError, match="expected one supply burst"):
        run(burst_figures, *burst_record(case, [0, 0]))


def test_burst_too_late_raises():
    case = load_case("burst.json")
    case["burst_after_us"] = 31
    with pytest.raises(MeasureError, match="runs into"):
        run(burst_figures, *burst_record(case))
