# Second review study decks on ideal cells of known values

import pytest

from simulation import ROOT, simulate

CONFIG = "tests/cases/second_review/second_review_known.toml"

# Divider of the ideal cell: the tap's source resistance over the common-mode load of two 3.2 kOhm
THEVENIN = 43e3 * 16.72e3 / (43e3 + 16.72e3)
LOAD = 3.2e3 / 2


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return simulate(CONFIG, ["bank_taps", "vcm_loading"], tmp_path_factory.mktemp("second_review"))


@pytest.mark.slow
def test_worst_tap_error_in_either_order(figures):
    print("equal switches: -2% at tap 3 and +1.5% at tap 5; scaled: the two swapped")
    assert figures["taps_equal"] == pytest.approx(2.0, abs=1e-6)
    assert figures["taps_scaled"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.slow
def test_vcm_shift_against_hand_values(figures):
    print(f"plain divider shift: expected {THEVENIN / LOAD:.4f} mV per mV")
    assert figures["shift_plain"] == pytest.approx(THEVENIN / LOAD, rel=1e-3)
    assert figures["shift_return"] == pytest.approx(0.0, abs=1e-6)
    assert figures["shift_buffer"] == pytest.approx(100.0 / LOAD, rel=1e-3)


def test_study_configuration_names_both_decks():
    text = (ROOT / "studies" / "second_review" / "second_review.toml").read_text()
    for deck in ("bank_taps.sp", "vcm_loading.sp"):
        assert (ROOT / "studies" / "second_review" / deck).is_file()
        assert deck in text
