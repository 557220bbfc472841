import numpy as np
import pytest

import model_step

STEP = 0.1


def decay(cycles=400, tau=20.0, offset=0.0, scale=1.0):
    k = np.arange(cycles)
    return offset - scale * STEP * np.exp(-k / tau)


# SETTLING CYCLE
def test_settled_cycle_of_a_known_decay():
    assert model_step.settled_cycle(decay(), STEP) == int(np.floor(20 * np.log(100))) + 1


def test_settled_cycle_after_a_late_excursion():
    errors = decay()
    errors[150] = 0.005
    assert model_step.settled_cycle(errors, STEP) == 151


def test_a_response_still_moving_at_its_end_fails():
    with pytest.raises(model_step.StepError):
        model_step.settled_cycle(decay(cycles=400, tau=400.0) + np.linspace(0, 0.05, 400), STEP)


def test_a_garbled_response_fails():
    errors = decay()
    errors[3] = np.nan
    with pytest.raises(model_step.StepError):
        model_step.settled_cycle(errors, STEP)


# AGREEMENT
def test_equal_responses_agree_whatever_their_offsets():
    assert model_step.step_error_pct(decay(offset=0.008), decay(), 32) == pytest.approx(0, abs=1e-9)


def test_a_response_a_fifth_smaller_differs_by_a_fifth():
    assert model_step.step_error_pct(decay(), decay(scale=0.8), 32) == pytest.approx(20, rel=1e-6)
    assert model_step.step_error_pct(decay(scale=0.8), decay(), 32) == pytest.approx(25, rel=1e-6)


def test_a_response_of_the_wrong_sign_is_twice_the_step():
    assert model_step.step_error_pct(decay(), -decay(), 32) == pytest.approx(200, rel=1e-3)


def test_responses_of_unequal_length_fail():
    with pytest.raises(model_step.StepError):
        model_step.step_error_pct(decay(100), decay(90), 32)
