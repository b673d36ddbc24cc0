"""cocotb tests that the model bench runs, one job each, described by a JSON file."""

import json
import math
import os
import time

import cocotb
import numpy as np

from model import measure
from model import params as schema
from model.harness import PCLK_NS, LoopHarness, TemperatureProfile
from model.plant import Oscillator
from model.reference import F_REF

PERIOD = 1 / F_REF
PROP_SEL = 3
CTRL_SETTLE = 2000
SEARCH_CYCLES = 400000
SEARCH_RETRIES = 3


def _job():
    with open(os.environ["FOSTILE_JOB"]) as handle:
        job = json.load(handle)
    return job, schema.load(os.environ["FOSTILE_PARAMS"])


def _finish(results, harness, began):
    results["cycles"] = harness.cycle
    results["wall_s"] = time.perf_counter() - began
    with open(os.environ["FOSTILE_RESULT"], "w") as handle:
        json.dump(results, handle, indent=1)


def preset(oscillator, ratio, temp):
    oscillator.set_temp(temp)
    return oscillator.code_for(ratio * F_REF)


class Loop:
    """Bring-up and ratio changes for either top.

    fostile_logic searches its bands after reset and takes a new N through
    its CTRL register. fostile_ctrl has neither, so it is given the word that
    the model computes for the new N at the present temperature, which is what
    an ideal band search with word scaling would load.
    """

    def __init__(self, harness, params, prop_sel=PROP_SEL):
        self.harness = harness
        self.oscillator = Oscillator(params)
        self.prop_sel = prop_sel
        self.regmap = None
        if harness.logic:
            from tb import regmap
            self.regmap = regmap

    def temp(self):
        return self.harness.plant.oscillator.temp

    def status(self):
        harness = self.harness
        names = ["n", "word", "band"] + (["lock", "lol", "busy", "cal_fail", "ref_lost"]
                                          if harness.logic else [])
        shown = ["%s %d" % (name, harness.read(name)) for name in names if name != "band"]
        return ", ".join(shown + ["band %d" % harness.band, "%.2f degC" % self.temp(),
                                  "cycle %d" % harness.cycle, "lol rises %d" % harness.lol_rises])

    async def bring_up(self, ratio, limit):
        harness = self.harness
        if self.regmap is None:
            band, fine = preset(self.oscillator, ratio, self.temp())
            await harness.start(n_cfg=ratio, band_cfg=band, fine_cfg=fine, prop_sel_cfg=self.prop_sel)
            await harness.cycles(min(limit, CTRL_SETTLE))
            return True
        await harness.start()
        await self._write_ctrl(ratio)
        return await self.wait_lock(limit)

    async def wait_lock(self, limit):
        harness = self.harness
        if self.regmap is None:
            await harness.cycles(limit)
            return True
        return await harness.until(lambda: not harness.read("busy") and harness.read("lock"), limit)

    async def _write_ctrl(self, ratio):
        regmap = self.regmap
        await self.harness.apb_write(regmap.address("CTRL"),
                                     regmap.pack("CTRL", n=ratio, prop_sel=self.prop_sel))

    async def set_ratio(self, ratio, limit=400):
        """Ask for a new N; return the cycle at which the divider takes it."""
        harness = self.harness
        if self.regmap is None:
            band, fine = preset(self.oscillator, ratio, self.temp())
            harness.configure(n_cfg=ratio, band_cfg=band, fine_cfg=fine)
            if not await harness.until(lambda: harness._ratio == ratio, limit):
                raise RuntimeError("N = %d not launched within %d cycles (%s)"
                                   % (ratio, limit, self.status()))
            return harness.ratio_changes[-1][0]

        # A search rerun after a loss of lock holds the step. The step is asked for again once
        # the search has ended, as a driver does, and the launch limit counts from that write.
        for _ in range(SEARCH_RETRIES):
            if not await harness.until(lambda: not harness.read("busy"), SEARCH_CYCLES, every=256):
                raise RuntimeError("search still running after %d cycles (%s)"
                                   % (SEARCH_CYCLES, self.status()))
            await self._write_ctrl(ratio)
            taken = await harness.until(
                lambda: harness._ratio == ratio or harness.read("busy"), limit)
            if harness._ratio == ratio:
                return harness.ratio_changes[-1][0]
            if not taken:
                break
        raise RuntimeError("N = %d not launched within %d cycles (%s)" % (ratio, limit, self.status()))


def _window(harness, first, records="errors"):
    return np.array(getattr(harness, records)[first:harness.cycle])


def _short_period(harness, first, job, new):
    """Shortest ring period within job's short_s of the step against the new target, in percent.

    In the stretch that takes the new N only the cycles on the new word count,
    because the old word's cycles before it were asked for at the old N.
    """
    count = int(round(job["short_s"] / PERIOD))
    periods = _window(harness, first, "periods")[:count]
    periods[:1] = _window(harness, first, "new_periods")[:1]
    target = PERIOD / new
    short_pct = measure.short_period_pct(periods, target)
    return target * (1 - short_pct / 100), short_pct


async def _step(loop, old, new, job):
    """N step from old to new; the largest error from job's after_s on, and before it, and the
    shortest ring period within job's short_s."""
    harness = loop.harness
    if harness._ratio != old:
        await loop.set_ratio(old)
        await loop.wait_lock(job["lock_cycles"])
    first = await loop.set_ratio(new)
    await harness.cycles(job["after_cycles"] - (harness.cycle - first))
    errors = _window(harness, first)
    after = int(round(job["after_s"] / PERIOD))
    shortest, short_pct = _short_period(harness, first, job, new)
    return {"from": old, "to": new, "temp": loop.temp(),
            "shortest_period_s": shortest, "short_period_pct": short_pct,
            "largest_error_s": measure.largest_error_after(errors, after, PERIOD),
            "early_error_s": measure.largest_error_after(errors[:after], 0, PERIOD),
            "locked": bool(harness.read("lock")) if harness.logic else None}


async def _lock_record(harness, cycles):
    """Decisions, integral word and dithered fine word of every cycle in lock, without modulation."""
    dut = harness.dut
    harness.tap({"accumulator": dut.integral_path.accumulator,
                 "acquire": dut.integral_path.acquire})
    first = harness.cycle
    await harness.cycles(cycles)
    record = harness.untap()
    record.update({
        "fine": [int(word) & 1023 for word in _window(harness, first, "words")],
        "band": [int(word) >> 10 for word in _window(harness, first, "words")],
        "errors": [float(x) for x in _window(harness, first)],
        "noise": [float(x) for x in _window(harness, first, "noise")],
        "k_track": int(dut.k_track.value),
        "ratio": harness._ratio})
    return record


@cocotb.test()
async def corner(dut):
    """Jitter transfer at each N from a small sinusoidal modulation of the reference, then N steps."""
    began = time.perf_counter()
    job, params = _job()
    harness = LoopHarness(dut, params, seed=job["seed"], noise_rms=job["noise_rms"],
                          pclk_ns=job.get("pclk_ns", PCLK_NS))
    loop = Loop(harness, params, job.get("prop_sel", PROP_SEL))
    if not await loop.bring_up(job["ratios"][0], job["bring_up_cycles"]):
        raise RuntimeError("no lock after bring-up")
    results = {"ratios": {}}
    for ratio in job["ratios"]:
        if harness._ratio != ratio:
            await loop.set_ratio(ratio)
        await loop.wait_lock(job["lock_cycles"])
        sweep = []
        for frequency in job["tones"]:
            harness.modulate(job["amplitude"], frequency)
            await harness.cycles(job["settle_cycles"])
            first = harness.cycle
            await harness.cycles(job["measure_cycles"])
            gain = measure.jitter_transfer(_window(harness, first),
                                           _window(harness, first, "modulation"),
                                           F_REF / frequency, _window(harness, first, "noise"))
            sweep.append((frequency, 20 * math.log10(abs(gain)), math.degrees(np.angle(gain))))
        harness.modulate(0.0, 0.0)
        bandwidth_hz, peaking_db = measure.bandwidth_and_peaking([s[0] for s in sweep],
                                                                 [s[1] for s in sweep])
        results["ratios"][str(ratio)] = {"sweep": sweep, "bandwidth_hz": bandwidth_hz,
                                         "peaking_db": peaking_db}
        if ratio == job.get("record_ratio"):
            results["lock_record"] = await _lock_record(harness, job["record_cycles"])
    results["steps"] = [await _step(loop, old, new, job) for old, new in job["steps"]]
    _finish(results, harness, began)


@cocotb.test()
async def ramp(dut):
    """Band search at the job's start temperature, then its ramps, with N steps after each."""
    began = time.perf_counter()
    job, params = _job()
    profile = TemperatureProfile(job["start_temp"])
    harness = LoopHarness(dut, params, seed=job["seed"], noise_rms=job["noise_rms"],
                          temperature=profile, record=False, pclk_ns=job.get("pclk_ns", PCLK_NS))
    harness.errors = _Tail(job["after_cycles"] + 8)
    harness.periods = _Tail(job["after_cycles"] + 8)
    harness.new_periods = _Tail(job["after_cycles"] + 8)
    loop = Loop(harness, params, job.get("prop_sel", PROP_SEL))
    if not await loop.bring_up(job["legs"][0]["ratio"], job["bring_up_cycles"]):
        raise RuntimeError("no lock after bring-up")
    results = {"legs": [], "steps": [], "lol_rises": 0}
    for leg in job["legs"]:
        if harness._ratio != leg["ratio"]:
            results["steps"].append(await _step(loop, harness._ratio, leg["ratio"], job))
        duration = profile.ramp(harness.time, leg["to"], job["rate"])
        before, first = harness.lol_rises, harness.cycle
        harness.largest_error = 0.0
        await harness.cycles(int(math.ceil(duration / PERIOD)) + job["hold_cycles"])
        results["legs"].append({
            "ratio": leg["ratio"], "from": profile.start, "to": leg["to"],
            "cycles": harness.cycle - first, "lol_rises": harness.lol_rises - before,
            "largest_error_s": harness.largest_error,
            "locked": bool(harness.read("lock")) if harness.logic else None,
            "band": harness.band})
        results["lol_rises"] += harness.lol_rises - before
        for old, new in leg.get("steps", []):
            results["steps"].append(await _step(loop, old, new, job))
    _finish(results, harness, began)


class _Tail:
    """The last few records only, for runs of millions of cycles."""

    def __init__(self, size):
        self.size = size
        self.values = []
        self.offset = 0

    def append(self, value):
        self.values.append(value)
        if len(self.values) > 2 * self.size:
            drop = len(self.values) - self.size
            del self.values[:drop]
            self.offset += drop

    def __getitem__(self, window):
        return self.values[window.start - self.offset:window.stop - self.offset]


@cocotb.test()
async def lock(dut):
    """Bring-up at one N, for development and the harness tests."""
    began = time.perf_counter()
    job, params = _job()
    harness = LoopHarness(dut, params, seed=job["seed"], noise_rms=job["noise_rms"],
                          pclk_ns=job.get("pclk_ns", PCLK_NS))
    loop = Loop(harness, params)
    locked = await loop.bring_up(job["ratio"], job["cycles"])
    results = {"errors": list(harness.errors), "words": list(harness.words), "locked": locked,
               "changes": harness.ratio_changes}
    if harness.logic:
        results["busy"] = harness.read("busy")
        results["cal_fail"] = harness.read("cal_fail")
        results["registers"] = {name: await harness.apb_read(address)
                                for name, (address, _) in loop.regmap.REGISTERS.items()}
    _finish(results, harness, began)
