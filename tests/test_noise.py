import math

import numpy as np
import pytest

from model import noise

PERIOD = 1 / 600e6


def oscillator(kicks, shift_of, cycles=120, drift=0.0, nodes=(0.0,), jitter=0.0, seed=1):
    """Rising edges of nodes with fixed phase offsets, stepped by shift_of(phase) at each kick."""
    rng = np.random.default_rng(seed)
    lists = []
    for offset in nodes:
        times, phase_turns = [], 0.0
        for n in range(cycles):
            ideal = (n + offset) * PERIOD + drift * n * n * PERIOD
            # total advance (turns) of every kick before this edge
            advance = sum(shift_of(((k / PERIOD) % 1.0)) / (2 * math.pi)
                          for k in kicks if k < ideal - 0.02 * PERIOD)
            times.append(ideal - advance * PERIOD + jitter * rng.standard_normal())
        lists.append(np.array(times))
    return lists


def sensitivity(phase):
    return 0.02 * math.sin(2 * math.pi * phase) + 0.004


def test_kick_shifts_recovers_a_known_isf():
    kicks = [(8 + 6 * j + (j * 0.618) % 1.0) * PERIOD for j in range(12)]
    edges = oscillator(kicks, sensitivity, nodes=(0.0, 0.33, 0.5, 0.83))
    shifts, phases, period = noise.kick_shifts(edges, kicks, PERIOD, skip=2, width=10e-12)
    nominal = np.array([(k / PERIOD) % 1.0 for k in kicks])
    expected = np.array([sensitivity(p) for p in nominal])
    # each kick sees the grid moved on by the kicks before it
    moved = nominal + np.concatenate([[0.0], np.cumsum(expected)[:-1]]) / (2 * math.pi)
    assert np.allclose(np.angle(np.exp(2j * np.pi * (phases - moved))), 0.0, atol=1e-3)
    assert np.allclose(shifts, expected, atol=2e-4)
    assert period == pytest.approx(PERIOD, rel=1e-4)


def test_kick_shifts_sign_is_an_advance_and_survives_drift():
    kicks = [(8 + 6 * j + 0.25) * PERIOD for j in range(4)]
    edges = oscillator(kicks, lambda p: 0.01, drift=2e-7)
    shifts, _, _ = noise.kick_shifts(edges, kicks, PERIOD, skip=2)
    assert np.allclose(shifts, 0.01, atol=5e-4)
    late = oscillator(kicks, lambda p: -0.01, drift=2e-7)
    shifts, _, _ = noise.kick_shifts(late, kicks, PERIOD, skip=2)
    assert np.allclose(shifts, -0.01, atol=5e-4)


def test_kick_shifts_node_offset_near_half_a_cycle():
    kicks = [(8 + 6 * j + 0.1) * PERIOD for j in range(3)]
    edges = oscillator(kicks, lambda p: 0.02, nodes=(0.0, 0.4999, -0.4999))
    shifts, _, _ = noise.kick_shifts(edges, kicks, PERIOD, skip=2)
    assert np.allclose(shifts, 0.02, atol=5e-4)


def test_kick_shifts_fail_on_short_or_garbled_input():
    kicks = [(8 + 6 * j) * PERIOD for j in range(3)]
    edges = oscillator(kicks, lambda p: 0.01)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(edges, [kicks[0], kicks[0] + 2 * PERIOD], PERIOD, skip=2)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts([edges[0][:2]], kicks, PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts([np.append(edges[0], np.nan)], kicks, PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(edges, kicks[::-1], PERIOD)


def test_cycle_weights_are_periodic_trapezoid():
    weights = noise.cycle_weights([0.5, 0.0, 0.25])
    assert weights == pytest.approx([0.375, 0.375, 0.25])
    with pytest.raises(noise.NoiseError):
        noise.cycle_weights([0.1, 0.1, 0.3])
    with pytest.raises(noise.NoiseError):
        noise.cycle_weights([0.1, 1.2])


def test_ring_phase_noise_white_and_flicker():
    phases = np.arange(8) / 8
    isf = 1e13 * np.sin(2 * np.pi * phases) + 2e12
    weights = noise.cycle_weights(phases)
    f = np.array([1e5, 1e6])
    white = np.full(8, 4e-24)
    flicker = np.outer(np.full(8, 1.0), 1e-19 / f)
    result = noise.ring_phase_noise(f, isf, weights, white, flicker, 6)
    isf_rms2 = 0.5e26 + 4e24
    expected = 6 * (isf_rms2 * 4e-24 + (2e12) ** 2 * 1e-19 / f) / (2 * np.pi * f) ** 2
    assert result == pytest.approx(expected, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.ring_phase_noise(f, isf, weights, white, flicker[:, :1], 6)


def test_rms_jitter_of_a_known_spectrum():
    f = noise.band_grid((1e4, 1e8), 2000)
    level = 1e-12
    psd = np.full(f.size, level)
    expected = math.sqrt(level * (25e6 - 10e3)) / (2 * math.pi * 600e6)
    assert noise.rms_jitter(f, psd, 600e6) == pytest.approx(expected, rel=1e-4)
    slope = 1e-3 / f ** 2
    expected = math.sqrt(1e-3 * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * 600e6)
    assert noise.rms_jitter(f, slope, 600e6) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(f[f > 2e4], psd[f > 2e4], 600e6)
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(f, -psd, 600e6)


def test_total_is_rms_sum():
    assert noise.total([3.0, 4.0]) == pytest.approx(5.0)
    with pytest.raises(noise.NoiseError):
        noise.total([])
    with pytest.raises(noise.NoiseError):
        noise.total([1.0, float("nan")])


def test_fit_loop_recovers_a_sampled_loop():
    loop = {"p": 0.18, "i": 0.003, "delays": [0.5, 1.5], "period": 20e-9}
    tones = np.geomspace(0.1e6, 6.5e6, 15)
    h = noise.closed_loop(tones, loop)
    fitted, misfit = noise.fit_loop(tones, 20 * np.log10(np.abs(h)), np.degrees(np.angle(h)), 20e-9)
    # a whole period more on the integral path is the same loop with I taken from P
    grid = noise.band_grid()
    assert noise.closed_loop(grid, fitted) == pytest.approx(noise.closed_loop(grid, loop), rel=1e-6)
    assert fitted["i"] == pytest.approx(0.003, rel=1e-4)
    assert misfit < 1e-3
    shaped = noise.error_transfer([1e3, 24e6], fitted)
    assert shaped[0] < 1e-6 and shaped[1] > 0.5
    assert noise.bandwidth(fitted) == pytest.approx(noise.bandwidth(loop), rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.fit_loop(tones, 20 * np.log10(np.abs(h)), np.degrees(np.angle(h)), 100e-9)
    with pytest.raises(noise.NoiseError):
        noise.fit_loop(tones[:2], [0.0, -1.0], [0.0, -10.0], 20e-9)


def test_sequence_psd_of_white_steps():
    rng = np.random.default_rng(3)
    period = 20e-9
    values = rng.standard_normal(1 << 16)
    f = np.geomspace(1e6, 10e6, 60)
    psd = noise.sequence_psd(values, period, f)
    expected = 2 * period * np.sinc(f * period) ** 2
    assert np.mean(psd / expected) == pytest.approx(1.0, rel=0.05)
    with pytest.raises(noise.NoiseError):
        noise.sequence_psd(values[:100], period, f)
    with pytest.raises(noise.NoiseError):
        noise.sequence_psd(values, period, [30e6])
    with pytest.raises(noise.NoiseError):
        noise.sequence_psd(values, period, [1e6, float('nan')])


def test_random_walk_psd_low_frequency():
    period = 20e-9
    f = np.array([1e4])
    expected = 2 * period * 0.5 / (2 * math.pi * f * period) ** 2
    assert noise.random_walk_psd(0.5, period, f) == pytest.approx(expected, rel=1e-3)


def test_bang_bang_quantisation_of_a_gaussian_input():
    rng = np.random.default_rng(5)
    sigma = 3.5e-12
    inputs = sigma * rng.standard_normal(200000)
    early = (inputs < 0).astype(int)
    gain, rest = noise.bang_bang_quantisation(early, inputs)
    assert gain == pytest.approx(math.sqrt(2 / math.pi) / sigma, rel=0.02)
    assert rest == pytest.approx(1 - 2 / math.pi, rel=0.03)
    with pytest.raises(noise.NoiseError):
        noise.bang_bang_quantisation(1 - early, inputs)
    with pytest.raises(noise.NoiseError):
        noise.bang_bang_quantisation(np.ones_like(early), inputs)
    with pytest.raises(noise.NoiseError):
        noise.bang_bang_quantisation(early[:10], inputs[:10])


RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_n.xdac.xbu0.nsg13_lv_pmos\tvoltage-density
\t3\tonoise_n.xdac.xbu0.nsg13_lv_pmos_flicker\tvoltage-density
\t4\tonoise_r.xbias.xr.nr1_body 1/f noise\tvoltage-density
\t5\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e3
\t1.0
\t3.0e-12
\t2.0e-12
\t1.0e-12
\t3.0e-12
 1\t1.0e6
\t1.0
\t1.0e-12
\t0.5e-12
\t0.0
\t1.0e-12
"""


def test_read_noise_raw_and_device_groups(tmp_path):
    path = tmp_path / "n.raw"
    path.write_text(RAW)
    f, vectors = noise.read_noise_raw(path)
    assert list(f) == [1e3, 1e6]
    spectra = noise.device_spectra(vectors)
    assert set(spectra) == {"xdac.xbu0", "xbias.xr"}
    assert spectra["xdac.xbu0"] == pytest.approx([9e-24, 1e-24])
    groups = noise.group_spectra(spectra, [("bias", "xbias."), ("dac", "xdac.")])
    assert groups["dac"] == pytest.approx([9e-24, 1e-24])
    with pytest.raises(noise.NoiseError):
        noise.group_spectra(spectra, [("dac", "xdac.")])


def test_read_noise_raw_fails_on_missing_or_garbled(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_noise_raw(tmp_path / "none.raw")
    path = tmp_path / "short.raw"
    path.write_text(RAW.rsplit("\n", 4)[0])
    with pytest.raises(noise.NoiseError):
        noise.read_noise_raw(path)
    path.write_text(RAW.replace("onoise_spectrum", "vout"))
    with pytest.raises(noise.NoiseError):
        noise.read_noise_raw(path)


def test_split_flicker():
    f = np.array([1e3, 1e5, 1e7])
    white, rest = noise.split_flicker(f, [1e-20, 1e-22, 2e-24])
    assert white == 2e-24
    assert rest == pytest.approx([1e-20 - 2e-24, 1e-22 - 2e-24, 0.0])
    with pytest.raises(noise.NoiseError):
        noise.split_flicker(f[::-1], [1e-20, 1e-22, 2e-24])


from model import jitter
from tests.cases import synthetic_params


def test_operating_point_of_a_power_law_ring():
    point = jitter.operating_point(synthetic_params.params())
    assert point["i"] == pytest.approx(synthetic_params.I_TOP, rel=2e-3)
    assert point["kappa"] == pytest.approx(synthetic_params.KAPPA, rel=0.02)
    assert point["k_i"] == pytest.approx(0.8 * 600e6 / synthetic_params.I_TOP, rel=0.02)
    dac = synthetic_params.dac_curve(27.0)
    given = (dac["i_base"] + point["band"] * dac["i_band"] + point["fine"] * dac["i_lsb"]
             - dac["gout"] * (point["v"] - dac["v_at"]))
    assert given == pytest.approx(point["i"], abs=dac["i_lsb"])
    with pytest.raises(jitter.JitterError):
        jitter.operating_point(synthetic_params.params(), frequency=2e9)


def lock_record(cycles=1 << 15, seed=2):
    """A first-order delta-sigma on a slowly wandering word, and decisions on Gaussian errors."""
    rng = np.random.default_rng(seed)
    accumulator = 400 * 4096 + np.cumsum(rng.choice([-64, 64], cycles))
    fine, residue = [], 0
    for value in accumulator:
        total = residue + (value % 4096)
        fine.append(value // 4096 + total // 4096)
        residue = total % 4096
    errors = 3e-12 * rng.standard_normal(cycles)
    return {"fine": fine, "accumulator": list(accumulator), "band": [5] * cycles,
            "acquire": [0] * cycles, "errors": list(errors), "noise": [0.0] * cycles,
            "early": list((errors < 0).astype(int)), "k_track": 64, "ratio": 12}


def test_model_spectra_from_a_lock_record():
    point = {"k_i": 2e11, "i_lsb": 0.2e-6}
    grid = noise.band_grid()
    spectra, detail = jitter.model_spectra(lock_record(), point, grid)
    assert detail["bb_rest"] == pytest.approx(1 - 2 / math.pi, rel=0.05)
    assert detail["bb_gain"] == pytest.approx(math.sqrt(2 / math.pi) / 3e-12, rel=0.05)
    # first-order shaping: the delta-sigma error rises with frequency
    assert spectra["dsm"][-1] * grid[-1] ** 2 > 100 * spectra["dsm"][0] * grid[0] ** 2
    step = (64 / 4096) ** 2 * (1 - 2 / math.pi)
    expected = (2e11 / grid[0]) ** 2 * noise.random_walk_psd(step, 20e-9, grid[:1]) * 0.2e-6 ** 2
    assert spectra["bb"][0] == pytest.approx(expected[0], rel=0.06)


def test_model_spectra_refuses_a_bad_record():
    point = {"k_i": 2e11, "i_lsb": 0.2e-6}
    grid = noise.band_grid()
    for change in ({"ratio": 6}, {"band": [5, 6] * (1 << 14)}, {"acquire": [1] * (1 << 15)},
                   {"fine": [0] * (1 << 15)}):
        record = dict(lock_record(), **change)
        with pytest.raises(jitter.JitterError):
            jitter.model_spectra(record, point, grid)
