import numpy as np
import pytest

from benches import gate

PS = 1e-12
NS = 1e-9
VDD = 1.2
PERIOD = 2 * NS


def trapezoid(t, start, stop, edge=40 * PS, high=VDD):
    """A pulse whose 50 % points lie at start and stop, reaching high."""
    rise = np.clip((t - start) / edge + 0.5, 0, 1)
    fall = np.clip((stop - t) / edge + 0.5, 0, 1)
    return high * np.minimum(rise, fall)


def clock(t, rises, high_time=PERIOD / 2, high=VDD):
    v = np.zeros_like(t)
    for at in rises:
        v = np.maximum(v, trapezoid(t, at, at + high_time, high=high))
    return v


def axis(stop, step=1 * PS):
    return np.arange(0, stop, step)


# runts

def test_runts_full_clock_has_none():
    t = axis(20 * NS)
    v = clock(t, [2 * NS + k * PERIOD for k in range(8)])
    assert gate.runts(t, v, VDD) == 0


def test_runts_counts_a_short_high_pulse_and_a_dip():
    t = axis(20 * NS)
    v = clock(t, [2 * NS, 4 * NS])
    v = np.maximum(v, trapezoid(t, 8 * NS, 8.5 * NS, high=0.7 * VDD))
    assert gate.runts(t, v, VDD) == 1
    # a dip in a high level that stays above 10 % is a low runt
    v = trapezoid(t, 10 * NS, 16 * NS)
    v = v - trapezoid(t, 12 * NS, 12.3 * NS, high=0.6 * VDD)
    assert gate.runts(t, v, VDD) == 1
    # a pulse that reaches 95 % is not a runt, one that stops at 85 % is
    v = trapezoid(t, 2 * NS, 3 * NS, high=0.95 * VDD)
    assert gate.runts(t, v, VDD) == 0
    v = trapezoid(t, 2 * NS, 3 * NS, high=0.85 * VDD)
    assert gate.runts(t, v, VDD) == 1


def test_runts_garbled_input_fails():
    t = axis(4 * NS)
    with pytest.raises(ValueError):
        gate.runts(t, np.full_like(t, np.nan), VDD)
    with pytest.raises(ValueError):
        gate.runts(t[::-1], np.zeros_like(t), VDD)
    with pytest.raises(ValueError):
        gate.runts(t, np.zeros(10), VDD)
    with pytest.raises(ValueError):
        gate.runts([], [], VDD)


# pulses

def test_pulses_known_duty_and_period():
    t = axis(20 * NS)
    v = clock(t, [2 * NS + k * PERIOD for k in range(6)], high_time=0.6 * PERIOD)
    result = gate.pulses(t, v, VDD, PERIOD)
    assert result["high_pct"] == pytest.approx(60, abs=0.1)
    assert result["low_pct"] == pytest.approx(40, abs=0.1)
    assert result["period_pct"] == pytest.approx(100, abs=0.1)


def test_pulses_finds_a_truncated_pulse_and_a_short_period_in_either_order():
    t = axis(24 * NS)
    rises = [2 * NS + k * PERIOD for k in range(8)]
    for cut in (0, 7):
        v = clock(t, [r for k, r in enumerate(rises) if k != cut])
        v = np.maximum(v, trapezoid(t, rises[cut], rises[cut] + 0.2 * PERIOD))
        assert gate.pulses(t, v, VDD, PERIOD)["high_pct"] == pytest.approx(20, abs=0.1)
    # one edge 30 % early gives a 70 % period and a 20 % low pulse
    for moved in (2, 6):
        shifted = list(rises)
        shifted[moved] -= 0.3 * PERIOD
        result = gate.pulses(t, clock(t, shifted), VDD, PERIOD)
        assert result["period_pct"] == pytest.approx(70, abs=0.1)
        assert result["low_pct"] == pytest.approx(20, abs=0.1)


def test_pulses_swapped_polarity_reads_the_other_phase():
    t = axis(20 * NS)
    v = clock(t, [2 * NS + k * PERIOD for k in range(6)], high_time=0.3 * PERIOD)
    result = gate.pulses(t, VDD - v, VDD, PERIOD)
    assert result["high_pct"] == pytest.approx(70, abs=0.1)
    assert result["low_pct"] == pytest.approx(30, abs=0.1)


def test_pulses_missing_or_garbled_input_fails():
    t = axis(10 * NS)
    with pytest.raises(ValueError):
        gate.pulses(t, np.zeros_like(t), VDD, PERIOD)
    with pytest.raises(ValueError):
        gate.pulses(t, clock(t, [2 * NS]), VDD, PERIOD)
    with pytest.raises(ValueError):
        gate.pulses(t, clock(t, [2 * NS, 4 * NS]), VDD, 0)
    with pytest.raises(ValueError):
        gate.pulses(t, np.full_like(t, np.nan), VDD, PERIOD)


# latencies and the gated state

def test_latencies_count_dropped_and_passed_edges():
    in_rises = np.arange(1, 60) * PERIOD
    switches = [10.5 * PERIOD, 30.5 * PERIOD]
    out = [r + 100 * PS for r in in_rises if 13 * PERIOD <= r <= 32 * PERIOD]
    assert gate.latencies(in_rises, out, switches) == (2, 2)
    # the output that starts one edge later and stops one edge later
    out = [r + 100 * PS for r in in_rises if 14 * PERIOD <= r <= 33 * PERIOD]
    assert gate.latencies(in_rises, out, switches) == (3, 3)


def test_latencies_gate_that_never_starts_or_never_stops():
    in_rises = np.arange(1, 60) * PERIOD
    switches = [10.5 * PERIOD, 30.5 * PERIOD]
    start, _ = gate.latencies(in_rises, [], switches)
    assert start == 20
    _, stop = gate.latencies(in_rises, in_rises + 100 * PS, switches)
    assert stop == 29


def test_latencies_unpaired_switches_fail():
    with pytest.raises(ValueError):
        gate.latencies([1, 2, 3], [1.1], [0.5])
    with pytest.raises(ValueError):
        gate.latencies([1, 2, 3], [1.1], [0.5, 1.5, 2.5])


def test_high_while_off():
    t = axis(20 * NS)
    switches = [2 * NS, 6 * NS, 10 * NS, 14 * NS]
    low = clock(t, [2.5 * NS, 4.5 * NS, 10.5 * NS, 12.5 * NS], high_time=1 * NS)
    assert gate.high_while_off(t, low, VDD, switches) == 0
    stuck = np.maximum(low, trapezoid(t, 7 * NS, 30 * NS))
    assert gate.high_while_off(t, stuck, VDD, switches) == 2


# the bench's stimulus

def test_switch_phases_cover_the_period():
    times = np.array(gate.switch_times(PERIOD))
    assert times.size == gate.EVENTS
    phases = np.sort(((times - gate.CLOCK_START) / PERIOD) % 1)
    assert np.allclose(np.diff(phases), 1 / gate.EVENTS)
    assert np.all(np.diff(times) > gate.SPACING * PERIOD)


def test_judge_fails_on_a_dead_input_or_missing_enable():
    t = axis(40 * NS, 5 * PS)
    switches = [10 * NS, 20 * NS]
    rises = [2 * NS + k * PERIOD for k in range(18)]
    enable = trapezoid(t, switches[0], switches[1])
    wave = {"time": t, "v(clk_ring)": clock(t, rises), "v(clk_en)": enable,
            "v(clk_out)": clock(t, [r + 100 * PS for r in rises if 14 * NS < r < 24 * NS]),
            "i(vdd_gate)": np.full_like(t, -1e-4)}
    result = gate.judge(wave, VDD, PERIOD, switches)
    assert result["runts"] == 0 and result["start_edges"] == 2
    assert result["power"] == pytest.approx(1.2e-4)
    with pytest.raises(ValueError):
        gate.judge(dict(wave, **{"v(clk_ring)": np.zeros_like(t)}), VDD, PERIOD, switches)
    with pytest.raises(ValueError):
        gate.judge(wave, VDD, 2 * PERIOD, switches)
    with pytest.raises(ValueError):
        gate.judge(dict(wave, **{"v(clk_en)": np.zeros_like(t)}), VDD, PERIOD, switches)
    with pytest.raises(ValueError):
        gate.judge({"time": t}, VDD, PERIOD, switches)
