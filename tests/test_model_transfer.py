import numpy as np
import pytest

from model import compare, params as schema
from model.plant import Oscillator, Transfer
from tests.cases import synthetic_params

RATIO, STEP_PPM, SEL = 12, 5000.0, 3


def linear(gain, offset=0.0, prop_sel=SEL):
    return {"error": [-1e-9, 0.0, 1e-9], "shift": [offset - gain * 1e-9, offset,
                                                   offset + gain * 1e-9], "prop_sel": prop_sel}


def with_transfer(table):
    params = synthetic_params.params(offset=0.0, metastable=0.0)
    params["transfer"] = table
    band, fine = Oscillator(params).code_for(600e6)
    return params, band, fine


def phase_ramp(params, band, fine, ppm):
    period = RATIO / Oscillator(params).rate(band, fine, SEL, 0)
    return period * (1 - 1 / (1 + ppm * 1e-6))


@pytest.mark.parametrize("gain, offset", [(0.2, 0.0), (0.4, 0.0), (0.2, 8e-12), (0.4, -6e-12)])
def test_late_divider_follows_the_up_recursion(gain, offset):
    params, band, fine = with_transfer(linear(gain, offset))
    errors = compare.frequency_step(params, band, fine, prop_sel=SEL, step_ppm=STEP_PPM,
                                    cycles=20, integral=False)
    ramp, error, expected = phase_ramp(params, band, fine, STEP_PPM), 0.0, []
    for _ in range(20):
        error = (error + ramp - offset) / (1 + gain)
        expected.append(error)
    assert np.allclose(errors, expected, rtol=0.01, atol=0.5e-12)


@pytest.mark.parametrize("gain, offset", [(0.2, 0.0), (0.4, 0.0), (0.2, 8e-12), (0.4, -6e-12)])
def test_early_divider_follows_the_down_recursion(gain, offset):
    params, band, fine = with_transfer(linear(gain, offset))
    errors = compare.frequency_step(params, band, fine, prop_sel=SEL, step_ppm=-STEP_PPM,
                                    cycles=20, integral=False)
    ramp, error, expected = phase_ramp(params, band, fine, -STEP_PPM), 0.0, []
    for _ in range(20):
        error = (1 - gain) * error + ramp - offset
        expected.append(error)
    assert np.allclose(errors, expected, rtol=0.01, atol=0.5e-12)


@pytest.mark.parametrize("offset", [7.7e-12, -7.7e-12])
def test_small_signal_gain_is_the_slope_whatever_the_zero_shift(offset):
    params, band, fine = with_transfer(linear(0.25, offset))
    ramp = phase_ramp(params, band, fine, 400.0)
    errors = compare.frequency_step(params, band, fine, prop_sel=SEL, step_ppm=400.0, cycles=80,
                                    integral=False)
    settled = (ramp - offset) / 0.25
    assert errors[-1] == pytest.approx(settled, rel=0.02)
    deviations = errors[1:40] - settled
    ratios = deviations[1:] / deviations[:-1]
    side = 1 / 1.25 if settled > 0 else 0.75
    assert np.allclose(ratios[:10], side, rtol=0.02)


def test_a_steeper_transfer_holds_a_smaller_error():
    soft, band, fine = with_transfer(linear(0.2))
    steep, _, _ = with_transfer(linear(0.4))
    settled = [compare.frequency_step(p, band, fine, prop_sel=SEL, step_ppm=STEP_PPM,
                                      cycles=60, integral=False)[-1] for p in (soft, steep)]
    ramp = phase_ramp(soft, band, fine, STEP_PPM)
    assert settled[0] == pytest.approx(ramp / 0.2, rel=0.02)
    assert settled[1] == pytest.approx(ramp / 0.4, rel=0.02)


TABLE = {"error": [-100e-12, 0.0, 50e-12, 150e-12], "shift": [-20e-12, -5e-12, 20e-12, 40e-12],
         "prop_sel": SEL}


def test_transfer_interpolates_and_extends_its_ends():
    transfer = Transfer(TABLE)
    assert transfer(25e-12) == pytest.approx(7.5e-12)
    assert transfer(-50e-12) == pytest.approx(-12.5e-12)
    assert transfer(250e-12) == pytest.approx(60e-12)
    assert transfer(-200e-12) == pytest.approx(-35e-12)


@pytest.mark.parametrize("unperturbed", [30e-12, 300e-12])
def test_width_solves_the_shortened_pulse(unperturbed):
    transfer = Transfer(TABLE)
    width = transfer.width(unperturbed)
    assert width + transfer(width) - transfer.zero == pytest.approx(unperturbed, rel=1e-9)


def test_width_leaves_the_zero_error_shift_to_the_next_cycle():
    transfer = Transfer(linear(0.2, offset=10e-12))
    assert transfer.zero == pytest.approx(10e-12)
    assert transfer.width(6e-12) == pytest.approx(5e-12, rel=1e-6)
    assert transfer.width(-3e-12) == 0.0


@pytest.mark.parametrize("change", ["swap", "unsorted", "short", "length", "missing", "huge",
                                    "no_setting", "setting_8", "setting_text"])
def test_params_refuse_a_garbled_transfer(change):
    table = dict(TABLE, error=list(TABLE["error"]), shift=list(TABLE["shift"]))
    if change == "swap":
        table["shift"] = [-value for value in table["shift"]]
    elif change == "unsorted":
        table["error"][1], table["error"][2] = table["error"][2], table["error"][1]
    elif change == "short":
        table = dict(table, error=table["error"][:2], shift=table["shift"][:2])
    elif change == "length":
        table["shift"] = table["shift"][:-1]
    elif change == "missing":
        del table["shift"]
    elif change == "no_setting":
        del table["prop_sel"]
    elif change == "setting_8":
        table["prop_sel"] = 8
    elif change == "setting_text":
        table["prop_sel"] = "3"
    else:
        table["shift"][3] = 40e-9
    params = synthetic_params.params()
    params["transfer"] = table
    with pytest.raises(schema.ParamsError):
        schema.validate(params)


def test_a_sound_transfer_passes_the_schema():
    params = synthetic_params.params()
    params["transfer"] = TABLE
    assert schema.validate(params) is params


@pytest.mark.parametrize("measured, used", [(3, 6), (6, 3)])
def test_another_setting_scales_the_transfer_by_its_alpha(measured, used):
    params, band, fine = with_transfer(linear(0.2, offset=4e-12, prop_sel=measured))
    alpha = params["prop"]["alpha"]
    ratio = alpha[used] / alpha[measured]
    assert abs(ratio - 1) > 0.2
    ramp = phase_ramp(params, band, fine, STEP_PPM)
    errors = compare.frequency_step(params, band, fine, prop_sel=used, step_ppm=STEP_PPM,
                                    cycles=60, integral=False)
    assert errors[-1] == pytest.approx((ramp - 4e-12 * ratio) / (0.2 * ratio), rel=0.02)


def test_a_model_without_a_transfer_is_unchanged():
    params = synthetic_params.params(offset=0.0, metastable=0.0)
    band, fine = Oscillator(params).code_for(600e6)
    plain = compare.frequency_step(params, band, fine, prop_sel=SEL, step_ppm=STEP_PPM, cycles=10)
    again = compare.frequency_step(dict(params), band, fine, prop_sel=SEL, step_ppm=STEP_PPM,
                                   cycles=10)
    assert np.array_equal(plain, again)


def test_transfer_equals_numpy_interp_to_the_bit_inside_its_table():
    rng = np.random.default_rng(7)
    errors = np.sort(rng.uniform(-400e-12, 400e-12, 15))
    table = {"error": list(errors), "shift": list(rng.uniform(-1e-12, 2e-12, 15)), "prop_sel": SEL}
    transfer = Transfer(table, 1.07)
    points = list(rng.uniform(errors[0], errors[-1], 2000)) + list(errors)
    for error in points:
        assert transfer(error) == float(np.interp(error, transfer.error, transfer.shift))
