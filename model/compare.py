"""The model's side of the comparison with the transistor loop."""

import numpy as np

from model.integral import IntegralPath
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
            words = Controls(band, path.clock(early), prop_sel)
        early, errors[k] = plant.step(before, words, n)
    return errors
