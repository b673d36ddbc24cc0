"""Model bench: block parameters at the corner, then the edge-by-edge loop around the logic RTL."""

import argparse
import concurrent.futures
import json
import os
import pathlib
import sys
import time

from benches import cores, cost, sim
from model import params as schema
from model import run
from model.harness import DETECTOR_NOISE_RMS
from model.reference import F_REF

RATIOS = list(range(6, 13))
SEED = 1
TONES_MHZ = [0.1, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.3, 1.6, 2.0, 2.5, 3.2, 4.0, 5.0, 6.5]
MODULATION = 1e-12
RAMP_RATE = 5e3
RAMP_TEMPS = (-40.0, 125.0)
STEP_AFTER = 3e-6
SHORT_WINDOW = 3e-6

# pclk runs at 1 MHz here: the APB block is idle between a few transfers, and
# a 100 MHz pclk would double the simulator's time a reference cycle.
COMMON = {
    "pclk_ns": 1000,
    "seed": SEED,
    "noise_rms": DETECTOR_NOISE_RMS,
    "bring_up_cycles": 600000,
    "lock_cycles": 4000,
    "after_cycles": 1000,
    "after_s": STEP_AFTER,
    "short_s": SHORT_WINDOW,
}

CORNER_JOB = dict(COMMON, **{
    "ratios": RATIOS,
    "tones": [f * 1e6 for f in TONES_MHZ],
    "amplitude": MODULATION,
    "settle_cycles": 1000,
    "measure_cycles": 10000,
    "steps": [[6, 12], [12, 6]],
    "record_ratio": 12,
    "record_cycles": 32768,
})

# Each ramp searches its bands at one temperature end, ramps to the other end at its
# ratio and steps N both ways there, so each leg loads words scaled across the whole range.
RAMP_JOBS = {
    "ramp_up": dict(COMMON, **{
        "start_temp": RAMP_TEMPS[0],
        "rate": RAMP_RATE,
        "hold_cycles": 500,
        "legs": [{"ratio": 12, "to": RAMP_TEMPS[1], "steps": [[12, 6], [6, 12]]}],
    }),
    "ramp_down": dict(COMMON, **{
        "start_temp": RAMP_TEMPS[1],
        "rate": RAMP_RATE,
        "hold_cycles": 500,
        "legs": [{"ratio": 6, "to": RAMP_TEMPS[0], "steps": [[6, 12], [12, 6]]}],
    }),
}
WORKERS = "3"
WORKER_SHARE = 0.5


def block_parameters(folder, given=None, workers=1):
    """Parameters measured at the signoff corner, or a given file while designing."""
    if given:
        return pathlib.Path(given)
    corner = sim.Corner.from_env()
    from model.characterise import measure_all

    params = measure_all(corner, folder / "characterise", workers)
    return schema.save(params, folder / ("params_%s.json" % corner.name))


def start_noise_runs(params_path, folder, pool, given):
    """The jitter estimate's transistor runs on the pool, or None when no corner was given."""
    from model import jitter

    try:
        corner = sim.Corner.from_env()
    except sim.SimError:
        if given:
            print("no signoff corner, so random jitter is not estimated", file=sys.stderr)
            return None
        raise
    finish = jitter.transistor_runs(corner, schema.load(params_path), folder, pool)

    def done():
        began = time.perf_counter()
        runs = finish()
        runs["after_jobs_s"] = time.perf_counter() - began
        return runs
    return done


def report_jitter(runs, corner, params_path, folder):
    from model import jitter

    params = schema.load(params_path)
    if "lock_record" not in corner or str(jitter.RATIO) not in corner["ratios"]:
        raise jitter.JitterError("the corner job has no lock record or sweep at N = %d" % jitter.RATIO)
    sweep = corner["ratios"][str(jitter.RATIO)]["sweep"]
    duty = params["detector"]["overlap"] * F_REF
    figures, closed, detail = jitter.estimate(runs, corner["lock_record"], sweep, duty)
    print("rj_ps = %.3f" % (figures["total"] * 1e12))
    for name in ("ring", "dac", "bias", "prop", "dsm", "bb"):
        print("rj_%s_ps = %.3f" % (name, figures[name] * 1e12))
    print("rj_ring_supply_ps = %.3f" % (detail["ring_supply"] * 1e12))
    print("jitter_isf_rms = %.4g" % detail["isf_rms"])
    print("jitter_isf_dc = %.4g" % detail["isf_dc"])
    print("jitter_kappa = %.4f" % detail["kappa"])
    print("jitter_k_i_hz_per_ua = %.1f" % (detail["k_i"] * 1e-6))
    print("jitter_g_ring_ms = %.3f" % (detail["g_ring"] * 1e3))
    print("jitter_loop_fit_db = %.3f" % detail["fit_db"])
    print("jitter_loop_bandwidth_mhz = %.3f" % (detail["bandwidth"] / 1e6))
    print("jitter_loop_p = %.4f" % detail["loop"]["p"])
    print("jitter_loop_i = %.3g" % detail["loop"]["i"])
    print("jitter_bb_gain_per_ps = %.4f" % (detail["bb_gain"] * 1e-12))
    print("jitter_bb_rest = %.4f" % detail["bb_rest"])
    print("jitter_detector_input_ps = %.3f" % (detail["input_rms"] * 1e12))
    print("jitter_rj_matched_ps = %.3f" % (detail["matched"] * 1e12))
    for share, value in sorted(detail["share_1mhz"].items()):
        print("jitter_ring_share_%s = %.3f" % (share.replace("-", "_"), value))
    print("jitter_ngspice_minutes = %.2f" % (runs["ngspice_s"] / 60))
    print("jitter_after_jobs_minutes = %.2f" % (runs["after_jobs_s"] / 60))
    spectra = {"corner": params["corner"], "frequency": list(jitter.noise.band_grid()),
               "sources": {name: list(psd) for name, psd in closed.items()},
               "figures_ps": {name: value * 1e12 for name, value in figures.items()},
               "detail": {k: v for k, v in detail.items() if not isinstance(v, dict)}}
    (folder / "jitter_spectra.json").write_text(json.dumps(spectra, indent=1))


def report_short_periods(results):
    """Each N step's shortest ring period below its target, and the worst of them."""
    from model import measure

    steps = []
    for name, result in results.items():
        for step in result.get("steps", []):
            print("nstep_short_period_%s_%d_to_%d_pct = %.3f"
                  % (name, step["from"], step["to"], step["short_period_pct"]))
            steps.append(step)
    print("nstep_short_period_pct = %.3f" % measure.worst_short_period(steps))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", help="parameter file in place of the corner's measurement")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/model"))
    parser.add_argument("--only", choices=["corner", "ramp"])
    parser.add_argument("--workers", default=WORKERS,
                        help="simulations at once, the cocotb jobs and the jitter's ngspice runs, or auto "
                             "for half the cores")
    args = parser.parse_args()
    args.workers = cores.workers(args.workers, WORKER_SHARE)
    folder = pathlib.Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    began = time.perf_counter()
    params_path = block_parameters(folder, args.params, args.workers)
    params = schema.load(params_path)
    print("characterise_minutes = %.2f" % ((time.perf_counter() - began) / 60))
    if "transfer" in params and "fine_ramp" in params:
        from benches import loop

        print("ramp_band = %d" % params["fine_ramp"]["band"])
        print("ramp_code_from = %d" % params["fine_ramp"]["code_from"])
        loop.print_tuning(params["fine_ramp"], params["transfer"])
    elif not args.params:
        raise schema.ParamsError("the corner's parameters lack the transfer or the ramp run")
    top = run.available_top()
    if top != "fostile_logic":
        raise run.RunError("fostile_logic is not in rtl/, so band search, recentring and the "
                           "loss-of-lock flag cannot run")

    # The cocotb jobs are submitted first, one simulator each, and the jitter's ngspice
    # runs take the remaining workers and each job's worker as it ends.
    jobs = {"corner": ("corner", CORNER_JOB)}
    jobs.update({name: ("ramp", job) for name, job in RAMP_JOBS.items()})
    if args.only:
        jobs = {name: entry for name, entry in jobs.items() if entry[0] == args.only}
    run.build(top, folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
        running = {name: pool.submit(run.run_job, top, test, job, params_path, folder, name)
                   for name, (test, job) in jobs.items()}
        noise_runs = None
        if "corner" in jobs:
            noise_runs = start_noise_runs(params_path, folder / "jitter", pool, args.params)
        results = {name: future.result() for name, future in running.items()}
        transistor = noise_runs() if noise_runs else None

    if "corner" in results:
        corner = results["corner"]
        for ratio in RATIOS:
            print("bandwidth_mhz = %.3f" % (corner["ratios"][str(ratio)]["bandwidth_hz"] / 1e6))
        for ratio in RATIOS:
            print("peaking_db = %.3f" % corner["ratios"][str(ratio)]["peaking_db"])
        for step in corner["steps"]:
            print("nstep_phase_error_ns = %.4f" % (step["largest_error_s"] * 1e9))
        print("corner_minutes = %.2f" % (corner["wall_s"] / 60))
    if transistor is not None:
        report_jitter(transistor, results["corner"], params_path, folder)
    for name in RAMP_JOBS:
        if name not in results:
            continue
        ramp = results[name]
        for step in ramp["steps"]:
            print("nstep_phase_error_ns = %.4f" % (step["largest_error_s"] * 1e9))
        print("ramp_lol_flags = %d" % ramp["lol_rises"])
        print("%s_cycles = %d" % (name, ramp["cycles"]))
        print("%s_minutes = %.2f" % (name, ramp["wall_s"] / 60))

    report_short_periods(results)

    (folder / "model_results.json").write_text(json.dumps(results, indent=1))
    print("model_minutes = %.2f" % ((time.perf_counter() - began) / 60))
    cost.report()


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, schema.ParamsError, run.RunError, ValueError, ImportError,
            RuntimeError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
