import numpy as np
import pytest

from benches import ring, sim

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


@pytest.mark.parametrize("change", [{"cycles": ring.COUNT - 1}, {"steps": 49.0}, {"f": None}])
def test_checked_rejects_short_runs(change):
    good = {"f": F, "cycles": ring.COUNT, "steps": 52.0, "vring": 0.6, "i": 2e-3}
    assert ring.checked(dict(good), "x") == good
    with pytest.raises(ring.Shortfall):
        ring.checked(dict(good, **change), "x")
    with pytest.raises(ring.Shortfall):
        ring.checked(None, "x")


def test_checked_holds_each_window_to_its_own_count():
    result = {"f": F, "cycles": 11, "steps": 52.0, "vring": 0.6, "i": 2e-3}
    assert ring.checked(dict(result), "x", 11) == result
    with pytest.raises(ring.Shortfall):
        ring.checked(dict(result), "x", 12)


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


def test_fine_changes_become_edges_only_on_bits_that_move():
    lines = ring.code_sources(2, 0, [(10e-9, 767), (20e-9, 1023)])
    drives = {line.split()[0]: line for line in lines if line.startswith("v")}
    assert drives["vfine0"] == "vfine0 fine0_drive 0 pwl(0 0 1e-08 0 1.005e-08 {vdd} 2e-08 {vdd} 2.005e-08 {vdd})"
    assert drives["vfine8"] == "vfine8 fine8_drive 0 pwl(0 0 1e-08 0 1.005e-08 0 2e-08 0 2.005e-08 {vdd})"
    assert drives["vband_t1"].endswith("{vdd}") and drives["vband_t2"].endswith(" 0")
    assert len([line for line in lines if line.startswith("r")]) == 25
    lines = ring.code_sources(2, 512, [(10e-9, 512)])
    assert "vfine9 fine9_drive 0 {vdd}" in lines and "vfine0 fine0_drive 0 0" in lines


@pytest.mark.parametrize("changes", [[(20e-9, 5), (10e-9, 6)], [(10e-9, 5), (10.02e-9, 6)]])
def test_fine_changes_out_of_order_fail(changes):
    with pytest.raises(ValueError):
        ring.code_sources(0, 0, changes)


def test_plan_settles_longer_after_release_and_steps_for_the_fastest_word():
    step, windows = ring.plan([0, 1023], [100e6, 200e6], [6, 4])
    low = [ring.SHORT_MARGIN * 100e6, ring.SHORT_MARGIN * 200e6]
    assert windows[0]["start"] == pytest.approx(ring.RELEASE + ring.RELEASE_SETTLE / low[0])
    assert windows[0]["stop"] == pytest.approx(windows[0]["start"] + 7 / low[0])
    assert windows[1]["start"] == pytest.approx(windows[0]["stop"] + ring.SETTLE / low[1])
    assert windows[1]["stop"] == pytest.approx(windows[1]["start"] + 5 / low[1])
    assert step == pytest.approx(1 / (ring.STEPS * ring.STEP_MARGIN * 200e6))
    swapped, _ = ring.plan([1023, 0], [200e6, 100e6], [6, 4])
    assert swapped == pytest.approx(step)


def stepped_clock(changes, frequencies, stop, steps=70):
    """clk_vco whose frequency and supply current change at the given times."""
    t = np.linspace(0, stop, int(stop * max(frequencies) * steps) + 1)
    f = np.full_like(t, frequencies[0])
    for time, frequency in zip(changes, frequencies[1:]):
        f[t >= time] = frequency
    phase = np.concatenate([[0], np.cumsum(f[1:] * np.diff(t))])
    return {"time": t,
            "v(clk_vco)": VDD / 2 * (1 - np.cos(2 * np.pi * phase)),
            "v(vring)": 0.4 + f / 1e9,
            "i(vsense)": f * 4e-12}


def test_band_run_reads_each_word_in_its_own_window(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path)
    seen = {}

    def transient(corner, name, band, fine, step, stop, release=None, extra=(), changes=()):
        seen.update(fine=fine, changes=changes, stop=stop)
        return stepped_clock([time for time, _ in changes], [300e6, 330e6, 360e6], stop)

    monkeypatch.setattr(ring, "transient", transient)
    data, windows, results = ring.band_run(corner, 15, [0, 767, 1023], [300e6, 330e6, 360e6],
                                           [6, 4, 6], "run")
    assert seen["fine"] == 0
    assert [fine for _, fine in seen["changes"]] == [767, 1023]
    assert [r["f"] for r in results] == pytest.approx([300e6, 330e6, 360e6], rel=1e-3)
    assert [r["vring"] for r in results] == pytest.approx([0.7, 0.73, 0.76], abs=1e-3)
    assert all(count <= r["cycles"] <= count + 1 for r, count in zip(results, [6, 4, 6]))
    assert seen["stop"] == windows[-1]["stop"]


def test_tune_reruns_a_band_with_the_frequencies_it_saw(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path)
    calls = []
    good = {"f": 400e6, "cycles": 6, "steps": 55.0, "vring": 0.6, "i": 2e-3}
    short = dict(good, f=460e6, steps=45.0)

    def band_run(corner, band, fines, expected, counts, name):
        calls.append(list(expected))
        data = {"time": np.array([0.0, 1e-9, 2e-9]), "v(vring)": np.array([0.5, 0.6, 0.7])}
        windows = [{"stop": 1e-9}, {"stop": 2e-9}]
        return data, windows, [good, short if len(calls) == 1 else dict(good, f=460e6)]

    monkeypatch.setattr(ring, "band_run", band_run)
    data, found = ring.tune(corner, 3, [0, 1023], [400e6, 420e6])
    assert calls == [[400e6, 420e6], [400e6, 460e6]]
    assert [r["f"] for r in found] == [400e6, 460e6]
    assert list(data["time"]) == [0.0, 1e-9]


def test_tune_gives_up_on_a_window_that_never_counts(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path)
    calls = []

    def band_run(corner, band, fines, expected, counts, name):
        calls.append(list(expected))
        data = {"time": np.array([0.0, 1e-9]), "v(vring)": np.array([0.5, 0.6])}
        return data, [{"stop": 1e-9}, {"stop": 2e-9}], [None, {"f": 400e6, "cycles": 9,
                                                              "steps": 60.0, "vring": 0.6, "i": 2e-3}]

    monkeypatch.setattr(ring, "band_run", band_run)
    _, found = ring.tune(corner, 0, [0, 1023], [200e6, 400e6])
    assert len(calls) == ring.RETRIES + 1
    assert calls[1] == [100e6, 400e6]
    assert found[0] is None and found[1]["f"] == 400e6


def test_plan_sizes_a_guessed_range_by_both_ends():
    step, windows = ring.plan([0, 1023], [100e6, (130e6, 150e6)], [6, 6])
    assert step == pytest.approx(1 / (ring.STEPS * ring.STEP_MARGIN * 150e6))
    low = ring.SHORT_MARGIN * 130e6
    assert windows[1]["stop"] - windows[1]["start"] == pytest.approx(7 / low)
    assert windows[1]["start"] - windows[0]["stop"] == pytest.approx(ring.SETTLE / low)


@pytest.mark.parametrize("guess", [(150e6, 130e6), (0, 1e6), -1e6, 0])
def test_bracket_rejects_empty_or_negative_guesses(guess):
    with pytest.raises(ValueError):
        ring.bracket(guess)


NETLIST = """.subckt ring_core vring vss hold holdb ph0 ph1 ph2 ph3 ph4 ph5
X0 vss ra0 ph0 vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.26u pre_layout=0
X1 a0 a2 vss vss sg13_lv_nmos ad=1.9p w=10u l=0.26u
+ pre_layout = 0
X2 a2 a1 vring vring sg13_lv_pmos w=17.5u l=0.26u pre_layout=1
.ends ring_core
.subckt outbuf vdd vss ph0 ph3 clk_out clk_vco
xn1 clk_out ph0 vss vss sg13_lv_nmos w=1u l=0.13u ; kit default
.ends outbuf
"""


def test_pre_layout_netlist_sets_every_device_to_the_kit_default():
    text, changed = ring.pre_layout_netlist(NETLIST)
    assert changed == 2
    assert "pre_layout=0" not in text and "pre_layout = 0" not in text
    assert text.count("pre_layout=1") == 3
    assert text.replace("pre_layout=1", "") == NETLIST.replace("pre_layout=0", "").replace(
        "pre_layout = 0", "").replace("pre_layout=1", "")
    again, changed = ring.pre_layout_netlist(text)
    assert again == text and changed == 0


@pytest.mark.parametrize("setting", ["pre_layout=2", "pre_layout=x", "pre_layout={p}"])
def test_pre_layout_netlist_refuses_an_unknown_setting(setting):
    with pytest.raises(ValueError):
        ring.pre_layout_netlist(NETLIST.replace("pre_layout=1", setting))


def test_pre_layout_corner_writes_a_copy_and_keeps_the_netlist(tmp_path):
    corner = fake_corner(tmp_path)
    corner.netlist.write_text(NETLIST)
    changed_corner, changed = ring.pre_layout_corner(corner)
    assert changed == 2
    assert corner.netlist.read_text() == NETLIST
    assert changed_corner.netlist.parent == corner.folder and changed_corner.netlist != corner.netlist
    assert "pre_layout=0" not in changed_corner.netlist.read_text()
    assert (changed_corner.header, changed_corner.temp, changed_corner.vdd) == (corner.header, corner.temp, corner.vdd)
    corner.netlist.unlink()
    with pytest.raises(sim.SimError):
        ring.pre_layout_corner(corner)


def test_top_pre_layout_runs_the_top_code_on_the_copy(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path)
    corner.netlist.write_text(NETLIST)
    seen = {}
    result = {"f": 640e6, "cycles": 6, "steps": 55.0, "vring": 0.76, "i": 3e-3}

    def tune(corner, band, fines, expected, counts=None, prefix="band"):
        seen.update(band=band, fines=fines, expected=expected, prefix=prefix,
                    netlist=corner.netlist.read_text())
        return {}, [result]

    monkeypatch.setattr(ring, "tune", tune)
    found, changed = ring.top_pre_layout(corner, 800e6)
    assert found is result and changed == 2
    assert seen["band"] == 15 and seen["fines"] == [1023]
    assert seen["expected"] == [pytest.approx((560e6, 800e6))]
    assert "pre_layout=0" not in seen["netlist"] and seen["prefix"] != "band"
