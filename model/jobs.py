"""cocotb tests that the model bench runs, one job each, described by a JSON file."""

import json
import math
import os
import time

import cocotb
import numpy as np

from model import measure
from model import params as schema
from model.harness import LoopHarness
from model.plant import Oscillator
from model.reference import F_REF

PERIOD = 1 / F_REF


def _job():
    with open(os.environ["FOSTILE_JOB"]) as handle:
        job = json.load(handle)
    return job, schema.load(os.environ["FOSTILE_PARAMS"])


def _finish(results, began):
    results["wall_s"] = time.perf_counter() - began
    with open(os.environ["FOSTILE_RESULT"], "w") as handle:
        json.dump(results, handle, indent=1)


def preset(oscillator, ratio, temp):
    oscillator.set_temp(temp)
    return oscillator.code_for(ratio * F_REF)


async def retune(harness, oscillator, ratio, temp):
    band, fine = preset(oscillator, ratio, temp)
    harness.configure(n_cfg=ratio, band_cfg=band, fine_cfg=fine)
    return band, fine


@cocotb.test()
async def bandwidth(dut):
    """Jitter transfer at each N from a 1 ps sinusoidal modulation of the reference."""
    began = time.perf_counter()
    job, params = _job()
    oscillator = Oscillator(params)
    temp = params["temp"]
    harness = LoopHarness(dut, params, seed=job["seed"], noise_rms=job["noise_rms"])
    band, fine = preset(oscillator, job["ratios"][0], temp)
    await harness.start(n_cfg=job["ratios"][0], band_cfg=band, fine_cfg=fine)
    results = {"ratios": {}}
    for ratio in job["ratios"]:
        await retune(harness, oscillator, ratio, temp)
        await harness.cycles(job["lock_cycles"])
        sweep = []
        for frequency in job["tones"]:
            cycles_per_period = F_REF / frequency
            harness.modulate(job["amplitude"], frequency)
            await harness.cycles(job["settle_cycles"])
            first = harness.cycle
            await harness.cycles(job["measure_cycles"])
            errors = np.array(harness.errors[first:harness.cycle])
            modulation = np.array(harness.modulation[first:harness.cycle])
            noise = np.array(harness.noise[first:harness.cycle])
            gain = measure.jitter_transfer(errors, modulation, cycles_per_period, noise)
            sweep.append((frequency, 20 * math.log10(abs(gain)), math.degrees(np.angle(gain))))
        harness.modulate(0.0, 0.0)
        frequencies, gains = [s[0] for s in sweep], [s[1] for s in sweep]
        bandwidth_hz, peaking_db = measure.bandwidth_and_peaking(frequencies, gains)
        results["ratios"][str(ratio)] = {"sweep": sweep, "bandwidth_hz": bandwidth_hz,
                                         "peaking_db": peaking_db}
    results["cycles"] = harness.cycle
    _finish(results, began)


@cocotb.test()
async def nstep(dut):
    """Largest phase error from 3 us after each N step, the new word preset at the present temperature."""
    began = time.perf_counter()
    job, params = _job()
    oscillator = Oscillator(params)
    temp = params["temp"]
    harness = LoopHarness(dut, params, seed=job["seed"], noise_rms=job["noise_rms"])
    results = {"steps": []}
    start, _ = job["steps"][0]
    band, fine = preset(oscillator, start, temp)
    await harness.start(n_cfg=start, band_cfg=band, fine_cfg=fine)
    await harness.cycles(job["lock_cycles"])
    for old, new in job["steps"]:
        if harness.read("n") != old:
            await retune(harness, oscillator, old, temp)
            await harness.cycles(job["lock_cycles"])
        first = harness.cycle
        await retune(harness, oscillator, new, temp)
        await harness.cycles(job["after_cycles"])
        errors = np.array(harness.errors[first:harness.cycle])
        after = int(round(job["after_s"] / PERIOD))
        results["steps"].append({
            "from": old, "to": new,
            "largest_error_s": measure.largest_error_after(errors, after, PERIOD),
            "first_error_s": float(np.nanmax(np.abs(errors[:after]))),
        })
    results["cycles"] = harness.cycle
    _finish(results, began)


@cocotb.test()
async def lock(dut):
    """Acquisition from a preset at one N, for development and the harness tests."""
    began = time.perf_counter()
    job, params = _job()
    oscillator = Oscillator(params)
    harness = LoopHarness(dut, params, seed=job["seed"], noise_rms=job["noise_rms"])
    band, fine = preset(oscillator, job["ratio"], params["temp"])
    fine += job.get("fine_offset", 0)
    await harness.start(n_cfg=job["ratio"], band_cfg=band, fine_cfg=fine)
    await harness.cycles(job["cycles"])
    results = {"errors": list(harness.errors), "words": list(harness.words),
               "preset": [band, fine], "cycles": harness.cycle}
    _finish(results, began)
