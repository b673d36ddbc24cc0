#!/usr/bin/env python3
"""Reference-cycle model of the loop, used to choose the integral path's gear rule."""

import argparse
import itertools

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent.parent))
from model.integral import FRACTION, GEAR_SHIFT, K_TRACK, REVERSALS, RUN_LIMIT  # noqa: E402

PERIOD = 20e-9
LSB_SHARE_AT_12 = 80e3 / 600e6


class IntegralPath:
    """The accumulator, gears and dither of rtl/integral_path.sv, one call a cycle."""

    def __init__(self, ratio, preset, reversals=REVERSALS, run_limit=RUN_LIMIT, midpoint=True):
        self.k_track = K_TRACK[ratio]
        self.accumulator = preset << FRACTION
        self.reversals_needed = reversals
        self.run_limit = run_limit
        self.midpoint = midpoint
        self.acquire = True
        self.primed = False
        self.previous = False
        self.streak = 0
        self.reversals = 0
        self.turn = 0
        self.residue = 0
        self.full = (1 << (10 + FRACTION)) - 1

    def step(self, early):
        step = self.k_track << GEAR_SHIFT if self.acquire else self.k_track
        stepped = max(self.accumulator - step, 0) if early else min(self.accumulator + step,
                                                                     self.full)
        reversal = self.primed and early != self.previous
        settle = self.acquire and reversal and self.reversals == self.reversals_needed - 1
        following = stepped
        if settle and self.midpoint:
            following = (self.accumulator + self.turn) >> 1
        if settle:
            self.acquire = False
        if reversal:
            self.streak = 0
            self.turn = self.accumulator
            self.reversals = min(self.reversals + 1, 7)
        elif self.streak == self.run_limit - 1:
            self.reversals = 0
        else:
            self.streak += 1
        self.previous = early
        self.primed = True
        self.accumulator = following

        total = self.residue + (following & ((1 << FRACTION) - 1))
        self.residue = total & ((1 << FRACTION) - 1)
        whole = following >> FRACTION
        return whole + 1 if total >> FRACTION and whole != 1023 else whole


def run(ratio=12, offset_codes=7.5, skew=2e-9, gain=0.24, latency=3, cycles=1500, **rule):
    """Phase error and word of each cycle; positive error is a late divider."""
    share = LSB_SHARE_AT_12 * 12 / ratio
    target = 512.0
    path = IntegralPath(ratio, int(round(target + offset_codes)), **rule)
    error = -skew
    pipeline = [False] * latency
    code = path.accumulator >> FRACTION
    errors, words, gears = [], [], []
    for _ in range(cycles):
        pipeline.append(error < 0)
        code = path.step(pipeline.pop(0))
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
