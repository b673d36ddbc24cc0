"""The fine and band DAC into the ring, solved against the ring's I-V curve."""

import bisect

from model.params import DAC_FIELDS

SOLVE_ITERATIONS = 4


class DacPoint:
    """I(band, fine, v) = i_base + band*i_band + fine*i_lsb - gout*(v - v_at) at one temperature."""

    def __init__(self, i_base, i_band, i_lsb, gout, v_at):
        self.i_base = i_base
        self.i_band = i_band
        self.i_lsb = i_lsb
        self.gout = gout
        self.v_at = v_at

    def ideal(self, band, fine):
        return self.i_base + band * self.i_band + fine * self.i_lsb

    def current(self, band, fine, v):
        return self.ideal(band, fine) - self.gout * (v - self.v_at)


class Dac:
    def __init__(self, dac_params):
        curves = sorted(dac_params["curves"], key=lambda c: c["temp"])
        self.temps = [float(c["temp"]) for c in curves]
        self.points = [DacPoint(*(float(c[key]) for key in DAC_FIELDS)) for c in curves]

    def at(self, temp):
        if not self.temps[0] - 1 <= temp <= self.temps[-1] + 1:
            raise ValueError("%.2f degC lies outside the DAC curves" % temp)
        if len(self.temps) == 1:
            return self.points[0]
        k = min(max(bisect.bisect_right(self.temps, temp) - 1, 0), len(self.temps) - 2)
        share = min(max((temp - self.temps[k]) / (self.temps[k + 1] - self.temps[k]), 0.0), 1.0)
        low, high = self.points[k], self.points[k + 1]
        return DacPoint(*((1 - share) * getattr(low, key) + share * getattr(high, key)
                          for key in DAC_FIELDS))


def operating_point(dac, ring, band, fine, extra=0.0):
    """Ring current, ring voltage and frequency with extra current (the proportional path) added.

    The DAC's output conductance takes part of every change of vring, so the
    current is found by iterating I = I_dac(V_ring(I)) + extra, which converges
    at the rate gout / g_ring.
    """
    ideal = dac.ideal(band, fine)
    current = ideal + extra
    for _ in range(SOLVE_ITERATIONS):
        current = ideal - dac.gout * (ring.voltage(current) - dac.v_at) + extra
    return current, ring.voltage(current), ring.frequency(current)
