import math
import os
import subprocess
import sys
import types

import numpy as np
import pytest

from benches import core, sim

VOLTS = np.round(np.arange(0.2, 1.1 + 1e-9, 0.005), 6)
FORWARD = (0, 1, 2, 3, 4, 5)
BACKWARD = (0, 5, 4, 3, 2, 1)


def test_norton_of_a_straight_line():
    currents = 2e-3 - 5e-5 * (VOLTS - 0.3)
    current, conductance = core.norton(VOLTS, currents, 0.6)
    assert current == pytest.approx(2e-3 - 1.5e-5, rel=1e-9)
    assert conductance == pytest.approx(5e-5, rel=1e-6)


def test_norton_takes_the_slope_at_its_own_point():
    currents = 3e-3 - 2e-3 * VOLTS ** 2
    _, low = core.norton(VOLTS, currents, 0.4)
    current, high = core.norton(VOLTS, currents, 0.8)
    assert current == pytest.approx(3e-3 - 2e-3 * 0.64, rel=1e-9)
    assert low == pytest.approx(1.6e-3, rel=1e-6)
    assert high == pytest.approx(3.2e-3, rel=1e-6)


@pytest.mark.parametrize("volts, currents, at", [
    (VOLTS, 1e-3 + 5e-5 * VOLTS, 0.6),
    (VOLTS, -1e-3 - 5e-5 * VOLTS, 0.6),
    (VOLTS, 1e-3 - 5e-5 * VOLTS, 0.2),
    (VOLTS, 1e-3 - 5e-5 * VOLTS, 1.2),
    (VOLTS, 1e-3 - 5e-5 * VOLTS, math.nan),
    (VOLTS[::-1], 1e-3 - 5e-5 * VOLTS[::-1], 0.6),
    (VOLTS, np.where(VOLTS > 0.5, np.nan, 1e-3), 0.6),
    (VOLTS[:-1], 1e-3 - 5e-5 * VOLTS, 0.6),
    ([0.5, 0.6], [1e-3, 0.9e-3], 0.55),
    (VOLTS, "garbled", 0.6),
])
def test_norton_rejects_a_bad_sweep(volts, currents, at):
    with pytest.raises(ValueError):
        core.norton(volts, currents, at)


def mode(f, order=FORWARD):
    return {"f": f, "order": order}


def test_count_over_takes_one_mode_at_two_currents_as_one():
    bottom = [("a", mode(240e6)), ("b", mode(241e6, (3, 4, 5, 0, 1, 2)))]
    top = [("a", mode(750e6)), ("b", mode(748e6))]
    assert core.count_over([bottom, top]) == 1
    assert core.count_over([top, bottom]) == 1


def test_count_over_adds_other_orders_splits_and_stops():
    bottom = [("a", mode(240e6)), ("b", mode(240e6))]
    assert core.count_over([bottom, [("a", mode(750e6)), ("b", mode(700e6, BACKWARD))]]) == 2
    assert core.count_over([bottom, [("a", mode(750e6)), ("b", None)]]) == 2
    assert core.count_over([[("a", None), ("b", None)], [("a", None)]]) == 3
    split = [("a", mode(750e6)), ("b", mode(500e6))]
    assert core.count_over([bottom, split]) == 2
    assert core.count_over([split, bottom]) == 2
    assert core.count_over([split, split]) == 2


@pytest.mark.parametrize("groups", [
    [], None, [[]], [[("a", mode(240e6))], []],
    [[("a", {"f": 240e6})]],
    [[("a", mode(math.nan))]],
    [[("a", mode(-240e6))]],
    [[("a", mode(240e6, ()))]],
    [[("a", "oscillates")]],
])
def test_count_over_rejects_garbled_runs(groups):
    with pytest.raises(ValueError):
        core.count_over(groups)


def test_deck_feeds_the_norton_source_and_loads_every_phase():
    corner = types.SimpleNamespace(includes=lambda: ".include h\n.include n\n")
    text = core.deck(corner, "x", (2e-3, 5e-5, 0.6), ["tran 1p 1n"])
    lines = text.splitlines()
    assert lines[0] == "* core bench x"
    source = next(line.split() for line in lines if line.startswith("idac "))
    resistor = next(line.split() for line in lines if line.startswith("rdac "))
    assert source[1:3] == ["0", "drive"] and float(source[3]) == pytest.approx(2e-3 + 5e-5 * 0.6)
    assert resistor[1:3] == ["drive", "0"] and float(resistor[3]) == pytest.approx(2e4)
    assert "vsense drive vring 0" in lines
    assert any(line.startswith("xring vring 0 hold holdb ph0 ph1 ph2 ph3 ph4 ph5 ring_core")
               for line in lines)
    buffers = [line.split() for line in lines if line.startswith("xout")]
    assert len(buffers) == 3 and all(words[-1] == "outbuf" for words in buffers)
    assert sorted(p for words in buffers for p in words[3:5]) == core.PHASES
    assert "vhold hold_drive 0 0" in lines


def ring_data(f, vring, cycles=30, steps=80):
    t = np.arange(int(cycles * steps) + 1) / (f * steps)
    data = {"time": t, "v(vring)": np.full_like(t, vring), "i(vsense)": np.full_like(t, 2e-3)}
    for k in range(6):
        data["v(ph%d)" % k] = vring / 2 * (1 + np.sin(2 * np.pi * (f * t - k / 6)))
    data["v(clk_vco)"] = 1.2 / 2 * (1 + np.sin(2 * np.pi * f * t))
    return data


def test_release_linearises_again_at_the_ring_voltage(monkeypatch):
    calls = []

    def transient(corner, name, source, step, stop, release=None, extra=()):
        calls.append((name, source))
        return ring_data(300e6, 0.62)

    monkeypatch.setattr(core, "transient", transient)
    sweep = (VOLTS, 2e-3 - 5e-5 * VOLTS)
    found, frequency, vring, source = core.release(types.SimpleNamespace(vdd=1.2), "bottom", sweep,
                                                   300e6, 0.5)
    assert found["order"] == FORWARD
    assert frequency == pytest.approx(300e6, rel=1e-4)
    assert vring == pytest.approx(0.62)
    assert [name for name, _ in calls] == ["release_bottom_0", "release_bottom_1"]
    assert calls[0][1][2] == 0.5 and source[2] == pytest.approx(0.62)
    assert source[0] == pytest.approx(2e-3 - 5e-5 * 0.62) and source[1] == pytest.approx(5e-5)


def test_release_gives_zero_frequency_when_the_ring_stops(monkeypatch, stopped_ring):
    flat = stopped_ring
    calls = []
    monkeypatch.setattr(core, "transient", lambda *args, **kw: calls.append(args[1]) or flat)
    sweep = (VOLTS, 2e-3 - 5e-5 * VOLTS)
    found, frequency, vring, _ = core.release(types.SimpleNamespace(vdd=1.2), "top", sweep, 750e6, 0.8)
    assert found is None and frequency == 0.0
    assert vring == pytest.approx(0.45)
    assert len(calls) == core.ring.RETRIES + 1


def test_main_counts_modes_over_both_currents(tmp_path, monkeypatch, capsys, signoff_env):
    sweep = (VOLTS, 2e-3 - 5e-5 * VOLTS)
    monkeypatch.setattr(core, "dac_sweep", lambda corner, label, band, fine: sweep)
    released = {"bottom": (mode(200e6), 200e6, 0.5), "top": (None, 0.0, 0.7)}
    monkeypatch.setattr(core, "release", lambda corner, label, sweep, guess, at:
                        released[label] + (core.norton(*sweep, at) + (at,),))
    sized = []

    def runs(transient, corner, band, fine, frequency, vring, ramp, prefix):
        sized.append((band, fine, frequency, vring, ramp))
        return [("latch", mode(frequency)), ("random 0", mode(frequency * 1.01, (2, 3, 4, 5, 0, 1)))]

    monkeypatch.setattr(core.start_states, "start_runs", runs)
    core.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["bottom_mhz"] == "200" and figures["top_mhz"] == "0"
    assert figures["bottom_modes"] == "1" and figures["top_modes"] == "2"
    assert figures["modes"] == "2"
    assert float(figures["top_gout_ms"]) == pytest.approx(0.05)
    assert sized == [(0, 0, 200e6, 0.5, True), (15, 1023, 750e6, 0.7, False)]
    assert (tmp_path / "run" / "core_modes.csv").is_file()


def test_bench_fails_outside_signoff_or_on_a_failed_sweep(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    proc = subprocess.run([sys.executable, "-m", "benches.core"], cwd=sim.ROOT, env=env,
                          capture_output=True, text=True)
    assert proc.returncode == 1 and "SIGNOFF_" in proc.stderr
    assert "modes" not in proc.stdout

    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.include nokit.lib\n")
    (tmp_path / "cells.spice").write_text("")
    env.update({"SIGNOFF_CORNER": "tt_1v20_27c", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
                "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                "SIGNOFF_DIR": str(tmp_path / "run")})
    proc = subprocess.run([sys.executable, "-m", "benches.core"], cwd=sim.ROOT, env=env,
                          capture_output=True, text=True)
    assert proc.returncode == 1 and "core bench failed" in proc.stderr
    assert "modes" not in proc.stdout
