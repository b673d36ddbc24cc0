import copy
import json
import math

import pytest

from model import params as schema
from model.dac import Dac, operating_point
from model.ring import Ring
from tests.cases import synthetic_params


def test_round_trip(tmp_path):
    original = synthetic_params.params()
    path = schema.save(original, tmp_path / "p.json")
    assert schema.load(path) == json.loads(json.dumps(original))


@pytest.mark.parametrize("path, value", [
    (("corner",), ""),
    (("vdd",), "1.2"),
    (("ring", "curves", 0, "f", 3), -1.0),
    (("ring", "curves", 1, "i"), [1e-3]),
    (("dac", "curves", 2, "gout"), float("nan")),
    (("prop", "alpha"), [0.3] * 7),
    (("prop", "alpha", 3), 1.5),
    (("detector", "offset"), 5.0),
])
def test_garbled_field_raises(path, value):
    broken = synthetic_params.params()
    target = broken
    for key in path[:-1]:
        target = target[key]
    target[path[-1]] = value
    with pytest.raises(schema.ParamsError):
        schema.validate(broken)


@pytest.mark.parametrize("block, key", [("detector", "metastable"), ("dac", "curves"), (None, "prop")])
def test_missing_field_raises(block, key):
    broken = synthetic_params.params()
    del (broken[block] if block else broken)[key]
    with pytest.raises(schema.ParamsError):
        schema.validate(broken)


def test_missing_ramp_temperature_raises():
    broken = synthetic_params.params()
    broken["ring"]["curves"] = broken["ring"]["curves"][:2]
    with pytest.raises(schema.ParamsError):
        schema.validate(broken)


def test_falling_frequency_raises():
    broken = synthetic_params.params()
    broken["ring"]["curves"][0]["f"] = broken["ring"]["curves"][0]["f"][::-1]
    with pytest.raises(schema.ParamsError):
        schema.validate(broken)


def test_missing_and_garbled_files_raise(tmp_path):
    with pytest.raises(schema.ParamsError):
        schema.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{\"corner\": ")
    with pytest.raises(schema.ParamsError):
        schema.load(tmp_path / "bad.json")


def test_ring_power_law_and_temperature():
    ring = Ring(synthetic_params.params()["ring"])
    at27 = ring.at(27.0)
    current = 1.7e-3
    expected = synthetic_params.F_TOP * (current / synthetic_params.I_TOP) ** synthetic_params.KAPPA
    assert at27.frequency(current) == pytest.approx(expected, rel=1e-9)
    assert at27.kappa(current) == pytest.approx(synthetic_params.KAPPA, rel=1e-9)
    assert at27.k_i(current) == pytest.approx(synthetic_params.KAPPA * expected / current, rel=1e-9)
    g_ring = 2 * math.sqrt(synthetic_params.BETA * current)
    assert at27.g_ring(current) == pytest.approx(g_ring, rel=0.05)
    hot = ring.at(76.0).frequency(current) / expected
    assert hot == pytest.approx(math.sqrt(1 + synthetic_params.RING_TC * 98), rel=1e-6)
    with pytest.raises(ValueError):
        ring.at(150.0)


def test_output_conductance_lowers_the_current():
    params = synthetic_params.params(gout=1e-3)
    ring, dac = Ring(params["ring"]).at(27.0), Dac(params["dac"]).at(27.0)
    ideal = dac.ideal(14, 500)
    current, voltage, _ = operating_point(dac, ring, 14, 500)
    assert current == pytest.approx(ideal - 1e-3 * (voltage - 0.8), rel=1e-6)
    assert current < ideal
    extra = 0.3 * current
    pulsed, _, _ = operating_point(dac, ring, 14, 500, extra)
    share = (pulsed - current) / extra
    g_ring = ring.g_ring(current)
    assert share == pytest.approx(g_ring / (g_ring + 1e-3), rel=0.02)
