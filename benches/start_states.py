"""Start states of the ring: the runs, the mode each reaches and the phase order after release."""

import csv

import numpy as np

from benches import measure

STEPS = 50
STEP_MARGIN = 1.04
MODE_CYCLES = 22
JUDGE_CYCLES = 10
MODE_SEED = 20250
RANDOM_STARTS = 3
RAMP_TIME = 150e-9
RAMP_GATE = (0.9, 0.5)
RAMP_RELEASE = 2e-9
PERIOD_SPREAD = 0.02
SWING_SHARE = 0.5

NODES = ("a0", "a1", "a2", "b0", "b1", "b2")
PHASES = ["ph%d" % k for k in range(6)]
WANTED_ORDER = (0, 1, 2, 3, 4, 5)


def sustained(data):
    """Mode of the last cycles of a run: frequency and phase order, or None if stuck."""
    t = data["time"]
    tail = t >= t[-1] - 0.3 * (t[-1] - t[0])
    level = float(np.mean(data["v(vring)"][tail])) / 2
    edges = [measure.crossings(t, data["v(%s)" % p], level, "rise") for p in PHASES]
    last = edges[0][-(JUDGE_CYCLES + 1):]
    if last.size < JUDGE_CYCLES + 1:
        return None
    periods = np.diff(last)
    if periods.max() > (1 + PERIOD_SPREAD) * periods.min():
        return None
    window = t >= last[0]
    for phase, times in zip(PHASES, edges):
        wave = data["v(%s)" % phase][window]
        if np.count_nonzero(times >= last[0]) < JUDGE_CYCLES - 1:
            return None
        if not np.any((times >= last[-2]) & (times < last[-1])):
            return None
        if wave.max() - wave.min() < SWING_SHARE * 2 * level:
            return None
    order = measure.phase_order([e[e >= last[0]] for e in edges])
    return {"f": measure.frequency(last), "order": order}


def initial_states(vring, seed=MODE_SEED, randoms=RANDOM_STARTS):
    """Latched, static and seeded random node voltages of the ring core."""
    if not np.isfinite(vring) or vring <= 0:
        raise ValueError("ring voltage must be positive, got %r" % vring)
    high, low, middle = vring, 0.0, vring / 2
    states = [
        ("latch of stages 0 and 2", dict(a2=high, b2=high, a0=low, b0=low, a1=middle, b1=middle)),
        ("latch of stages 2 and 0", dict(a2=low, b2=low, a0=high, b0=high, a1=middle, b1=middle)),
        ("static differential", dict(a0=high, a1=high, a2=high, b0=low, b1=low, b2=low)),
    ]
    generator = np.random.default_rng(seed)
    for k in range(randoms):
        values = generator.uniform(0.0, vring, len(NODES))
        states.append(("random %d" % k, dict(zip(NODES, values))))
    return states


def start_runs(transient, corner, band, fine, frequency, vring, ramp=True, prefix="start"):
    """Runs every start state at one code through transient(corner, name, band, fine, step, stop, extra=...).

    A run that ends without sustained oscillation gives None, which counts as a mode of its
    own. An ngspice failure is raised by transient and is never taken as a mode.
    """
    step = 1 / (STEPS * STEP_MARGIN * frequency)
    stop = MODE_CYCLES / frequency
    runs = []
    for index, (label, state) in enumerate(initial_states(vring)):
        ic = ".ic " + " ".join("v(xring.%s)=%.4f" % (node, value) for node, value in state.items())
        data = transient(corner, "%s%d" % (prefix, index), band, fine, step, stop, extra=[ic])
        runs.append((label, sustained(data)))

    # band 0 is the DAC's lowest current, so a shunt on vring released slowly makes the ramp
    if ramp:
        lines = ["xshunt vring gate 0 0 sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u",
                 "vgate gate 0 pwl(0 %g %.6g %g %.6g 0)" % (RAMP_GATE[0], RAMP_TIME, RAMP_GATE[1],
                                                          RAMP_TIME + RAMP_RELEASE)]
        data = transient(corner, "%sramp" % prefix, band, fine, step, RAMP_TIME + stop, extra=lines)
        runs.append(("slow ramp of vring", sustained(data)))
    return runs


def count(runs):
    """Distinct modes among (label, result) pairs; a run that does not oscillate is one of its own."""
    modes = [{"oscillates": r is not None, "f": r["f"] if r else None,
              "order": r["order"] if r else None} for _, r in runs]
    return measure.count_modes(modes)


def in_order(result):
    """1 when a run oscillates with the phases in the wanted order, else 0."""
    if result is None:
        return 0
    order = tuple(result["order"])
    if order and order[0] != 0:
        raise ValueError("phase order %r does not start at ph0" % (order,))
    return int(order == WANTED_ORDER)


def write(path, rows):
    """Rows of (code, label, result) to a csv file, the code as band and fine word."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band_fine", "start", "oscillates", "f_mhz", "order"])
        for code, label, r in rows:
            writer.writerow([code, label, int(r is not None), "%.3f" % (r["f"] / 1e6) if r else "",
                             " ".join(str(k) for k in r["order"]) if r else ""])
