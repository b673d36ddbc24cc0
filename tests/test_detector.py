import types

import numpy as np
import pytest

from benches import detector

PS = 1e-12
NS = 1e-9
VDD = 1.2


def trapezoid(t, start, stop, edge=20 * PS, low=0.0, high=VDD):
    """A pulse whose 50 % points lie at start and stop."""
    rise = np.clip((t - start) / edge + 0.5, 0, 1)
    fall = np.clip((stop - t) / edge + 0.5, 0, 1)
    return low + (high - low) * np.minimum(rise, fall)


def time_axis(stop, step=1 * PS):
    return np.arange(0, stop, step)


# pulse_width

def test_pulse_width_known_widths_in_both_orders():
    t = time_axis(4 * NS)
    v = trapezoid(t, 1.0 * NS, 1.25 * NS) + trapezoid(t, 2.0 * NS, 2.1 * NS)
    first = detector.pulse_width(t, v, VDD / 2, 0.5 * NS, 1.5 * NS)
    second = detector.pulse_width(t, v, VDD / 2, 1.5 * NS, 2.5 * NS)
    assert first == pytest.approx(250 * PS, abs=0.1 * PS)
    assert second == pytest.approx(100 * PS, abs=0.1 * PS)


def test_pulse_width_active_low_by_inversion():
    t = time_axis(3 * NS)
    v = VDD - trapezoid(t, 1.0 * NS, 1.4 * NS)
    width = detector.pulse_width(t, -v, -VDD / 2, 0.5 * NS, 2 * NS)
    assert width == pytest.approx(400 * PS, abs=0.1 * PS)
    # read without inversion, the return to high looks like a pulse that never ends
    with pytest.raises(ValueError):
        detector.pulse_width(t, v, VDD / 2, 0.5 * NS, 2 * NS)


def test_pulse_width_none_and_unfinished():
    t = time_axis(2 * NS)
    assert detector.pulse_width(t, np.zeros_like(t), VDD / 2, 0, 2 * NS) == 0.0
    v = trapezoid(t, 1.0 * NS, 5 * NS)
    with pytest.raises(ValueError):
        detector.pulse_width(t, v, VDD / 2, 0.5 * NS, 1.5 * NS)


def test_pulse_width_garbled_input_fails():
    t = time_axis(2 * NS)
    with pytest.raises(ValueError):
        detector.pulse_width(t, np.full_like(t, np.nan), VDD / 2, 0, 2 * NS)
    with pytest.raises(ValueError):
        detector.pulse_width(t[::-1], np.zeros_like(t), VDD / 2, 0, 2 * NS)
    with pytest.raises(ValueError):
        detector.pulse_width([], [], VDD / 2, 0, 2 * NS)


# edge_in and decision

def test_edge_in_one_none_several():
    edges = [1 * NS, 3 * NS, 3.5 * NS]
    assert detector.edge_in(edges, 0, 2 * NS, "ref") == 1 * NS
    with pytest.raises(ValueError):
        detector.edge_in(edges, 1.5 * NS, 2.5 * NS, "ref")
    with pytest.raises(ValueError):
        detector.edge_in(edges, 2.5 * NS, 4 * NS, "ref")


def test_decision_levels():
    assert detector.decision(1.15, 0.02, VDD) == 1
    assert detector.decision(0.02, 1.15, VDD) == 0
    for early, late in ((1.15, 1.15), (0.0, 0.0), (0.6, 0.6), (float("nan"), 0.0)):
        with pytest.raises(ValueError):
            detector.decision(early, late, VDD)


# zero_crossing and slope

def test_zero_crossing_known_root_and_sign():
    x = np.array([-30, -20, -10, 0, 10, 20]) * PS
    assert detector.zero_crossing(x, 2 * (x - 4 * PS)) == pytest.approx(4 * PS)
    assert detector.zero_crossing(x, -3 * (x + 13 * PS)) == pytest.approx(-13 * PS)


def test_zero_crossing_nonlinear_interpolates_between_neighbours():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([-4.0, -1.0, 3.0, 9.0])
    assert detector.zero_crossing(x, y) == pytest.approx(1.25)


def test_zero_crossing_exact_zero_counts_once():
    assert detector.zero_crossing([0.0, 1.0, 2.0], [-1.0, 0.0, 1.0]) == pytest.approx(1.0)


def test_zero_crossing_rejects_bad_input():
    for x, y in (([0.0, 1.0, 2.0], [1.0, 2.0, 3.0]),
                 ([0.0, 1.0, 2.0, 3.0], [-1.0, 1.0, -1.0, 1.0]),
                 ([0.0, 2.0, 1.0], [-1.0, 1.0, 2.0]),
                 ([0.0, 1.0], [-1.0, float("nan")]),
                 ([0.0], [0.0]),
                 ([0.0, 1.0, 2.0], [-1.0, 1.0])):
        with pytest.raises(ValueError):
            detector.zero_crossing(x, y)


def test_slope_known_and_degenerate():
    x = np.array([-300, -200, 200, 300]) * PS
    assert detector.slope(x, 1.5 * x + 7 * PS) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        detector.slope([1.0, 1.0], [0.0, 1.0])


# resolution_time and overlap

def test_resolution_time_from_the_start_given():
    t = time_axis(3 * NS)
    a = np.where(t < 1.3 * NS, VDD, VDD - (t - 1.3 * NS) / (0.2 * NS) * VDD).clip(0, VDD)
    b = np.full_like(t, VDD)
    # gap reaches 0.8 VDD 160 ps after a starts falling
    assert detector.resolution_time(t, a, b, 1.0 * NS, VDD) == pytest.approx(460 * PS, abs=1 * PS)
    assert detector.resolution_time(t, b, a, 1.0 * NS, VDD) == pytest.approx(460 * PS, abs=1 * PS)
    with pytest.raises(ValueError):
        detector.resolution_time(t, b, b, 1.0 * NS, VDD)


def test_overlap_picks_the_longest_losing_pulse_in_either_order():
    rows = [dict(widths=[900 * PS, 100 * PS, 890 * PS, 95 * PS]),
            dict(widths=[120 * PS, 400 * PS, 110 * PS, 390 * PS])]
    assert detector.overlap(rows) == pytest.approx(120 * PS)
    assert detector.overlap(rows[::-1]) == pytest.approx(120 * PS)
    with pytest.raises(ValueError):
        detector.overlap([])


# bisection

def test_bisection_finds_a_known_flip_within_its_count():
    flip = 37.3 * PS
    search = detector.Bisection(-150 * PS, 150 * PS, 10)
    for _ in range(10):
        search.update(search.middle < flip)
    assert search.middle == pytest.approx(flip, abs=0.3 * PS)
    with pytest.raises(ValueError):
        search.update(True)


def test_bisection_reports_a_flip_outside_its_bracket():
    search = detector.Bisection(-150 * PS, 150 * PS, 6)
    for _ in range(6):
        search.update(True)
    assert not search.flipped()
    inside = detector.Bisection(-150 * PS, 150 * PS, 6)
    for _ in range(6):
        inside.update(inside.middle < 20 * PS)
    assert inside.flipped()


def test_bisection_direction_follows_the_decision():
    search = detector.Bisection(0.0, 8.0, 3)
    search.update(True)
    assert (search.low, search.high) == (4.0, 8.0)
    search.update(False)
    assert (search.low, search.high) == (4.0, 6.0)
    with pytest.raises(ValueError):
        detector.Bisection(1.0, 1.0, 3)


# one cycle of synthetic waveforms through Detector.cycles

def synthetic_cycle(dt, up, dn, early):
    period = 5 * NS
    ref_at = 2 * NS
    t = time_axis(ref_at + period / 2 + 1 * NS)
    start = ref_at + 150 * PS
    wave = {"time": t,
            "v(ref)": trapezoid(t, ref_at, 9 * NS),
            "v(div)": trapezoid(t, ref_at + dt, 9 * NS),
            "v(up)": trapezoid(t, start, start + up),
            "v(dn)": trapezoid(t, start + up - dn, start + up)}
    wave["v(upb)"] = VDD - wave["v(up)"]
    wave["v(dnb)"] = VDD - wave["v(dn)"]
    wave["v(early)"] = np.full_like(t, VDD if early else 0.0)
    wave["v(late)"] = np.full_like(t, 0.0 if early else VDD)
    return wave, [ref_at], period


def bench():
    return detector.Detector(types.SimpleNamespace(vdd=VDD))


def test_cycles_reads_dt_widths_and_decision():
    wave, refs, period = synthetic_cycle(dt=250 * PS, up=350 * PS, dn=100 * PS, early=False)
    row = bench().cycles(wave, refs, period)[0]
    assert row["dt"] == pytest.approx(250 * PS, abs=0.1 * PS)
    assert row["widths"] == pytest.approx([350 * PS, 100 * PS, 350 * PS, 100 * PS], abs=0.2 * PS)
    assert row["early"] == 0


def test_cycles_swapped_edges_give_negative_dt():
    wave, refs, period = synthetic_cycle(dt=-180 * PS, up=90 * PS, dn=270 * PS, early=True)
    row = bench().cycles(wave, refs, period)[0]
    assert row["dt"] == pytest.approx(-180 * PS, abs=0.1 * PS)
    assert row["widths"][0] < row["widths"][1]
    assert row["early"] == 1


def test_cycles_missing_div_edge_fails():
    wave, refs, period = synthetic_cycle(dt=100 * PS, up=200 * PS, dn=100 * PS, early=False)
    wave["v(div)"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError):
        bench().cycles(wave, refs, period)


def test_pwl_edges_are_centred_on_the_given_times():
    text = detector.pwl([1 * NS], 2 * NS, 200 * PS, VDD)
    values = [float(x) for x in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0, 0.9 * NS, 1.1 * NS, 2.9 * NS, 3.1 * NS])
    assert levels == [0, 0, VDD, VDD, 0]


def test_stop_time_after_a_period_or_where_the_last_ref_starts_to_fall():
    refs = [2 * NS, 7 * NS, 12 * NS]
    assert detector.stop_time(refs, 5 * NS, falls=True) == pytest.approx(17 * NS)
    stop = detector.stop_time(refs, 5 * NS, falls=False)
    assert stop == pytest.approx(14.4 * NS)
    values = [float(x) for x in detector.pwl(refs, 2.5 * NS, detector.REF_EDGE, VDD).split()]
    assert stop == pytest.approx(values[-4])
    assert values[-3] == VDD


# compare_charges

def charge_pulses(t, pulses, base=2e-6):
    """A quiet current of base with rectangular pulses (start, width, amplitude) on it."""
    current = np.full_like(t, base)
    for start, width, amplitude in pulses:
        current[(t >= start) & (t < start + width)] += amplitude
    return current


def test_compare_charges_known_pulses_in_both_orders():
    t = time_axis(50 * NS)
    starts = [10 * NS, 30 * NS]
    up = (200 * PS, 0.5e-3)
    down = (100 * PS, -0.3e-3)
    first = detector.compare_charges(
        t, charge_pulses(t, [(11 * NS,) + up, (31 * NS,) + down]), starts, 4 * NS, 2 * NS)
    assert first == pytest.approx([100e-15, -30e-15], abs=0.5e-15)
    second = detector.compare_charges(
        t, charge_pulses(t, [(11 * NS,) + down, (31 * NS,) + up]), starts, 4 * NS, 2 * NS)
    assert second == pytest.approx([-30e-15, 100e-15], abs=0.5e-15)


def test_compare_charges_removes_the_quiet_current():
    t = time_axis(20 * NS)
    charges = detector.compare_charges(t, np.full_like(t, 5e-6), [10 * NS], 4 * NS, 2 * NS)
    assert charges[0] == pytest.approx(0.0, abs=0.01e-15)


def test_compare_charges_bad_input_fails():
    t = time_axis(20 * NS)
    current = np.zeros_like(t)
    with pytest.raises(ValueError):
        detector.compare_charges(t, current[:-1], [10 * NS], 4 * NS, 2 * NS)
    with pytest.raises(ValueError):
        detector.compare_charges(t, np.full_like(t, np.nan), [10 * NS], 4 * NS, 2 * NS)
    with pytest.raises(ValueError):
        detector.compare_charges(t[::-1], current, [10 * NS], 4 * NS, 2 * NS)
    with pytest.raises(ValueError):
        detector.compare_charges(t, current, [5 * NS, 8 * NS], 4 * NS, 2 * NS)
    with pytest.raises(ValueError):
        detector.compare_charges(t, current, [40 * NS], 4 * NS, 2 * NS)
    with pytest.raises(ValueError):
        detector.compare_charges(t, current, [], 4 * NS, 2 * NS)


# transfer_figures

ERRORS = np.array(detector.TRANSFER_ERRORS)


def test_transfer_figures_straight_line():
    figures = detector.transfer_figures(ERRORS, 0.6e-3 * ERRORS - 12e-15)
    assert figures["near"] == pytest.approx(0.6e-3, rel=1e-6)
    assert figures["far"] == pytest.approx(0.6e-3, rel=1e-6)
    assert figures["deviation_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["zero"] == pytest.approx(-12e-15, rel=1e-6)


def test_transfer_figures_steep_near_zero():
    charges = 0.6e-3 * ERRORS + 0.4e-3 * np.clip(ERRORS, -50 * PS, 50 * PS)
    figures = detector.transfer_figures(ERRORS, charges)
    assert figures["near"] == pytest.approx(1.0e-3, rel=1e-6)
    assert figures["far"] == pytest.approx(0.6e-3, rel=1e-6)
    assert figures["deviation_pct"] == pytest.approx(66.67, abs=0.01)


def test_transfer_figures_far_slope_is_the_mean_of_both_sides_in_both_orders():
    left = np.where(ERRORS < 0, 0.5e-3 * ERRORS, 0.7e-3 * ERRORS)
    right = np.where(ERRORS < 0, 0.7e-3 * ERRORS, 0.5e-3 * ERRORS)
    for charges in (left, right):
        assert detector.transfer_figures(ERRORS, charges)["far"] == pytest.approx(0.6e-3, rel=1e-6)


def test_transfer_figures_zero_charge_keeps_its_sign():
    assert detector.transfer_figures(ERRORS, 0.6e-3 * ERRORS + 7e-15)["zero"] == pytest.approx(7e-15)
    assert detector.transfer_figures(ERRORS, 0.6e-3 * ERRORS - 7e-15)["zero"] == pytest.approx(-7e-15)


def test_transfer_figures_swapped_sign_fails():
    with pytest.raises(ValueError):
        detector.transfer_figures(ERRORS, -0.6e-3 * ERRORS)


def test_transfer_figures_bad_input_fails():
    line = 0.6e-3 * ERRORS
    with pytest.raises(ValueError):
        detector.transfer_figures(ERRORS[::-1], line[::-1])
    with pytest.raises(ValueError):
        detector.transfer_figures(ERRORS, line[:-1])
    with pytest.raises(ValueError):
        detector.transfer_figures(ERRORS, np.where(ERRORS == 0, np.nan, line))
    with pytest.raises(ValueError):
        detector.transfer_figures(ERRORS[ERRORS > 0], line[ERRORS > 0])
    sparse = np.abs(ERRORS) >= 100 * PS
    with pytest.raises(ValueError):
        detector.transfer_figures(ERRORS[sparse], line[sparse])


# mismatch_header

def test_mismatch_header_tells_samples_apart(tmp_path):
    nominal = tmp_path / "nominal.spice"
    nominal.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n.temp 27\n")
    sample = tmp_path / "sample.spice"
    sample.write_text(".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.temp 27\n")
    assert detector.mismatch_header(nominal) is False
    assert detector.mismatch_header(sample) is True
    with pytest.raises(FileNotFoundError):
        detector.mismatch_header(tmp_path / "missing.spice")


# read_time

def test_read_time_before_next_ref_edge():
    refs = [1 * NS, 6 * NS, 11 * NS]
    divs = [1.2 * NS, 6.1 * NS, 11.3 * NS]
    read = detector.read_time(refs[0], divs[0], refs, divs, 20 * NS)
    assert read == pytest.approx(6 * NS - detector.READ_MARGIN)
    read = detector.read_time(refs[1], divs[1], refs[::-1], divs[::-1], 20 * NS)
    assert read == pytest.approx(11 * NS - detector.READ_MARGIN)


def test_read_time_before_next_div_edge_when_it_comes_first():
    refs = [1 * NS, 6 * NS]
    divs = [1.5 * NS, 4 * NS]
    read = detector.read_time(refs[0], divs[0], refs, divs, 20 * NS)
    assert read == pytest.approx(4 * NS - detector.READ_MARGIN)
    # div ahead of ref: the next div edge is the next cycle's, not this one
    divs = [0.5 * NS, 5.5 * NS]
    read = detector.read_time(refs[0], divs[0], refs, divs, 20 * NS)
    assert read == pytest.approx(5.5 * NS - detector.READ_MARGIN)


def test_read_time_at_end_of_run():
    read = detector.read_time(1 * NS, 1.2 * NS, [1 * NS], [1.2 * NS], 5 * NS)
    assert read == pytest.approx(5 * NS - detector.READ_MARGIN)


def test_read_time_without_room_or_garbled_fails():
    with pytest.raises(ValueError):
        detector.read_time(1 * NS, 1.2 * NS, [1 * NS], [1.2 * NS, 1.25 * NS], 5 * NS)
    with pytest.raises(ValueError):
        detector.read_time(1 * NS, 1.2 * NS, [1 * NS], [1.2 * NS], 1.25 * NS)
    with pytest.raises(ValueError):
        detector.read_time(1 * NS, float("nan"), [1 * NS], [1.2 * NS], 5 * NS)
    with pytest.raises(ValueError):
        detector.read_time(1 * NS, 1.2 * NS, [1 * NS, float("nan")], [1.2 * NS], 5 * NS)
