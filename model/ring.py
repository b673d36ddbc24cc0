"""The ring as a two-terminal load: its I-V and f-I curves, interpolated in current and temperature."""

import bisect
import math


class RingCurve:
    """One temperature. Voltage is linear in current between points, frequency a power law."""

    def __init__(self, i, v, f, log_i=None):
        self.i = [float(x) for x in i]
        self.v = [float(x) for x in v]
        self.f = [float(x) for x in f]
        self.log_i = [math.log(x) for x in self.i] if log_i is None else log_i
        self.log_f = [math.log(x) for x in self.f]

    def _segment(self, current):
        k = bisect.bisect_right(self.i, current) - 1
        return min(max(k, 0), len(self.i) - 2)

    def voltage(self, current):
        k = self._segment(current)
        i0, i1 = self.i[k], self.i[k + 1]
        return self.v[k] + (self.v[k + 1] - self.v[k]) * (current - i0) / (i1 - i0)

    def kappa(self, current):
        """(I/f) dI/df, the exponent of the local power law."""
        k = self._segment(current)
        return (self.log_f[k + 1] - self.log_f[k]) / (self.log_i[k + 1] - self.log_i[k])

    def frequency(self, current):
        if current <= 0:
            return 0.0
        k = self._segment(current)
        kappa = (self.log_f[k + 1] - self.log_f[k]) / (self.log_i[k + 1] - self.log_i[k])
        return math.exp(self.log_f[k] + kappa * (math.log(current) - self.log_i[k]))

    def k_i(self, current):
        """K_I = df/dI."""
        return self.kappa(current) * self.frequency(current) / current

    def g_ring(self, current):
        """dI/dV of the ring's I-V curve."""
        k = self._segment(current)
        return (self.i[k + 1] - self.i[k]) / (self.v[k + 1] - self.v[k])

    def current_for(self, frequency):
        k = bisect.bisect_right(self.f, frequency) - 1
        k = min(max(k, 0), len(self.f) - 2)
        kappa = (self.log_f[k + 1] - self.log_f[k]) / (self.log_i[k + 1] - self.log_i[k])
        return math.exp(self.log_i[k] + (math.log(frequency) - self.log_f[k]) / kappa)


class Ring:
    """Curves at several temperatures; between them v and log f are linear in temperature."""

    def __init__(self, ring_params):
        curves = sorted(ring_params["curves"], key=lambda c: c["temp"])
        self.temps = [float(c["temp"]) for c in curves]
        self.curves = [RingCurve(c["i"], c["v"], c["f"]) for c in curves]
        self.currents = sorted({x for c in self.curves for x in c.i})
        self._log_currents = [math.log(x) for x in self.currents]
        self._pairs = {}

    def at(self, temp):
        if not self.temps[0] - 1 <= temp <= self.temps[-1] + 1:
            raise ValueError("%.2f degC lies outside the ring curves (%g to %g)"
                             % (temp, self.temps[0], self.temps[-1]))
        k = min(max(bisect.bisect_right(self.temps, temp) - 1, 0), len(self.temps) - 2)
        if len(self.temps) == 1:
            return self.curves[0]
        share = min(max((temp - self.temps[k]) / (self.temps[k + 1] - self.temps[k]), 0.0), 1.0)
        low, high = self.curves[k], self.curves[k + 1]
        if share == 0.0:
            return low
        if share == 1.0:
            return high
        low_v, high_v, low_f, high_f = self._pair(k)
        v = [(1 - share) * a + share * b for a, b in zip(low_v, high_v)]
        f = [math.exp((1 - share) * a + share * b) for a, b in zip(low_f, high_f)]
        return RingCurve(self.currents, v, f, self._log_currents)

    def _pair(self, k):
        """Voltage and log frequency of curves k and k + 1 at every current, kept: a
        temperature ramp asks for a new blend every few cycles."""
        if k not in self._pairs:
            low, high = self.curves[k], self.curves[k + 1]
            self._pairs[k] = ([low.voltage(i) for i in self.currents],
                              [high.voltage(i) for i in self.currents],
                              [math.log(low.frequency(i)) for i in self.currents],
                              [math.log(high.frequency(i)) for i in self.currents])
        return self._pairs[k]
