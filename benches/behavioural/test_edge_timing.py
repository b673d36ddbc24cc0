import numpy as np
import pytest

from benches.behavioural import edge_timing

PERIOD = 20e-9


def clock(delay, cycles=10, step=5e-12, edge=100e-12, high=1.2):
    time = np.arange(0, cycles * PERIOD, step)
    local = np.mod(time - delay, PERIOD)
    values = np.clip(local / edge, 0, 1) * high
    values[local > PERIOD / 2] = 0
    return time, values


def test_crossings_of_a_known_clock():
    time, values = clock(3e-9)
    edges = edge_timing.rising_crossings(time, values, 0.6)
    assert np.allclose(edges, 3e-9 + 50e-12 + PERIOD * np.arange(len(edges)), atol=1e-14)


def test_integer_crossings_of_a_ramp():
    time = np.linspace(0, 100e-9, 10001)
    phase = 0.3 + 50e6 * time
    edges = edge_timing.integer_crossings(time, phase)
    assert np.allclose(edges, (np.arange(1, 6) - 0.3) / 50e6, atol=1e-15)


@pytest.mark.parametrize("delay", [37e-12, -37e-12, 2e-9, -2e-9])
def test_phase_error_sign_and_size(delay):
    reference = 10e-9 + PERIOD * np.arange(8)
    divider = reference + delay
    errors = edge_timing.phase_errors(reference, divider, PERIOD)
    assert np.allclose(errors, delay, atol=1e-15)
    swapped = edge_timing.phase_errors(divider, reference, PERIOD)
    assert np.allclose(swapped, -delay, atol=1e-15)


def test_missing_divider_edge_is_nan():
    reference = PERIOD * np.arange(6)
    divider = np.delete(reference, 3) + 1e-10
    errors = edge_timing.phase_errors(reference, divider, PERIOD)
    assert np.isnan(errors[3]) and np.all(np.isfinite(np.delete(errors, 3)))


def test_settling_time_picks_the_last_excursion():
    edges = np.arange(6) * 1.0
    assert edge_timing.settling_time(edges, [5, 1, 4, 1, 1, 1], 2) == 3.0
    assert edge_timing.settling_time(edges, [1, 4, 1, 5, 1, 1], 2) == 4.0
    assert edge_timing.settling_time(edges, [1, 1, 1, 1, 1, 3], 2) is None
    assert edge_timing.settling_time(edges, [1, 1, 1, 1, 1, np.nan], 2) is None
    assert edge_timing.settling_time(edges, [-1, -1, 1, 1, 1, 1], 2) == 0.0


@pytest.mark.parametrize("time, values", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 2.0]),
    ([0.0, 1.0], [0.0, np.nan]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_garbled_waveform_fails(time, values):
    with pytest.raises(edge_timing.MeasureError):
        edge_timing.rising_crossings(time, values, 0.5)


def test_phase_jump_fails():
    with pytest.raises(edge_timing.MeasureError):
        edge_timing.integer_crossings([0.0, 1.0], [0.2, 2.5])


def test_no_errors_to_judge_fails():
    with pytest.raises(edge_timing.MeasureError):
        edge_timing.settling_time([], [], 1.0)
