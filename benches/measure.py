"""Figures from ngspice waveforms and edge times, in seconds, hertz and watts.

band_overlap_pct alone works in MHz. Empty, non-finite, too short or garbled
input raises ValueError.
"""

import math

import numpy as np

EDGES = ("rise", "fall", "both")


def _series(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("%s is not numeric" % name) from None
    if array.ndim != 1:
        raise ValueError("%s must be one-dimensional, got shape %s" % (name, array.shape))
    if array.size < minimum:
        raise ValueError("%s has %d values, needs at least %d" % (name, array.size, minimum))
    if not np.all(np.isfinite(array)):
        raise ValueError("%s contains NaN or infinite values" % name)
    return array


def _edges(name, values, minimum=1):
    array = _series(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError("%s must be strictly increasing" % name)
    return array


def _number(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError("%s is not a number: %r" % (name, value)) from None
    if not math.isfinite(number):
        raise ValueError("%s is not finite" % name)
    if positive and number <= 0:
        raise ValueError("%s must be positive, got %g" % (name, number))
    return number


def _count(name, value):
    whole = isinstance(value, (int, np.integer)) and not isinstance(value, (bool, np.bool_))
    if not whole or value < 1:
        raise ValueError("%s must be a positive whole number, got %r" % (name, value))
    return int(value)


def _window(window):
    try:
        start, stop = window
    except (TypeError, ValueError):
        raise ValueError("window must be a pair (start, stop)") from None
    start = _number("window start", start)
    stop = _number("window stop", stop)
    if stop <= start:
        raise ValueError("window stop %g is not after its start %g" % (stop, start))
    return start, stop


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated between samples.

    A sample lying exactly on the level counts as being above it, so a
    waveform that touches the level once gives one crossing, not two.
    """
    if edge not in EDGES:
        raise ValueError("edge must be one of %s, got %r" % (", ".join(EDGES), edge))
    t = _edges("t", t, 2)
    v = _series("v", v, 2)
    if t.size != v.size:
        raise ValueError("t has %d samples and v has %d" % (t.size, v.size))
    level = _number("level", level)

    above = v >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    if edge == "rise":
        index = rising
    elif edge == "fall":
        index = falling
    else:
        index = np.sort(np.concatenate([rising, falling]))

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(edges):
    """Mean frequency from at least three rising-edge times."""
    edges = _edges("edges", edges, 3)
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(ref_edges, div_edges):
    """Divider edge minus reference edge for every reference edge, in seconds.

    Positive means the divider edge is late, so the oscillator is slow. Each
    reference edge is paired with the nearest divider edge; where none lies
    strictly within half a reference period (the median spacing of ref_edges)
    the entry is NaN, which callers must treat as a missing pair.
    """
    ref = _edges("ref_edges", ref_edges, 2)
    div = _edges("div_edges", div_edges, 1)
    half_period = 0.5 * float(np.median(np.diff(ref)))

    after = np.clip(np.searchsorted(div, ref), 0, div.size - 1)
    before = np.clip(after - 1, 0, div.size - 1)
    late = div[after] - ref
    early = div[before] - ref
    error = np.where(np.abs(early) < np.abs(late), early, late)
    error[np.abs(error) >= half_period] = np.nan
    return error


def lock_verdict(ref_edges, div_edges, out_edges, f_target, window, bound, cycles, tol):
    """Lock judgement over the last `cycles` reference edges inside window.

    bound is in seconds, tol is relative to f_target. cycles_in_bound counts
    the paired reference cycles within +-bound, back from the end of the
    window, up to the first one that is out of bound or unpaired.
    static_phase_error and max_abs_error are NaN when none of the judged
    cycles is paired, and f_mean is NaN with fewer than three output edges
    in the judged span; locked is 0 in both cases.
    """
    ref = _edges("ref_edges", ref_edges, 2)
    div = _edges("div_edges", div_edges, 1)
    out = _edges("out_edges", out_edges, 1)
    f_target = _number("f_target", f_target, positive=True)
    bound = _number("bound", bound, positive=True)
    tol = _number("tol", tol)
    if tol < 0:
        raise ValueError("tol must not be negative, got %g" % tol)
    cycles = _count("cycles", cycles)
    start, stop = _window(window)

    error = phase_errors(ref, div)
    inside = (ref >= start) & (ref <= stop)
    in_window = error[inside]
    judged = in_window[-cycles:]
    judged_times = ref[inside][-cycles:]
    paired = judged[np.isfinite(judged)]

    good = np.isfinite(in_window) & (np.abs(np.nan_to_num(in_window, nan=np.inf)) <= bound)
    bad = np.flatnonzero(~good)
    cycles_in_bound = int(in_window.size - (bad[-1] + 1 if bad.size else 0))

    f_mean = math.nan
    if judged_times.size:
        span = out[(out >= judged_times[0]) & (out <= judged_times[-1])]
        if span.size >= 3:
            f_mean = frequency(span)

    locked = (judged.size == cycles and paired.size == cycles
              and bool(np.all(np.abs(paired) <= bound))
              and math.isfinite(f_mean) and abs(f_mean - f_target) <= tol * f_target)
    return {
        "locked": int(locked),
        "static_phase_error": float(np.mean(paired)) if paired.size else math.nan,
        "max_abs_error": float(np.max(np.abs(paired))) if paired.size else math.nan,
        "f_mean": float(f_mean),
        "cycles_in_bound": cycles_in_bound,
        "cycles_paired": int(np.count_nonzero(np.isfinite(in_window))),
    }


def cycle_history(ref_edges, div_edges, out_edges):
    """Phase error and output frequency for each reference cycle, for plotting.

    Returns the cycle index, the phase error in ps (NaN where unpaired) and
    the mean output frequency in MHz between reference edge k and k+1 (NaN
    with fewer than two output edges there). The last reference edge opens
    no cycle and is left out.
    """
    ref = _edges("ref_edges", ref_edges, 2)
    out = _edges("out_edges", out_edges, 1)
    error = phase_errors(ref, div_edges)[:-1]

    first = np.searchsorted(out, ref[:-1], side="left")
    last = np.searchsorted(out, ref[1:], side="left") - 1
    count = last - first
    valid = count >= 1
    f_mhz = np.full(ref.size - 1, np.nan)
    f_mhz[valid] = count[valid] / (out[last[valid]] - out[first[valid]]) / 1e6
    return np.arange(ref.size - 1), error / 1e-12, f_mhz


def spur_dbc(out_edges, f_ref, harmonics=1):
    """Largest reference spur, in dBc, at offsets h * f_ref for h = 1..harmonics.

    The edges are fitted over whole reference periods by a straight line
    (the ideal period) plus a sine and cosine at each harmonic, all at once.
    A phase amplitude beta (rad, peak) gives a pair of sidebands at
    20 log10(beta / 2) dBc. Every edge must be present: a gap or an extra
    edge raises.
    """
    edges = _edges("out_edges", out_edges, 3)
    f_ref = _number("f_ref", f_ref, positive=True)
    harmonics = _count("harmonics", harmonics)

    spacing = np.diff(edges)
    period = float(np.median(spacing))
    if np.any(spacing < 0.5 * period) or np.any(spacing > 1.5 * period):
        raise ValueError("out_edges has a missing or extra edge")
    if harmonics * f_ref >= 0.5 / period:
        raise ValueError("harmonic %d of f_ref is above half the carrier frequency" % harmonics)

    # whole reference periods from the first edge
    periods = math.floor((edges[-1] - edges[0] + 1.5 * period) * f_ref)
    if periods < 4:
        raise ValueError("out_edges span %d whole reference periods, needs at least 4" % periods)
    edges = edges[edges < edges[0] + periods / f_ref - 0.5 * period]

    # straight line, then line and sidebands together
    index = np.arange(edges.size, dtype=float)
    slope, offset = np.polyfit(index, edges, 1)
    ideal = offset + slope * index
    columns = [np.ones_like(index), index]
    for h in range(1, harmonics + 1):
        angle = 2.0 * np.pi * h * f_ref * ideal
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    if edges.size <= basis.shape[1]:
        raise ValueError("too few edges for %d harmonics" % harmonics)
    weights = np.linalg.lstsq(basis, edges, rcond=None)[0]

    amplitude = np.hypot(weights[2::2], weights[3::2])
    beta = 2.0 * np.pi * float(np.max(amplitude)) / slope
    with np.errstate(divide="ignore"):
        return float(20.0 * np.log10(beta / 2.0))


def band_overlap_pct(curves, f_low=300.0, f_high=600.0):
    """Smallest overlap of adjacent bands touching [f_low, f_high], in percent.

    curves holds (f at fine 0, f at fine 1023) in MHz for each band, band 0
    first. The overlap of bands i and i+1 is (hi_i - lo_i+1) divided by the
    larger of their two spans, and is negative for a gap.
    """
    f_low = _number("f_low", f_low)
    f_high = _number("f_high", f_high)
    if f_high <= f_low:
        raise ValueError("f_high %g is not above f_low %g" % (f_high, f_low))
    try:
        table = np.asarray(curves, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("curves must be a list of (f_fine0, f_fine1023) pairs") from None
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2:
        raise ValueError("curves must hold at least two (f_fine0, f_fine1023) pairs")
    if not np.all(np.isfinite(table)):
        raise ValueError("curves contain NaN or infinite values")
    low, high = table[:, 0], table[:, 1]

    rising = np.flatnonzero(high <= low)
    if rising.size:
        raise ValueError("band %d does not rise from fine 0 to fine 1023" % rising[0])
    order = np.flatnonzero(np.diff(low) < 0)
    if order.size:
        raise ValueError("band %d starts below band %d" % (order[0] + 1, order[0]))

    touches = (high >= f_low) & (low <= f_high)
    if np.count_nonzero(touches) < 2:
        raise ValueError("fewer than two bands touch %g to %g MHz" % (f_low, f_high))
    pairs = np.flatnonzero(touches[:-1] & touches[1:])
    if not pairs.size:
        raise ValueError("no two adjacent bands touch %g to %g MHz" % (f_low, f_high))

    span = high - low
    overlap = (high[pairs] - low[pairs + 1]) / np.maximum(span[pairs], span[pairs + 1])
    return float(100.0 * np.min(overlap))


def _canonical(order):
    rotations = [order[k:] + order[:k] for k in range(len(order))]
    return min(rotations)


def count_modes(runs, rel_tol=0.05):
    """Number of distinct oscillation modes among the runs.

    Two oscillating runs share a mode when their frequencies agree within
    rel_tol of the larger one and their phase orders match up to a cyclic
    rotation. Every run that does not oscillate is a mode of its own.
    """
    rel_tol = _number("rel_tol", rel_tol)
    if rel_tol < 0:
        raise ValueError("rel_tol must not be negative")
    if not isinstance(runs, (list, tuple)) or not runs:
        raise ValueError("runs must be a non-empty list")

    modes = []
    stopped = 0
    for number, run in enumerate(runs):
        if not isinstance(run, dict) or not isinstance(run.get("oscillates"), (bool, np.bool_)):
            raise ValueError("run %d has no boolean 'oscillates'" % number)
        if not run["oscillates"]:
            stopped += 1
            continue
        f = _number("f of run %d" % number, run.get("f"), positive=True)
        order = run.get("order")
        if not isinstance(order, (tuple, list)) or not order:
            raise ValueError("run %d has no phase order" % number)
        if not all(isinstance(k, (int, np.integer)) and not isinstance(k, bool) for k in order):
            raise ValueError("run %d has a phase order that is not whole numbers" % number)
        key = _canonical(tuple(int(k) for k in order))
        for mode_f, mode_key in modes:
            if mode_key == key and abs(f - mode_f) <= rel_tol * max(f, mode_f):
                break
        else:
            modes.append((f, key))
    return len(modes) + stopped


def phase_order(edge_lists):
    """Phase indices in the order of their rising edges over the last full cycle.

    The cycle runs from the second-last to the last rising edge of ph0, the
    first included and the last not. A phase that rises twice in it appears
    twice. Every phase must have at least one edge (ph0 two), so a run with a
    stuck phase must be marked as not oscillating instead.
    """
    if not isinstance(edge_lists, (list, tuple)) or len(edge_lists) != 6:
        raise ValueError("edge_lists must hold six lists, ph0 to ph5")
    phases = [_edges("edges of ph%d" % k, edges, 2 if k == 0 else 1)
              for k, edges in enumerate(edge_lists)]
    start, stop = phases[0][-2], phases[0][-1]
    found = [(time, k) for k, edges in enumerate(phases)
             for time in edges[(edges >= start) & (edges < stop)]]
    return tuple(k for _, k in sorted(found))


def supply_power(t, i, v, window):
    """Average power over window, in W, trapezoidal in time.

    i is the current out of the supply's plus terminal into the circuit, so
    a supply delivering power gives a positive result. ngspice reports the
    current of a voltage source flowing into its plus terminal, so the bench
    passes -i(vdd). v may be a waveform or one number.
    """
    t = _edges("t", t, 2)
    i = _series("i", i, 2)
    if i.size != t.size:
        raise ValueError("t has %d samples and i has %d" % (t.size, i.size))
    if np.ndim(v):
        v = _series("v", v, 2)
        if v.size != t.size:
            raise ValueError("t has %d samples and v has %d" % (t.size, v.size))
    else:
        v = _number("v", v)
    start, stop = _window(window)
    if start < t[0] or stop > t[-1]:
        raise ValueError("window %g to %g lies outside the waveform %g to %g"
                         % (start, stop, t[0], t[-1]))

    power = i * v
    inner = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inner], [stop]])
    values = np.concatenate([[np.interp(start, t, power)], power[inner],
                             [np.interp(stop, t, power)]])
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(energy / (stop - start))


def overlap_per_cycle(t, up, dn, level, window, cycles):
    """Mean time per reference cycle with both UP and DN above level, inside window."""
    t = _edges("t", t, 2)
    up = _series("up", up, 2)
    dn = _series("dn", dn, 2)
    if not t.size == up.size == dn.size:
        raise ValueError("t, up and dn have %d, %d and %d samples" % (t.size, up.size, dn.size))
    level = _number("level", level)
    start, stop = _window(window)
    cycles = _count("cycles", cycles)
    if start < t[0] or stop > t[-1]:
        raise ValueError("window %g to %g lies outside the waveform" % (start, stop))

    # fine grid, so a pulse between samples is weighed by its interpolated edges
    grid = np.linspace(start, stop, max(2, int((stop - start) / 1e-12) + 1))
    both = (np.interp(grid, t, up) >= level) & (np.interp(grid, t, dn) >= level)
    return float(np.count_nonzero(both[:-1]) * (grid[1] - grid[0]) / cycles)


def peak_magnitude(response):
    """Largest magnitude of a phase-error trajectory."""
    return float(np.max(np.abs(_series("response", response, 1))))


def step_error_pct(transistor, model):
    """Largest difference of two phase-error trajectories, in percent of the transistor peak.

    Both hold one value per reference cycle from the step on, aligned and of equal
    length, in the same unit and sign (divider minus reference).
    """
    transistor = _series("transistor", transistor, 2)
    model = _series("model", model, 2)
    if transistor.size != model.size:
        raise ValueError("transistor has %d cycles and model %d" % (transistor.size, model.size))
    peak = float(np.max(np.abs(transistor)))
    if peak <= 0:
        raise ValueError("transistor response is zero")
    return float(100.0 * np.max(np.abs(transistor - model)) / peak)


def offset_spur_dbc(ki_ip, offsets):
    """Reference spur from the largest PFD to BBPD zero offset, 20 log10(K_I Ip dt).

    ki_ip is the frequency step in Hz that the proportional current gives, offsets
    the zero offsets in seconds, of either sign.
    """
    ki_ip = _number("ki_ip", ki_ip, positive=True)
    offsets = _series("offsets", offsets, 1)
    worst = float(np.max(np.abs(offsets)))
    if worst <= 0:
        raise ValueError("every offset is zero")
    return float(20.0 * np.log10(ki_ip * worst))
