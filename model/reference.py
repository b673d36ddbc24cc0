"""Reference edges with phase modulation, frequency steps, loss and detector noise."""

import math

import numpy as np

F_REF = 50e6
NOISE_BLOCK = 4096


class Reference:
    """Edge k lies at base(k) + pm(k); the detectors see it with white noise added.

    base advances by one period a cycle, the period set by the frequency steps
    in force. pm is a sinusoid of amplitude pm_amplitude (s) at pm_frequency (Hz).
    """

    def __init__(self, frequency=F_REF, noise_rms=0.0, seed=1):
        self.period = 1.0 / frequency
        self.nominal = self.period
        self.noise_rms = noise_rms
        self.rng = np.random.default_rng(seed)
        self.pm_amplitude = 0.0
        self.pm_frequency = 0.0
        self.pm_start = 0
        self.lost = False
        self._noise = []
        self._index = -1
        self._base = -self.period
        self._cache = {}

    def set_frequency_offset(self, ppm):
        """Offset of the reference frequency from nominal from the next edge on."""
        self.period = self.nominal / (1.0 + ppm * 1e-6)

    def set_modulation(self, amplitude, frequency, start):
        self.pm_amplitude = amplitude
        self.pm_frequency = frequency
        self.pm_start = start

    def _draw(self):
        if self.noise_rms > 0:
            # Python floats, since a numpy scalar here would make every later edge time in
            # the plant one too, at several times the cost of float arithmetic
            if not self._noise:
                self._noise = self.rng.normal(0.0, self.noise_rms, NOISE_BLOCK).tolist()[::-1]
            return self._noise.pop()
        return 0.0

    def advance(self):
        """Edge times of the next cycle: (index, base, clean, seen). clean and seen are None when lost."""
        self._index += 1
        self._base += self.period
        k = self._index
        if self.lost:
            edge = (k, self._base, None, None)
        else:
            clean = self._base
            if self.pm_amplitude:
                clean += self.pm_amplitude * math.sin(2 * math.pi * self.pm_frequency
                                                      * (k - self.pm_start) * self.nominal)
            edge = (k, self._base, clean, clean + self._draw())
        self._cache[k] = edge
        self._cache.pop(k - 4, None)
        return edge

    def next_base(self):
        return self._base + self.period

    def edge(self, k):
        return self._cache[k]
