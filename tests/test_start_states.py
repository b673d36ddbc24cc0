import csv
import os
import subprocess
import sys
import types

import numpy as np
import pytest

from benches import sim, start, start_states

VRING = 0.6


def phases(f, lags, cycles=14, steps=80, vring=VRING):
    t = np.arange(int(cycles * steps) + 1) / (f * steps)
    data = {"time": t, "v(vring)": np.full_like(t, vring)}
    for k, lag in enumerate(lags):
        data["v(ph%d)" % k] = vring / 2 * (1 + np.sin(2 * np.pi * (f * t - lag)))
    return data


FORWARD = [k / 6 for k in range(6)]
BACKWARD = [-k / 6 for k in range(6)]


def test_sustained_reads_frequency_and_phase_order():
    forward = start_states.sustained(phases(300e6, FORWARD))
    assert forward["f"] == pytest.approx(300e6, rel=1e-4)
    assert forward["order"] == (0, 1, 2, 3, 4, 5)
    backward = start_states.sustained(phases(600e6, BACKWARD))
    assert backward["f"] == pytest.approx(600e6, rel=1e-4)
    assert backward["order"] == (0, 5, 4, 3, 2, 1)


def test_sustained_rejects_stuck_weak_drifting_or_stopping_phases():
    data = phases(300e6, FORWARD)
    data["v(ph3)"] = np.full_like(data["time"], 0.3)
    assert start_states.sustained(data) is None

    data = phases(300e6, FORWARD)
    data["v(ph4)"] = 0.3 + 0.1 * (data["v(ph4)"] - 0.3)
    assert start_states.sustained(data) is None

    t = np.arange(1601) / (300e6 * 80)
    data = {"time": t, "v(vring)": np.full_like(t, VRING)}
    for k in range(6):
        data["v(ph%d)" % k] = 0.3 * (1 + np.sin(2 * np.pi * (300e6 * t * (1 + 1e7 * t) - k / 6)))
    assert start_states.sustained(data) is None

    data = phases(300e6, FORWARD)
    late = data["time"] > 11.9 / 300e6
    data["v(ph2)"][late] = 0.0
    assert start_states.sustained(data) is None


def test_initial_states_hold_the_latches_and_repeat_their_random_starts():
    states = start_states.initial_states(VRING)
    labels = [label for label, _ in states]
    assert labels[:3] == ["latch of stages 0 and 2", "latch of stages 2 and 0", "static differential"]
    assert len(states) == 3 + start_states.RANDOM_STARTS
    latch = states[0][1]
    assert (latch["a2"], latch["b2"], latch["a0"], latch["b0"]) == (VRING, VRING, 0.0, 0.0)
    assert latch["a1"] == latch["b1"] == VRING / 2
    for _, state in states:
        assert sorted(state) == sorted(start_states.NODES)
        assert all(0.0 <= v <= VRING for v in state.values())
    again = start_states.initial_states(VRING)
    assert [s for _, s in again] == [s for _, s in states]
    other = start_states.initial_states(VRING, seed=start_states.MODE_SEED + 1)
    assert other[3][1] != states[3][1]


@pytest.mark.parametrize("vring", [0.0, -0.6, float("nan")])
def test_initial_states_reject_a_bad_ring_voltage(vring):
    with pytest.raises(ValueError):
        start_states.initial_states(vring)


def mode(f=500e6, order=(0, 1, 2, 3, 4, 5)):
    return {"f": f, "order": order}


def test_count_takes_a_stopped_start_as_a_mode_of_its_own():
    assert start_states.count([("a", mode()), ("b", mode(505e6))]) == 1
    assert start_states.count([("a", mode()), ("b", None)]) == 2
    assert start_states.count([("a", None), ("b", mode()), ("c", None)]) == 3
    assert start_states.count([("a", mode(500e6)), ("b", mode(1000e6))]) == 2
    assert start_states.count([("a", mode(1000e6)), ("b", mode(500e6))]) == 2
    assert start_states.count([("a", mode()), ("b", mode(order=(0, 5, 4, 3, 2, 1)))]) == 2


def test_count_rejects_no_runs():
    with pytest.raises(ValueError):
        start_states.count([])


def test_in_order_judges_the_phase_order_after_release():
    assert start_states.in_order(mode()) == 1
    assert start_states.in_order(mode(order=(0, 5, 4, 3, 2, 1))) == 0
    assert start_states.in_order(mode(order=(0, 2, 1, 3, 4, 5))) == 0
    assert start_states.in_order(mode(order=(0, 1, 2, 3, 4, 2, 5))) == 0
    assert start_states.in_order(None) == 0
    with pytest.raises(ValueError):
        start_states.in_order(mode(order=(1, 2, 3, 4, 5, 0)))


def test_start_runs_sizes_the_runs_and_reads_each_mode():
    calls = []

    def transient(corner, name, band, fine, step, stop, extra=()):
        calls.append((name, band, fine, step, stop, list(extra)))
        return phases(400e6, BACKWARD if len(calls) == 5 else FORWARD, cycles=22)

    runs = start_states.start_runs(transient, None, 0, 37, 400e6, VRING, ramp=True, prefix="s_")
    assert len(runs) == 3 + start_states.RANDOM_STARTS + 1
    assert runs[-1][0] == "slow ramp of vring"
    assert all(band == 0 and fine == 37 for _, band, fine, _, _, _ in calls)
    name, _, _, step, stop, extra = calls[0]
    assert name == "s_0"
    assert step == pytest.approx(1 / (50 * 1.04 * 400e6))
    assert stop == pytest.approx(22 / 400e6)
    assert extra[0].startswith(".ic ") and "v(xring.a2)=0.6000" in extra[0]
    assert calls[-1][4] == pytest.approx(150e-9 + 22 / 400e6)
    assert any(line.startswith("xshunt vring") for line in calls[-1][5])
    assert start_states.count(runs) == 2

    calls.clear()
    runs = start_states.start_runs(transient, None, 15, 1023, 400e6, VRING, ramp=False)
    assert len(runs) == 3 + start_states.RANDOM_STARTS
    assert not any("xshunt" in " ".join(extra) for *_, extra in calls)


def test_start_runs_passes_a_simulator_failure_on():
    def broken(corner, name, band, fine, step, stop, extra=()):
        raise sim.SimError("timestep too small")

    with pytest.raises(sim.SimError):
        start_states.start_runs(broken, None, 0, 0, 400e6, VRING)


def test_write_lists_every_start(tmp_path):
    path = tmp_path / "modes.csv"
    start_states.write(path, [("0 12", "hold release", mode(312.5e6)), ("15 1023", "random 0", None)])
    with open(path) as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == ["band_fine", "start", "oscillates", "f_mhz", "order"]
    assert rows[1] == ["0 12", "hold release", "1", "312.500", "0 1 2 3 4 5"]
    assert rows[2] == ["15 1023", "random 0", "0", "", ""]


def recording(data, calls):
    def transient(corner, name, band, fine, step, stop, release=None, extra=()):
        calls.append((name, step, stop))
        return data
    return transient


def test_release_gives_zero_frequency_when_the_ring_does_not_run(monkeypatch, stopped_ring):
    flat = stopped_ring
    calls = []
    monkeypatch.setattr(start.ring, "transient", recording(flat, calls))
    mode, frequency, vring = start.release(types.SimpleNamespace(vdd=1.2), 0, 0, 250e6)
    assert mode is None
    assert frequency == 0.0
    assert vring == pytest.approx(0.45)
    assert [name for name, _, _ in calls] == ["release_00_0000_%d" % k for k in range(start.ring.RETRIES + 1)]


def test_release_reads_a_running_ring(monkeypatch):
    running = phases(250e6, FORWARD, cycles=30)
    running["v(clk_vco)"] = running["v(ph0)"] * 2
    running["i(vsense)"] = np.full_like(running["time"], 4e-4)
    calls = []
    monkeypatch.setattr(start.ring, "transient", recording(running, calls))
    mode, frequency, vring = start.release(types.SimpleNamespace(vdd=1.2), 15, 1023, 250e6)
    assert mode["order"] == (0, 1, 2, 3, 4, 5)
    assert frequency == pytest.approx(250e6, rel=1e-4)
    assert vring == pytest.approx(VRING)
    assert len(calls) == 1 and calls[0][0] == "release_15_1023_0"
    assert calls[0][1] == pytest.approx(min(start.MAX_STEP, 1 / (50 * 1.04 * 250e6)))


def test_capped_holds_long_steps_and_keeps_short_ones(monkeypatch):
    calls = []
    monkeypatch.setattr(start.ring, "transient", recording(None, calls))
    start.capped(None, "slow", 0, 0, 418e-12, 500e-9)
    start.capped(None, "fast", 15, 1023, 25e-12, 40e-9)
    assert calls == [("slow", start.MAX_STEP, 500e-9), ("fast", 25e-12, 40e-9)]
    assert start.MAX_STEP == pytest.approx(100e-12)


def fake_release(running):
    def release(corner, band, fine, guess):
        if fine in running:
            return mode(running[fine]), running[fine], 0.5
        return None, 0.0, 0.4
    return release


def test_start_code_takes_fine_zero_when_it_runs(monkeypatch):
    monkeypatch.setattr(start, "release", fake_release({0: 210e6, 1023: 260e6}))
    monkeypatch.setattr(start.ring, "lowest_code", lambda corner, f: pytest.fail("no search needed"))
    fine, _, frequency, _ = start.start_code(None)
    assert (fine, frequency) == (0, 210e6)


def test_start_code_searches_when_only_the_top_of_band_0_runs(monkeypatch):
    monkeypatch.setattr(start, "release", fake_release({1023: 260e6}))
    found = {"f": 231e6, "vring": 0.47}
    monkeypatch.setattr(start.ring, "lowest_code", lambda corner, f: (400, found, mode(231e6)))
    fine, lowest, frequency, vring = start.start_code(None)
    assert (fine, frequency, vring) == (400, 231e6, 0.47)
    assert lowest["f"] == 231e6


def test_start_code_reports_a_band_that_never_runs(monkeypatch):
    monkeypatch.setattr(start, "release", fake_release({}))
    monkeypatch.setattr(start.ring, "lowest_code", lambda corner, f: pytest.fail("no search possible"))
    fine, lowest, frequency, _ = start.start_code(None)
    assert (fine, lowest, frequency) == (1023, None, 0.0)


def test_main_prints_each_code_and_a_stopped_top(tmp_path, monkeypatch, capsys, signoff_env):
    monkeypatch.setattr(start, "start_code", lambda corner: (12, mode(210e6), 210e6, 0.5))
    monkeypatch.setattr(start, "release", lambda corner, band, fine, guess: (None, 0.0, 0.7))
    sized = []

    def runs(transient, corner, band, fine, frequency, vring, ramp, prefix):
        sized.append((band, fine, frequency, ramp))
        return [("latch", mode(frequency or 1e6)), ("random 0", mode(frequency or 1e6))]

    monkeypatch.setattr(start.start_states, "start_runs", runs)
    start.main()
    lines = capsys.readouterr().out.splitlines()
    figures = [tuple(line.split(" = ")) for line in lines]
    assert figures[:3] == [("start_fine", "12"), ("start_mhz", "210"), ("top_mhz", "0")]
    assert figures[3:7] == [("modes", "1"), ("release_order", "1"), ("modes", "2"), ("release_order", "0")]
    assert figures[7][0] == "minutes"
    assert sized == [(0, 12, 210e6, True), (15, 1023, start.TOP_GUESS, False)]
    assert (tmp_path / "run" / "start_modes.csv").is_file()


def test_bench_fails_outside_signoff():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    proc = subprocess.run([sys.executable, "-m", "benches.start"], cwd=sim.ROOT, env=env,
                          capture_output=True, text=True)
    assert proc.returncode == 1
    assert "SIGNOFF_" in proc.stderr
    assert "modes" not in proc.stdout


def test_top_mode_runs_the_top_release_alone(tmp_path, monkeypatch, capsys, signoff_env):
    released = []

    def release(corner, band, fine, guess):
        released.append((band, fine, guess))
        return mode(912.5e6), 912.5e6, 0.8

    monkeypatch.setattr(start, "release", release)
    monkeypatch.setattr(start, "start_code", lambda corner: pytest.fail("start code searched"))
    start.main(["--top"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert released == [(15, 1023, start.TOP_GUESS)]
    assert figures["top_mhz"] == "912.5"
    assert figures["release_order"] == "1"
    assert "modes" not in figures
    assert float(figures["cpu_minutes"]) >= 0


@pytest.mark.parametrize("arguments", [["--bottom"], ["--top", "--top"], ["top"]])
def test_unknown_arguments_fail(arguments, monkeypatch, signoff_env):
    monkeypatch.setattr(start, "release", lambda *args: pytest.fail("a run started"))
    with pytest.raises(ValueError):
        start.main(arguments)
