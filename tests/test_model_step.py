from types import SimpleNamespace

import numpy as np
import pytest

import loop
import model_step
import ring_fit
from model import loop_model as lm
from test_loop_model import GAIN, LEVELS, blocks

INITIAL = -0.37
SETTING = loop.Setting(44, LEVELS[1], icp=1)


def decay(cycles=400, tau=20.0, offset=0.0, scale=1.0):
    k = np.arange(cycles)
    return offset + scale * INITIAL * np.exp(-k / tau)


# ACQUISITION
def test_acquisition_of_a_known_decay():
    assert model_step.acquired_cycle(decay()) == int(np.floor(20 * np.log(100))) + 1


def test_acquisition_counts_the_residual_about_the_final_value():
    assert model_step.acquired_cycle(decay(offset=0.05)) == int(np.floor(20 * np.log(100))) + 1


def test_acquisition_after_a_late_excursion():
    errors = decay()
    errors[150] = 0.005
    assert model_step.acquired_cycle(errors) == 151


def test_a_response_still_moving_at_its_end_fails():
    with pytest.raises(model_step.StepError):
        model_step.acquired_cycle(decay(tau=400.0) + np.linspace(0, 0.05, 400))


@pytest.mark.parametrize("errors", [[0.0] * 10, [np.nan] + [0.0] * 9, [-0.1]])
def test_a_garbled_or_empty_response_fails(errors):
    with pytest.raises(model_step.StepError):
        model_step.acquired_cycle(errors)


# AGREEMENT
def test_a_model_a_fifth_smaller_differs_by_a_fifth_of_the_run_either_way():
    assert model_step.error_pct(decay(), decay(scale=0.8)) == pytest.approx(20, rel=1e-6)
    assert model_step.error_pct(decay(scale=0.8), decay()) == pytest.approx(25, rel=1e-6)


def test_a_model_of_the_wrong_sign_is_twice_the_initial_error():
    assert model_step.error_pct(decay(), -decay()) == pytest.approx(200, rel=1e-9)


def test_the_largest_difference_is_taken_wherever_it_falls():
    model = decay()
    model[300] += 0.037
    model[100] -= 0.0185
    assert model_step.error_pct(decay(), model) == pytest.approx(10, rel=1e-9)


@pytest.mark.parametrize("run, model", [(decay(100), decay(90)), (decay(1), decay(1)),
                                        (np.append(decay(9), np.nan), decay(10)),
                                        (np.zeros(10), decay(10))])
def test_unequal_garbled_or_empty_responses_fail(run, model):
    with pytest.raises(model_step.StepError):
        model_step.error_pct(run, model)


# START STATES
def measured():
    return blocks().at(27)


def test_the_release_state_is_vpre_and_vreg_at_the_gain_times_vpre():
    assert model_step.release_state(measured()) == pytest.approx((0.7, 0.7, GAIN * 0.7))


def test_a_run_state_takes_its_vreg_through_the_fit():
    vctrl = np.array([0.665, 0.7, 0.735])
    vreg = GAIN * vctrl + 6e-3
    table = np.column_stack([vctrl, vreg, 562.5e6 + 1.4e9 * (vreg - 0.93), 0.42e-3 + 6.7e-3 * vreg])
    fit = ring_fit.fit(44, table, 562.5e6, 0.14e-12)
    state = model_step.run_state(fit, measured(), 0.69, 0.71, GAIN * 0.72 + 6e-3)
    assert state == pytest.approx((0.69, 0.71, GAIN * 0.72), abs=1e-9)


# PREDICTION
def test_a_prediction_of_the_model_itself_agrees_whatever_the_offset():
    model = blocks()
    state = model_step.release_state(model.at(27))
    for offset in (0.0, 0.008):
        run = model_step.released(model, SETTING, 27, state, INITIAL - offset, 60) + offset
        predicted = model_step.prediction(model, SETTING, 27, state, run, offset)
        assert predicted == pytest.approx(run, abs=1e-9)
        assert model_step.error_pct(run, predicted) == pytest.approx(0, abs=1e-6)


def test_a_prediction_without_the_run_offset_differs_by_it():
    model = blocks()
    state = model_step.release_state(model.at(27))
    run = model_step.released(model, SETTING, 27, state, INITIAL - 0.01, 300) + 0.01
    predicted = model_step.prediction(model, SETTING, 27, state, run, 0.0)
    assert run[-1] - predicted[-1] == pytest.approx(0.01, abs=2e-4)
    assert 100 * 0.01 / 0.37 < model_step.error_pct(run, predicted) < 100 * 0.015 / 0.37


def test_a_prediction_started_with_the_step_reversed_fails():
    model = blocks()
    state = model_step.release_state(model.at(27))
    run = model_step.released(model, SETTING, 27, state, INITIAL, 60)
    with pytest.raises(lm.ModelError):
        model_step.prediction(model, SETTING, 27, state, -run, 0.0)


def test_a_prediction_from_another_vctrl_misses_the_run():
    model = blocks()
    state = model_step.release_state(model.at(27))
    run = model_step.released(model, SETTING, 27, state, INITIAL, 200)
    away = (state[0] - 5e-3, state[1] - 5e-3, state[2] - GAIN * 5e-3)
    predicted = model_step.prediction(model, SETTING, 27, away, run, 0.0)
    assert model_step.error_pct(run, predicted) > 20


def test_a_prediction_of_a_garbled_run_fails():
    model = blocks()
    state = model_step.release_state(model.at(27))
    with pytest.raises(model_step.StepError):
        model_step.prediction(model, SETTING, 27, state, [INITIAL, np.nan, 0.0], 0.0)
    with pytest.raises(model_step.StepError):
        model_step.prediction(model, SETTING, 27, state, [INITIAL, -0.3], np.nan)


def test_the_setting_reaches_the_model():
    model = blocks()
    state = model_step.release_state(model.at(27))
    slow = model_step.released(model, SETTING, 27, state, INITIAL, 6)
    fast = model_step.released(model, SimpleNamespace(**{**SETTING.__dict__, "icp": 3}), 27, state,
                               INITIAL, 6)
    assert np.all(fast[1:] > slow[1:])


# AGREEMENT OF BOTH RUNS
def test_model_error_is_the_larger_of_the_two_runs_in_either_order():
    assert model_step.agreement(2.94, 1.47) == 2.94
    assert model_step.agreement(1.47, 2.94) == 2.94


@pytest.mark.parametrize("pair", [(np.nan, 1.0), (1.0, -0.5), (None, 1.0), (1.0, float("inf"))])
def test_a_missing_or_garbled_part_gives_no_model_error(pair):
    with pytest.raises(model_step.StepError):
        model_step.agreement(*pair)
