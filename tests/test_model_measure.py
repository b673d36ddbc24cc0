import math

import numpy as np
import pytest

from model import measure

PERIOD = 20e-9


def second_order(frequency, natural=1.2e6, damping=0.7):
    """Jitter transfer (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    s = 2j * math.pi * np.asarray(frequency)
    wn = 2 * math.pi * natural
    return (2 * damping * wn * s + wn ** 2) / (s ** 2 + 2 * damping * wn * s + wn ** 2)


def half_power(natural=1.2e6, damping=0.7):
    low, high = 1e4, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(second_order(middle, natural, damping)) ** 2 > 0.5:
            low = middle
        else:
            high = middle
    return low


def test_tone_amplitude_and_phase():
    k = np.arange(4000)
    values = 3e-12 * np.cos(2 * math.pi * k / 400 + 0.5)
    amplitude = measure.tone(values, 400)
    assert abs(amplitude) == pytest.approx(3e-12, rel=1e-9)
    assert np.angle(amplitude) == pytest.approx(0.5, abs=1e-9)


def test_tone_needs_a_whole_period_and_samples():
    with pytest.raises(measure.MeasureError):
        measure.tone(np.zeros(300), 400)
    with pytest.raises(measure.MeasureError):
        measure.tone([], 400)
    with pytest.raises(measure.MeasureError):
        measure.tone([1.0, math.nan, 2.0, 3.0], 2)


@pytest.mark.parametrize("gain", [0.5 * np.exp(-0.7j), 1.4 * np.exp(0.3j), -0.8 + 0j])
def test_jitter_transfer_recovers_a_known_gain(gain):
    cycles_per_period = 250.0
    k = np.arange(10000)
    phase = 2 * math.pi * k / cycles_per_period
    modulation = 1e-12 * np.sin(phase)
    output = 1e-12 * abs(gain) * np.sin(phase + np.angle(gain))
    errors = output - modulation
    measured = measure.jitter_transfer(errors, modulation, cycles_per_period)
    assert measured == pytest.approx(gain, rel=1e-9)


def test_detector_noise_joins_the_stimulus():
    rng = np.random.default_rng(3)
    cycles_per_period = 200.0
    k = np.arange(8000)
    modulation = 1e-12 * np.sin(2 * math.pi * k / cycles_per_period)
    noise = rng.normal(0, 3.5e-12, len(k))
    seen = modulation + noise
    output = 0.6 * seen
    errors = output - modulation
    with_noise = measure.jitter_transfer(errors, modulation, cycles_per_period, noise)
    assert with_noise == pytest.approx(0.6, rel=1e-9)
    without = measure.jitter_transfer(errors, modulation, cycles_per_period)
    assert abs(without - 0.6) > 0.01


def test_jitter_transfer_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.jitter_transfer(np.zeros(1000), np.zeros(1000), 100.0)
    with pytest.raises(measure.MeasureError):
        measure.jitter_transfer(np.zeros(1000), np.ones(999), 100.0)


@pytest.mark.parametrize("damping", [0.5, 0.7, 1.5])
def test_bandwidth_and_peaking_of_a_known_loop(damping):
    frequencies = np.geomspace(0.05e6, 10e6, 40)
    gains = 20 * np.log10(abs(second_order(frequencies, damping=damping)))
    bandwidth, peaking = measure.bandwidth_and_peaking(frequencies, gains)
    assert bandwidth == pytest.approx(half_power(damping=damping), rel=0.01)
    fine = np.geomspace(0.05e6, 10e6, 20000)
    true_peak = 20 * np.log10(abs(second_order(fine, damping=damping)).max())
    assert peaking == pytest.approx(true_peak, abs=0.05)


def test_sweep_order_does_not_matter():
    frequencies = np.geomspace(0.1e6, 8e6, 15)
    gains = 20 * np.log10(abs(second_order(frequencies)))
    forward = measure.bandwidth_and_peaking(frequencies, gains)
    backward = measure.bandwidth_and_peaking(frequencies[::-1], gains[::-1])
    shuffled = np.random.default_rng(5).permutation(len(frequencies))
    mixed = measure.bandwidth_and_peaking(frequencies[shuffled], gains[shuffled])
    assert forward == backward == mixed


def test_bandwidth_scales_with_the_loop():
    frequencies = np.geomspace(0.05e6, 20e6, 60)
    single = measure.bandwidth_and_peaking(frequencies, 20 * np.log10(abs(
        second_order(frequencies, natural=1e6))))[0]
    double = measure.bandwidth_and_peaking(frequencies, 20 * np.log10(abs(
        second_order(frequencies, natural=2e6))))[0]
    assert double / single == pytest.approx(2.0, rel=0.01)


def test_peaking_is_zero_without_gain_above_unity():
    frequencies = [0.1e6, 1e6, 2e6, 4e6]
    assert measure.bandwidth_and_peaking(frequencies, [-0.1, -1.0, -3.5, -8.0]) == (
        pytest.approx(math.exp(math.log(1e6) + (measure.HALF_POWER_DB + 1.0) / (-2.5)
                               * math.log(2))), 0.0)


@pytest.mark.parametrize("frequencies, gains", [
    ([0.1e6, 1e6, 2e6], [0.0, -1.0, -2.0]),
    ([0.1e6, 1e6, 2e6], [-4.0, -6.0, -9.0]),
    ([0.1e6, 1e6, 2e6], [0.0, math.nan, -9.0]),
    ([0.1e6, 1e6], [0.0, -1.0, -5.0]),
    ([0.0, 1e6, 2e6], [0.0, -1.0, -5.0]),
    ([], []),
])
def test_sweeps_that_cannot_give_a_bandwidth_raise(frequencies, gains):
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_and_peaking(frequencies, gains)


def test_largest_error_after_a_step():
    errors = np.array([2e-9, -1.5e-9, 0.3e-9, -0.6e-9, 0.2e-9, 0.1e-9])
    assert measure.largest_error_after(errors, 2, PERIOD) == pytest.approx(0.6e-9)
    assert measure.largest_error_after(-errors, 2, PERIOD) == pytest.approx(0.6e-9)
    assert measure.largest_error_after(errors, 0, PERIOD) == pytest.approx(2e-9)
    assert measure.largest_error_after(errors[::-1], 0, PERIOD) == pytest.approx(2e-9)


def test_unpaired_edge_counts_as_half_a_period():
    errors = np.array([0.1e-9, math.nan, 0.2e-9])
    assert measure.largest_error_after(errors, 0, PERIOD) == pytest.approx(PERIOD / 2)


def test_window_outside_the_record_raises():
    with pytest.raises(measure.MeasureError):
        measure.largest_error_after(np.zeros(10), 10, PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.largest_error_after([], 0, PERIOD)


TARGET_600 = 1 / 600e6


def test_short_period_of_known_periods():
    periods = [1.70e-9, 1.60e-9, math.inf, 1.65e-9]
    assert measure.short_period_pct(periods, TARGET_600) == pytest.approx(4.0, rel=1e-9)
    assert measure.short_period_pct([1.75e-9], TARGET_600) == pytest.approx(-5.0, rel=1e-9)


def test_short_period_picks_the_shortest_in_either_order():
    periods = [1.66e-9, 1.58e-9, 1.64e-9, 1.61e-9]
    forward = measure.short_period_pct(periods, TARGET_600)
    assert forward == pytest.approx(100 * (1 - 1.58e-9 * 600e6), rel=1e-9)
    assert measure.short_period_pct(periods[::-1], TARGET_600) == forward


def test_short_period_tells_a_factor_of_two():
    # the old N's period against the new target after a 12 to 6 step
    assert measure.short_period_pct([1 / 600e6], 1 / 300e6) == pytest.approx(50.0, rel=1e-9)
    assert measure.short_period_pct([1 / 300e6], 1 / 600e6) == pytest.approx(-100.0, rel=1e-9)


@pytest.mark.parametrize("periods, target", [
    ([], TARGET_600),
    ([math.inf, math.inf], TARGET_600),
    ([1.6e-9, math.nan], TARGET_600),
    ([1.6e-9, 0.0], TARGET_600),
    ([1.6e-9, -1e-9], TARGET_600),
    ([1.6e-9], 0.0),
    ([1.6e-9], math.nan),
    (["garbled"], TARGET_600),
    ([[1.6e-9, 1.7e-9]], TARGET_600),
    ([1.6e-9], None),
])
def test_short_period_rejects_bad_input(periods, target):
    with pytest.raises(measure.MeasureError):
        measure.short_period_pct(periods, target)


def test_worst_short_period_in_either_order():
    steps = [{"short_period_pct": 2.5}, {"short_period_pct": 9.75}, {"short_period_pct": -3.0}]
    assert measure.worst_short_period(steps) == 9.75
    assert measure.worst_short_period(steps[::-1]) == 9.75


@pytest.mark.parametrize("steps", [
    [],
    [{"short_period_pct": 1.0}, {}],
    [{"short_period_pct": math.nan}],
    [{"short_period_pct": "4.0"}],
    [{"short_period_pct": None}],
])
def test_worst_short_period_rejects_missing_steps(steps):
    with pytest.raises(measure.MeasureError):
        measure.worst_short_period(steps)
