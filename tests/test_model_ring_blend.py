import math

from model.ring import Ring, RingCurve

CURVES = [{"temp": -40.0, "i": [1e-3, 2e-3, 3e-3], "v": [0.5, 0.7, 0.85], "f": [2e8, 4.5e8, 6.5e8]},
          {"temp": 27.0, "i": [1e-3, 2.5e-3, 3e-3], "v": [0.55, 0.8, 0.88], "f": [1.8e8, 5e8, 5.9e8]},
          {"temp": 125.0, "i": [1.5e-3, 2e-3, 3e-3], "v": [0.6, 0.75, 0.95], "f": [2.2e8, 3.6e8, 5.2e8]}]


def blended(ring, temp):
    """The blend computed afresh, as the kept pairs must give it."""
    k = 0 if temp < 27.0 else 1
    low, high = ring.curves[k], ring.curves[k + 1]
    share = (temp - ring.temps[k]) / (ring.temps[k + 1] - ring.temps[k])
    v = [(1 - share) * low.voltage(i) + share * high.voltage(i) for i in ring.currents]
    f = [math.exp((1 - share) * math.log(low.frequency(i)) + share * math.log(high.frequency(i)))
         for i in ring.currents]
    return RingCurve(ring.currents, v, f)


def test_kept_blends_equal_fresh_ones_in_both_pairs_and_both_orders():
    ring = Ring({"curves": CURVES})
    for temp in (100.0, -10.0, 60.0, 0.5, 100.0):
        kept, fresh = ring.at(temp), blended(ring, temp)
        assert kept.v == fresh.v and kept.f == fresh.f and kept.log_i == fresh.log_i
        for current in (1.2e-3, 2.2e-3, 2.9e-3):
            assert kept.frequency(current) == fresh.frequency(current)


def test_a_blend_lies_between_its_curves():
    ring = Ring({"curves": CURVES})
    middle = ring.at(76.0)
    for current in (1.6e-3, 2.4e-3):
        low, high = ring.curves[1].frequency(current), ring.curves[2].frequency(current)
        assert min(low, high) < middle.frequency(current) < max(low, high)
