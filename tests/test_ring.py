import numpy as np
import pytest

import ring
import sim

F = 500e6
VDD = 1.2


def clock(f, cycles, steps=60, vring=0.6, current=2e-3, ripple=0.01):
    t = np.arange(int(cycles * steps) + 1) / (f * steps)
    return {"time": t,
            "v(clk_vco)": VDD / 2 * (1 + np.sin(2 * np.pi * f * t)),
            "v(vring)": vring + ripple * np.sin(2 * np.pi * f * t),
            "i(vsense)": np.full_like(t, current)}


def phases(f, lags, cycles=14, steps=80, vring=0.6):
    t = np.arange(int(cycles * steps) + 1) / (f * steps)
    data = {"time": t, "v(vring)": np.full_like(t, vring)}
    for k, lag in enumerate(lags):
        data["v(ph%d)" % k] = vring / 2 * (1 + np.sin(2 * np.pi * (f * t - lag)))
    return data


def levels(lines):
    found = {}
    for line in lines:
        if line.startswith("v"):
            name, _, _, value = line.split()
            found[name[1:]] = value == "{vdd}"
    return found


def test_codes_are_thermometer_bands_and_lsb_first_fine():
    found = levels(ring.code_sources(3, 5))
    assert [found["band_t%d" % k] for k in range(15)] == [True] * 3 + [False] * 12
    assert [found["fine%d" % k] for k in range(10)] == [True, False, True] + [False] * 7
    found = levels(ring.code_sources(15, 512))
    assert all(found["band_t%d" % k] for k in range(15))
    assert [found["fine%d" % k] for k in range(10)] == [False] * 9 + [True]


def test_cycle_mean_of_known_waveforms():
    t = np.linspace(0, 1, 2001)
    assert ring.cycle_mean(t, 2 + np.sin(2 * np.pi * 5 * t), 0.1, 0.3) == pytest.approx(2, abs=1e-5)
    assert ring.cycle_mean(t, t, 0.2, 0.6) == pytest.approx(0.4, abs=1e-9)
    assert ring.cycle_mean(t, 3 * t, 0.2, 0.6) == pytest.approx(1.2, abs=1e-9)


@pytest.mark.parametrize("start, stop", [(0.6, 0.2), (-0.1, 0.5), (0.5, 1.1)])
def test_cycle_mean_rejects_bad_windows(start, stop):
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        ring.cycle_mean(t, t, start, stop)


def test_cycle_mean_rejects_garbled_samples():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        ring.cycle_mean(t[::-1], t, 0.2, 0.6)
    with pytest.raises(ValueError):
        ring.cycle_mean(t, t[:-1], 0.2, 0.6)
    bad = t.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        ring.cycle_mean(t, bad, 0.2, 0.6)


def test_segment_counts_whole_cycles_in_its_window():
    data = clock(F, 30)
    result = ring.segment(data, VDD, 4 / F, 26 / F)
    assert result["f"] == pytest.approx(F, rel=1e-6)
    assert result["cycles"] == 21
    assert result["steps"] == pytest.approx(60, abs=0.1)
    assert result["vring"] == pytest.approx(0.6, abs=1e-5)
    assert result["i"] == pytest.approx(2e-3, rel=1e-9)
    slow = ring.segment(clock(F / 2, 30), VDD, 4 / F, 26 / F)
    assert slow["f"] == pytest.approx(F / 2, rel=1e-6)


def test_segment_without_edges_gives_none():
    data = clock(F, 30)
    data["v(clk_vco)"] = np.zeros_like(data["time"])
    assert ring.segment(data, VDD, 4 / F, 26 / F) is None


@pytest.mark.parametrize("change", [{"cycles": 16}, {"steps": 49.0}, {"f": None}])
def test_checked_rejects_short_runs(change):
    good = {"f": F, "cycles": 17, "steps": 52.0, "vring": 0.6, "i": 2e-3}
    assert ring.checked(dict(good), "x") == good
    with pytest.raises(ring.Shortfall):
        ring.checked(dict(good, **change), "x")
    with pytest.raises(ring.Shortfall):
        ring.checked(None, "x")


def test_sustained_reads_frequency_and_phase_order():
    forward = ring.sustained(phases(300e6, [k / 6 for k in range(6)]))
    assert forward["f"] == pytest.approx(300e6, rel=1e-4)
    assert forward["order"] == (0, 1, 2, 3, 4, 5)
    backward = ring.sustained(phases(300e6, [-k / 6 for k in range(6)]))
    assert backward["order"] == (0, 5, 4, 3, 2, 1)


def test_sustained_rejects_stuck_weak_or_drifting_phases():
    data = phases(300e6, [k / 6 for k in range(6)])
    data["v(ph3)"] = np.full_like(data["time"], 0.6)
    assert ring.sustained(data) is None
    data = phases(300e6, [k / 6 for k in range(6)])
    data["v(ph4)"] = 0.3 + 0.1 * (data["v(ph4)"] - 0.3)
    assert ring.sustained(data) is None
    t = np.arange(1601) / (300e6 * 80)
    data = {"time": t, "v(vring)": np.full_like(t, 0.6)}
    for k in range(6):
        data["v(ph%d)" % k] = 0.3 * (1 + np.sin(2 * np.pi * (300e6 * t * (1 + 1e7 * t) - k / 6)))
    assert ring.sustained(data) is None


def fake_corner(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n")
    netlist.write_text("")
    return sim.Corner("tt_1v20_27c", "tt", VDD, 27.0, header, netlist, tmp_path, 1)


def test_transient_fails_on_missing_or_garbled_waveforms(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path)

    def missing_column(text, folder, name):
        (folder / (name + ".dat")).write_text(" time v(vring)\n 0 0.5\n 1e-9 0.6\n")

    monkeypatch.setattr(ring.sim, "run_deck", missing_column)
    with pytest.raises(sim.SimError):
        ring.transient(corner, "run", 0, 0, 1e-11, 1e-9)

    def garbled(text, folder, name):
        (folder / (name + ".dat")).write_text(" time v(vring)\n 0 0.5\n 1e-9 x\n")

    monkeypatch.setattr(ring.sim, "run_deck", garbled)
    with pytest.raises((sim.SimError, ValueError)):
        ring.transient(corner, "run", 0, 0, 1e-11, 1e-9)


def test_dac_conductance_sign_and_point_count(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path)

    def sweep(values):
        def run(text, folder, name):
            assert "dc vforce 0.6900 0.7100 0.0100" in text
            rows = "".join(" %g %g\n" % (0.69 + 0.01 * k, v) for k, v in enumerate(values))
            (folder / "dacout.dat").write_text(" v-sweep i(vforce)\n" + rows)
        return run

    monkeypatch.setattr(ring.sim, "run_deck", sweep([2.01e-3, 2.0e-3, 1.97e-3]))
    assert ring.dac_conductance(corner, 15, 1023, 0.70) == pytest.approx(2e-3)
    monkeypatch.setattr(ring.sim, "run_deck", sweep([1.97e-3, 2.0e-3, 2.01e-3]))
    assert ring.dac_conductance(corner, 15, 1023, 0.70) == pytest.approx(-2e-3)
    monkeypatch.setattr(ring.sim, "run_deck", sweep([2.0e-3, 1.99e-3]))
    with pytest.raises(sim.SimError):
        ring.dac_conductance(corner, 15, 1023, 0.70)
