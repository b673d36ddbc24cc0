import json

import numpy as np
import pytest

from model import params as schema
from model import run
from model.plant import Oscillator
from tests.cases import synthetic_params


@pytest.fixture(scope="module")
def params_path(tmp_path_factory):
    return schema.save(synthetic_params.params(), tmp_path_factory.mktemp("params") / "p.json")


@pytest.mark.parametrize("ratio", [6, 12])
def test_controller_locks_around_the_plant(params_path, tmp_path, ratio):
    job = {"seed": 1, "noise_rms": 3.5e-12, "ratio": ratio, "cycles": 3000}
    result = run.run_job("fostile_ctrl", "lock", job, params_path, tmp_path)
    errors = np.array(result["errors"])
    assert result["cycles"] >= 2000
    offset = synthetic_params.params()["detector"]["offset"]
    settled = errors[-500:]
    assert np.all(np.isfinite(settled))
    assert abs(settled.mean() - offset) < 3e-12
    assert settled.std() < 3e-12
    band, fine = Oscillator(schema.load(params_path)).code_for(ratio * 50e6)
    words = np.array(result["words"][-500:])
    assert np.all(words >> 10 == band)
    assert abs((words & 1023).mean() - fine) < 2


def test_missing_parameter_file_fails(tmp_path):
    job = {"seed": 1, "noise_rms": 3.5e-12, "ratio": 12, "cycles": 100}
    with pytest.raises(run.RunError):
        run.run_job("fostile_ctrl", "lock", job, tmp_path / "none.json", tmp_path)


def test_unknown_top_fails(params_path, tmp_path):
    with pytest.raises(run.RunError):
        run.run_job("nokit_top", "lock", {"seed": 1}, params_path, tmp_path)
