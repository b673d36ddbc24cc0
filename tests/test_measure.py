import math
import struct

import numpy as np
import pytest

from benches import measure, plots, sim

PS = 1e-12
NS = 1e-9
F_REF = 50e6
F_OUT = 600e6


def pm_edges(f_carrier, tones, count, start=0.0):
    """Rising edges of a carrier whose phase is sum(beta * sin(2 pi f t + phase))."""
    index = np.arange(count, dtype=float)
    times = start + index / f_carrier
    for _ in range(60):
        phase = sum(beta * np.sin(2 * np.pi * f * times + offset) for beta, f, offset in tones)
        times = start + (index - phase / (2 * np.pi)) / f_carrier
    return times


def ring_edges(period, offsets, cycles):
    return [np.arange(cycles) * period + offset * period for offset in offsets]


def lock_edges(errors, out_f=F_OUT):
    ref = np.arange(len(errors)) / F_REF + 10 * NS
    div = ref + np.asarray(errors)
    out = np.arange(int(len(errors) * out_f / F_REF)) / out_f + 10 * NS
    return ref, div, out


# crossings

def sawtooth():
    t = np.array([0.0, 0.4, 0.8, 0.9, 1.0, 1.4, 1.8, 1.9, 2.0]) * NS
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0, 0.5, 1.0, 0.5, 0.0])
    return t, v


def test_crossings_rise_and_fall_on_asymmetric_wave():
    t, v = sawtooth()
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.2 * NS, 1.2 * NS])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([0.95 * NS, 1.95 * NS])
    assert measure.crossings(t, v, 0.25, "both") == pytest.approx(
        [0.2 * NS, 0.95 * NS, 1.2 * NS, 1.95 * NS])


def test_crossings_default_is_rise():
    t, v = sawtooth()
    assert measure.crossings(t, v, 0.75) == pytest.approx([0.6 * NS, 1.6 * NS])


def test_crossings_sample_on_level_counts_once():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([1.0])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([3.0])


def test_crossings_of_sine_are_interpolated():
    t = np.linspace(0.0, 10 * NS, 2001)
    v = 0.6 + 0.6 * np.sin(2 * np.pi * 300e6 * t)
    rise = measure.crossings(t, v, 0.6, "rise")
    assert rise == pytest.approx(np.arange(1, 3) / 300e6, abs=0.1 * PS)
    assert measure.crossings(t, v, 0.6, "fall") == pytest.approx(
        (np.arange(3) + 0.5) / 300e6, abs=0.1 * PS)


def test_crossings_none_is_empty():
    assert measure.crossings([0.0, 1.0, 2.0], [0.0, 0.1, 0.2], 0.5).size == 0


@pytest.mark.parametrize("t, v, level, edge", [
    ([], [], 0.5, "rise"),
    ([0.0], [1.0], 0.5, "rise"),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 0.5, "rise"),
    ([0.0, math.nan, 2.0], [0.0, 1.0, 0.0], 0.5, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], math.nan, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, "up"),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]], 0.5, "rise"),
    (["a", "b"], [0.0, 1.0], 0.5, "rise"),
])
def test_crossings_rejects_bad_input(t, v, level, edge):
    with pytest.raises(ValueError):
        measure.crossings(t, v, level, edge)


# frequency

def test_frequency_of_edges():
    edges = 3 * NS + np.arange(40) / F_OUT
    assert measure.frequency(edges) == pytest.approx(F_OUT, rel=1e-12)
    assert measure.frequency(edges[::2]) == pytest.approx(F_OUT / 2, rel=1e-12)


@pytest.mark.parametrize("edges", [
    [], [1.0], [1.0, 2.0], [1.0, 2.0, math.nan], [1.0, 3.0, 2.0], [1.0, 2.0, 2.0],
    [math.inf, 1.0, 2.0],
])
def test_frequency_rejects_bad_edges(edges):
    with pytest.raises(ValueError):
        measure.frequency(edges)


# phase errors

def test_phase_error_div_late_is_positive():
    ref = np.arange(10) / F_REF
    assert measure.phase_errors(ref, ref + 300 * PS) == pytest.approx(
        np.full(10, 300 * PS), abs=1e-3 * PS)
    assert measure.phase_errors(ref, ref - 300 * PS) == pytest.approx(
        np.full(10, -300 * PS), abs=1e-3 * PS)


def test_phase_error_pairs_nearest_edge():
    ref = np.arange(6) / F_REF
    div = np.sort(np.concatenate([ref[:3] + 2 * NS, ref[3:] - 5 * NS]))
    error = measure.phase_errors(ref, div)
    assert error == pytest.approx([2 * NS] * 3 + [-5 * NS] * 3, abs=1e-3 * PS)


def test_phase_error_missing_pair_is_nan():
    ref = np.arange(8) / F_REF
    div = np.delete(ref + 1 * NS, 4)
    error = measure.phase_errors(ref, div)
    assert np.isnan(error[4])
    assert np.count_nonzero(np.isnan(error)) == 1
    assert error[[0, 3, 5, 7]] == pytest.approx([1 * NS] * 4, abs=1e-3 * PS)


def test_phase_error_beyond_half_period_is_nan():
    ref = np.arange(4) / F_REF
    error = measure.phase_errors(ref, np.array([ref[0] + 10 * NS, ref[2] + 9 * NS]))
    assert np.isnan(error[0]) and np.isnan(error[1]) and np.isnan(error[3])
    assert error[2] == pytest.approx(9 * NS)


@pytest.mark.parametrize("ref, div", [
    ([], [0.0]), ([0.0], [0.0]), ([0.0, 20e-9], []), ([0.0, math.nan], [0.0]),
    ([0.0, 20e-9], [0.0, math.nan]), ([20e-9, 0.0], [0.0]),
])
def test_phase_error_rejects_bad_input(ref, div):
    with pytest.raises(ValueError):
        measure.phase_errors(ref, div)


# lock verdict

def verdict(ref, div, out, window=(0.0, 1.0), bound=400 * PS, cycles=10, tol=1e-3, f=F_OUT):
    return measure.lock_verdict(ref, div, out, f, window, bound, cycles, tol)


def test_lock_with_known_offset():
    ref, div, out = lock_edges(np.full(40, 120 * PS))
    result = verdict(ref, div, out)
    assert result["locked"] == 1
    assert result["static_phase_error"] == pytest.approx(120 * PS, abs=1e-3 * PS)
    assert result["max_abs_error"] == pytest.approx(120 * PS, abs=1e-3 * PS)
    assert result["f_mean"] == pytest.approx(F_OUT, rel=1e-9)
    assert result["cycles_in_bound"] == 40


def test_lock_static_error_is_signed_mean():
    errors = np.tile([-150 * PS, -50 * PS], 20)
    result = verdict(*lock_edges(errors))
    assert result["static_phase_error"] == pytest.approx(-100 * PS, abs=1e-3 * PS)
    assert result["max_abs_error"] == pytest.approx(150 * PS, abs=1e-3 * PS)
    assert result["locked"] == 1


@pytest.mark.parametrize("worst", [-350 * PS, 350 * PS])
@pytest.mark.parametrize("place", [30, 39])
def test_lock_largest_error_either_sign_and_place(worst, place):
    errors = np.full(40, 20 * PS)
    errors[place] = worst
    errors[35] = -np.sign(worst) * 200 * PS
    result = verdict(*lock_edges(errors))
    assert result["max_abs_error"] == pytest.approx(350 * PS, abs=1e-3 * PS)
    assert result["locked"] == 1


@pytest.mark.parametrize("worst", [-450 * PS, 450 * PS])
def test_lock_fails_on_one_cycle_out_of_bound(worst):
    errors = np.full(40, 20 * PS)
    errors[33] = worst
    result = verdict(*lock_edges(errors))
    assert result["locked"] == 0
    assert result["cycles_in_bound"] == 6
    assert result["max_abs_error"] == pytest.approx(450 * PS, abs=1e-3 * PS)


def test_lock_ignores_errors_before_judged_cycles():
    errors = np.full(40, 20 * PS)
    errors[5] = 5 * NS
    result = verdict(*lock_edges(errors))
    assert result["locked"] == 1
    assert result["cycles_in_bound"] == 34


def test_lock_judges_frequency():
    ref, div, out = lock_edges(np.full(40, 20 * PS), out_f=601e6)
    assert verdict(ref, div, out, tol=1e-3)["locked"] == 0
    assert verdict(ref, div, out, tol=2e-3)["locked"] == 1
    assert verdict(ref, div, out, tol=2e-3)["f_mean"] == pytest.approx(601e6, rel=1e-6)


def test_lock_fails_on_missing_pair():
    ref, div, out = lock_edges(np.full(40, 20 * PS))
    result = verdict(ref, np.delete(div, 37), out)
    assert result["locked"] == 0
    assert result["cycles_in_bound"] == 2
    assert result["cycles_paired"] == 39


def test_lock_fails_on_too_few_cycles_in_window():
    ref, div, out = lock_edges(np.full(40, 20 * PS))
    assert verdict(ref, div, out, cycles=41)["locked"] == 0
    assert verdict(ref, div, out, window=(ref[31], ref[39]), cycles=10)["locked"] == 0
    assert verdict(ref, div, out, window=(ref[30], ref[39]), cycles=10)["locked"] == 1


def test_lock_fails_without_output_edges_in_window():
    ref, div, out = lock_edges(np.full(40, 20 * PS))
    result = verdict(ref, div, out[out < ref[25]])
    assert result["locked"] == 0
    assert math.isnan(result["f_mean"])


@pytest.mark.parametrize("change", [
    {"ref": []}, {"div": []}, {"out": []}, {"window": (1.0, 0.0)}, {"window": (0.0,)},
    {"cycles": 0}, {"cycles": 2.5}, {"bound": -1e-12}, {"tol": -0.1}, {"f": 0.0},
    {"f": math.nan}, {"div": [math.nan, 1.0]},
])
def test_lock_rejects_bad_input(change):
    ref, div, out = lock_edges(np.full(40, 20 * PS))
    arguments = {"ref": ref, "div": div, "out": out}
    arguments.update(change)
    with pytest.raises(ValueError):
        verdict(**arguments)


# cycle history

def test_cycle_history_per_cycle():
    ref, div, out = lock_edges(np.full(20, -200 * PS), out_f=601.3e6)
    cycles, error_ps, f_mhz = measure.cycle_history(ref, div, out)
    assert list(cycles) == list(range(19))
    assert error_ps == pytest.approx(np.full(19, -200.0), abs=1e-3)
    assert f_mhz == pytest.approx(np.full(19, 601.3), rel=1e-9)


def test_cycle_history_marks_gaps():
    ref, div, out = lock_edges(np.full(20, 200 * PS))
    cycles, error_ps, f_mhz = measure.cycle_history(ref, np.delete(div, 3), out[out < ref[15]])
    assert np.isnan(error_ps[3]) and np.count_nonzero(np.isnan(error_ps)) == 1
    assert np.all(np.isnan(f_mhz[15:])) and np.all(np.isfinite(f_mhz[:15]))
    assert f_mhz[:15] == pytest.approx(np.full(15, 600.0), rel=1e-9)


@pytest.mark.parametrize("ref, div, out", [
    ([0.0], [0.0], [0.0, 1e-9]), ([0.0, 2e-8], [], [0.0, 1e-9]), ([0.0, 2e-8], [0.0], []),
    ([0.0, 2e-8], [0.0], [1e-9, math.nan]),
])
def test_cycle_history_rejects_bad_input(ref, div, out):
    with pytest.raises(ValueError):
        measure.cycle_history(ref, div, out)


# reference spur

def test_spur_known_beta():
    edges = pm_edges(F_OUT, [(0.01, F_REF, 0.3)], 600)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(-46.02, abs=0.1)


def test_spur_doubles_with_beta():
    small = measure.spur_dbc(pm_edges(F_OUT, [(0.01, F_REF, 1.1)], 600), F_REF)
    large = measure.spur_dbc(pm_edges(F_OUT, [(0.02, F_REF, 1.1)], 600), F_REF)
    assert large - small == pytest.approx(6.02, abs=0.05)


def test_spur_ignores_offset_and_carrier_error():
    edges = pm_edges(601.3e6, [(0.01, F_REF, 2.0)], 611, start=7.3 * NS)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(-46.02, abs=0.1)


@pytest.mark.parametrize("first, second", [(0.01, 0.003), (0.003, 0.01)])
def test_spur_worst_harmonic_either_order(first, second):
    edges = pm_edges(F_OUT, [(first, F_REF, 0.4), (second, 2 * F_REF, 1.3)], 600)
    assert measure.spur_dbc(edges, F_REF, harmonics=2) == pytest.approx(-46.02, abs=0.1)
    expected = 20 * math.log10(first / 2)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(expected, abs=0.1)


def test_spur_from_sampled_waveform():
    f_carrier, beta = F_OUT, 0.01
    t = np.arange(0, 120 * 200) / (200 * f_carrier)
    v = 0.6 + 0.6 * np.sin(2 * np.pi * f_carrier * t + beta * np.sin(2 * np.pi * F_REF * t))
    edges = measure.crossings(t, v, 0.6, "rise")
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(-46.02, abs=0.1)


@pytest.mark.parametrize("edges, f_ref, harmonics", [
    (np.arange(47) / F_OUT, F_REF, 1),
    (np.delete(np.arange(120) / F_OUT, 50), F_REF, 1),
    (np.insert(np.arange(120) / F_OUT, 50, 50.5 / F_OUT), F_REF, 1),
    (np.append(np.arange(120) / F_OUT, math.nan), F_REF, 1),
    ([], F_REF, 1),
    (np.arange(120) / F_OUT, 0.0, 1),
    (np.arange(120) / F_OUT, F_REF, 0),
    (np.arange(120) / F_OUT, F_REF, 6),
])
def test_spur_rejects_bad_input(edges, f_ref, harmonics):
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, f_ref, harmonics)


# band overlap

def test_overlap_worst_in_first_pair():
    curves = [(280, 380), (365, 470), (430, 560), (530, 660)]
    assert measure.band_overlap_pct(curves) == pytest.approx(15 / 105 * 100)


def test_overlap_worst_in_last_pair():
    curves = [(280, 380), (340, 470), (410, 540), (525, 630)]
    assert measure.band_overlap_pct(curves) == pytest.approx(15 / 130 * 100)


def test_overlap_gap_is_negative():
    curves = [(280, 380), (390, 500), (480, 620)]
    assert measure.band_overlap_pct(curves) == pytest.approx(-10 / 110 * 100)


def test_overlap_skips_bands_outside_range():
    curves = [(150, 250), (290, 380), (340, 470), (430, 560), (520, 640), (700, 800)]
    expected = min(40 / 130, 40 / 130, 40 / 130) * 100
    assert measure.band_overlap_pct(curves) == pytest.approx(expected)
    assert measure.band_overlap_pct(curves, 200, 600) == pytest.approx(-40 / 100 * 100)


@pytest.mark.parametrize("curves", [
    [],
    [(280, 620)],
    [(100, 200), (310, 700)],
    [(280, 380), (270, 470)],
    [(280, 380), (380, 370), (430, 610)],
    [(280, 380), (math.nan, 470)],
    [(280, 380, 1), (340, 470, 2)],
    [(280,), (340,)],
    "garbled",
])
def test_overlap_rejects_bad_input(curves):
    with pytest.raises(ValueError):
        measure.band_overlap_pct(curves)


# modes

ORDER = (0, 4, 2, 3, 1, 5)


def run(f=500e6, order=ORDER):
    return {"oscillates": True, "f": f, "order": order}


def test_modes_single_with_rotations():
    runs = [run(), run(505e6, (2, 3, 1, 5, 0, 4)), run(495e6, (5, 0, 4, 2, 3, 1))]
    assert measure.count_modes(runs) == 1


def test_modes_latched_run_counts():
    latched = {"oscillates": False, "f": None, "order": None}
    assert measure.count_modes([run(), latched]) == 2
    assert measure.count_modes([latched, run(), latched]) == 3


def test_modes_split_by_frequency():
    assert measure.count_modes([run(500e6), run(560e6)]) == 2
    assert measure.count_modes([run(560e6), run(500e6)]) == 2
    assert measure.count_modes([run(500e6), run(560e6)], rel_tol=0.15) == 1


def test_modes_split_by_order():
    assert measure.count_modes([run(), run(order=tuple(reversed(ORDER)))]) == 2
    assert measure.count_modes([run(), run(order=(0, 2, 4, 3, 1, 5))]) == 2


@pytest.mark.parametrize("runs", [
    [], None, [{"f": 5e8, "order": ORDER}], [{"oscillates": "yes", "f": 5e8, "order": ORDER}],
    [{"oscillates": True, "f": None, "order": ORDER}],
    [{"oscillates": True, "f": math.nan, "order": ORDER}],
    [{"oscillates": True, "f": 5e8, "order": ()}],
    [{"oscillates": True, "f": 5e8, "order": (0, 1.5, 2)}], ["run"],
])
def test_modes_reject_bad_input(runs):
    with pytest.raises(ValueError):
        measure.count_modes(runs)


# phase order

def test_phase_order_of_ring():
    offsets = [0.0, 4 / 6, 2 / 6, 3 / 6, 1 / 6, 5 / 6]
    edges = ring_edges(2 * NS, offsets, 8)
    assert measure.phase_order(edges) == (0, 4, 2, 3, 1, 5)


def test_phase_order_takes_last_cycle():
    early = ring_edges(2 * NS, [0.0, 1 / 6, 2 / 6, 3 / 6, 4 / 6, 5 / 6], 5)
    late = ring_edges(2 * NS, [0.0, 5 / 6, 4 / 6, 3 / 6, 2 / 6, 1 / 6], 3)
    edges = [np.concatenate([a, b + 10 * NS]) for a, b in zip(early, late)]
    assert measure.phase_order(edges) == (0, 5, 4, 3, 2, 1)
    assert measure.count_modes([run(order=measure.phase_order(edges)), run()]) == 2


def test_phase_order_shows_double_rise():
    edges = ring_edges(2 * NS, [0.0, 0.2, 0.3, 0.5, 0.6, 0.8], 6)
    edges[2] = np.sort(np.concatenate([edges[2], edges[2] + 0.9 * NS]))
    assert measure.phase_order(edges) == (0, 1, 2, 3, 4, 2, 5)


@pytest.mark.parametrize("change", ["five", "ph0_single", "empty", "nan"])
def test_phase_order_rejects_bad_input(change):
    edges = ring_edges(2 * NS, [0.0, 0.2, 0.3, 0.5, 0.6, 0.8], 6)
    if change == "five":
        edges = edges[:5]
    elif change == "ph0_single":
        edges[0] = edges[0][:1]
    elif change == "empty":
        edges[3] = []
    else:
        edges[1][2] = math.nan
    with pytest.raises(ValueError):
        measure.phase_order(edges)


# supply power

def test_power_sign_convention():
    t = np.linspace(0, 10 * NS, 11)
    ngspice_current = np.full(11, -2e-3)
    assert measure.supply_power(t, -ngspice_current, np.full(11, 1.2), (0, 10 * NS)) == \
        pytest.approx(2.4e-3)
    assert measure.supply_power(t, ngspice_current, 1.2, (0, 10 * NS)) == \
        pytest.approx(-2.4e-3)


def test_power_is_time_weighted():
    dense = np.linspace(0, 5 * NS, 101)
    sparse = np.array([5.001, 7.5, 10.0]) * NS
    t = np.concatenate([dense, sparse])
    i = np.where(t <= 5 * NS, 1e-3, 3e-3)
    assert measure.supply_power(t, i, 1.0, (0, 10 * NS)) == pytest.approx(2e-3, rel=1e-3)


def test_power_interpolates_window_ends():
    t = np.array([0.0, 10.0]) * NS
    i = np.array([0.0, 10e-3])
    assert measure.supply_power(t, i, 1.0, (2 * NS, 6 * NS)) == pytest.approx(4e-3)
    assert measure.supply_power(t, i, np.array([1.0, 1.0]), (6 * NS, 10 * NS)) == \
        pytest.approx(8e-3)


@pytest.mark.parametrize("t, i, v, window", [
    ([], [], 1.2, (0, 1)),
    ([0.0, 1.0, 2.0], [1.0, 1.0], 1.2, (0, 1)),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], [1.2, 1.2], (0, 1)),
    ([0.0, 1.0, 2.0], [1.0, math.nan, 1.0], 1.2, (0, 1)),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], math.nan, (0, 1)),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 1.2, (0, 1)),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.2, (0.5, 3.0)),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.2, (1.5, 0.5)),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], "vdd", (0, 1)),
])
def test_power_rejects_bad_input(t, i, v, window):
    with pytest.raises(ValueError):
        measure.supply_power(t, i, v, window)


# waveform files

def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(ph0)\n0.0 0.0\n1e-9 0.6\n2e-9 1.2\n")
    data = sim.read_wrdata(path)
    assert data["v(ph0)"] == pytest.approx([0.0, 0.6, 1.2])
    assert measure.crossings(data["time"], data["v(ph0)"], 0.3) == pytest.approx([0.5e-9])


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("body", [
    "", "time v(ph0)\n", "time v(ph0)\n0.0 0.0\n1e-9 garbled\n2e-9 1.2\n",
    "time v(ph0)\n0.0 0.0\n1e-9\n2e-9 1.2\n", "time v(ph0)\n0.0 0.0 0.1\n1e-9 0.6 0.2\n",
])
def test_wrdata_garbled_fails(tmp_path, body):
    path = tmp_path / "wave.txt"
    path.write_text(body)
    with pytest.raises((ValueError, sim.SimError)):
        sim.read_wrdata(path)


def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(sim.SimError):
        sim.read_wrdata(tmp_path / "none.txt")


# plots

def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_plot_lock(tmp_path):
    cycles = np.arange(200)
    error = 800 * np.exp(-cycles / 30.0) * np.cos(cycles / 5.0)
    error[50] = math.nan
    frequency = 600 + 3 * np.exp(-cycles / 30.0)
    frequency[80] = math.nan
    path = plots.plot_lock(cycles, error, frequency, tmp_path / "lock" / "lock.png")
    assert png_size(path) == (600, 400)
    assert path.stat().st_size < 100_000


def test_plot_tuning(tmp_path):
    curves = {"tt": [(280 + 60 * b, 380 + 60 * b) for b in range(6)],
              "ss": [(250 + 55 * b, 340 + 55 * b) for b in range(6)]}
    path = plots.plot_tuning(curves, tmp_path / "tuning.png")
    assert png_size(path) == (600, 400)
    assert path.stat().st_size < 100_000


def test_plot_transfer(tmp_path):
    errors = [-300, -100, 0, 100, 350]
    curves = {"tt before": [(e, 0.55 * e - 25) for e in errors],
              "tt after": [(e, 0.57 * e + 2) for e in errors]}
    path = plots.plot_transfer(curves, tmp_path / "transfer.png")
    assert png_size(path) == (600, 400)
    with pytest.raises(ValueError):
        plots.plot_transfer({"tt": [(0, math.nan), (1, 2)]}, tmp_path / "bad.png")
    with pytest.raises(ValueError):
        plots.plot_transfer({}, tmp_path / "none.png")


def test_read_transfer_known_points(tmp_path):
    path = tmp_path / "transfer.csv"
    path.write_text("error_ps,charge_fc\n-300.5,-170.25\n350.0,198.5\n")
    assert plots.read_transfer(path) == [(-300.5, -170.25), (350.0, 198.5)]
    path.write_text("error_ps,charge_fc\n-300.5,\n350.0,198.5\n")
    with pytest.raises(ValueError):
        plots.read_transfer(path)
    path.write_text("error_ps,charge\n-300.5,-170.25\n350.0,198.5\n")
    with pytest.raises(ValueError):
        plots.read_transfer(path)
    path.write_text("error_ps,charge_fc\n-300.5,-170.25\n")
    with pytest.raises(ValueError):
        plots.read_transfer(path)
    with pytest.raises(ValueError):
        plots.read_transfer(tmp_path / "none.csv")


def test_read_tuning_known_curves(tmp_path):
    path = tmp_path / "ring_tuning.csv"
    lines = ["band,fine,f_mhz,vring_v,i_ma,note", "0,0,200.5,0.5,0.4,",
             "0,12,201.0,0.5,0.4,lowest oscillating code of band 0, taken as fmin",
             "0,1023,290.0,0.6,0.6,", "1,1023,390.0,0.6,0.8,", "1,0,270.0,0.55,0.5,",
             "1,512,330.0,0.58,0.6,"]
    path.write_text("\n".join(lines) + "\n")
    assert plots.read_tuning(path, bands=2) == [(200.5, 290.0), (270.0, 390.0)]
    path.write_text("\n".join(lines[:3] + lines[4:]) + "\n")
    with pytest.raises(ValueError, match="band 0 fine 1023"):
        plots.read_tuning(path, bands=2)
    path.write_text("\n".join(lines[:2] + ["0,1023,,0.6,0.6,no sustained oscillation"]
                              + lines[4:]) + "\n")
    with pytest.raises(ValueError):
        plots.read_tuning(path, bands=2)
    with pytest.raises(ValueError):
        plots.read_tuning(tmp_path / "none.csv")


@pytest.mark.parametrize("arguments", [
    ([], [], []), ([0, 1, 2], [1, 2], [600, 600, 600]), ([0, 1], [math.nan, math.nan], [600, 600]),
    ([0, 1], [1, 2], [math.nan, math.nan]), ([0, math.nan], [1, 2], [600, 600]),
    ([0, 1], ["a", "b"], [600, 600]),
])
def test_plot_lock_rejects_bad_input(tmp_path, arguments):
    with pytest.raises(ValueError):
        plots.plot_lock(*arguments, tmp_path / "lock.png")


@pytest.mark.parametrize("curves", [
    {}, [], {"tt": []}, {"tt": [(300, math.nan)]}, {"tt": [(300, 400, 500)]}, {"tt": "garbled"},
])
def test_plot_tuning_rejects_bad_input(tmp_path, curves):
    with pytest.raises(ValueError):
        plots.plot_tuning(curves, tmp_path / "tuning.png")


# detector overlap

def pulse_pair(up_rise, dn_rise, fall, cycles, vdd=1.2):
    t = np.arange(0.0, cycles * 20 * NS, 1 * PS)
    phase = np.mod(t, 20 * NS)
    up = np.where((phase >= up_rise) & (phase < fall), vdd, 0.0)
    dn = np.where((phase >= dn_rise) & (phase < fall), vdd, 0.0)
    return t, up, dn


def test_overlap_is_the_time_both_are_high():
    t, up, dn = pulse_pair(1 * NS, 1.05 * NS, 1.15 * NS, 10)
    window = (0.5 * NS, 10 * 20 * NS - 0.5 * NS)
    assert measure.overlap_per_cycle(t, up, dn, 0.6, window, 10) == pytest.approx(100 * PS, rel=0.02)


def test_overlap_does_not_depend_on_which_leads():
    t, up, dn = pulse_pair(1.05 * NS, 1 * NS, 1.2 * NS, 10)
    window = (0.5 * NS, 10 * 20 * NS - 0.5 * NS)
    assert measure.overlap_per_cycle(t, up, dn, 0.6, window, 10) == pytest.approx(150 * PS, rel=0.02)
    assert measure.overlap_per_cycle(t, dn, up, 0.6, window, 10) == pytest.approx(150 * PS, rel=0.02)


@pytest.mark.parametrize("damage", ["short", "nan", "window", "cycles"])
def test_overlap_rejects_bad_input(damage):
    t, up, dn = pulse_pair(1 * NS, 1 * NS, 1.1 * NS, 3)
    window, cycles = (0.5 * NS, 50 * NS), 2
    if damage == "short":
        dn = dn[:-1]
    elif damage == "nan":
        up[5] = math.nan
    elif damage == "window":
        window = (0.5 * NS, 90 * NS)
    else:
        cycles = 0
    with pytest.raises(ValueError):
        measure.overlap_per_cycle(t, up, dn, 0.6, window, cycles)


# model agreement on the frequency step

def step_trajectory(peak=300 * PS, cycles=25):
    k = np.arange(cycles)
    return peak * (1 - np.exp(-k / 4.0)) * np.exp(-k / 40.0) / 0.55


def test_step_error_is_zero_for_the_same_trajectory():
    response = step_trajectory()
    assert measure.step_error_pct(response, response.copy()) == pytest.approx(0.0, abs=1e-9)


def test_step_error_catches_a_factor_of_two():
    response = step_trajectory()
    assert measure.step_error_pct(response, response / 2) == pytest.approx(50.0, rel=1e-6)
    assert measure.step_error_pct(response, response * 2) == pytest.approx(100.0, rel=1e-6)


def test_step_error_catches_a_swapped_sign():
    response = step_trajectory()
    assert measure.step_error_pct(response, -response) == pytest.approx(200.0, rel=1e-6)


def test_step_error_is_relative_to_the_transistor_peak():
    response = step_trajectory()
    model = response.copy()
    model[3] += 30 * PS
    peak = np.max(np.abs(response))
    assert measure.step_error_pct(response, model) == pytest.approx(100 * 30 * PS / peak, rel=1e-6)
    assert measure.step_error_pct(model, response) == pytest.approx(
        100 * 30 * PS / np.max(np.abs(model)), rel=1e-6)


def test_step_error_picks_the_largest_difference_either_way():
    response = step_trajectory()
    early = response.copy()
    early[2] += 10 * PS
    early[20] -= 40 * PS
    late = response.copy()
    late[2] -= 40 * PS
    late[20] += 10 * PS
    peak = np.max(np.abs(response))
    assert measure.step_error_pct(response, early) == pytest.approx(100 * 40 * PS / peak)
    assert measure.step_error_pct(response, late) == pytest.approx(100 * 40 * PS / peak)


@pytest.mark.parametrize("model", [None, [], "garbled", [1.0] * 24, [math.nan] * 25])
def test_step_error_rejects_a_missing_or_garbled_model(model):
    with pytest.raises(ValueError):
        measure.step_error_pct(step_trajectory(), model)


def test_step_error_rejects_a_zero_response():
    with pytest.raises(ValueError):
        measure.step_error_pct(np.zeros(25), step_trajectory())


def test_peak_magnitude_takes_either_sign():
    assert measure.peak_magnitude([10e-12, -30e-12, 20e-12]) == pytest.approx(30e-12)
    assert measure.peak_magnitude([-10e-12, 30e-12, -20e-12]) == pytest.approx(30e-12)


# spur from the detector offset

def test_offset_spur_matches_the_budget_case():
    # K_I Ip = 151 MHz and 100 ps give -36.4 dBc
    assert measure.offset_spur_dbc(151e6, [100 * PS]) == pytest.approx(-36.42, abs=0.01)


def test_offset_spur_takes_the_largest_offset_of_either_sign():
    near, far = [10 * PS, -50 * PS, 20 * PS], [-10 * PS, 50 * PS, -20 * PS]
    expected = 20 * math.log10(150e6 * 50 * PS)
    assert measure.offset_spur_dbc(150e6, near) == pytest.approx(expected)
    assert measure.offset_spur_dbc(150e6, far) == pytest.approx(expected)
    assert measure.offset_spur_dbc(150e6, near[::-1]) == pytest.approx(expected)


def test_offset_spur_doubles_by_six_db():
    assert (measure.offset_spur_dbc(150e6, [40 * PS]) - measure.offset_spur_dbc(150e6, [20 * PS])
            == pytest.approx(6.02, abs=0.01))


@pytest.mark.parametrize("ki_ip, offsets", [
    (150e6, []), (150e6, None), (150e6, ["x"]), (150e6, [math.nan]), (0.0, [10 * PS]),
    (-150e6, [10 * PS]), ("fast", [10 * PS]), (150e6, [0.0, 0.0]),
])
def test_offset_spur_rejects_bad_input(ki_ip, offsets):
    with pytest.raises(ValueError):
        measure.offset_spur_dbc(ki_ip, offsets)


def test_plot_phase_noise(tmp_path):
    f = np.geomspace(1e4, 25e6, 50)
    sources = {"ring": 1e-6 / f, "bias": 1e-9 * np.ones(50)}
    path = plots.plot_phase_noise(f, sources, tmp_path / "pn.png", "estimate")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("sources", [{}, {"ring": [1.0, 2.0]}, {"ring": -np.ones(50)},
                                     {"ring": np.full(50, np.nan)}, [1.0] * 50])
def test_plot_phase_noise_rejects_bad_input(tmp_path, sources):
    with pytest.raises(ValueError):
        plots.plot_phase_noise(np.geomspace(1e4, 25e6, 50), sources, tmp_path / "pn.png")
