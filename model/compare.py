"""The model's side of the comparison with the transistor loop."""

import numpy as np

from model.integral import FRACTION_MASK, IntegralPath
from model.plant import Controls, Plant
from model.reference import F_REF, Reference


def frequency_step(params, band, fine, n=12, prop_sel=3, step_ppm=200.0, cycles=25,
                   integral=True, noise_rms=0.0, seed=1, temp=None, acquire=False):
    """Phase error at the detector (s, div minus ref) at each reference edge after a frequency step.

    The loop starts in lock at (band, fine): the reference runs at the word's
    own frequency divided by n, the divider edge on the PFD's zero, and the
    integral path with a zero fraction in its tracking gear, or in its
    acquisition gear when acquire is true. The reference
    frequency rises by step_ppm at the first edge returned. With integral
    False the word stays fixed and only the proportional path acts.
    """
    probe = Plant(params, Reference(F_REF), seed=seed, temp=temp)
    locked_frequency = probe.oscillator.rate(band, fine, prop_sel, 0) / n
    reference = Reference(locked_frequency, noise_rms=noise_rms, seed=seed)
    plant = Plant(params, reference, seed=seed, temp=temp)
    words = Controls(band, fine, prop_sel)
    plant.start_in_lock(words, n)

    path = IntegralPath(n, fine, acquire=acquire)
    early, _ = plant.step(words, words, n)
    path.prime(early)
    reference.set_frequency_offset(step_ppm)

    errors = np.empty(cycles)
    for k in range(cycles):
        before = words
        if integral:
            words = Controls(band, path.clock(early, pulse=plant.pulse), prop_sel)
        early, errors[k] = plant.step(before, words, n)
    return errors


def settling_run(params, band, fine, error, cycles, n=12, prop_sel=3, temp=None):
    """The loop from a preset and a phase error, edge by edge: the behavioural settling run.

    The reference runs at its nominal frequency, the divider edge lies error (s, div minus
    ref) after reference edge 0, and the integral path starts from its reset state at
    fine, in its acquisition gear with an empty synchroniser, as the controller leaves
    reset. Returns the phase error, the word and the gear (1 acquisition, 0 tracking) at
    each of cycles edges, and the integral path after the last.
    """
    if cycles < 2:
        raise ValueError("a settling run needs at least 2 cycles, not %r" % (cycles,))
    if not np.isfinite(error) or abs(error) >= 0.5 / F_REF:
        raise ValueError("starting phase error %r s is not within half a period" % (error,))
    reference = Reference(F_REF)
    plant = Plant(params, reference, temp=temp)
    before = Controls(band, fine, prop_sel)
    plant.start_in_lock(before, n, error)
    path = IntegralPath(n, fine, acquire=True)

    errors = np.empty(cycles)
    words = np.empty(cycles, dtype=int)
    gears = np.empty(cycles, dtype=int)
    early, errors[0] = plant.step(before, before, n)
    words[0], gears[0] = path.word, int(path.acquire)
    for k in range(1, cycles):
        after = Controls(band, path.clock(early, pulse=plant.pulse), prop_sel)
        early, errors[k] = plant.step(before, after, n)
        before = after
        words[k], gears[k] = path.word, int(path.acquire)
    return errors, words, gears, path


class ReplayError(ValueError):
    pass


def replay_integral(ratio, preset, early, run, words, fraction=0, tracking=False):
    """The integral path clocked through a closed run's edges, checked against its word.

    early[k] is the detector output at rising reference edge k, run[k] whether the path
    integrates at that edge, and words[k] the controller's word after it (None where
    unread). The path starts as the controller leaves reset: at preset in its acquisition
    gear, or, for a run started in lock, at preset and fraction in its tracking gear.
    Returns the path after the last edge.
    """
    early = [int(value) for value in early]
    run = [bool(value) for value in run]
    words = list(words)
    if not early or not len(early) == len(run) == len(words):
        raise ReplayError("early, run and words must be equal and non-empty, not %d, %d and %d"
                          % (len(early), len(run), len(words)))
    if any(value not in (0, 1) for value in early):
        raise ReplayError("early holds values other than 0 and 1")
    path = IntegralPath(ratio, preset, acquire=not tracking, fraction=fraction,
                        start_tracking=tracking)
    for k, (decision, running, word) in enumerate(zip(early, run, words)):
        path.clock(decision, run=running)
        if word is not None and path.word != word:
            raise ReplayError("replayed word %d differs from the controller's %d at edge %d"
                              % (path.word, word, k))
    return path


def replay_step(params, band, path, code, early, error, n=12, prop_sel=3, step_ppm=200.0,
                lead=30, cycles=25, temp=None):
    """Phase error at each reference edge of a closed run replayed from one of its edges.

    The replay starts at an edge k0 of the transistor run, lead edges before the step,
    with the integral path as it stood after edge k0 - 1, the fine code it drove before
    k0, the detector output that the synchroniser takes at k0, and the measured phase
    error error (s, div minus ref) at k0. The reference runs at its nominal frequency
    and rises by step_ppm from edge k0 + lead on. Returns lead + cycles errors.
    """
    if lead < 1 or cycles < 1:
        raise ValueError("lead and cycles must be positive, not %r and %r" % (lead, cycles))
    if not np.isfinite(error) or abs(error) >= 0.5 / F_REF:
        raise ValueError("starting phase error %r s is not within half a period" % (error,))
    if early not in (0, 1):
        raise ValueError("early must be 0 or 1, not %r" % (early,))
    reference = Reference(F_REF)
    plant = Plant(params, reference, temp=temp)
    before = Controls(band, code, prop_sel)
    plant.start_in_lock(before, n, error)

    errors = np.empty(lead + cycles)
    for k in range(lead + cycles):
        if k == lead:
            reference.set_frequency_offset(step_ppm)
        after = Controls(band, path.clock(early, pulse=plant.pulse), prop_sel)
        early, errors[k] = plant.step(before, after, n)
        before = after
    return errors


def replayed_response(errors, lead, window, cycles):
    """The cycles after the step less the mean over the window edges before it."""
    errors = np.asarray(errors, dtype=float)
    if not 0 < window <= lead or errors.shape != (lead + cycles,):
        raise ValueError("%d errors for a window of %d, a lead of %d and %d cycles"
                         % (errors.size, window, lead, cycles))
    baseline = errors[lead - window:lead]
    if not np.all(np.isfinite(baseline)):
        raise ValueError("the baseline window holds unpaired cycles")
    return errors[lead:] - float(np.mean(baseline))
