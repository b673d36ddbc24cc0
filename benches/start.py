"""Start bench: the ring's start states at the start-up band and at the top code."""

import sys
import time

import numpy as np

from benches import cost, ring, sim, start_states

START_GUESS = 200e6
TOP_GUESS = 760e6
MAX_STEP = 100e-12
SETTLE = 3
COUNT = 17


def capped(corner, name, band, fine, step, stop, release=None, extra=()):
    """A ring bench transient with its step held to MAX_STEP.

    A slow ring gets no longer steps than band 0 of the real design, because 300 to 430 ps
    steps across the output buffer's slicer edges sent ngspice into a NaN solution that no
    cut of the step recovered.
    """
    return ring.transient(corner, name, band, fine, min(step, MAX_STEP), stop, release, extra)


def release_runs(vdd, run, describe, guess, moved=None):
    """Release of hold, run again with a longer window until enough cycles are counted.

    run(attempt, step, stop) gives the transient. moved(found, short), where given, is asked
    after each run and says whether the drive moved with it, so that the run must be repeated.
    Returns the mode, the frequency (0 if the ring stops) and the ring voltage.
    """
    expected = guess
    for attempt in range(ring.RETRIES + 1):
        low = ring.SHORT_MARGIN * expected
        begin = ring.RELEASE + SETTLE / low
        stop = begin + (COUNT + 0.5) / low
        step = 1 / (ring.STEPS * ring.STEP_MARGIN * expected)
        data = run(attempt, step, stop)
        found = ring.segment(data, vdd, begin, stop)
        try:
            result = ring.checked(found, describe, COUNT)
        except ring.Shortfall:
            expected = found["f"] if found and found["f"] else expected / 2
            if moved and found:
                moved(found, True)
            continue
        if moved and attempt < ring.RETRIES and moved(result, False):
            expected = result["f"]
            continue
        return start_states.sustained(data), result["f"], result["vring"]

    tail = data["time"] >= 0.7 * data["time"][-1]
    return start_states.sustained(data), 0.0, float(np.mean(data["v(vring)"][tail]))


def release(corner, band, fine, guess):
    """Release of hold at one code: its mode, its frequency (0 if it stops) and its ring voltage."""
    def run(attempt, step, stop):
        name = "release_%02d_%04d_%d" % (band, fine, attempt)
        return capped(corner, name, band, fine, step, stop, release=ring.RELEASE)

    return release_runs(corner.vdd, run, "band %d fine %d" % (band, fine), guess)


def start_code(corner):
    """Lowest oscillating code of band 0, found as the ring bench finds it."""
    mode, frequency, vring = release(corner, 0, 0, START_GUESS)
    if frequency:
        return 0, mode, frequency, vring
    mode, frequency, vring = release(corner, 0, ring.FINE_TOP, START_GUESS)
    if not frequency:
        return ring.FINE_TOP, mode, frequency, vring
    fine, result, lowest = ring.lowest_code(corner, frequency)
    if result is None:
        return ring.FINE_TOP, mode, frequency, vring
    return fine, lowest, result["f"], result["vring"]


def code_starts(corner, band, fine, mode, frequency, vring, ramp):
    runs = [("hold release", mode)]
    runs += start_states.start_runs(capped, corner, band, fine, frequency, vring,
                                    ramp=ramp, prefix="start_%02d_%04d_" % (band, fine))
    return runs


def top_release(corner):
    """The release of hold at the top code alone, without the start states."""
    began = time.monotonic()
    mode, top_f, _ = release(corner, ring.BANDS - 1, ring.FINE_TOP, TOP_GUESS)
    print("top_mhz = %.6g" % (top_f / 1e6))
    print("release_order = %d" % start_states.in_order(mode))
    print("minutes = %.3g" % ((time.monotonic() - began) / 60))
    cost.report()


def main(arguments=()):
    arguments = list(arguments)
    if arguments not in ([], ["--top"]):
        raise ValueError("unknown arguments %s; the bench takes --top or none" % " ".join(arguments))
    corner = sim.Corner.from_env()
    corner.folder.mkdir(parents=True, exist_ok=True)
    if arguments:
        return top_release(corner)
    began = time.monotonic()

    # start-up band
    fine, mode, start_f, vring = start_code(corner)
    low = code_starts(corner, 0, fine, mode, start_f or START_GUESS, vring, ramp=True)

    # top code
    mode, top_f, vring = release(corner, ring.BANDS - 1, ring.FINE_TOP, TOP_GUESS)
    high = code_starts(corner, ring.BANDS - 1, ring.FINE_TOP, mode, top_f or TOP_GUESS, vring,
                       ramp=False)

    rows = [("0 %d" % fine, label, r) for label, r in low]
    rows += [("%d %d" % (ring.BANDS - 1, ring.FINE_TOP), label, r) for label, r in high]
    start_states.write(corner.folder / "start_modes.csv", rows)

    print("start_fine = %d" % fine)
    print("start_mhz = %.6g" % (start_f / 1e6))
    print("top_mhz = %.6g" % (top_f / 1e6))
    for runs in (low, high):
        print("modes = %d" % start_states.count(runs))
        print("release_order = %d" % start_states.in_order(runs[0][1]))
    print("minutes = %.3g" % ((time.monotonic() - began) / 60))
    cost.report()


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (sim.SimError, ValueError) as error:
        print("start bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
