"""Measurements on the model's per-cycle records."""

import math

import numpy as np

HALF_POWER_DB = -10 * math.log10(2)


class MeasureError(ValueError):
    pass


def _series(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasureError("%s needs at least two samples" % name)
    return values


def tone(values, cycles_per_period):
    """Complex amplitude of a sinusoid of cycles_per_period samples a period, fitted over whole periods."""
    values = _series(values, "tone")
    if not np.all(np.isfinite(values)):
        raise MeasureError("tone input holds a missing sample")
    periods = math.floor(len(values) / cycles_per_period + 1e-9)
    if periods < 1:
        raise MeasureError("%d samples hold no whole period of %.1f" % (len(values), cycles_per_period))
    count = int(round(periods * cycles_per_period))
    k = np.arange(count)
    phasor = np.exp(-2j * math.pi * k / cycles_per_period)
    return 2 * np.dot(values[:count], phasor) / count


def jitter_transfer(errors, modulation, cycles_per_period, noise=None):
    """Output over input phase at the modulation frequency.

    errors are div minus ref at each edge and modulation the reference edge's
    own phase modulation, so the divider's phase is their sum. noise, the
    detector noise of each edge, is part of the input that the detectors see:
    its component at the tone is added to the stimulus, so that the loop's
    response to it does not count as error.
    """
    errors = _series(errors, "errors")
    modulation = _series(modulation, "modulation")
    seen = modulation if noise is None else modulation + _series(noise, "noise")
    if not len(errors) == len(modulation) == len(seen):
        raise MeasureError("errors, modulation and noise differ in length")
    if abs(tone(modulation, cycles_per_period)) == 0:
        raise MeasureError("no modulation at the tone")
    return tone(errors + modulation, cycles_per_period) / tone(seen, cycles_per_period)


def bandwidth_and_peaking(frequencies, gains_db):
    """-3 dB frequency and peaking from a swept jitter transfer.

    The -3 dB point is the first fall through -3.01 dB from below it upward in
    frequency, interpolated linearly in dB against log frequency. Peaking is
    the largest gain, or 0 dB when the transfer never exceeds unity.
    """
    frequencies = _series(frequencies, "frequencies")
    gains_db = _series(gains_db, "gains")
    if len(frequencies) != len(gains_db):
        raise MeasureError("frequencies and gains differ in length")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gains_db))):
        raise MeasureError("a swept point is missing")
    if np.any(frequencies <= 0):
        raise MeasureError("frequencies must be positive")
    order = np.argsort(frequencies)
    frequencies, gains_db = frequencies[order], gains_db[order]
    if gains_db[0] < HALF_POWER_DB:
        raise MeasureError("the sweep starts above the bandwidth")
    below = np.nonzero(gains_db < HALF_POWER_DB)[0]
    if not len(below):
        raise MeasureError("the sweep ends below the bandwidth (%.3g Hz)" % frequencies[-1])
    j = below[0]
    x0, x1 = math.log(frequencies[j - 1]), math.log(frequencies[j])
    y0, y1 = gains_db[j - 1], gains_db[j]
    crossing = math.exp(x0 + (HALF_POWER_DB - y0) * (x1 - x0) / (y1 - y0))
    return crossing, max(0.0, float(gains_db.max()))


def largest_error_after(errors, first, period):
    """Largest |phase error| from index first on; an edge with no divider partner counts as half a period."""
    errors = _series(errors, "errors")
    if not 0 <= first < len(errors):
        raise MeasureError("window starts at %d of %d cycles" % (first, len(errors)))
    window = np.abs(errors[first:])
    window[~np.isfinite(window)] = period / 2
    return float(window.max())


def short_period_pct(periods, target):
    """How far the shortest ring period of a window falls below target, in percent of target.

    periods holds the shortest period of each stretch, inf where no ring cycle
    ends in it. The figure is positive when the ring ran faster than asked.
    """
    try:
        periods = np.asarray(periods, dtype=float)
        target = float(target)
    except (TypeError, ValueError):
        raise MeasureError("periods or target are not numbers") from None
    if periods.ndim != 1 or not len(periods):
        raise MeasureError("no stretch in the window")
    if not (math.isfinite(target) and target > 0):
        raise MeasureError("target period %r is not a positive time" % target)
    if np.any(np.isnan(periods)) or np.any(periods <= 0):
        raise MeasureError("a ring period is missing or not positive")
    shortest = float(periods.min())
    if not math.isfinite(shortest):
        raise MeasureError("no ring cycle ends in the window")
    return 100.0 * (target - shortest) / target


def worst_short_period(steps):
    """The largest short_period_pct over the steps."""
    values = [step.get("short_period_pct") for step in steps]
    if not values:
        raise MeasureError("no N step to judge")
    if any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v)
           for v in values):
        raise MeasureError("an N step has no shortest period")
    return max(values)
