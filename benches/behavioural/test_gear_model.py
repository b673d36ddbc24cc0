import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gear_model  # noqa: E402


def test_acquisition_steps_follow_the_table():
    for ratio, k_track in gear_model.K_TRACK.items():
        path = gear_model.IntegralPath(ratio, 512)
        start = path.accumulator
        path.step(True)
        assert start - path.accumulator == (1 << gear_model.GEAR_SHIFT) * k_track
        path.step(True)
        path.step(False)
        assert path.accumulator - start == -(1 << gear_model.GEAR_SHIFT) * k_track


def test_sixth_reversal_changes_gear_at_the_midpoint():
    path = gear_model.IntegralPath(12, 512)
    decisions = [True] * 4 + [False] * 4 + [True] * 4 + [False] * 4 + [True] * 4 + [False] * 4
    decisions += [True] * 4
    turns = []
    previous = None
    for decision in decisions:
        if previous is not None and decision != previous:
            turns.append(path.accumulator)
        before = path.accumulator
        path.step(decision)
        if not path.acquire:
            assert len(turns) == 6
            assert path.accumulator == (before + turns[-2]) >> 1
            break
        previous = decision
    assert not path.acquire


def test_long_runs_keep_acquisition():
    path = gear_model.IntegralPath(9, 512)
    for block in range(12):
        for _ in range(40):
            path.step(block % 2 == 0)
    assert path.acquire


def test_fast_word_makes_the_divider_early():
    errors, _, _ = gear_model.run(12, offset_codes=20, skew=0.0, cycles=1)
    assert errors[0] < 0
    errors, _, _ = gear_model.run(12, offset_codes=-20, skew=0.0, cycles=1)
    assert errors[0] > 0


def test_settled_cycle_known_answers():
    assert gear_model.settled_cycle(np.array([50e-12, 10e-12, 30e-12, 1e-12, 2e-12])) == 3
    assert gear_model.settled_cycle(np.array([1e-12, 30e-12, 1e-12])) == 2
    assert gear_model.settled_cycle(np.array([1e-12, 2e-12])) == 0


def test_chosen_rule_settles_and_three_reversals_do_not():
    errors, words, _ = gear_model.run(12, 7.5, 2e-9)
    assert gear_model.settled_cycle(errors) < 150
    assert abs(words[-1] - 512) < 0.5
    errors, _, _ = gear_model.run(6, -25, 2e-9, 0.3, 3)
    assert gear_model.settled_cycle(errors) < 150
    errors, _, _ = gear_model.run(6, -25, 2e-9, 0.3, 3, reversals=3)
    assert gear_model.settled_cycle(errors) > 400
