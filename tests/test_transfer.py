import numpy as np
import pytest

from kawmon.measure import MeasureError, transfer_figures
from records import case_record, load_case, transfer_events, run

CASES = ["transfer_4v_rect.json", "transfer_16v_decay.json"]
TOLERANCE = {
    "pos_slope_error_pct": 0.01,
    "neg_slope_error_pct": 0.01,
    "symmetry_error_pct": 0.001,
    "settle_ns": 0.05,
    "baseline_error_mv": 0.01,
    "offset_pos_mv": 0.01,
    "offset_neg_mv": 0.01,
}


@pytest.mark.parametrize("name", CASES)
def test_known_slope(name):
    case = load_case(name)
    figures = run(transfer_figures, *case_record(case, transfer_events(case)))
    assert list(figures) == list(TOLERANCE)
    for figure, tolerance in TOLERANCE.items():
        assert figures[figure] == pytest.approx(case["expected"][figure], abs=tolerance), figure


def test_swapped_sign_does_not_pass():
    case = load_case("transfer_4v_rect.json")
    figures = run(transfer_figures, *case_record(case, transfer_events(case, swap_negative=True)))
    assert figures["pos_slope_error_pct"] == pytest.approx(3.0, abs=0.01)
    assert figures["neg_slope_error_pct"] < -150
    assert abs(figures["symmetry_error_pct"]) > 150


def test_full_scale_points_stay_out_of_fit():
    case = load_case("transfer_4v_rect.json")
    case["gain_at_full_scale"] = 0.5
    figures = run(transfer_figures, *case_record(case, transfer_events(case)))
    assert figures["pos_slope_error_pct"] == pytest.approx(3.0, abs=0.01)
    assert figures["neg_slope_error_pct"] == pytest.approx(-1.0, abs=0.01)


def test_negative_event_with_select_low_raises():
    case = load_case("transfer_4v_rect.json")
    events = transfer_events(case)
    events[3]["select_high"] = False
    with pytest.raises(MeasureError, match="select is low"):
        run(transfer_figures, *case_record(case, events))


def test_positive_event_with_select_high_raises():
    case = load_case("transfer_4v_rect.json")
    events = transfer_events(case)
    events[0]["select_high"] = True
    with pytest.raises(MeasureError, match="select is high"):
        run(transfer_figures, *case_record(case, events))


def test_missing_amplitude_raises():
    case = load_case("transfer_4v_rect.json")
    events = transfer_events(case)
    del events[4]
    with pytest.raises(MeasureError, match="no \\+50% event"):
        run(transfer_figures, *case_record(case, events))


def test_events_too_close_raise():
    case = load_case("transfer_4v_rect.json")
    case["spacing_us"] = 0.9
    with pytest.raises(MeasureError, match="runs into"):
        run(transfer_figures, *case_record(case, transfer_events(case)))


def test_baseline_before_record_start_raises():
    case = load_case("transfer_4v_rect.json")
    time, waves = case_record(case, transfer_events(case))
    keep = time >= 0.9e-6
    with pytest.raises(MeasureError, match="outside the record"):
        run(transfer_figures, time[keep], {name: wave[keep] for name, wave in waves.items()})


def test_settle_picks_largest_in_both_orders():
    case = load_case("transfer_4v_rect.json")
    taus = list(np.linspace(20, 60, 12))
    for order in (taus, taus[::-1]):
        case["tau_ns"] = order
        figures = run(transfer_figures, *case_record(case, transfer_events(case)))
        assert figures["settle_ns"] == pytest.approx(5 + 60 * np.log(50) - 0.02, abs=0.05)
