import numpy as np
import pytest

from benches.behavioural import gear_model
from model import integral


def test_the_study_uses_the_model_copy_of_the_integral_path():
    assert gear_model.IntegralPath is integral.IntegralPath


def test_acquisition_steps_follow_the_table():
    for ratio, k_track in integral.K_TRACK.items():
        path = gear_model.IntegralPath(ratio, 512, acquire=True)
        path.prime(1)
        start = path.accumulator
        path.clock(0)
        assert start - path.accumulator == (1 << integral.GEAR_SHIFT) * k_track
        path.clock(0)
        path.clock(0)
        # the two decisions of 0 reach the path two edges late, after a 1 still in flight
        assert path.accumulator - start == -(1 << integral.GEAR_SHIFT) * k_track


@pytest.mark.parametrize("midpoint", [True, False])
def test_sixth_reversal_changes_gear_at_the_midpoint_or_not(midpoint):
    path = gear_model.IntegralPath(12, 512, acquire=True, midpoint=midpoint)
    decisions = ([1] * 4 + [0] * 4) * 3 + [1] * 4
    step = path.k_track << integral.GEAR_SHIFT
    path.prime(decisions[0])
    turns = []
    previous = decisions[0]
    for k, decision in enumerate(decisions[2:] + [decisions[-1]] * 2):
        applied = decisions[k]
        if applied != previous:
            turns.append(path.accumulator)
        before = path.accumulator
        path.clock(decision)
        if not path.acquire:
            assert len(turns) == 6
            if midpoint:
                assert path.accumulator == (before + turns[-2]) >> 1
            else:
                assert path.accumulator == before + (-step if applied else step)
            break
        previous = applied
    assert not path.acquire


def test_long_runs_keep_acquisition():
    path = gear_model.IntegralPath(9, 512, acquire=True)
    for block in range(12):
        for _ in range(40):
            path.clock(block % 2)
    assert path.acquire


def test_latency_under_the_synchroniser_is_refused():
    with pytest.raises(ValueError):
        gear_model.run(12, latency=1, cycles=1)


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
