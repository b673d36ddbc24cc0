"""Edge times and per-cycle phase error of the behavioural loop."""

import numpy as np


class MeasureError(RuntimeError):
    pass


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("waveform needs two equal 1-D arrays of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, values


def rising_crossings(time, values, level):
    """Interpolated times at which values rise through level."""
    time, values = _checked(time, values)
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def integer_crossings(time, phase):
    """Interpolated times at which a rising phase, in cycles, passes a whole number."""
    time, phase = _checked(time, phase)
    floor = np.floor(phase)
    index = np.nonzero(floor[1:] > floor[:-1])[0]
    if np.any(floor[index + 1] - floor[index] > 1):
        raise MeasureError("phase jumps by more than a cycle between two points")
    target = floor[index + 1]
    fraction = (target - phase[index]) / (phase[index + 1] - phase[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_errors(reference_edges, divider_edges, period):
    """Divider edge minus nearest reference edge, for every reference edge.

    Positive means the divider is late.  A reference edge with no divider edge
    within half a period gets NaN.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if period <= 0:
        raise MeasureError("period must be positive")
    errors = np.full(len(reference_edges), np.nan)
    if len(divider_edges) == 0:
        return errors
    if np.any(np.diff(divider_edges) <= 0):
        raise MeasureError("divider edges are not increasing")
    position = np.searchsorted(divider_edges, reference_edges)
    for k, edge in enumerate(reference_edges):
        candidates = [divider_edges[i] for i in (position[k] - 1, position[k])
                      if 0 <= i < len(divider_edges)]
        nearest = min(candidates, key=lambda t: abs(t - edge))
        if abs(nearest - edge) < period / 2:
            errors[k] = nearest - edge
    return errors


def settling_time(edges, errors, limit):
    """First reference edge after which every error stays within limit, or None."""
    edges = np.asarray(edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(edges) == 0 or edges.shape != errors.shape:
        raise MeasureError("no phase errors to judge")
    outside = ~(np.abs(errors) <= limit)
    if outside[-1]:
        return None
    if not np.any(outside):
        return edges[0]
    return edges[np.nonzero(outside)[0][-1] + 1]
