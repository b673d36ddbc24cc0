import json
import types

import numpy as np
import pytest

from benches import loop, sim
from model import compare
from model.integral import FRACTION, FRACTION_MASK, IntegralPath
from model.plant import Oscillator
from tests.cases import synthetic_params
from tests.test_loop_replay import model_run

CYCLES = loop.ACQUIRE_CYCLES + loop.SETTLE_CYCLES + loop.LOCK_CYCLES


def locked_code():
    params = synthetic_params.params(offset=0.0, metastable=0.0)
    band, fine = Oscillator(params).code_for(600e6)
    return params, band, fine


@pytest.mark.parametrize("miss", [-30, 30])
def test_settling_run_locks_from_a_preset_off_either_way(miss):
    params, band, fine = locked_code()
    figures, path = loop.settling(compare, params, band, fine + miss)
    assert figures["locked"] == 1
    assert 0 < figures["gear_change"] <= loop.ACQUIRE_CYCLES
    assert abs(figures["word"] - fine) <= 3
    assert figures["word"] == path.word
    assert figures["fraction"] == path.accumulator & FRACTION_MASK
    assert figures["errors"].shape == (CYCLES,)
    # the run starts PHASE_OFFSET with the divider ahead
    assert figures["errors"][0] == pytest.approx(-loop.PHASE_OFFSET, abs=0.3e-9)
    loop.require_settled(figures)


def fake_compare(errors, gears):
    def settling_run(params, band, fine, error, cycles, n=12, prop_sel=3):
        path = IntegralPath(12, fine, fraction=5)
        return (np.asarray(errors, float), np.full(len(errors), fine), np.asarray(gears), path)
    return types.SimpleNamespace(settling_run=settling_run, FRACTION_MASK=FRACTION_MASK)


def test_settling_run_judges_the_last_window():
    errors = np.full(CYCLES, 20e-12)
    gears = np.r_[np.ones(80, int), np.zeros(CYCLES - 80, int)]
    figures, _ = loop.settling(fake_compare(errors, gears), {}, 8, 600)
    assert (figures["locked"], figures["gear_change"]) == (1, 80)
    assert figures["static_phase_error"] == pytest.approx(20e-12)
    assert figures["fraction"] == 5

    wide = errors.copy()
    wide[-3] = 1.2 * loop.LOCK_BOUND
    figures, _ = loop.settling(fake_compare(wide, gears), {}, 8, 600)
    assert figures["locked"] == 0
    assert figures["max_abs_error"] == pytest.approx(1.2 * loop.LOCK_BOUND)
    with pytest.raises(sim.SimError, match="did not lock"):
        loop.require_settled(figures)


@pytest.mark.parametrize("change", [loop.ACQUIRE_CYCLES + 1, None])
def test_settling_run_refuses_a_late_or_missing_gear_change(change):
    errors = np.full(CYCLES, 20e-12)
    gears = np.ones(CYCLES, int)
    if change is not None:
        gears[change:] = 0
    figures, _ = loop.settling(fake_compare(errors, gears), {}, 8, 600)
    assert figures["locked"] == 0
    with pytest.raises(sim.SimError, match="acquisition gear"):
        loop.require_settled(figures)


@pytest.mark.parametrize("damage", ["nan", "short"])
def test_settling_run_refuses_garbled_errors(damage):
    errors = np.full(CYCLES, 20e-12)
    gears = np.zeros(CYCLES, int)
    if damage == "nan":
        errors[7] = np.nan
    else:
        errors, gears = errors[:-1], gears[:-1]
    with pytest.raises(sim.SimError):
        loop.settling(fake_compare(errors, gears), {}, 8, 600)


@pytest.mark.parametrize("error, good", [(0.3e-9, True), (-0.3e-9, True),
                                         (0.6e-9, False), (-0.6e-9, False),
                                         (float("nan"), False)])
def test_transistor_run_must_start_near_lock(error, good):
    figures = {"initial_error": error}
    if good:
        loop.require_start(figures)
    else:
        with pytest.raises(sim.SimError, match="started"):
            loop.require_start(figures)


def test_replay_record_keeps_the_start_in_lock(tmp_path):
    record = {"step_edge": 4, "early": [0, 1, 0, 1], "run": [0, 1, 1, 1],
              "words": [600, 600, 600, 600], "errors": np.zeros(4 + loop.STEP_CYCLES),
              "fraction": 3904, "tracking": 1}
    loop.save_replay(tmp_path / "replay.json", 8, 600, record)
    read = loop.load_replay(tmp_path / "replay.json")
    assert (read["fraction"], read["tracking"]) == (3904, 1)
    saved = json.loads((tmp_path / "replay.json").read_text())
    del saved["fraction"], saved["tracking"]
    (tmp_path / "old.json").write_text(json.dumps(saved))
    old = loop.load_replay(tmp_path / "old.json")
    assert (old["fraction"], old["tracking"]) == (0, 0)
    for key, value in (("tracking", 2), ("fraction", -1), ("fraction", 1 << FRACTION)):
        bad = dict(saved, **{key: value})
        (tmp_path / "bad.json").write_text(json.dumps(bad))
        with pytest.raises(sim.SimError):
            loop.load_replay(tmp_path / "bad.json")


def test_model_replays_a_run_started_in_lock():
    params, band, fine = locked_code()
    settled, _ = loop.settling(compare, params, band, fine)
    word, fraction = settled["word"], settled["fraction"]
    step_edge = 3 + loop.TRACK_CYCLES + loop.LOCK_CYCLES
    record = model_run(params, band, word, step_edge, error=-200e-12, fraction=fraction,
                       idle=3)
    step = record["errors"][step_edge:]
    baseline = np.mean(record["errors"][step_edge - loop.LOCK_CYCLES:step_edge])
    response, _, state = loop.model_step(compare, params, band, word, {"first": 3}, record)
    assert state["acquire"] == 0
    assert np.max(np.abs(response - (step - baseline))) < 0.02 * np.max(np.abs(step - baseline))


def test_model_replay_of_a_start_in_lock_needs_its_fraction():
    params, band, fine = locked_code()
    step_edge = 3 + loop.TRACK_CYCLES + loop.LOCK_CYCLES
    record = model_run(params, band, fine, step_edge, error=-200e-12, fraction=4000, idle=3)
    record["tracking"] = 0
    with pytest.raises(compare.ReplayError):
        loop.model_step(compare, params, band, fine, {"first": 3}, record)


def test_controller_builds_with_the_settled_state(signoff_env):
    corner = sim.Corner.from_env()
    corner.folder.mkdir(parents=True, exist_ok=True)
    built = loop.Loop(corner).controller(8, 600, (1 << FRACTION) - 1)
    assert built.is_file()
    for fraction in (-1, 1 << FRACTION, 1.5):
        with pytest.raises(sim.SimError):
            loop.Loop(corner).controller(8, 600, fraction)
