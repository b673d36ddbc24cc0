import numpy as np
import pytest

from benches import loop, measure

VDD = 1.2
SAMPLE = 5e-12


def pulses(t, rises, high, vdd=VDD):
    wave = np.zeros_like(t)
    for rise in rises:
        wave[(t >= rise) & (t < rise + high)] = vdd
    return wave


def plan():
    div = loop.RELEASE_EDGE + 7.3e-9 + np.arange(8) * loop.N / loop.F_TARGET
    return loop.run_plan(div, loop.F_TARGET)


def first_compared(rises):
    falls = rises + loop.PERIOD / 2
    enabled = falls[falls > loop.ENABLE_AT][0]
    return int(np.flatnonzero(rises > enabled)[0])


def closed_waves(offset, response, current=4e-3, overlap=100e-12, tracking_from=6, word=517):
    """Waves of a locked run: div offset from ref, then moved by response after the step.

    acquire falls 2 ns after the reference edge tracking_from compared cycles after the first
    compared edge, and the word is held at word.
    """
    shift, rises, step_edge, stop = plan()
    div = rises + offset
    div[step_edge:step_edge + len(response)] += response
    t = np.arange(0.0, stop, SAMPLE)
    out = np.arange(rises[0], stop, 1 / loop.F_TARGET)
    waves = {
        "time": t,
        "v(clk_ref)": pulses(t, rises, loop.PERIOD / 2),
        "v(xtop.div)": pulses(t, div, 1 / loop.F_TARGET),
        "v(clk_out)": pulses(t, out, 0.5 / loop.F_TARGET),
        "v(up)": pulses(t, rises, overlap),
        "v(dn)": pulses(t, rises, overlap),
        "v(acquire)": np.full_like(t, VDD),
        "i(vdd)": np.full_like(t, -current),
    }
    if tracking_from is not None:
        change = rises[first_compared(rises) + tracking_from] + 2e-9
        waves["v(acquire)"][t >= change] = 0.0
    for bit in range(loop.WORD_BITS):
        waves["v(word%d)" % bit] = np.full_like(t, VDD * ((word >> bit) & 1))
    return waves, rises, step_edge


def ramp(peak):
    return peak * np.minimum(1.0, np.arange(loop.STEP_CYCLES) / 5.0)


def test_reference_moves_after_the_shift_point_and_speeds_up_at_the_step():
    rises = loop.reference_rises(1e-6, shift=3e-9, step_edge=30, step_ppm=5000)
    early = rises[rises <= loop.REF_SHIFT_AT]
    assert np.allclose(np.diff(early), loop.PERIOD)
    assert rises[early.size] == pytest.approx(early[-1] + loop.PERIOD + 3e-9)
    assert np.allclose(np.diff(rises[early.size:30]), loop.PERIOD)
    assert np.allclose(np.diff(rises[29:]), loop.PERIOD / 1.005)


def test_reference_pwl_has_an_edge_per_rise():
    rises = loop.reference_rises(200e-9)
    values = np.array(loop.ref_pwl(VDD, rises).split(), dtype=float).reshape(-1, 2)
    assert np.allclose(values[1:][::4, 0], rises)
    assert set(values[:, 1]) == {0.0, VDD}


@pytest.mark.parametrize("lag", [7.3e-9, 13.1e-9])
def test_plan_puts_the_reference_crossing_on_the_first_compared_div_edge(lag):
    div = loop.RELEASE_EDGE + lag + np.arange(8) * loop.N / loop.F_TARGET
    shift, rises, step_edge, stop = loop.run_plan(div, loop.F_TARGET)
    falls = rises + loop.PERIOD / 2
    enabled = falls[falls > loop.ENABLE_AT][0]
    first = rises[rises > enabled][0]
    crossing = first + loop.EDGE / 2
    assert np.min(np.abs(div - crossing)) == pytest.approx(0.0, abs=1e-12)
    assert step_edge == (np.flatnonzero(rises == first)[0] + loop.TRACK_CYCLES
                         + loop.LOCK_CYCLES)
    assert rises.size == step_edge + loop.STEP_CYCLES
    assert stop > rises[-1]


def test_drift_run_reaches_past_the_transistor_run():
    shift, rises, step_edge, stop = plan()
    lag = loop.REF_START - loop.RELEASE_EDGE - loop.HOLD_DELAY + loop.TUNE_RELEASE
    assert lag + (step_edge + loop.STEP_CYCLES) * loop.PERIOD + loop.PERIOD < loop.SETTLE_STOP
    assert loop.SETTLE_STOP < lag + stop + 10 * loop.PERIOD


def test_prediction_follows_the_tuning_run():
    edges = loop.TUNE_RELEASE + 1e-9 + np.arange(30) / loop.F_TARGET
    div = loop.predicted_div({"release_edges": edges, "f": loop.F_TARGET}, 3)
    offset = loop.RELEASE_EDGE + loop.HOLD_DELAY - loop.TUNE_RELEASE - loop.LOGIC_EDGE / 2
    assert div[0] == pytest.approx(edges[loop.FIRST_COUNT - 1] + offset + loop.DIVIDER_DELAY)
    assert np.diff(div) == pytest.approx([loop.N / loop.F_TARGET] * 2)


def test_prediction_needs_enough_edges():
    with pytest.raises(loop.sim.SimError):
        loop.predicted_div({"release_edges": np.arange(5) * 1e-9, "f": loop.F_TARGET}, 3)


@pytest.mark.parametrize("offset", [120e-12, -80e-12])
def test_judge_reads_lock_sign_size_and_power(offset):
    waves, rises, step_edge = closed_waves(offset, ramp(250e-12))
    figures, _ = loop.judge(waves, rises, step_edge, VDD)
    assert figures["locked"] == 1
    assert figures["static_phase_error"] == pytest.approx(offset, abs=2e-12)
    assert figures["power"] == pytest.approx(4e-3 * VDD, rel=1e-6)
    assert figures["overlap"] == pytest.approx(100e-12, rel=0.05)
    assert figures["spur"] < -60
    assert figures["acquire_at_step"] == 0
    assert figures["gear_change"] == 6
    assert figures["word_at_step"] == 517


@pytest.mark.parametrize("cycle", [3, loop.TRACK_CYCLES - 1])
def test_judge_reads_the_cycle_of_the_gear_change(cycle):
    waves, rises, step_edge = closed_waves(20e-12, ramp(250e-12), tracking_from=cycle)
    figures, _ = loop.judge(waves, rises, step_edge, VDD)
    assert figures["gear_change"] == cycle
    assert figures["locked"] == 1


def test_judge_refuses_lock_in_the_acquisition_gear():
    late = loop.TRACK_CYCLES + 5
    waves, rises, step_edge = closed_waves(20e-12, ramp(250e-12), tracking_from=late)
    figures, _ = loop.judge(waves, rises, step_edge, VDD)
    assert figures["locked"] == 0
    assert figures["acquire_at_step"] == 0
    waves, rises, step_edge = closed_waves(20e-12, ramp(250e-12), tracking_from=None)
    figures, _ = loop.judge(waves, rises, step_edge, VDD)
    assert figures["locked"] == 0
    assert figures["acquire_at_step"] == 1
    assert figures["gear_change"] is None


def test_bench_fails_when_the_gear_has_not_changed_by_the_step():
    waves, rises, step_edge = closed_waves(20e-12, ramp(250e-12), tracking_from=None)
    figures, _ = loop.judge(waves, rises, step_edge, VDD)
    with pytest.raises(loop.sim.SimError, match="acquisition gear at the step"):
        loop.require_tracking(figures, step_edge)
    waves, rises, step_edge = closed_waves(20e-12, ramp(250e-12), tracking_from=0)
    figures, _ = loop.judge(waves, rises, step_edge, VDD)
    loop.require_tracking(figures, step_edge)


def test_judge_reads_the_word_bit_by_bit():
    for word in (1, 512, 1022):
        waves, rises, step_edge = closed_waves(20e-12, ramp(250e-12), word=word)
        figures, _ = loop.judge(waves, rises, step_edge, VDD)
        assert figures["word_at_step"] == word


def test_gear_change_takes_the_last_return_to_tracking():
    cycles = [1, 1, 1, 0, 1, 0, 0, 0]
    assert loop.gear_change(cycles, 1, 8) == 4
    assert loop.gear_change(cycles, 0, 4) == 3
    assert loop.gear_change([0, 0, 0], 0, 3) == 0
    assert loop.gear_change([0, 0, 1], 0, 3) is None


@pytest.mark.parametrize("cycles, first, stop", [([1, 0, 2], 0, 3), ([1, 0], 0, 3),
                                                 ([1, 0], 1, 1), ([], 0, 0)])
def test_gear_change_refuses_garbled_input(cycles, first, stop):
    with pytest.raises(loop.sim.SimError):
        loop.gear_change(cycles, first, stop)


def test_gears_read_each_cycle_after_its_edge():
    t = np.arange(0.0, 200e-9, 0.1e-9)
    ref = 2e-9 + np.arange(8) * loop.PERIOD
    acquire = np.where((t > ref[3] + 0.5e-9) & (t < ref[5] + 0.5e-9), 0.0, VDD)
    assert list(loop.gears(t, acquire, ref, VDD)) == [1, 1, 1, 0, 0, 1, 1, 1]


@pytest.mark.parametrize("damage", ["short", "nan", "uncovered"])
def test_gears_refuse_a_garbled_wave(damage):
    t = np.arange(0.0, 200e-9, 0.1e-9)
    acquire = np.full_like(t, VDD)
    ref = 2e-9 + np.arange(8) * loop.PERIOD
    if damage == "short":
        acquire = acquire[:-1]
    elif damage == "nan":
        acquire[500] = np.nan
    else:
        ref = ref + 60e-9
    with pytest.raises(loop.sim.SimError):
        loop.gears(t, acquire, ref, VDD)


@pytest.mark.parametrize("peak", [250e-12, -400e-12])
def test_judge_returns_the_step_response_with_its_sign(peak):
    waves, rises, step_edge = closed_waves(30e-12, ramp(peak))
    figures, _ = loop.judge(waves, rises, step_edge, VDD)
    assert figures["response"] == pytest.approx(ramp(peak), abs=2e-12)


def test_judge_refuses_lock_outside_the_bound():
    waves, rises, step_edge = closed_waves(loop.LOCK_BOUND * 1.5, ramp(250e-12))
    figures, _ = loop.judge(waves, rises, step_edge, VDD)
    assert figures["locked"] == 0


def test_judge_fails_on_a_missing_vector():
    waves, rises, step_edge = closed_waves(0.0, ramp(250e-12))
    del waves["v(xtop.div)"]
    with pytest.raises(KeyError):
        loop.judge(waves, rises, step_edge, VDD)


def test_judge_fails_on_a_garbled_vector():
    waves, rises, step_edge = closed_waves(0.0, ramp(250e-12))
    waves["v(clk_out)"][100] = np.nan
    with pytest.raises(ValueError):
        loop.judge(waves, rises, step_edge, VDD)


def test_judge_fails_on_a_missing_reference_edge():
    waves, rises, step_edge = closed_waves(0.0, ramp(250e-12))
    with pytest.raises(loop.sim.SimError):
        loop.judge(waves, rises[:-1], step_edge, VDD)


def test_preset_sources_set_reset_codes():
    lines = loop.preset_ic(10, 131, VDD).splitlines()
    levels = dict(line[len(".ic v("):].split(")=") for line in lines)
    assert [levels["band_t%d" % k] for k in (0, 9, 10, 14)] == ["1.2", "1.2", "0", "0"]
    fine = sum(1 << k for k in range(10) if levels["fine%d" % k] == "1.2")
    assert fine == 131
    assert levels["hold"] == "1.2" and levels["pfd_en"] == "0"


def test_divider_state_scales_with_the_supply():
    lines = loop.divider_state(1.26).splitlines()
    levels = dict(line[len(".ic v("):].split(")=") for line in lines)
    assert levels["xtop.xdiv.div"] == "1.26"
    assert levels["xtop.xdiv.xcell0.f"] == "0"
    assert all(0.0 <= float(value) <= 1.26 for value in levels.values())


@pytest.mark.parametrize("text", ["", "div\n", "div high\n", "div 1.5\n", "div 1 2\n"])
def test_divider_state_rejects_a_garbled_file(tmp_path, text):
    path = tmp_path / "state.txt"
    path.write_text(text)
    with pytest.raises(loop.sim.SimError):
        loop.divider_state(1.2, path)


def tuning_wave(f_idle=600e6, f_up=720e6, advance=0.06):
    """Edges at f_idle, each UP pulse moving the phase on by advance cycles, then f_up."""
    t = np.arange(0.0, loop.TUNE_STOP, SAMPLE)
    edges = np.arange(3e-9, loop.UP_ON, 1 / f_idle)
    for start in loop.PULSES:
        edges[edges > start + loop.PULSE_WIDTH] -= advance / f_idle
    edges = list(edges) + list(np.arange(loop.UP_ON + 1 / f_up, loop.TUNE_STOP, 1 / f_up))
    return {"time": t, "v(clk_out)": pulses(t, edges, 0.5 / f_up),
            "v(vring)": np.where(t > loop.UP_ON, 0.7, 0.65),
            "i(vidac)": np.full_like(t, 2e-3),
            "i(viprop)": np.where(t > loop.UP_ON, 6e-4, 1e-6)}


def test_tuning_point_reads_frequency_currents_and_up_step():
    point = loop.tuning_point(tuning_wave(), VDD)
    assert point["f"] == pytest.approx(600e6, rel=5e-4)
    assert point["f_up"] == pytest.approx(720e6, rel=5e-4)
    assert point["i_prop"] == pytest.approx(6e-4 - 1e-6, rel=1e-6)
    assert point["i_ring"] == pytest.approx(2e-3 + 1e-6, rel=1e-6)
    assert point["v_up"] == pytest.approx(0.7, rel=1e-3)


@pytest.mark.parametrize("f_idle", [550e6, 650e6])
def test_idle_point_reads_the_frequency_before_the_up_pulses(f_idle):
    wave = tuning_wave(f_idle=f_idle)
    cut = wave["time"] <= loop.PULSES[0]
    point = loop.idle_point({name: values[cut] for name, values in wave.items()}, VDD)
    assert point["f"] == pytest.approx(f_idle, rel=5e-4)
    assert point == {"f": loop.tuning_point(wave, VDD)["f"]}


def test_idle_point_without_the_ring_fails():
    wave = tuning_wave()
    wave["v(clk_out)"] = np.zeros_like(wave["time"])
    with pytest.raises(loop.sim.SimError):
        loop.idle_point(wave, VDD)


@pytest.mark.parametrize("advance", [0.03, 0.09])
def test_tuning_point_reads_the_phase_of_each_up_pulse(advance):
    point = loop.tuning_point(tuning_wave(advance=advance), VDD)
    assert point["ki_ip_pulsed"] == pytest.approx(advance / loop.PULSE_WIDTH, rel=0.05)


def test_up_drive_has_the_pulses_and_the_held_segment():
    values = np.array(loop.up_pwl(VDD).split(), dtype=float).reshape(-1, 2)
    high = values[values[:, 1] == VDD, 0]
    assert high[0] == pytest.approx(loop.PULSES[0] + loop.LOGIC_EDGE)
    assert high[1] == pytest.approx(loop.PULSES[0] + loop.PULSE_WIDTH)
    assert values[-1, 1] == VDD and values[-1, 0] == pytest.approx(loop.UP_ON + loop.LOGIC_EDGE)
    inverted = np.array(loop.up_pwl(VDD, inverted=True).split(), dtype=float).reshape(-1, 2)
    assert np.allclose(inverted[:, 1], VDD - values[:, 1])


def tuning_points():
    points = []
    for band, fine in [(7, 512), (10, 512), (9, 300)]:
        current = 1e-3 + (768 * band + fine) * 1e-7
        points.append({"band": band, "fine": fine, "i_dac": current, "i_ring": current,
                       "v_ring": 0.3 + 150 * current, "f": 3e11 * current,
                       "i_prop": 0.3 * current, "v_up": 0.3 + 195 * current,
                       "f_up": 3.6e11 * current, "ki_ip_pulsed": 1.5 * 0.6e11 * current})
    return points


def test_model_params_fit_the_dac_line_and_alpha():
    points = tuning_points()
    corner = loop.sim.Corner("tt_1v20_27c", "tt", 1.2, 27, None, None, None, 1)
    params = loop.model_params(corner, points, points[-1], 100e-12, 5e-12)
    dac = params["dac"]["curves"][0]
    assert dac["i_lsb"] == pytest.approx(1e-7)
    assert dac["i_band"] == pytest.approx(768e-7)
    assert dac["i_base"] == pytest.approx(1e-3)
    assert params["prop"]["alpha"][loop.PROP_SEL] == pytest.approx(0.45)
    assert params["prop"]["alpha"][0] == pytest.approx(0.225)
    assert params["detector"]["overlap"] == pytest.approx(100e-12)
    assert [curve["temp"] for curve in params["ring"]["curves"]] == [-40.0, 27.0, 125.0]
    assert params["copied_temps"] == [-40.0, 125.0]


def test_ring_curve_rises_and_holds_the_up_points():
    curve = loop.ring_curve(tuning_points())
    assert len(curve["i"]) == 6
    for key in ("i", "v", "f"):
        assert np.all(np.diff(curve[key]) > 0)
    assert max(curve["f"]) == pytest.approx(3.6e11 * max(p["i_dac"] for p in tuning_points()))


def test_ring_curve_drops_a_point_that_does_not_rise():
    points = tuning_points()
    points[2]["f"] = points[0]["f"] * 0.99
    curve = loop.ring_curve(points)
    assert len(curve["i"]) == 5
    assert np.all(np.diff(curve["f"]) > 0)


def test_measurements_used_by_the_bench_exist():
    for name in ("overlap_per_cycle", "step_error_pct", "offset_spur_dbc", "peak_magnitude"):
        assert callable(getattr(measure, name))


def test_reset_is_high_at_the_dc_point_and_pulsed_before_the_first_edge():
    values = np.array(loop.reset_pwl(VDD).split(), dtype=float).reshape(-1, 2)
    assert values[0, 1] == VDD
    low = values[values[:, 1] == 0.0, 0]
    assert 0 < low[0] < 1e-9
    assert low[-1] == pytest.approx(loop.RST_RELEASE)
    assert values[-1, 1] == VDD
    assert loop.RST_RELEASE < loop.REF_START
