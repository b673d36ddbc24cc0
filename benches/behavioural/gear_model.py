#!/usr/bin/env python3
"""Reference-cycle model of the loop, used to choose the integral path's gear rule."""

import argparse
import itertools

import numpy as np

from model.integral import FRACTION, IntegralPath

PERIOD = 20e-9
SYNCHRONISER = 2
LSB_SHARE_AT_12 = 80e3 / 600e6


def run(ratio=12, offset_codes=7.5, skew=2e-9, gain=0.24, latency=3, cycles=1500, **rule):
    """Phase error and word of each cycle; positive error is a late divider.

    latency counts cycles from the divider edge to the decision that steps the word, two
    of them the integral path's own synchroniser.
    """
    if latency < SYNCHRONISER:
        raise ValueError("latency %r is under the synchroniser's %d cycles"
                         % (latency, SYNCHRONISER))
    share = LSB_SHARE_AT_12 * 12 / ratio
    target = 512.0
    path = IntegralPath(ratio, int(round(target + offset_codes)), acquire=True, **rule)
    error = -skew
    pipeline = [False] * (latency - SYNCHRONISER)
    code = path.accumulator >> FRACTION
    errors, words, gears = [], [], []
    for _ in range(cycles):
        pipeline.append(error < 0)
        code = path.clock(int(pipeline.pop(0)))
        error = (1 - gain) * error - (code - target) * share * PERIOD
        errors.append(error)
        words.append(path.accumulator / (1 << FRACTION))
        gears.append(path.acquire)
    return np.array(errors), np.array(words), np.array(gears)


def settled_cycle(errors, limit=25e-12):
    outside = np.nonzero(np.abs(errors) > limit)[0]
    return int(outside[-1] + 1) if len(outside) else 0


def sweep(reversals, run_limit, midpoint):
    worst_settle, worst_offset = 0, 0.0
    for ratio, skew, offset, gain, latency in itertools.product(
            (6, 12), (2e-9, -2e-9, 0.3e-9, 0.0), (7.5, -7.5, 25, -25, 60, -60),
            (0.15, 0.24, 0.3), (3, 4)):
        errors, words, _ = run(ratio, offset, skew, gain, latency, reversals=reversals,
                               run_limit=run_limit, midpoint=midpoint)
        worst_settle = max(worst_settle, settled_cycle(errors))
        worst_offset = max(worst_offset, np.abs(words[-200:] - 512).max())
    return worst_settle, worst_offset


def main():
    parser = argparse.ArgumentParser()
    parser.parse_args()
    print("reversals run_limit midpoint worst_settle_cycles worst_final_offset_codes")
    for reversals, run_limit, midpoint in ((3, 32, True), (4, 32, True), (6, 32, True),
                                           (6, 16, True), (6, 32, False)):
        settle, offset = sweep(reversals, run_limit, midpoint)
        print("%9d %9d %8d %19d %24.2f" % (reversals, run_limit, midpoint, settle, offset))


if __name__ == "__main__":
    main()
