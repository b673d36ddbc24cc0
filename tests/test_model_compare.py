import numpy as np
import pytest

from model import compare, integral
from model.plant import Oscillator
from tests.cases import synthetic_params

BAND, FINE, RATIO, STEP_PPM = 14, 500, 12, 200.0


def proportional_answer(params, prop_sel, step_ppm, cycles):
    """e[k+1] = (e[k] + ramp) / (1 + delta) for a late divider, delta = (1 + alpha)^kappa - 1."""
    oscillator = Oscillator(params)
    period = RATIO / oscillator.rate(BAND, FINE, prop_sel, 0)
    ramp = period * (1 - 1 / (1 + step_ppm * 1e-6))
    delta = (1 + params["prop"]["alpha"][prop_sel]) ** synthetic_params.KAPPA - 1
    errors, error = [], 0.0
    for _ in range(cycles):
        error = (error + ramp) / (1 + delta)
        errors.append(error)
    return np.array(errors), ramp, delta


@pytest.mark.parametrize("prop_sel", [1, 3, 6])
def test_proportional_only_matches_the_recursion(prop_sel):
    params = synthetic_params.params(gout=0.0, offset=0.0, metastable=0.0)
    errors = compare.frequency_step(params, BAND, FINE, RATIO, prop_sel, STEP_PPM, cycles=40,
                                    integral=False)
    expected, ramp, delta = proportional_answer(params, prop_sel, STEP_PPM, 40)
    assert errors == pytest.approx(expected, rel=1e-6, abs=1e-16)
    assert errors[-1] == pytest.approx(ramp / delta, rel=0.01)


@pytest.mark.parametrize("prop_sel", [1, 3, 6])
def test_early_divider_follows_the_linear_loop(prop_sel):
    """An early divider takes a DN pulse after its edge: e[k+1] = (1 - g) e[k] - ramp, g near alpha kappa."""
    params = synthetic_params.params(gout=0.0, offset=0.0, metastable=0.0)
    errors = compare.frequency_step(params, BAND, FINE, RATIO, prop_sel, -STEP_PPM, cycles=30,
                                    integral=False)
    oscillator = Oscillator(params)
    period = RATIO / oscillator.rate(BAND, FINE, prop_sel, 0)
    ramp = period * (1 / (1 - STEP_PPM * 1e-6) - 1)
    alpha = params["prop"]["alpha"][prop_sel]
    exact = 1 - (1 - alpha) ** synthetic_params.KAPPA
    expected, error = [], 0.0
    for _ in range(30):
        error = (1 - exact) * error - ramp
        expected.append(error)
    assert errors == pytest.approx(np.array(expected), rel=1e-6, abs=1e-16)
    linear = alpha * synthetic_params.KAPPA
    assert errors[-1] == pytest.approx(-ramp / linear, rel=0.06)


def test_sign_and_size_follow_the_step():
    params = synthetic_params.params(gout=0.0, offset=0.0, metastable=0.0)
    up = compare.frequency_step(params, BAND, FINE, step_ppm=STEP_PPM, cycles=20, integral=False)
    down = compare.frequency_step(params, BAND, FINE, step_ppm=-STEP_PPM, cycles=20, integral=False)
    double = compare.frequency_step(params, BAND, FINE, step_ppm=2 * STEP_PPM, cycles=20,
                                    integral=False)
    assert np.all(up > 0) and np.all(down < 0)
    assert double[-1] / up[-1] == pytest.approx(2.0, rel=0.01)


def test_integral_removes_the_step():
    params = synthetic_params.params(offset=0.0, metastable=0.0)
    fixed = compare.frequency_step(params, BAND, FINE, step_ppm=STEP_PPM, cycles=400, integral=False)
    tracked = compare.frequency_step(params, BAND, FINE, step_ppm=STEP_PPM, cycles=400)
    assert tracked[:10] == pytest.approx(fixed[:10], rel=1e-9)
    assert abs(tracked[-50:]).max() < 0.25 * fixed[-1]


def test_garbled_parameters_raise():
    params = synthetic_params.params()
    del params["ring"]["curves"][0]["f"]
    with pytest.raises(KeyError):
        compare.frequency_step(params, BAND, FINE)


def test_acquisition_gear_moves_the_word_by_the_product_step():
    params = synthetic_params.params(offset=0.0, metastable=0.0)
    fixed = compare.frequency_step(params, BAND, FINE, step_ppm=STEP_PPM, cycles=12,
                                   integral=False)
    tracked = compare.frequency_step(params, BAND, FINE, step_ppm=STEP_PPM, cycles=12)
    acquired = compare.frequency_step(params, BAND, FINE, step_ppm=STEP_PPM, cycles=12,
                                      acquire=True)
    oscillator = Oscillator(params)
    codes = (integral.K_TRACK[RATIO] << integral.GEAR_SHIFT) >> integral.FRACTION
    one_cycle = RATIO * (1 / oscillator.rate(BAND, FINE + codes, 3, 0)
                         - 1 / oscillator.rate(BAND, FINE, 3, 0))
    assert codes == 6
    assert np.all(tracked[:10] == fixed[:10])
    assert 0.7 < (acquired[1] - fixed[1]) / one_cycle < 1.0


# band 12, fine 248 runs at 600.0 MHz in the synthetic parameters
LOCK_BAND, LOCK_FINE = 12, 248


@pytest.mark.parametrize("fine", [LOCK_FINE - 30, LOCK_FINE, LOCK_FINE + 30])
def test_settling_run_leaves_the_acquisition_gear_and_locks(fine):
    params = synthetic_params.params(offset=0.0, metastable=0.0)
    errors, words, gears, path = compare.settling_run(params, LOCK_BAND, fine, -3.3e-9, 400)
    assert errors[0] == pytest.approx(-3.3e-9, abs=0.2e-9)
    assert gears[0] == 1 and gears[-1] == 0 and not path.acquire
    change = int(np.flatnonzero(gears)[-1]) + 1
    assert change < 300
    assert np.all(np.abs(errors[change + 20:]) < 150e-12)
    assert words[-1] == path.word


def test_settling_run_turns_with_the_sign_of_the_error():
    params = synthetic_params.params(offset=0.0, metastable=0.0)
    late = compare.settling_run(params, LOCK_BAND, LOCK_FINE, 2e-9, 8)[1]
    early = compare.settling_run(params, LOCK_BAND, LOCK_FINE, -2e-9, 8)[1]
    assert late[-1] > LOCK_FINE > early[-1]


@pytest.mark.parametrize("error, cycles", [(6e-9, 1), (np.nan, 10), (11e-9, 10)])
def test_settling_run_refuses_bad_input(error, cycles):
    params = synthetic_params.params()
    with pytest.raises(ValueError):
        compare.settling_run(params, BAND, FINE, error, cycles)
