import json

import numpy as np
import pytest

from benches import loop, sim
from model import compare, params as schema
from model.integral import FRACTION_MASK, IntegralPath
from model.plant import Oscillator
from tests.cases import synthetic_params

VDD = 1.2
START = 833


def ramp_edges(slope, f0=600e6, start=START):
    """Clock edges of a ring whose frequency in ramp period k is f0 + slope * (k + 1)."""
    edges, at = [], 0.0
    while at < loop.RAMP_FROM:
        edges.append(at)
        at += 1 / f0
    for k in range(loop.RAMP_CODES):
        end = loop.RAMP_FROM + (k + 1) * loop.PERIOD
        while at < end:
            edges.append(at)
            at += 1 / (f0 + slope * (k + 1))
    return np.array(edges)


@pytest.mark.parametrize("slope", [46.6e3, 61.5e3])
def test_ramp_rate_reads_the_slope(slope):
    assert loop.ramp_rate(ramp_edges(slope), START) == pytest.approx(slope, rel=0.03)


def test_ramp_rate_refuses_a_falling_frequency():
    with pytest.raises(sim.SimError):
        loop.ramp_rate(ramp_edges(-50e3), START)


@pytest.mark.parametrize("damage", ["empty", "nan", "unsorted", "stopped"])
def test_ramp_rate_refuses_garbled_edges(damage):
    edges = ramp_edges(50e3)
    if damage == "empty":
        edges = np.array([])
    elif damage == "nan":
        edges[100] = np.nan
    elif damage == "unsorted":
        edges[[100, 101]] = edges[[101, 100]]
    else:
        edges = edges[edges < loop.RAMP_FROM + 10 * loop.PERIOD]
    with pytest.raises(sim.SimError):
        loop.ramp_rate(edges, START)


def pwl_at(line, at):
    values = np.array(line[line.index("pwl(") + 4:line.index(")")].split(), dtype=float)
    return np.interp(at, values[0::2], values[1::2])


def test_ramp_sources_step_the_fine_word_a_code_a_period():
    lines = loop.ramp_sources(8, START, VDD).splitlines()
    fine = {int(line.split()[0][5:]): line for line in lines if line.startswith("vfine")}
    assert sorted(fine) == list(range(loop.WORD_BITS))
    bands = [line for line in lines if line.startswith("vband_t")]
    assert sum(float(line.split()[-1]) > 0 for line in bands) == 8
    for k in range(loop.RAMP_CODES + 1):
        at = loop.RAMP_FROM + (k - 0.5) * loop.PERIOD
        word = sum(int(pwl_at(fine[bit], at) > VDD / 2) << bit for bit in fine)
        assert word == START + k


@pytest.mark.parametrize("fine, start", [(845, 833), (3, 0), (1020, 1023 - loop.RAMP_CODES)])
def test_ramp_start_stays_in_the_fine_range(fine, start):
    assert loop.ramp_start(fine) == start


def ramp_params(scale):
    params = synthetic_params.params()
    oscillator = Oscillator(params)
    band, fine = oscillator.code_for(600e6)
    low, high = fine - 12, fine + 12
    static = (oscillator.rate(band, high, 0, 0) - oscillator.rate(band, low, 0, 0)) / 24
    params["fine_ramp"] = {"hz_per_code": scale * static, "band": band,
                           "code_from": low, "code_to": high}
    return params, oscillator, band, fine


@pytest.mark.parametrize("scale", [1.08, 0.9])
def test_ramp_sets_the_model_hz_per_code_and_keeps_the_middle(scale):
    params, static, band, fine = ramp_params(scale)
    ramped = Oscillator(params)
    span = params["fine_ramp"]
    rise = ramped.rate(band, span["code_to"], 0, 0) - ramped.rate(band, span["code_from"], 0, 0)
    assert rise / 24 == pytest.approx(span["hz_per_code"], rel=2e-3)
    assert ramped.rate(band, fine, 0, 0) == pytest.approx(static.rate(band, fine, 0, 0), rel=1e-6)


@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_ramp_keeps_its_ratio_at_another_temperature(temp):
    params, _, band, _ = ramp_params(1.08)
    span = params["fine_ramp"]
    plain = {key: value for key, value in params.items() if key != "fine_ramp"}
    static, ramped = Oscillator(plain, temp), Oscillator(params, temp)

    def rise(oscillator):
        return oscillator.rate(band, span["code_to"], 0, 0) - oscillator.rate(band, span["code_from"], 0, 0)
    assert rise(ramped) / rise(static) == pytest.approx(1.08, rel=3e-3)
    assert rise(ramped) / 24 != pytest.approx(span["hz_per_code"], rel=0.01)


@pytest.mark.parametrize("key, value", [("hz_per_code", -50e3), ("band", 16), ("code_to", 2000),
                                        ("code_from", 900), ("band", 2.5)])
def test_params_refuse_a_garbled_ramp(key, value):
    params, _, _, _ = ramp_params(1.05)
    params["fine_ramp"][key] = value
    with pytest.raises(schema.ParamsError):
        schema.validate(params)


def test_params_refuse_a_ramp_without_its_rate():
    params, _, _, _ = ramp_params(1.05)
    del params["fine_ramp"]["hz_per_code"]
    with pytest.raises(schema.ParamsError):
        schema.validate(params)


def controller_record(count=160, first=4, seed=3):
    """Decisions, run flags and words of an integral path clocked by random decisions."""
    rng = np.random.default_rng(seed)
    early = list(rng.integers(0, 2, count))
    early[first:first + 40] = [0] * 20 + [1] * 20
    run = [k >= first for k in range(count)]
    path = IntegralPath(12, 845, acquire=True)
    words = []
    for decision, running in zip(early, run):
        path.clock(decision, run=running)
        words.append(path.word)
    return early, run, words, path


def test_replay_of_the_integral_path_reaches_its_state():
    early, run, words, path = controller_record()
    replayed = compare.replay_integral(12, 845, early, run, words)
    assert replayed.accumulator == path.accumulator
    assert replayed.code == path.code
    assert replayed.acquire == path.acquire
    assert replayed.accumulator & FRACTION_MASK == path.accumulator & FRACTION_MASK


def test_replay_refuses_a_word_it_cannot_reach():
    early, run, words, _ = controller_record()
    words[30] += 1
    with pytest.raises(compare.ReplayError):
        compare.replay_integral(12, 845, early, run, words)


@pytest.mark.parametrize("damage", ["short", "value", "empty"])
def test_replay_refuses_garbled_records(damage):
    early, run, words, _ = controller_record()
    if damage == "short":
        words = words[:-1]
    elif damage == "value":
        early[10] = 2
    else:
        early, run, words = [], [], []
    with pytest.raises(compare.ReplayError):
        compare.replay_integral(12, 845, early, run, words)


def locked_start():
    params = synthetic_params.params(offset=0.0, metastable=0.0)
    band, fine = Oscillator(params).code_for(600e6)
    path = IntegralPath(12, fine, acquire=False)
    path.prime(0)
    return params, band, fine, path


@pytest.mark.parametrize("ppm", [5000.0, -5000.0])
def test_replayed_step_matches_the_step_from_rest(ppm):
    params, band, fine, path = locked_start()
    errors = compare.replay_step(params, band, path, fine, 0, -20e-12, step_ppm=ppm,
                                 lead=30, cycles=25)
    response = compare.replayed_response(errors, 30, 20, 25)
    rest = compare.frequency_step(params, band, fine, step_ppm=ppm, cycles=25)
    assert np.sign(response[-1]) == np.sign(ppm)
    assert np.max(np.abs(response - rest)) < 0.02 * np.max(np.abs(rest))


@pytest.mark.parametrize("error", [60e-12, -60e-12])
def test_replay_starts_from_the_measured_error(error):
    params, band, fine, path = locked_start()
    errors = compare.replay_step(params, band, path, fine, 0, error, step_ppm=0.0,
                                 lead=10, cycles=1)
    assert errors[0] == pytest.approx(error, rel=0.25)
    assert abs(errors[9]) < 0.3 * abs(error)


@pytest.mark.parametrize("error, early", [(np.nan, 0), (12e-9, 0), (0.0, 2)])
def test_replay_refuses_a_garbled_start(error, early):
    params, band, fine, path = locked_start()
    with pytest.raises(ValueError):
        compare.replay_step(params, band, path, fine, early, error, lead=10, cycles=5)


def test_replayed_response_subtracts_the_window_mean():
    errors = np.concatenate([np.full(10, 5.0), [10.0, 30.0], np.arange(3.0)])
    assert np.allclose(compare.replayed_response(errors, 12, 2, 3), [-20.0, -19.0, -18.0])


@pytest.mark.parametrize("window, damage", [(13, None), (0, None), (2, "nan"), (2, "short")])
def test_replayed_response_refuses_garbled_input(window, damage):
    errors = np.zeros(15)
    if damage == "nan":
        errors[11] = np.nan
    elif damage == "short":
        errors = errors[:-1]
    with pytest.raises(ValueError):
        compare.replayed_response(errors, 12, window, 3)


def replay_waves(decisions, words, offset=2e-9):
    """Reference edges every period from offset, early set 1 ns before each edge."""
    ref = offset + np.arange(len(decisions)) * loop.PERIOD
    t = np.arange(0.0, ref[-1] + loop.PERIOD, 50e-12)
    early = np.zeros_like(t)
    for at, value in zip(ref, decisions):
        early[t >= at - 1e-9] = VDD * value
    wave = {"time": t, "v(early)": early}
    for bit in range(loop.WORD_BITS):
        level = np.zeros_like(t)
        for at, word in zip(ref, words):
            level[t >= at + 1e-9] = VDD * ((word >> bit) & 1)
        wave["v(word%d)" % bit] = level
    return wave, ref


def test_replay_inputs_read_each_edge():
    decisions = [1, 0, 0, 1, 1, 0, 1, 0]
    words = [845, 845, 846, 300, 301, 1023, 0, 512]
    wave, ref = replay_waves(decisions, words)
    early, running, read = loop.replay_inputs(wave, ref, 3, 8, VDD)
    assert list(early) == decisions
    assert list(running) == [False] * 3 + [True] * 5
    assert read == words


def test_replay_inputs_refuse_a_garbled_wave():
    wave, ref = replay_waves([1, 0, 1, 0], [1, 2, 3, 4])
    wave["v(early)"][5] = np.nan
    with pytest.raises(sim.SimError):
        loop.replay_inputs(wave, ref, 1, 4, VDD)


def test_replay_inputs_refuse_edges_past_the_run():
    wave, ref = replay_waves([1, 0, 1, 0], [1, 2, 3, 4])
    with pytest.raises(sim.SimError):
        loop.replay_inputs(wave, ref, 1, 5, VDD)


def replay_record(step_edge=60):
    early, run, words, _ = controller_record(count=step_edge)
    return {"step_edge": step_edge, "early": early, "run": run, "words": words,
            "errors": np.linspace(-1e-12, 1e-12, step_edge + loop.STEP_CYCLES)}


def test_replay_record_survives_a_round_trip(tmp_path):
    record = replay_record()
    record["errors"][3] = np.nan
    loop.save_replay(tmp_path / "replay.json", 8, 845, record)
    read = loop.load_replay(tmp_path / "replay.json")
    assert (read["band"], read["fine"], read["step_edge"]) == (8, 845, 60)
    assert read["words"] == record["words"]
    assert np.isnan(read["errors"][3])
    assert np.allclose(read["errors"][4:], record["errors"][4:])


@pytest.mark.parametrize("damage", ["missing", "json", "key", "short"])
def test_replay_record_refuses_garbled_files(tmp_path, damage):
    path = tmp_path / "replay.json"
    loop.save_replay(path, 8, 845, replay_record())
    record = json.loads(path.read_text())
    if damage == "missing":
        path.unlink()
    elif damage == "json":
        path.write_text(path.read_text()[:-20])
    elif damage == "key":
        del record["early"]
        path.write_text(json.dumps(record))
    else:
        record["words"] = record["words"][:-1]
        path.write_text(json.dumps(record))
    with pytest.raises(sim.SimError):
        loop.load_replay(path)


def transfer_waves(shift, delay=150e-12, f0=600e6, sample=2e-12):
    """Waves of a transfer run whose ring jumps ahead by shift(error) 1 ns after each compare."""
    rises, divs = loop.transfer_times()
    refs = rises + delay
    t = np.arange(0.0, rises[-1] + loop.PERIOD, sample)
    jumps = [(ref + 1e-9, shift(div - ref)) for ref, div in zip(refs, divs)]
    edges, at, pending = [], 0.0, list(jumps)
    while at < t[-1]:
        edges.append(at)
        at += 1 / f0
        while pending and at > pending[0][0]:
            at -= pending.pop(0)[1]

    def pulses(starts, high):
        wave = np.zeros_like(t)
        for start in starts:
            wave[(t >= start) & (t < start + high)] = VDD
        return wave

    return {"time": t, "v(clk_out)": pulses(edges, 0.5 / f0),
            "v(clk_ref)": pulses(refs, loop.TRANSFER_HIGH), "v(div)": pulses(divs, loop.TRANSFER_HIGH)}


@pytest.mark.parametrize("gain", [0.2, 0.5])
def test_transfer_points_read_error_and_shift(gain):
    def shift(error):
        return gain * error - 20e-12
    points = loop.transfer_points(transfer_waves(shift), VDD)
    rises, divs = loop.transfer_times()
    assert np.allclose(points["error"], np.sort(divs - rises - 150e-12), atol=3e-12)
    expected = [shift(error) for error in points["error"]]
    assert np.allclose(points["shift"], expected, atol=3e-12)


def test_transfer_points_refuse_a_missing_divider_edge():
    wave = transfer_waves(lambda error: 0.2 * error)
    wave["v(div)"][wave["time"] > loop.TRANSFER_FROM + 5 * loop.PERIOD] = 0.0
    with pytest.raises(sim.SimError):
        loop.transfer_points(wave, VDD)


def test_transfer_points_refuse_a_stopped_ring():
    wave = transfer_waves(lambda error: 0.2 * error)
    wave["v(clk_out)"][wave["time"] > loop.TRANSFER_FROM + 3 * loop.PERIOD] = 0.0
    with pytest.raises(sim.SimError):
        loop.transfer_points(wave, VDD)


def model_run(params, band, fine, step_edge, error=-300e-12, ppm=5000.0, fraction=None, idle=0):
    """A closed run of the model itself, recorded as the bench records one: from the preset
    in the acquisition gear, or, given a fraction, started in lock in the tracking gear,
    with idle edges first as before the detector is enabled."""
    from model.plant import Controls, Plant
    from model.reference import F_REF, Reference
    reference = Reference(F_REF)
    plant = Plant(params, reference)
    if fraction is None:
        path = IntegralPath(12, fine, acquire=True)
    else:
        path = IntegralPath(12, fine, fraction=fraction, start_tracking=True)
    before = Controls(band, fine)
    plant.start_in_lock(before, 12, error)
    early, record = 0, {"early": [], "run": [], "words": [], "errors": []}
    for k in range(step_edge + loop.STEP_CYCLES):
        if k == step_edge:
            reference.set_frequency_offset(ppm)
        running = k >= idle
        record["early"].append(early)
        record["run"].append(running)
        after = Controls(band, path.clock(early, run=running))
        record["words"].append(path.word)
        early, phase = plant.step(before, after, 12)
        record["errors"].append(phase)
        before = after
    record["errors"] = np.array(record["errors"])
    for key in ("early", "run", "words"):
        record[key] = record[key][:step_edge]
    record["step_edge"] = step_edge
    if fraction is not None:
        record.update(fraction=fraction, tracking=1)
    return record


@pytest.mark.parametrize("table", [None, {"error": [-1e-9, 0.0, 30e-12, 1e-9],
                                          "shift": [-0.2e-9, -5e-12, 15e-12, 0.2e-9],
                                          "prop_sel": loop.PROP_SEL}])
def test_model_replays_its_own_run(table):
    params = synthetic_params.params(offset=0.0, metastable=0.0)
    if table is not None:
        params["transfer"] = table
    band, fine = Oscillator(params).code_for(600e6)
    record = model_run(params, band, fine, 150)
    step = record["errors"][150:]
    baseline = np.mean(record["errors"][150 - loop.LOCK_CYCLES:150])
    response, _, state = loop.model_step(compare, params, band, fine, {"first": 0}, record)
    assert state["edge"] == 150 - loop.LOCK_CYCLES - loop.REPLAY_LEAD
    assert np.max(np.abs(response - (step - baseline))) < 0.02 * np.max(np.abs(step - baseline))


def test_model_replay_tells_a_reversed_step_apart():
    params = synthetic_params.params(offset=0.0, metastable=0.0)
    band, fine = Oscillator(params).code_for(600e6)
    record = model_run(params, band, fine, 150)
    reversed_run = model_run(params, band, fine, 150, ppm=-5000.0)
    response, _, _ = loop.model_step(compare, params, band, fine, {"first": 0}, record)
    other = reversed_run["errors"][150:] - np.mean(reversed_run["errors"][130:150])
    assert np.max(np.abs(response - other)) > np.max(np.abs(other))


def test_model_replay_refuses_a_start_before_the_first_compare():
    params = synthetic_params.params(offset=0.0, metastable=0.0)
    band, fine = Oscillator(params).code_for(600e6)
    record = model_run(params, band, fine, 150)
    with pytest.raises(sim.SimError):
        loop.model_step(compare, params, band, fine, {"first": 130}, record)


def test_replay_script_scales_the_gain_it_is_given():
    from benches import replay
    params = synthetic_params.params()
    params["transfer"] = {"error": [-1e-9, 0.0, 1e-9], "shift": [-0.2e-9, -5e-12, 0.2e-9],
                          "prop_sel": 3}
    ramped = replay.scaled(params, gain=1.05)
    assert ramped["transfer"]["shift"] == pytest.approx([-0.21e-9, -5.25e-12, 0.21e-9])
    assert ramped["transfer"]["prop_sel"] == 3
    assert ramped["prop"] == params["prop"]
    linear = replay.scaled(params, drop=("transfer",), gain=0.95)
    assert "transfer" not in linear
    assert linear["prop"]["alpha"] == pytest.approx([0.95 * a for a in params["prop"]["alpha"]])
    assert params["transfer"]["shift"][2] == 0.2e-9


def test_replay_script_fails_on_a_folder_without_records(tmp_path):
    from benches import replay
    with pytest.raises((sim.SimError, ValueError)):
        replay.rerun(tmp_path)


def creeping_edges(rise, stop=1.3e-6, f0=600e6):
    """Clock edges of a ring whose frequency rises by rise (relative) per microsecond."""
    edges, at = [], loop.TUNE_RELEASE
    while at < stop:
        edges.append(at)
        at += 1 / (f0 * (1 + rise * at / 1e-6))
    return np.array(edges)


LAG = loop.REF_START - loop.RELEASE_EDGE - loop.HOLD_DELAY + loop.TUNE_RELEASE \
    + loop.LOGIC_EDGE / 2


@pytest.mark.parametrize("rise", [3e-4, -2e-4])
@pytest.mark.parametrize("start, stop", [(6, 61), (30, 40)])
def test_settle_factor_reads_the_frequency_over_the_replayed_edges(rise, start, stop):
    edges = creeping_edges(rise)
    middle = LAG + (start + stop) / 2 * loop.PERIOD
    early = (loop.TUNE_FROM + loop.TUNE_UNTIL) / 2
    expected = (1 + rise * middle / 1e-6) / (1 + rise * early / 1e-6)
    assert loop.settle_factor(edges, start, stop) == pytest.approx(expected, abs=2e-6)


def test_settle_factor_refuses_a_run_that_ends_too_soon():
    with pytest.raises(sim.SimError):
        loop.settle_factor(creeping_edges(3e-4, stop=1e-6), 6, 61)


@pytest.mark.parametrize("start, stop", [(40, 30), (30, 30), (-1, 30)])
def test_settle_factor_refuses_a_span_out_of_order(start, stop):
    with pytest.raises(sim.SimError):
        loop.settle_factor(creeping_edges(3e-4), start, stop)


@pytest.mark.parametrize("damage", ["empty", "nan", "unsorted"])
def test_settle_factor_refuses_garbled_edges(damage):
    edges = creeping_edges(3e-4)
    if damage == "empty":
        edges = np.array([])
    elif damage == "nan":
        edges[50] = np.nan
    else:
        edges[[50, 51]] = edges[[51, 50]]
    with pytest.raises(sim.SimError):
        loop.settle_factor(edges, 6, 61)


def test_settled_params_scale_every_ring_frequency():
    from benches import replay
    params = synthetic_params.params()
    scaled = replay.settled(params, 1.001)
    for before, after in zip(params["ring"]["curves"], scaled["ring"]["curves"]):
        assert after["f"] == pytest.approx([1.001 * f for f in before["f"]])
        assert after["i"] == before["i"] and after["temp"] == before["temp"]
    band, fine = Oscillator(params).code_for(600e6)
    ratio = Oscillator(scaled).rate(band, fine, 0, 0) / Oscillator(params).rate(band, fine, 0, 0)
    assert ratio == pytest.approx(1.001, abs=1e-9)


def test_settling_run_needs_the_folder_netlists(tmp_path):
    from benches import replay
    with pytest.raises(sim.SimError):
        replay.settle_run(tmp_path, 8, 845, VDD)


def tuning_points():
    points = []
    for code, f in ((6656, 590e6), (7000, 605e6)):
        band, fine = loop.split_code(code)
        points.append({"band": band, "fine": fine, "f": f, "f_up": f + 110e6,
                       "i_dac": 1e-3 + code * 1e-8, "i_ring": 1.1e-3 + code * 1e-8,
                       "i_prop": 0.3e-3, "v_ring": 0.6 + code * 1e-6, "v_up": 0.7 + code * 1e-6,
                       "ki_ip_pulsed": 110e6})
    return points


@pytest.mark.parametrize("settle", [1.001, 0.999])
def test_model_params_scale_the_ring_by_the_settling(settle):
    class Corner:
        name, process, vdd, temp = "tt_1v20_27c", "tt", 1.2, 27.0
    points = tuning_points()
    plain = loop.model_params(Corner, points, points[-1], 100e-12, 0.0)
    settled = loop.model_params(Corner, points, points[-1], 100e-12, 0.0, settle=settle)
    for before, after in zip(plain["ring"]["curves"], settled["ring"]["curves"]):
        assert after["f"] == pytest.approx([settle * f for f in before["f"]])
    assert settled["ring_settle_factor"] == settle
    schema.validate(settled)


def test_params_refuse_a_garbled_settling():
    params = synthetic_params.params()
    params["ring_settle_factor"] = 1.5
    with pytest.raises(schema.ParamsError):
        schema.validate(params)


def test_replay_refuses_to_settle_twice(tmp_path):
    from benches import replay
    params = synthetic_params.params()
    params["ring_settle_factor"] = 1.001
    schema.save(params, tmp_path / "model_params.json")
    loop.save_replay(tmp_path / "replay.json", 8, 845, replay_record())
    np.savetxt(tmp_path / "step_response.csv", np.ones(loop.STEP_CYCLES), header="phase_error_ps",
               comments="")
    with pytest.raises(sim.SimError):
        replay.rerun(tmp_path, settle=True)


def test_settling_deck_holds_the_preset_with_up_off():
    text = loop.settle_deck("h.spice", "n.spice", VDD, 8, 845)
    assert "vup up_drive 0 pwl(0 0 %.6g 0)" % loop.SETTLE_STOP in text
    assert "tran %.4g %.6g" % (loop.STEP, loop.SETTLE_STOP) in text
    assert "vfine0 fine0_drive 0 %g" % VDD in text and "vfine1 fine1_drive 0 0" in text


def test_replay_of_a_run_started_in_lock_keeps_its_fraction_and_gear():
    early = [0] * 4 + [1, 0] * 30
    run = [k >= 4 for k in range(len(early))]
    path = IntegralPath(12, 522, acquire=False, fraction=3904, start_tracking=True)
    words = []
    for decision, running in zip(early, run):
        path.clock(decision, run=running)
        words.append(path.word)
    replayed = compare.replay_integral(12, 522, early, run, words, fraction=3904, tracking=True)
    assert replayed.accumulator == path.accumulator and not replayed.acquire
    with pytest.raises(compare.ReplayError):
        compare.replay_integral(12, 522, early, run, words, fraction=0, tracking=False)
