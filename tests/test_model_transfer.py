import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "cases"))
import synthetic_params  # noqa: E402
from model import compare, params as schema  # noqa: E402
from model.plant import Oscillator, Transfer  # noqa: E402

RATIO, STEP_PPM = 12, 5000.0


def linear(gain, offset=0.0):
    return {"error": [-1e-9, 0.0, 1e-9], "shift": [offset - gain * 1e-9, offset,
                                                   offset + gain * 1e-9]}


def with_transfer(table):
    params = synthetic_params.params(offset=0.0, metastable=0.0)
    params["transfer"] = table
    band, fine = Oscillator(params).code_for(600e6)
    return params, band, fine


def phase_ramp(params, band, fine, ppm):
    period = RATIO / Oscillator(params).rate(band, fine, 3, 0)
    return period * (1 - 1 / (1 + ppm * 1e-6))


@pytest.mark.parametrize("gain", [0.2, 0.4])
def test_late_divider_follows_the_up_recursion(gain):
    params, band, fine = with_transfer(linear(gain))
    errors = compare.frequency_step(params, band, fine, step_ppm=STEP_PPM, cycles=20,
                                    integral=False)
    ramp, error, expected = phase_ramp(params, band, fine, STEP_PPM), 0.0, []
    for _ in range(20):
        error = (error + ramp) / (1 + gain)
        expected.append(error)
    assert np.allclose(errors, expected, rtol=0.01, atol=0.5e-12)


@pytest.mark.parametrize("gain", [0.2, 0.4])
def test_early_divider_follows_the_down_recursion(gain):
    params, band, fine = with_transfer(linear(gain))
    errors = compare.frequency_step(params, band, fine, step_ppm=-STEP_PPM, cycles=20,
                                    integral=False)
    ramp, error, expected = phase_ramp(params, band, fine, -STEP_PPM), 0.0, []
    for _ in range(20):
        error = (1 - gain) * error + ramp
        expected.append(error)
    assert np.allclose(errors, expected, rtol=0.01, atol=0.5e-12)


def test_a_steeper_transfer_holds_a_smaller_error():
    soft, band, fine = with_transfer(linear(0.2))
    steep, _, _ = with_transfer(linear(0.4))
    settled = [compare.frequency_step(p, band, fine, step_ppm=STEP_PPM, cycles=60,
                                      integral=False)[-1] for p in (soft, steep)]
    ramp = phase_ramp(soft, band, fine, STEP_PPM)
    assert settled[0] == pytest.approx(ramp / 0.2, rel=0.02)
    assert settled[1] == pytest.approx(ramp / 0.4, rel=0.02)


def test_transfer_interpolates_and_extends_its_ends():
    transfer = Transfer({"error": [-100e-12, 0.0, 50e-12, 150e-12],
                         "shift": [-20e-12, -5e-12, 20e-12, 40e-12]})
    assert transfer(25e-12) == pytest.approx(7.5e-12)
    assert transfer(-50e-12) == pytest.approx(-12.5e-12)
    assert transfer(250e-12) == pytest.approx(60e-12)
    assert transfer(-200e-12) == pytest.approx(-35e-12)


@pytest.mark.parametrize("unperturbed", [30e-12, 300e-12])
def test_width_solves_the_shortened_pulse(unperturbed):
    transfer = Transfer({"error": [-100e-12, 0.0, 50e-12, 150e-12],
                         "shift": [-20e-12, -5e-12, 20e-12, 40e-12]})
    width = transfer.width(unperturbed)
    assert width + transfer(width) == pytest.approx(unperturbed, rel=1e-9)


def test_width_is_zero_when_the_compare_gains_more_than_the_error():
    transfer = Transfer(linear(0.2, offset=10e-12))
    assert transfer.width(5e-12) == 0.0


@pytest.mark.parametrize("change", ["swap", "unsorted", "short", "length", "missing", "huge"])
def test_params_refuse_a_garbled_transfer(change):
    table = {"error": [-100e-12, 0.0, 50e-12, 150e-12], "shift": [-20e-12, -5e-12, 20e-12, 40e-12]}
    if change == "swap":
        table["shift"] = [-value for value in table["shift"]]
    elif change == "unsorted":
        table["error"][1], table["error"][2] = table["error"][2], table["error"][1]
    elif change == "short":
        table = {"error": table["error"][:2], "shift": table["shift"][:2]}
    elif change == "length":
        table["shift"] = table["shift"][:-1]
    elif change == "missing":
        del table["shift"]
    else:
        table["shift"][3] = 40e-9
    params = synthetic_params.params()
    params["transfer"] = table
    with pytest.raises(schema.ParamsError):
        schema.validate(params)


def test_a_model_without_a_transfer_is_unchanged():
    params = synthetic_params.params(offset=0.0, metastable=0.0)
    band, fine = Oscillator(params).code_for(600e6)
    plain = compare.frequency_step(params, band, fine, step_ppm=STEP_PPM, cycles=10)
    again = compare.frequency_step(dict(params), band, fine, step_ppm=STEP_PPM, cycles=10)
    assert np.array_equal(plain, again)
