import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from model_check import Outcome, failures, transistor_code  # noqa: E402

# Made-up split error and the bisection's resolution, for the cases that no run has printed
ERROR, RESOLUTION = 3.1e-3, 2.5e-3


def test_agreement_passes():
    # calibrated bench at ss, -20 C in the clean-clone CI of 87114db: f = 3 on both, 6.83 mV of split error
    assert failures(Outcome(3, 3, False, 6.83e-3, RESOLUTION)) == []


def test_explained_disagreement_passes_in_either_direction():
    # access bench at ss, 85 C on 6963939: the transistors passed at the model's f = 3 with -1.03 mV of computed
    # margin and failed at 2, against 2.19 mV of split error
    assert failures(Outcome(3, 2, False, 2.19e-3, RESOLUTION, [(3, -1.03e-3)])) == []
    # the transistors fail at f + 1 with 4.9 mV against them, inside 3.1 + 2.5 mV
    assert failures(Outcome(4, 5, False, ERROR, RESOLUTION, [(5, -4.9e-3)])) == []


def test_unexplained_disagreement_fails():
    found = failures(Outcome(4, 5, False, ERROR, RESOLUTION, [(5, -5.7e-3)]))
    assert len(found) == 1 and "not explained" in found[0] and "-5.70 mV" in found[0]
    # the magnitude counts, not the sign
    assert failures(Outcome(4, 3, False, ERROR, RESOLUTION, [(4, 5.7e-3)]))


def test_code_0_right_fails():
    # calibrated bench at tt on 6963939 (the latch balanced exactly): the transistors read codes 3 down to 0 right
    assert "code 0" in failures(Outcome(3, None, True, 3.33e-3, RESOLUTION, [(3, -1.54e-3)]))[0]
    assert "code 0" in failures(Outcome(1, 0, True, ERROR, RESOLUTION))[0]
    assert "code 0" in failures(Outcome(0, None, False, ERROR, RESOLUTION, [(0, 1e-3)]))[0]


def test_failing_code_14_fails_and_13_passes():
    assert "code 14" in failures(Outcome(13, 14, False, ERROR, RESOLUTION, [(14, -1e-3)]))[0]
    assert failures(Outcome(12, 13, False, ERROR, RESOLUTION, [(13, -1e-3)])) == []


def test_codes_two_apart_fail():
    found = failures(Outcome(4, 6, False, ERROR, RESOLUTION, [(5, -1e-3)]))
    assert found == ["the transistors fail at code 6 and the model at 4"]
    assert failures(Outcome(6, 4, False, ERROR, RESOLUTION, [(6, 1e-3)])) == ["the transistors fail at code 4 and the model at 6"]


def test_model_error_fails_alone():
    assert failures(Outcome(None, None, False, 0.0, RESOLUTION)) == ["the calibration on the model raised error"]


def test_transistor_code_from_the_reads():
    assert transistor_code({4: True, 5: False}) == 4
    # walked up from a failing f + 1
    assert transistor_code({4: True, 5: True, 6: False}) == 5
    # walked down from a passing f
    assert transistor_code({5: False, 4: False, 3: True}) == 3
    assert transistor_code({15: True, 14: True}) == 15
    assert transistor_code({1: False, 2: False, 0: False}) is None


def test_transistor_code_needs_its_reads():
    with pytest.raises(ValueError, match="code 0 was not read"):
        transistor_code({4: False, 5: False})
    with pytest.raises(ValueError, match="not read passing"):
        transistor_code({4: True})
    with pytest.raises(ValueError):
        transistor_code({4: True, 5: True})
