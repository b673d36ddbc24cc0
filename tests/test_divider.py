import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from benches import divider

ROOT = pathlib.Path(__file__).resolve().parent.parent

PERIOD = 1e-9
DELAY = 0.25e-9


def clock(count, period=PERIOD):
    return np.arange(count) * period + 1e-9


def ideal_divider(clock_edges, switches, initial, start_edge, mixed=None):
    """Divider edges of a reference model that samples n one cycle before each boundary.

    switches are (first, last, ratio). A sample taken while n is changing keeps
    the running ratio, or gives mixed(old, new) when mixed is given.
    """
    edges = []
    k = start_edge
    ratio = initial
    while k < len(clock_edges):
        edges.append(clock_edges[k] + DELAY)
        ratio = sampled(clock_edges[k] - PERIOD, switches, initial, ratio, mixed)
        k += ratio
    return np.array(edges)


def sampled(time, switches, initial, running, mixed):
    value = initial
    for first, last, ratio in switches:
        if time >= last:
            value = ratio
        elif time >= first:
            return mixed(value, ratio) if mixed else running
    return value


def test_period_lengths_counts_clock_edges():
    edges = clock(40)
    div = edges[[2, 8, 20, 26]] + DELAY
    assert list(divider.period_lengths(edges, div)) == [6, 12, 6]


@pytest.mark.parametrize("bad", [[], [1.0], [2.0, 1.0, 3.0], [1.0, np.nan, 3.0]])
def test_period_lengths_refuses_garbled_edges(bad):
    with pytest.raises(ValueError):
        divider.period_lengths(clock(40), bad)
    with pytest.raises(ValueError):
        divider.period_lengths(bad, clock(40)[[2, 8, 14]])


def test_judge_accepts_a_clean_step_and_counts_a_late_one():
    edges = clock(120)
    switches = [(edges[30], edges[30], 12)]
    good = ideal_divider(edges, switches, 6, 2)
    lengths, errors = divider.judge(edges, good, switches, 6, 0.0)
    assert errors == []
    assert list(lengths[:6]) == [6, 6, 6, 6, 6, 12]

    late = np.concatenate([good[:6], good[5:6] + 6 * PERIOD, good[6:] + 6 * PERIOD])
    late = late[late < edges[-1]]
    _, errors = divider.judge(edges, late, switches, 6, 0.0)
    assert len(errors) == 1
    assert errors[0][1] == 6 and errors[0][2] == [12]


def test_judge_allows_old_or_new_but_never_a_mix_near_the_boundary():
    edges = clock(120)
    boundary = edges[32] + DELAY
    switches = [(boundary - 0.5 * PERIOD, boundary - 0.2 * PERIOD, 12)]
    old_then_new = edges[[2, 8, 14, 20, 26, 32, 38, 50, 62]] + DELAY
    new_at_once = edges[[2, 8, 14, 20, 26, 32, 44, 56, 68]] + DELAY
    mixed = edges[[2, 8, 14, 20, 26, 32, 46, 58, 70]] + DELAY
    assert divider.judge(edges, old_then_new, switches, 6, 0.0)[1] == []
    assert divider.judge(edges, new_at_once, switches, 6, 0.0)[1] == []
    errors = divider.judge(edges, mixed, switches, 6, 0.0)[1]
    assert [error[1] for error in errors] == [14]


def test_judge_uses_the_last_bit_of_a_skewed_switch():
    edges = clock(120)
    boundary = edges[32] + DELAY
    switches = [(boundary - 3 * PERIOD, boundary - 1.5 * PERIOD, 12)]
    old_then_new = edges[[2, 8, 14, 20, 26, 32, 38, 50, 62]] + DELAY
    assert divider.judge(edges, old_then_new, switches, 6, 0.0)[1] == []


def test_judge_skips_periods_before_start():
    edges = clock(80)
    div = edges[[1, 5, 11, 17, 23, 29]] + DELAY
    assert divider.judge(edges, div, [], 6, 0.0)[1] == [(div[0], 4, [6])]
    assert divider.judge(edges, div, [], 6, div[1])[1] == []


def test_silent_periods_counts_a_stopped_divider():
    div = clock(200)[[2, 14, 26, 38]] + DELAY
    assert divider.silent_periods(div, div[0], div[-1], 12 * PERIOD) == 0
    assert divider.silent_periods(div, div[0], div[-1] + 40 * PERIOD, 12 * PERIOD) == 3
    assert divider.silent_periods([], 0.0, 30 * PERIOD, 12 * PERIOD) == 2


def bit_waves(switch_times, initial, ratios, skew):
    time_axis = np.linspace(0, 40e-9, 4001)
    waves = {"time": time_axis}
    for bit in range(4):
        level = np.full_like(time_axis, float(divider.bits(initial)[bit]))
        previous = initial
        for at, ratio in zip(switch_times, ratios):
            old, new = divider.bits(previous)[bit], divider.bits(ratio)[bit]
            if old != new:
                centre = at - skew / 2 if new else at + skew / 2
                level = np.where(time_axis >= centre, float(new), level)
            previous = ratio
        waves["v(n%d)" % bit] = np.convolve(level, np.ones(5) / 5, mode="same")
    return waves


def test_switch_instants_finds_first_and_last_bit():
    waves = bit_waves([10e-9, 25e-9], 6, [12, 6], 0.4e-9)
    switches = [(10e-9, 12, 0.4e-9), (25e-9, 6, 0.4e-9)]
    measured = divider.switch_instants(waves, switches, 6, 1.0, PERIOD)
    assert measured[0][0] == pytest.approx(9.8e-9, abs=20e-12)
    assert measured[0][1] == pytest.approx(10.2e-9, abs=20e-12)
    assert measured[1][2] == 6


def test_switch_instants_refuses_a_missing_switch():
    waves = bit_waves([10e-9], 6, [12], 0.0)
    with pytest.raises(ValueError):
        divider.switch_instants(waves, [(10e-9, 12, 0.0), (25e-9, 6, 0.0)], 6, 1.0, PERIOD)


def test_input_pwl_puts_rising_bits_first_for_a_positive_skew():
    text = divider.input_pwl([(10e-9, 12, 0.4e-9)], 6, 3, 1.2)
    values = [float(x) for x in text.split()]
    assert values[2] == pytest.approx(10e-9 - 0.2e-9 - divider.INPUT_EDGE / 2)
    text = divider.input_pwl([(10e-9, 12, 0.4e-9)], 6, 1, 1.2)
    values = [float(x) for x in text.split()]
    assert values[2] == pytest.approx(10e-9 + 0.2e-9 - divider.INPUT_EDGE / 2)


def test_grid_finds_phase_and_delay():
    edges = clock(80)
    div = edges[[4, 10, 16, 22, 28, 34, 40, 46, 52]] + DELAY
    grid = divider.Grid(edges, div, 20)
    assert grid.phase == 4
    assert grid.delay == pytest.approx(DELAY)
    assert grid.period == pytest.approx(PERIOD)


def test_grid_refuses_an_unsettled_divider():
    edges = clock(80)
    div = edges[[4, 10, 16, 22, 28, 35, 41, 47, 53]] + DELAY
    with pytest.raises(ValueError):
        divider.Grid(edges, div, 20)


def test_sweep_pairs_cover_every_offset():
    pairs = divider.sweep_pairs()
    downs = sorted(down for _, down in pairs if down is not None)
    ups = sorted({up for up, _ in pairs})
    assert set(downs) == {k + 0.5 for k in range(12)} | {12 + fine for fine in divider.FINE}
    assert len(downs) == 16
    assert {k + 0.5 for k in range(6)} | {6 + fine for fine in divider.FINE} == set(ups)
    for up, down in pairs:
        if down is not None:
            assert 0.5 <= up <= 3.5


def planned_sweep(pairs, mixed=None):
    edges = clock(4000)
    reference = ideal_divider(edges, [], 6, 4)[:12]
    grid = divider.Grid(edges, reference, 20)
    switches, targets, stop = divider.plan_sweep(grid, pairs, (0.5, -0.5))
    instants = [(at - abs(skew) / 2, at + abs(skew) / 2, ratio) for at, ratio, skew in switches]
    div = ideal_divider(edges, instants, 6, 4, mixed)
    div = div[div < stop]
    return edges, div, instants, targets


def test_plan_sweep_lands_every_target_on_an_ideal_divider():
    pairs = divider.sweep_pairs()
    edges, div, instants, targets = planned_sweep(pairs)
    assert len(pairs) == 16 + 6
    assert len(targets) == 16 + len(pairs)
    assert divider.missed_targets(edges, div, instants, targets) == []
    assert divider.judge(edges, div, instants, 6, edges[30])[1] == []


def test_judge_catches_a_divider_that_takes_a_mixed_code():
    pairs = divider.sweep_pairs()
    edges, div, instants, _ = planned_sweep(pairs, mixed=lambda old, new: old | new)
    errors = divider.judge(edges, div, instants, 6, edges[30])[1]
    assert any(error[1] == 14 for error in errors)


def test_missed_targets_flags_a_shifted_grid():
    pairs = divider.sweep_pairs()[:3]
    edges, div, instants, targets = planned_sweep(pairs)
    shifted = [(first + 0.5 * PERIOD, last + 0.5 * PERIOD, ratio) for first, last, ratio in instants]
    assert len(divider.missed_targets(edges, div, shifted, targets)) == len(targets)


def chirp_edges(count, start=0.8e9, stop=3.2e9):
    frequency = np.linspace(start, stop, count)
    return np.concatenate([[0.0], np.cumsum(1 / frequency)]) + 1e-9


def test_max_toggle_reports_the_last_good_period():
    edges = chirp_edges(200)
    boundaries = list(range(0, 121, 12)) + [126, 138]
    toggle, failed = divider.max_toggle(edges, edges[boundaries] + 10e-12, edges[24])
    assert failed
    assert toggle == pytest.approx(1 / (edges[120] - edges[119]))

    early = list(range(0, 48, 12)) + [53, 65, 77]
    toggle_early, failed = divider.max_toggle(edges, edges[early] + 10e-12, edges[24])
    assert failed and toggle_early < toggle


def test_max_toggle_counts_a_stopped_divider_as_failed():
    edges = chirp_edges(200)
    toggle, failed = divider.max_toggle(edges, edges[0:100:12] + 10e-12, edges[24])
    assert failed
    toggle, failed = divider.max_toggle(edges, edges[0:200:12] + 10e-12, edges[24])
    assert not failed


def test_max_toggle_refuses_a_divider_that_never_worked():
    edges = chirp_edges(200)
    with pytest.raises(ValueError):
        divider.max_toggle(edges, edges[0:200:7] + 10e-12, edges[24])


@pytest.mark.parametrize("order", [(0.25e-9, 0.27e-9), (0.27e-9, 0.25e-9)])
def test_delay_figures_mean_and_spread(order):
    edges = clock(60)
    div = np.array([edges[30] + order[0], edges[42] + order[1]])
    delay, spread = divider.delay_figures(edges, div, 20)
    assert delay == pytest.approx(0.26e-9)
    assert spread == pytest.approx(0.02e-9)


def tt_header(folder):
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = folder / "tt.spice"
    header.write_text(".lib %s mos_tt\n.temp 27\n.param vdd=1.2\n" % (models / "cornerMOSlv.lib"))
    return header


@pytest.mark.slow
def test_bench_at_typical(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the divider bench cannot run")
    env = dict(os.environ, SIGNOFF_CORNER="tt_1v20_27c", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.2",
               SIGNOFF_TEMP="27", SIGNOFF_HEADER=str(tt_header(tmp_path)),
               SIGNOFF_NETLIST=str(ROOT / "spice" / "div23.sp"), SIGNOFF_DIR=str(tmp_path / "run"))
    (tmp_path / "run").mkdir()
    proc = subprocess.run([sys.executable, "-m", "benches.divider"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=1800)
    assert proc.returncode == 0, proc.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", proc.stdout, re.M))
    assert int(figures["ratio_errors"]) == 0
    assert int(figures["step_errors"]) == 0
    pairs = divider.sweep_pairs()
    assert int(figures["step_switches"]) == len(pairs) + sum(down is not None for _, down in pairs)
    assert 100 < float(figures["div_delay_ps"]) < 600
    assert float(figures["max_toggle_mhz"]) > 630
    assert float(figures["power_uw"]) < 1000
