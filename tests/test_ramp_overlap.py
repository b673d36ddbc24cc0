import pytest

from benches import ramp_overlap
from tests.cases import synthetic_params

# with f proportional to I and no output conductance every band overlaps the next by
# 1 - i_band / (1023 i_lsb), and 15 % needs i_lsb scaled by 768 / (1023 * 0.85)
LINEAR = 1 - 768 / 1023
FACTOR = 768 / (1023 * 0.85)


def linear():
    return synthetic_params.params(kappa=1.0, gout=0.0)


def test_overlap_of_linear_bands():
    assert ramp_overlap.overlap_pct(linear()) == pytest.approx(100 * LINEAR, abs=0.01)
    assert ramp_overlap.overlap_pct(linear(), -40.0) == pytest.approx(100 * LINEAR, abs=0.01)


def test_narrowed_scales_only_the_fine_lsb():
    params = linear()
    result, factor, reached = ramp_overlap.narrowed(params)
    assert factor == pytest.approx(FACTOR, abs=1e-4)
    assert reached == pytest.approx(15.0, abs=ramp_overlap.TOLERANCE_PCT)
    for before, after in zip(params["dac"]["curves"], result["dac"]["curves"]):
        assert after["i_band"] == before["i_band"] and after["i_base"] == before["i_base"]
        assert after["i_lsb"] == pytest.approx(before["i_lsb"] * factor)


def test_narrowed_takes_the_least_overlap_over_temperature():
    params = synthetic_params.params()
    result, _, _ = ramp_overlap.narrowed(params)
    temps = [curve["temp"] for curve in params["ring"]["curves"]]
    each = [ramp_overlap.overlap_pct(result, temp) for temp in temps]
    assert min(each) == pytest.approx(15.0, abs=ramp_overlap.TOLERANCE_PCT)


def test_target_above_the_present_overlap_fails():
    with pytest.raises(ValueError):
        ramp_overlap.narrowed(linear(), 30.0)


def test_missing_or_garbled_parameters_fail(tmp_path):
    assert ramp_overlap.main([str(tmp_path / "none.json"), "--folder", str(tmp_path / "a")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"dac": 1}')
    assert ramp_overlap.main([str(garbled), "--folder", str(tmp_path / "b")]) == 1
