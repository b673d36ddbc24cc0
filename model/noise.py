"""Phase noise and random jitter from device noise, impulse sensitivity and the loop's transfer.

Spectra are one-sided, in A^2/Hz for currents and rad^2/Hz for phase. Missing,
garbled or too short input raises NoiseError.
"""

import math
import pathlib

import numpy as np

BAND = (10e3, 25e6)
GRID_POINTS = 400
SEGMENT = 8192


class NoiseError(ValueError):
    pass


def _array(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError("%s is not numeric" % name) from None
    if array.ndim != 1 or array.size < minimum:
        raise NoiseError("%s needs at least %d values in one dimension" % (name, minimum))
    if not np.all(np.isfinite(array)):
        raise NoiseError("%s holds NaN or infinite values" % name)
    return array


def band_grid(band=BAND, points=GRID_POINTS):
    low, high = band
    if not 0 < low < high:
        raise NoiseError("band %r is not a rising pair of positive frequencies" % (band,))
    return np.geomspace(low, high, points)


# ngspice noise output

def read_noise_raw(path):
    """Frequencies and every vector of an ASCII rawfile of a noise analysis, as densities."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError("no noise file %s" % path)
    lines = path.read_text(errors="replace").split("\n")
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        start = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError("garbled noise file %s" % path) from None
    names = []
    for line in lines[first:first + count]:
        parts = line.strip("\t ").split("\t")
        if len(parts) < 3:
            raise NoiseError("garbled variable line in %s: %r" % (path, line))
        names.append(parts[1])
    values = []
    for line in lines[start:]:
        words = line.split()
        if words:
            try:
                values.append(float(words[-1]))
            except ValueError:
                raise NoiseError("garbled value in %s: %r" % (path, line)) from None
    if count < 2 or points < 2 or len(values) != count * points:
        raise NoiseError("%s holds %d values, not %d points of %d vectors"
                         % (path, len(values), points, count))
    table = np.array(values).reshape(points, count)
    vectors = dict(zip(names, table.T))
    if names[0] != "frequency" or "onoise_spectrum" not in vectors:
        raise NoiseError("%s is not a noise analysis" % path)
    return vectors["frequency"], vectors


def device_spectra(vectors):
    """Output PSD of each device, keyed by its instance path ('xdac.xbu3'), from onoise densities.

    ngspice lists each device's total as onoise_<letter>.<path>.<model> and its parts
    under the same name with a suffix; the parts are left out.
    """
    names = sorted(n for n in vectors if n.startswith("onoise_") and n != "onoise_spectrum")
    totals = [n for n in names
              if not any(n != m and n.startswith(m) and n[len(m)] in "_ " for m in names)]
    spectra = {}
    for name in totals:
        parts = name[len("onoise_"):].split(".")
        if len(parts) == 1:
            key = parts[0]
        elif len(parts) >= 3:
            key = ".".join(parts[1:-1])
        else:
            raise NoiseError("device noise %r has no instance path" % name)
        spectra[key] = spectra.get(key, 0.0) + np.asarray(vectors[name], dtype=float) ** 2
    if not spectra:
        raise NoiseError("no device noise in the analysis")
    return spectra


def group_spectra(spectra, rules):
    """PSD of each group, the first (group, prefix) rule that a device's path starts with; every device must match."""
    groups = {}
    for key, psd in spectra.items():
        for group, prefix in rules:
            if key.startswith(prefix):
                groups[group] = groups.get(group, 0.0) + psd
                break
        else:
            raise NoiseError("device %s matches no noise group" % key)
    return groups


def split_flicker(frequency, psd):
    """White floor (the least PSD over the sweep) and the flicker rest at each frequency."""
    frequency = _array("frequency", frequency, 2)
    psd = _array("psd", psd, 2)
    if frequency.size != psd.size or np.any(np.diff(frequency) <= 0) or np.any(psd < 0):
        raise NoiseError("a spectrum needs a rising frequency and a non-negative PSD of one length")
    white = float(psd.min())
    return white, psd - white


def at(frequency, psd, points):
    """PSD at points, log-log between the given frequencies and held beyond them."""
    frequency = _array("frequency", frequency, 2)
    psd = _array("psd", psd, 2)
    floor = np.maximum(psd, 1e-300)
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(floor)))


# impulse sensitivity from charge kicks

def _fit(index, times):
    slope, intercept = np.polyfit(index, times, 1)
    return slope, intercept


def kick_shifts(edge_lists, kicks, period, skip=2, width=0.0, least=3, span=4):
    """Phase shift of each kick (rad), its phase within the cycle (0 to 1) and the mean period.

    edge_lists holds the rising crossings of one or more ring nodes, the first
    being the phase reference. The period and each node's offset from the first
    are taken before the first kick. About each kick, the edges of up to span cycles
    before it and of up to span cycles after it, leaving out skip cycles after
    it, are fitted by straight lines in cycle count, and the kick's shift is the
    step between the two lines at the kick. A positive shift is an advance.
    """
    period = float(period)
    if not period > 0:
        raise NoiseError("period must be positive")
    kicks = _array("kicks", kicks, 1)
    if np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times must rise")
    lists = [_array("edges", e, 2) for e in edge_lists]
    if not lists:
        raise NoiseError("no edges")
    reference = lists[0]
    before = reference[reference < kicks[0] - width]
    if before.size < least:
        raise NoiseError("fewer than %d reference edges before the first kick" % least)
    origin = before[0]
    # the given period is a guess, and counting cycles by it over a long run slips
    spacing = np.diff(before)
    if np.any(np.abs(spacing / period - 1) > 0.25):
        raise NoiseError("reference edges before the first kick are not one period apart")
    period = float(np.median(spacing))

    actual, aligned = [], []
    for edges in lists:
        early = edges[edges < kicks[0] - width]
        if early.size < least:
            raise NoiseError("a node has fewer than %d edges before the first kick" % least)
        turns = np.exp(2j * math.pi * (early - origin) / period)
        offset = np.angle(turns.mean()) / (2 * math.pi)
        actual.append(edges)
        aligned.append(edges - offset * period)
    actual = np.concatenate(actual)
    aligned = np.concatenate(aligned)
    index = np.round((aligned - origin) / period)

    def line(low, high, last):
        inside = (actual > low) & (actual < high)
        cycles = np.unique(index[inside])
        if cycles.size < least:
            raise NoiseError("a window about a kick holds fewer than %d cycles of edges" % least)
        kept = cycles[-span:] if last else cycles[:span]
        chosen = inside & np.isin(index, kept)
        slope, intercept = np.polyfit(index[chosen], aligned[chosen], 1)
        return slope, intercept

    bounds = [-np.inf] + list(kicks) + [np.inf]
    shifts, phases, periods = [], [], []
    for k, kick in enumerate(kicks):
        slope_a, cut_a = line(bounds[k] + (skip * period + width if k else 0.0), kick - width, True)
        slope_b, cut_b = line(kick + skip * period + width, bounds[k + 2] - width, False)
        at_kick = (kick - cut_a) / slope_a
        delay = (slope_b * at_kick + cut_b) - (slope_a * at_kick + cut_a)
        shifts.append(-2 * math.pi * delay / slope_a)
        phases.append(at_kick % 1.0)
        periods += [slope_a, slope_b]
    return np.array(shifts), np.array(phases), float(np.mean(periods))


def cycle_weights(phases):
    """Weights of phase samples for a mean over the cycle (periodic trapezoid), summing to one."""
    phases = _array("phases", phases, 2)
    if np.any((phases < 0) | (phases >= 1)):
        raise NoiseError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    sorted_phases = phases[order]
    if np.any(np.diff(sorted_phases) <= 0):
        raise NoiseError("two samples share one phase")
    ahead = np.roll(sorted_phases, -1) - sorted_phases
    ahead[-1] += 1.0
    behind = np.roll(ahead, 1)
    weights = np.empty_like(phases)
    weights[order] = 0.5 * (ahead + behind)
    return weights


def ring_phase_noise(frequency, isf, weights, white, flicker, nodes):
    """Open-loop S_phi of a ring from the ISF (rad/C) at bias points and each point's node noise.

    white holds each point's white current PSD, flicker each point's flicker PSD
    at every frequency (points by frequencies). White noise enters as the cycle
    mean of isf^2 S, and flicker as the square of the cycle mean of isf sqrt(S).
    nodes counts the ring nodes that share the same sensitivity and noise.
    """
    frequency = _array("frequency", frequency, 1)
    isf = _array("isf", isf, 2)
    weights = _array("weights", weights, 2)
    white = _array("white", white, 2)
    flicker = np.asarray(flicker, dtype=float)
    if not (isf.size == weights.size == white.size) or flicker.shape != (isf.size, frequency.size):
        raise NoiseError("isf, weights, white and flicker differ in size")
    if np.any(flicker < 0) or np.any(white < 0) or not np.isfinite(flicker).all():
        raise NoiseError("noise PSD must be finite and non-negative")
    white_part = np.sum(weights * isf ** 2 * white)
    flicker_part = (weights * isf) @ np.sqrt(flicker)
    return nodes * (white_part + flicker_part ** 2) / (2 * math.pi * frequency) ** 2


def current_phase_noise(frequency, psd, gain):
    """Open-loop S_phi of a current PSD into vring, with the ring's K_I = df/dI (Hz/A)."""
    frequency = _array("frequency", frequency, 1)
    psd = np.asarray(psd, dtype=float)
    if psd.shape != frequency.shape or np.any(psd < 0) or not np.isfinite(psd).all():
        raise NoiseError("current PSD must match the frequencies and be non-negative")
    return (gain / frequency) ** 2 * psd


# loop

LOOP_DELAYS = np.arange(0, 7) * 0.25, np.arange(0, 15) * 0.25
FIT_ROUNDS = 60


def _paths(frequency, period, delays):
    z = np.exp(2j * math.pi * np.asarray(frequency, dtype=float) * period)
    step = 1 - 1 / z
    return z ** -delays[0] / step, z ** -delays[1] / step ** 2


def _gains(h, proportional, integral):
    """P and I of the least complex misfit of H, by Gauss-Newton from a middling start."""
    gains = np.array([0.2, 0.002])
    for _ in range(FIT_ROUNDS):
        opened = gains[0] * proportional + gains[1] * integral
        residual = opened / (1 + opened) - h
        slope = 1 / (1 + opened) ** 2
        jacobian = np.stack([slope * proportional, slope * integral], axis=1)
        matrix = np.concatenate([jacobian.real, jacobian.imag])
        vector = -np.concatenate([residual.real, residual.imag])
        step = np.linalg.lstsq(matrix, vector, rcond=None)[0]
        gains = np.maximum(gains + step, 0.1 * gains)
    return gains


def fit_loop(frequencies, gains_db, phases_deg, period):
    """Sampled type-2 loop fitted to a measured jitter transfer H at tones.

    The open loop is L = P z^-dp / (1 - 1/z) + I z^-di / (1 - 1/z)^2, a
    proportional and an integral path with delays in quarter periods, and
    z = exp(sT) for the reference period T. P and I are fitted to the complex
    H for each pair of delays, and the pair with the least squared misfit is kept.
    Returns the loop and the largest error of the fit in dB over the tones.
    """
    frequencies = _array("frequencies", frequencies, 3)
    gains_db = _array("gains_db", gains_db, 3)
    phases_deg = _array("phases_deg", phases_deg, 3)
    if not frequencies.size == gains_db.size == phases_deg.size:
        raise NoiseError("tones, gains and phases differ in length")
    if not period > 0 or frequencies.max() >= 0.5 / period:
        raise NoiseError("tones must lie below half the reference frequency")
    h = 10 ** (gains_db / 20) * np.exp(1j * np.radians(phases_deg))
    best = None
    for late_p in LOOP_DELAYS[0]:
        for late_i in LOOP_DELAYS[1]:
            delays = (float(late_p), float(late_i))
            p, i = _gains(h, *_paths(frequencies, period, delays))
            loop = {"p": float(p), "i": float(i), "delays": list(delays), "period": float(period)}
            fitted = closed_loop(frequencies, loop)
            if not np.all(np.isfinite(fitted)):
                continue
            misfit = float(np.sum(np.abs(fitted - h) ** 2))
            if best is None or misfit < best[1]:
                best = (loop, misfit)
    if best is None:
        raise NoiseError("the jitter transfer fits no type-2 loop")
    loop = best[0]
    error_db = np.abs(20 * np.log10(np.abs(closed_loop(frequencies, loop))) - gains_db)
    return loop, float(np.max(error_db))


def closed_loop(frequency, loop):
    proportional, integral = _paths(frequency, loop["period"], loop["delays"])
    opened = loop["p"] * proportional + loop["i"] * integral
    return opened / (1 + opened)


def error_transfer(frequency, loop):
    """|1 - H|^2, which shapes every source that acts on the ring's frequency."""
    return np.abs(1 - closed_loop(frequency, loop)) ** 2


def bandwidth(loop, low=1e3):
    """First frequency at which |H| falls through -3.01 dB, on a fine grid up to half the reference."""
    grid = np.geomspace(low, 0.5 / loop["period"], 4000)
    gain = 20 * np.log10(np.abs(closed_loop(grid, loop)))
    below = np.nonzero(gain < -3.01)[0]
    if below.size == 0:
        raise NoiseError("the fitted loop never falls to -3 dB")
    return float(grid[below[0]])


# integration

def rms_jitter(frequency, phase_psd, carrier, band=BAND):
    """rms jitter (s) of a one-sided S_phi over band, trapezoid in log frequency."""
    frequency = _array("frequency", frequency, 2)
    phase_psd = _array("phase_psd", phase_psd, 2)
    if frequency.size != phase_psd.size or np.any(np.diff(frequency) <= 0) or np.any(phase_psd < 0):
        raise NoiseError("S_phi must be non-negative on a rising frequency of its own length")
    if not (frequency[0] <= band[0] * (1 + 1e-9) and frequency[-1] >= band[1] * (1 - 1e-9)):
        raise NoiseError("the spectrum does not cover %g to %g Hz" % band)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    f, s = frequency[inside], phase_psd[inside]
    power = np.trapezoid(s * f, np.log(f))
    return math.sqrt(power) / (2 * math.pi * carrier)


def total(parts):
    """rms sum of independent jitter figures."""
    values = [float(v) for v in parts]
    if not values or any(not math.isfinite(v) or v < 0 for v in values):
        raise NoiseError("jitter parts must be finite and non-negative")
    return math.sqrt(sum(v * v for v in values))


# sequences from the model

def sequence_psd(values, period, frequency, segment=SEGMENT):
    """One-sided PSD of a per-cycle sequence held for a period each, at the given frequencies.

    Welch's average of Hann-windowed halves-overlapped segments, interpolated in
    log frequency and held below the first bin, with the hold's sinc^2.
    """
    values = _array("sequence", values, 2 * segment)
    frequency = _array("frequency", frequency, 1)
    period = float(period)
    values = values - values.mean()
    window = np.hanning(segment)
    scale = 2 * period / np.sum(window ** 2)
    starts = range(0, values.size - segment + 1, segment // 2)
    power = np.mean([np.abs(np.fft.rfft(window * values[k:k + segment])) ** 2 for k in starts], axis=0)
    bins = np.fft.rfftfreq(segment, period)[1:]
    psd = scale * power[1:]
    if frequency.max() > bins[-1]:
        raise NoiseError("frequencies reach beyond half the sampling rate")
    held = np.interp(np.log(frequency), np.log(bins), psd)
    return held * np.sinc(frequency * period) ** 2


def bang_bang_quantisation(early, inputs):
    """Linear gain (1/s) of the bang-bang decisions on the phase error they saw, and the rest's variance.

    early is 1 where the divider came first, inputs the divider's time minus the
    reference edge that the detector saw. Decisions count as +1 and -1.
    """
    early = np.asarray(early)
    inputs = _array("inputs", inputs, 1000)
    if early.shape != inputs.shape or not np.all(np.isin(early, (0, 1))):
        raise NoiseError("decisions must be 0 or 1, one for each input")
    decisions = np.where(early == 1, 1.0, -1.0)
    if abs(decisions.mean()) > 0.5:
        raise NoiseError("decisions are one-sided (mean %.2f), the loop is not in lock" % decisions.mean())
    centred = inputs - inputs.mean()
    gain = -float(np.dot(decisions - decisions.mean(), centred) / np.dot(centred, centred))
    if not gain > 0:
        raise NoiseError("decisions do not follow the phase error")
    rest = decisions - decisions.mean() + gain * centred
    return gain, float(np.var(rest))


def random_walk_psd(step_variance, period, frequency):
    """One-sided PSD of a sum of white steps taken once a period and held, at the frequencies."""
    frequency = _array("frequency", frequency, 1)
    if not step_variance >= 0:
        raise NoiseError("step variance must not be negative")
    return (2 * period * step_variance / (2 * np.sin(math.pi * frequency * period)) ** 2
            * np.sinc(frequency * period) ** 2)
