import numpy as np
import pytest

from kawmon.measure import MeasureError, burst_figures
from records import US, burst_record, load_case, run


@pytest.fixture
def case():
    return load_case("burst.json")


@pytest.mark.parametrize("levels", ["burst_mv", "burst_mv_above"])
def test_known_step(case, levels):
    figures = run(burst_figures, *burst_record(case, case[levels]))
    assert list(figures) == list(case["expected"])
    for name, value in case["expected"].items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


def test_phase_order_does_not_matter(case):
    figures = run(burst_figures, *burst_record(case, phases=["neg", "pos_idle", "pos", "neg_idle"]))
    for name, value in case["expected"].items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


def test_missing_burst_raises(case):
    with pytest.raises(MeasureError, match="no supply burst for pos_shift_mv, neg_shift_mv, pos_idle_shift_mv"):
        run(burst_figures, *burst_record(case, [0, 0]))


def test_second_idle_burst_of_one_hold_raises(case):
    with pytest.raises(MeasureError, match="second supply burst for pos_idle_shift_mv"):
        run(burst_figures, *burst_record(case, phases=["pos_idle", "pos_idle", "pos", "neg"]))


def test_burst_past_ready_raises(case):
    case["burst_after_us"] = 14
    with pytest.raises(MeasureError, match="does not lie inside one armed window"):
        run(burst_figures, *burst_record(case))


def test_event_into_burst_window_raises(case):
    case["event_after_us"] = 3.7
    with pytest.raises(MeasureError, match="runs into the window of the supply burst"):
        run(burst_figures, *burst_record(case))


def test_select_edge_in_burst_raises(case):
    time, waves = burst_record(case)
    flip = (time > 11 * US) & (time < 11.5 * US)
    waves["sel"] = np.where(flip, waves["vdd"], waves["sel"])
    with pytest.raises(MeasureError, match="select is not steady over the supply burst"):
        run(burst_figures, time, waves)
