import json
import pathlib
import shutil

import numpy as np
import pytest

from model import compare, integral
from model.integral import IntegralPath
from model.plant import Plant
from tb import icarus

ROOT = pathlib.Path(__file__).resolve().parent.parent
EDGES = 400
CASES = ROOT / "tests" / "cases"


def trace(rtl_folder=icarus.RTL):
    return icarus.run_testbench("phase_decision_test", rtl_folder)


def pulse_of(inputs):
    up, dn = inputs >> 1 & 1, inputs >> 2 & 1
    return 1 if up and not dn else -1 if dn and not up else 0


def first_difference(fields):
    """The first edge at which the Python path leaves the RTL's accumulator or gear."""
    start = fields["start_accumulator"]
    path = IntegralPath(12, start >> integral.FRACTION, acquire=bool(fields["start_acquire"]),
                        fraction=start & integral.FRACTION_MASK, start_tracking=True)
    path.prime(1)
    for k in range(EDGES):
        inputs = fields["in%d" % k]
        path.clock(inputs & 1, pulse=pulse_of(inputs))
        if (path.accumulator, int(path.acquire)) != (fields["accumulator%d" % k],
                                                     fields["acquire%d" % k]):
            return k
    return None


@pytest.fixture(scope="module")
def fields():
    return trace()


def test_the_stream_holds_long_pulses_overlaps_and_gear_changes(fields):
    pulses = [pulse_of(fields["in%d" % k]) for k in range(EDGES)]
    overlaps = sum(fields["in%d" % k] >> 1 == 3 for k in range(EDGES))
    gears = [fields["acquire%d" % k] for k in range(EDGES)]
    assert pulses.count(1) >= 16 and pulses.count(-1) >= 16 and overlaps >= 4
    assert fields["start_acquire"] == 0
    assert any(a < b for a, b in zip(gears, gears[1:]))
    assert any(a > b for a, b in zip(gears, gears[1:]))


def test_the_python_path_follows_the_rtl_edge_by_edge(fields):
    assert first_difference(fields) is None


def test_a_long_up_pulse_raises_the_word_in_the_acquisition_gear():
    path = IntegralPath(12, 500, fraction=0, start_tracking=True)
    path.prime(1)
    start = path.accumulator
    for _ in range(6):
        path.clock(1, pulse=1)
    step = integral.K_TRACK[12] << integral.GEAR_SHIFT
    assert path.acquire
    # two edges of synchroniser age, then four acquisition steps up against early
    assert path.accumulator - start == 4 * step - 2 * integral.K_TRACK[12]


def test_a_long_dn_pulse_lowers_the_word():
    path = IntegralPath(12, 500, fraction=0, start_tracking=True)
    path.prime(0)
    start = path.accumulator
    for _ in range(6):
        path.clock(0, pulse=-1)
    step = integral.K_TRACK[12] << integral.GEAR_SHIFT
    assert start - path.accumulator == 4 * step - 2 * integral.K_TRACK[12]


def test_a_garbled_pfd_state_is_refused():
    path = IntegralPath(12, 500)
    with pytest.raises(ValueError):
        path.clock(0, pulse=2)


def test_a_decision_with_up_and_dn_swapped_is_caught(tmp_path):
    # deliberate test bug: the PFD's sign taken from UP, so a long UP lowers the word
    folder = tmp_path / "rtl"
    shutil.copytree(icarus.RTL, folder)
    path = folder / "phase_decision.sv"
    text = path.read_text()
    old = "assign decision   = long_pulse ? pulse[0] : early_sync;"
    assert text.count(old) == 1
    path.write_text(text.replace(old, "assign decision   = long_pulse ? pulse[1] : early_sync;"))
    assert first_difference(trace(folder)) is not None


def held_step(monkeypatch, pfd_sign, prop_sel, step_ppm, fine):
    """A reference step of step_ppm with the word at band 6 in the acquisition gear, tt."""
    params = json.loads((CASES / "drift_params" / "params_tt_1v20_27c.json").read_text())
    if not pfd_sign:
        monkeypatch.setattr(Plant, "pulse", property(lambda self: 0))
    return compare.frequency_step(params, 6, fine, 12, prop_sel, step_ppm, cycles=500,
                                  acquire=True)


@pytest.mark.parametrize("prop_sel, step_ppm, fine", [(1, 80000, 60), (2, 100000, 20)])
def test_a_held_error_past_half_a_period_is_caught_by_the_pfd_sign(monkeypatch, prop_sel,
                                                                   step_ppm, fine):
    errors = held_step(monkeypatch, True, prop_sel, step_ppm, fine)
    assert np.nanmax(np.abs(errors)) > 9e-9
    assert abs(errors[-1]) < 50e-12


@pytest.mark.parametrize("prop_sel, step_ppm, fine", [(1, 80000, 60), (2, 100000, 20)])
def test_the_bang_bang_decision_alone_loses_the_same_step(monkeypatch, prop_sel, step_ppm,
                                                          fine):
    errors = held_step(monkeypatch, False, prop_sel, step_ppm, fine)
    assert abs(errors[-1]) > 1e-9
