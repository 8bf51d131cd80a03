# Second review studies: tap error arithmetic and log reading

import importlib.util
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parent.parent / "studies" / "second_review" / "run.py"
spec = importlib.util.spec_from_file_location("second_review", PATH)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def test_tap_errors_against_hand_values():
    print("checking the tap error against a hand calculation")
    errors = study.tap_errors([2500.0, 3891.6], [12, 19])
    assert errors[0] == pytest.approx(0.0)
    assert errors[1] == pytest.approx(100 * ((3891.6 / 2500.0) / (19 / 12) - 1))


@pytest.mark.parametrize("errors, code", [([0.0, -1.2, 0.9], 1), ([0.0, 0.9, -1.2], 2)])
def test_worst_takes_largest_magnitude_in_either_order(errors, code):
    assert study.worst(errors)[0] == code


def test_just_past_the_limit_fails():
    limit = study.tap_limit()
    errors = study.tap_errors([1000.0, 2 * 1000.0 * (1 + (limit + 0.01) / 100)], [10, 20])
    assert abs(study.worst(errors)[1]) > limit
    errors = study.tap_errors([1000.0, 2 * 1000.0 * (1 + (limit - 0.01) / 100)], [10, 20])
    assert abs(study.worst(errors)[1]) < limit


@pytest.mark.parametrize("resistances, units", [
    ([1.0], [1]), ([1.0, 2.0], [1]), ([1.0, -2.0], [1, 2]), ([1.0, 2.0], [1, 2.5])])
def test_bad_pairs_raise(resistances, units):
    with pytest.raises(study.StudyError):
        study.tap_errors(resistances, units)


def test_log_without_analysis_raises():
    with pytest.raises(study.StudyError):
        study.figures("r_switch = 120\n")


def test_log_with_error_raises():
    with pytest.raises(study.StudyError):
        study.figures("Error: no such vector\nNo. of Data Rows : 1\n")


def test_missing_figure_raises():
    with pytest.raises(study.StudyError, match="r_unit"):
        study.need({"r_switch": 1.0}, ["r_switch", "r_unit"])
