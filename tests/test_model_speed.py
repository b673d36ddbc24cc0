import numpy as np
import pytest

from model.harness import LoopHarness
from model.plant import Transfer
from model.reference import NOISE_BLOCK, Reference

BENT = {"error": [-200e-12, -100e-12, -50e-12, 0.0, 50e-12, 100e-12, 130e-12, 160e-12,
                  250e-12, 400e-12],
        "shift": [-46e-12, -21e-12, -8.5e-12, 4e-12, 16.5e-12, 29e-12, 49.5e-12, 60e-12,
                  91.5e-12, 144e-12],
        "prop_sel": 3}


def plain_width(transfer, unperturbed):
    """The bisection of w + shift(w) - shift(0) = unperturbed, all 60 halvings taken."""
    if unperturbed <= 0.0:
        return 0.0
    low, high = 0.0, unperturbed
    for _ in range(64):
        if high + transfer(high) - transfer.zero >= unperturbed:
            break
        high *= 2
    for _ in range(60):
        middle = 0.5 * (low + high)
        if middle + transfer(middle) - transfer.zero < unperturbed:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


@pytest.mark.parametrize("scale", [1.0, 0.6, 2.5])
def test_width_equals_the_full_bisection_to_the_bit(scale):
    transfer = Transfer(BENT, scale)
    pulses = np.concatenate([np.linspace(1e-15, 1.5e-9, 400), [5e-324, 3e-8]])
    for unperturbed in pulses:
        assert transfer.width(float(unperturbed)) == plain_width(transfer, float(unperturbed))


@pytest.mark.parametrize("gain", [0.25, 0.5])
def test_width_of_a_linear_transfer(gain):
    table = {"error": [-1e-9, 0.0, 1e-9], "shift": [-gain * 1e-9, 0.0, gain * 1e-9],
             "prop_sel": 3}
    transfer = Transfer(table)
    for unperturbed in (20e-12, 300e-12, 2e-9):
        assert transfer.width(unperturbed) == pytest.approx(unperturbed / (1 + gain), rel=1e-9)
    assert transfer.width(-5e-12) == 0.0


def test_detector_noise_is_plain_floats_in_the_generator_order():
    rms = 3.5e-12
    reference = Reference(noise_rms=rms, seed=4)
    drawn = np.random.default_rng(4).normal(0.0, rms, 2 * NOISE_BLOCK)
    noise = []
    for _ in range(2 * NOISE_BLOCK):
        _, base, clean, seen = reference.advance()
        assert type(seen) is float
        noise.append(seen - clean)
    assert np.allclose(noise, drawn, rtol=0, atol=1e-18)
    assert np.std(noise) == pytest.approx(rms, rel=0.05)


def test_noiseless_reference_edges_lie_on_the_period():
    reference = Reference()
    edges = [reference.advance() for _ in range(3)]
    assert [edge[0] for edge in edges] == [0, 1, 2]
    assert edges[2][3] - edges[1][3] == pytest.approx(20e-9, rel=1e-12)


def test_timers_are_kept_by_length():
    harness = object.__new__(LoopHarness)
    harness._timers = {}
    first = harness._timer(10000)
    assert harness._timer(10000) is first
    other = harness._timer(9999)
    assert other is not first
    assert (first._sim_steps, other._sim_steps) == (10000, 9999)
