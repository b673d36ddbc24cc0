import math

import numpy as np
import pytest

from model.plant import Controls, Oscillator, Plant
from model.reference import Reference
from tests.cases import synthetic_params

BAND, FINE = 14, 500


def locked_plant(error, offset=0.0, metastable=0.0, ratio=12, seed=1):
    params = synthetic_params.params(gout=0.0, offset=offset, metastable=metastable)
    rate = Oscillator(params).rate(BAND, FINE, 3, 0)
    plant = Plant(params, Reference(rate / ratio), seed=seed)
    words = Controls(BAND, FINE, 3)
    plant.start_in_lock(words, ratio, error)
    return plant, words, rate


@pytest.mark.parametrize("ratio", [6, 9, 12])
def test_divider_counts_n_ring_cycles(ratio):
    plant, words, rate = locked_plant(0.0, ratio=ratio)
    edges = []
    for _ in range(6):
        plant.step(words, words, ratio, pfd_en=False)
        edges += plant.div_edges
    assert np.diff(edges) == pytest.approx(ratio / rate, rel=1e-12)


@pytest.mark.parametrize("error, offset, early", [
    (-100e-12, 0.0, 1), (100e-12, 0.0, 0), (100e-12, 200e-12, 1), (-100e-12, -200e-12, 0)])
def test_bang_bang_decision(error, offset, early):
    plant, words, _ = locked_plant(error, offset=offset)
    decision, measured = plant.step(words, words, 12, pfd_en=False)
    assert decision == early
    assert measured == pytest.approx(error, abs=1e-15)


def test_metastable_window_gives_both_decisions():
    decisions = set()
    for seed in range(12):
        plant, words, _ = locked_plant(2e-12, metastable=5e-12, seed=seed)
        decisions.add(plant.step(words, words, 12, pfd_en=False)[0])
    assert decisions == {0, 1}
    plant, words, _ = locked_plant(8e-12, metastable=5e-12)
    assert plant.step(words, words, 12, pfd_en=False)[0] == 0


def test_late_divider_is_pulled_in_by_up_pulse():
    plant, words, rate = locked_plant(50e-12)
    _, first = plant.step(words, words, 12)
    delta = (1.3 ** synthetic_params.KAPPA) - 1
    assert first == pytest.approx(50e-12 / (1 + delta), rel=1e-9)
    _, second = plant.step(words, words, 12)
    assert second == pytest.approx(first / (1 + delta), rel=1e-9)


def test_early_divider_is_held_back_by_dn_pulse():
    plant, words, _ = locked_plant(-50e-12)
    _, first = plant.step(words, words, 12)
    _, second = plant.step(words, words, 12)
    delta = 1 - 0.7 ** synthetic_params.KAPPA
    assert first == pytest.approx(-50e-12, rel=1e-9)
    assert second == pytest.approx(-50e-12 * (1 - delta), rel=1e-9)


def test_lost_reference_gives_no_error_and_early():
    plant, words, _ = locked_plant(0.0)
    plant.reference.lost = True
    decision, error = plant.step(words, words, 12)
    assert decision == 1 and math.isnan(error)


def test_hold_stops_the_ring():
    plant, words, _ = locked_plant(0.0)
    held = Controls(BAND, FINE, 3, hold=True)
    plant.step(held, held, 12)
    assert plant.div_edges == []


def test_ring_period_at_a_fixed_word():
    plant, words, rate = locked_plant(0.0)
    for _ in range(4):
        plant.step(words, words, 12, pfd_en=False)
        assert plant.shortest == pytest.approx(1 / rate, rel=1e-9)
        assert plant.shortest_new == pytest.approx(1 / rate, rel=1e-9)


def test_ring_period_inside_a_long_up_pulse():
    plant, words, rate = locked_plant(4e-9)
    plant.step(words, words, 12)
    fast = plant.oscillator.rate(BAND, FINE, 3, 1)
    assert fast > 1.1 * rate
    assert plant.shortest == pytest.approx(1 / fast, rel=1e-9)


def test_ring_period_shortened_by_a_short_up_pulse():
    # the pulse lies inside the cycle that ends at the divider edge
    late = 200e-12
    plant, words, rate = locked_plant(late)
    fast = plant.oscillator.rate(BAND, FINE, 3, 1)
    plant.step(words, words, 12)
    assert plant.shortest == pytest.approx(1 / rate - late * (1 - rate / fast), rel=1e-9)


@pytest.mark.parametrize("slow_first", [True, False])
def test_only_cycles_on_the_new_word_count_as_new(slow_first):
    slow, fast = Controls(BAND, FINE - 200, 3), Controls(BAND, FINE + 200, 3)
    plant, _, _ = locked_plant(0.0)
    oscillator = plant.oscillator
    slow_rate = oscillator.rate(BAND, FINE - 200, 3, 0)
    fast_rate = oscillator.rate(BAND, FINE + 200, 3, 0)
    before, after = (slow, fast) if slow_first else (fast, slow)
    plant.step(before, after, 12, pfd_en=False)
    assert plant.shortest == pytest.approx(1 / fast_rate, rel=1e-9)
    new_rate = fast_rate if slow_first else slow_rate
    assert plant.shortest_new == pytest.approx(1 / new_rate, rel=1e-9)


def test_measured_transfer_shortens_the_cycle_it_moves():
    gain = 0.3
    params = synthetic_params.params(gout=0.0, offset=0.0, metastable=0.0)
    params["transfer"] = {"error": [-1e-9, 0.0, 1e-9], "shift": [-gain * 1e-9, 0.0, gain * 1e-9],
                          "prop_sel": 3}
    rate = Oscillator(params).rate(BAND, FINE, 3, 0)
    plant = Plant(params, Reference(rate / 12), seed=1)
    words = Controls(BAND, FINE, 3)
    late = 50e-12
    plant.start_in_lock(words, 12, late)
    plant.step(words, words, 12)
    assert plant.shortest == pytest.approx(1 / rate - late * gain / (1 + gain), rel=1e-6)


def test_held_ring_has_no_period():
    plant, words, _ = locked_plant(0.0)
    held = Controls(BAND, FINE, 3, hold=True)
    plant.step(held, held, 12)
    assert plant.shortest == math.inf and plant.shortest_new == math.inf
