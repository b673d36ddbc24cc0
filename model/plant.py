"""The analog part of the loop, advanced edge by edge one reference cycle at a time."""

import bisect
import math

import numpy as np

from model.dac import Dac, DacPoint, operating_point
from model.detector import Detector
from model.ring import Ring

UP, IDLE, DOWN = 1, 0, -1
TEMP_QUANTUM = 0.002


def ramp_scale(dac, ring, ramp):
    """Hz per code of the ramp run over the model's static Hz per code across the same span."""
    band, start, stop = ramp["band"], ramp["code_from"], ramp["code_to"]
    low = operating_point(dac, ring, band, start)[2]
    high = operating_point(dac, ring, band, stop)[2]
    static = (high - low) / (stop - start)
    if not static > 0:
        raise ValueError("the model's frequency does not rise over codes %d to %d" % (start, stop))
    return float(ramp["hz_per_code"]) / static


def scaled_lsb(dac, scale, middle):
    """The DAC with its fine LSB scaled, the current at fine code middle kept."""
    lsb = dac.i_lsb * scale
    return DacPoint(dac.i_base + middle * (dac.i_lsb - lsb), dac.i_band, lsb, dac.gout, dac.v_at)


class Oscillator:
    """Ring frequency for a band, fine code, proportional select and pulse state at a temperature."""

    def __init__(self, params, temp=None):
        self.ring = Ring(params["ring"])
        self.dac = Dac(params["dac"])
        self.alpha = [float(a) for a in params["prop"]["alpha"]]
        self.ramp = params.get("fine_ramp")
        self.temp = None
        self.scale = None
        if self.ramp is not None:
            # the ramp run was made at the parameters' own temperature, and its ratio to the
            # static curves is kept at every other
            own = float(params["temp"])
            self.scale = ramp_scale(self.dac.at(own), self.ring.at(own), self.ramp)
            self.middle = 0.5 * (self.ramp["code_from"] + self.ramp["code_to"])
        self.set_temp(params["temp"] if temp is None else temp)

    def set_temp(self, temp):
        """Move to temp; curves are rebuilt only when it has moved by TEMP_QUANTUM."""
        if self.temp is not None and abs(temp - self.temp) < TEMP_QUANTUM:
            return
        self.temp = temp
        self.ring_at = self.ring.at(temp)
        self.dac_at = self.dac.at(temp)
        self._rates = {}
        if self.scale is not None:
            self.dac_at = scaled_lsb(self.dac_at, self.scale, self.middle)

    def operating_point(self, band, fine):
        return operating_point(self.dac_at, self.ring_at, band, fine)

    def proportional_current(self, band, fine, prop_sel):
        """Ip = alpha * I_dac at the word's own operating point."""
        current, voltage, _ = self.operating_point(band, fine)
        return self.alpha[prop_sel] * self.dac_at.current(band, fine, voltage)

    def rate(self, band, fine, prop_sel, pulse):
        key = (band, fine, prop_sel, pulse)
        rate = self._rates.get(key)
        if rate is None:
            extra = pulse * self.proportional_current(band, fine, prop_sel) if pulse else 0.0
            rate = operating_point(self.dac_at, self.ring_at, band, fine, extra)[2]
            self._rates[key] = rate
        return rate

    def code_for(self, frequency, band=None, centre=512):
        """Band and fine word nearest to frequency, the band chosen to put the word nearest centre."""
        best = None
        for b in range(16) if band is None else [band]:
            low, high = self.rate(b, 0, 0, IDLE), self.rate(b, 1023, 0, IDLE)
            if not low <= frequency <= high and band is None:
                continue
            lo, hi = 0, 1023
            while hi - lo > 1:
                mid = (lo + hi) // 2
                if self.rate(b, mid, 0, IDLE) < frequency:
                    lo = mid
                else:
                    hi = mid
            fine = min((lo, hi), key=lambda c: abs(self.rate(b, c, 0, IDLE) - frequency))
            if best is None or abs(fine - centre) < abs(best[1] - centre):
                best = (b, fine)
        if best is None:
            raise ValueError("no band reaches %.3f MHz" % (frequency / 1e6))
        return best


class Transfer:
    """Measured divider-edge shift per compare against PFD error, straight between points
    and along the end segments beyond them.

    The shift at zero error is the charge of the minimum UP and DN pulses, delivered after
    both edges have arrived, so it moves the next cycle and never the compare's own divider
    edge; only the part that grows with the error does that. At another prop_sel than the
    table's own the shift is scaled by the ratio of the two alphas, charge being Ip times time.
    """

    def __init__(self, table, scale=1.0):
        self.error = np.asarray(table["error"], dtype=float)
        self.shift = np.asarray(table["shift"], dtype=float) * scale
        # plain floats: the width solver calls this millions of times a run
        self._e = [float(x) for x in self.error]
        self._g = [float(x) for x in self.shift]
        self._slopes = [(self._g[k + 1] - self._g[k]) / (self._e[k + 1] - self._e[k])
                        for k in range(len(self._e) - 1)]
        self.zero = self(0.0)

    def __call__(self, error):
        e, g = self._e, self._g
        if error < e[0]:
            return g[0] + (error - e[0]) * (g[1] - g[0]) / (e[1] - e[0])
        if error >= e[-1]:
            if error == e[-1]:
                return g[-1]
            return g[-1] + (error - e[-1]) * (g[-1] - g[-2]) / (e[-1] - e[-2])
        # numpy.interp's own arithmetic, so that the value is the same to the last bit
        k = bisect.bisect_right(e, error) - 1
        return self._slopes[k] * (error - e[k]) + g[k]

    def width(self, unperturbed):
        """UP pulse width w with w + shift(w) - shift(0) = unperturbed, at least zero.

        The UP pulse ends at the divider edge that its own charge brings forward.
        """
        if unperturbed <= 0.0:
            return 0.0
        zero = self.zero
        shift = self.__call__
        low, high = 0.0, unperturbed
        for _ in range(64):
            if high + shift(high) - zero >= unperturbed:
                break
            high *= 2

        # __call__ is inlined inside the table, as this search is the plant's costliest step.
        # A halving that leaves both ends in place leaves every later one so, and ends it.
        e, g, slopes = self._e, self._g, self._slopes
        first, last = e[0], e[-1]
        find = bisect.bisect_right
        for _ in range(60):
            middle = 0.5 * (low + high)
            if first <= middle < last:
                k = find(e, middle) - 1
                value = slopes[k] * (middle - e[k]) + g[k]
            else:
                value = shift(middle)
            if middle + value - zero < unperturbed:
                if middle == low:
                    break
                low = middle
            else:
                if middle == high:
                    break
                high = middle
        return 0.5 * (low + high)


class Controls:
    """What the logic drives into the analog blocks over a stretch of time."""

    __slots__ = ("band", "fine", "prop_sel", "hold")

    def __init__(self, band, fine, prop_sel=3, hold=False):
        self.band = band
        self.fine = fine
        self.prop_sel = prop_sel
        self.hold = hold


class Plant:
    """Ring, divider, PFD with proportional path and bang-bang detector.

    Each step covers the stretch from one falling reference edge to the next,
    which holds rising edge k. The logic's words before edge k are `before`,
    those it sets at edge k are `after`; n and pfd_en, launched on the falling
    edge, hold for the whole stretch. The step returns the detector's last
    decision and the divider edges of the stretch.

    The ring's own edges lie where the count left to the divider edge falls
    through a whole number. `shortest` is the shortest ring period that ends
    in the stretch, and `shortest_new` the shortest of those that also begin
    at or after edge k, on the words set there (inf where none ends).
    """

    def __init__(self, params, reference, seed=1, temp=None):
        self.oscillator = Oscillator(params, temp)
        self.detector = Detector(params["detector"])
        self.table = params.get("transfer")
        self.transfer = Transfer(self.table) if self.table is not None else None
        self.transfers = {}
        self.reference = reference
        self.rng = np.random.default_rng(seed + 7919)
        self.temperature = None
        self.time = reference.period / 2 - reference.period
        self.remaining = 12.0
        self.ratio = 12
        self.pfd = IDLE
        self.pulse_start = 0.0
        self.early = 0
        self.div_edges = []
        self.edge = None
        self.level = math.ceil(self.remaining) - 1
        self.ring_edge = None
        self.word_edge = -math.inf
        self.shortest = math.inf
        self.shortest_new = math.inf
        self.pending = 0.0

    def start_in_lock(self, controls, ratio, error=0.0):
        """Place the divider so that its next edge lies error after reference edge 0."""
        reference = self.reference
        period = reference.period
        self.ratio = ratio
        rate = self._rate(controls, IDLE)
        self.time = -period / 2
        self.remaining = (period / 2 + error) * rate
        if self.remaining <= 0:
            self.remaining += ratio
        self.level = math.ceil(self.remaining) - 1
        self.ring_edge = None
        self.pending = 0.0

    @property
    def pulse(self):
        """The PFD's state at the end of the stretch: 1 UP, -1 DN, 0 idle."""
        return self.pfd

    def transfer_at(self, prop_sel):
        """The measured transfer at prop_sel."""
        if prop_sel not in self.transfers:
            alpha = self.oscillator.alpha
            scale = alpha[prop_sel] / alpha[self.table["prop_sel"]]
            self.transfers[prop_sel] = Transfer(self.table, scale)
        return self.transfers[prop_sel]

    def _rate(self, controls, pulse):
        if controls.hold:
            return 0.0
        if self.transfer is not None:
            pulse = IDLE
        return self.oscillator.rate(controls.band, controls.fine, controls.prop_sel, pulse)

    def _decide(self, when, index):
        """Bang-bang decision at a divider edge: 1 when the divider came first."""
        detector = self.detector
        sample = when - detector.offset
        reference = self.reference
        _, _, _, seen = reference.edge(index)
        half = reference.nominal / 2
        if seen is None:
            return 1
        previous = reference.edge(index - 1)[3] if index > 0 else None
        window = detector.metastable
        if window and (abs(sample - seen) < window or abs(sample - (seen + half)) < window
                       or previous is not None and abs(sample - (previous + half)) < window):
            return int(self.rng.integers(0, 2))
        return 0 if seen <= sample < seen + half else 1

    def _ring_period(self, begin, period):
        if period < self.shortest:
            self.shortest = period
        if begin >= self.word_edge and period < self.shortest_new:
            self.shortest_new = period

    def _ring_edges(self, start, rate, high, low):
        """Ring edges while the count falls from high at start to low at rate."""
        level = self.level
        if low > level:
            return
        first = start + (high - level) / rate
        if self.ring_edge is not None:
            self._ring_period(self.ring_edge, first - self.ring_edge)
        last = math.ceil(low)
        if last < level:
            self._ring_period(first, 1.0 / rate)
        self.ring_edge = start + (high - last) / rate
        self.level = last - 1

    def _jump(self, when):
        """A ring edge where the measured transfer moves the count through a whole number."""
        if self.remaining <= self.level:
            if self.ring_edge is not None:
                self._ring_period(self.ring_edge, when - self.ring_edge)
            self.ring_edge = when
            self.level = math.ceil(self.remaining) - 1

    def _div_edge(self, when, index, pfd_en):
        self.div_edges.append(when)
        self.early = self._decide(when, index)
        if pfd_en:
            if self.pfd == UP:
                self.pfd = IDLE
            elif self.pfd == IDLE:
                self.pfd = DOWN
                self.pulse_start = when

    def _run(self, start, end, controls, index, pfd_en):
        """Advance the ring from start to end with fixed words, taking every divider edge."""
        time = start
        while True:
            rate = self._rate(controls, self.pfd if pfd_en else IDLE)
            if rate <= 0.0:
                return
            arrival = time + self.remaining / rate
            if arrival >= end:
                left = self.remaining - rate * (end - time)
                self._ring_edges(time, rate, self.remaining, left)
                self.remaining = left
                return
            self._ring_edges(time, rate, self.remaining, 0.0)
            time = arrival
            self._div_edge(time, index, pfd_en)
            self.remaining = float(self.ratio)
            self.level = self.ratio - 1
            if self.pending:
                self.remaining = max(self.remaining - rate * self.pending, 0.0)
                self.pending = 0.0

    def _speed(self, controls, when):
        """The divider edge that ends an UP pulse, moved by the measured transfer; the
        zero-error shift waits for the cycle after that edge."""
        rate = self._rate(controls, IDLE)
        if rate > 0.0:
            transfer = self.transfer_at(controls.prop_sel)
            self.remaining = rate * transfer.width(self.remaining / rate)
            self.pending = transfer.zero
            self._jump(when)

    def _slow(self, controls, error, when):
        """The phase that a DN pulse of the measured error takes from the next cycle."""
        rate = self._rate(controls, IDLE)
        self.remaining = max(self.remaining - rate * self.transfer_at(controls.prop_sel)(error),
                             0.0)
        self._jump(when)

    def step(self, before, after, ratio, pfd_en=True, temperature=None):
        if temperature is not None:
            self.oscillator.set_temp(temperature)
        self.edge = self.reference.advance()
        index, base, clean, seen = self.edge
        end = base + self.reference.period / 2
        self.ratio = ratio
        self.div_edges = []
        self.shortest = self.shortest_new = math.inf
        if not pfd_en:
            self.pfd = IDLE

        edge = seen if seen is not None else base
        self.word_edge = edge
        self._run(self.time, edge, before, index, pfd_en)
        if seen is not None and pfd_en:
            if self.pfd == DOWN:
                self.pfd = IDLE
                if self.transfer is not None:
                    self._slow(after, self.pulse_start - seen, seen)
            elif self.pfd == IDLE:
                self.pfd = UP
                self.pulse_start = seen
                if self.transfer is not None:
                    self._speed(after, seen)
        self._run(edge, end, after, index, pfd_en)
        self.time = end

        if clean is None or not self.div_edges:
            error = math.nan
        else:
            error = min((d - clean for d in self.div_edges), key=abs)
        return self.early, error
