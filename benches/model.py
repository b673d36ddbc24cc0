"""Model bench: block parameters at the corner, then the edge-by-edge loop around the logic RTL."""

import argparse
import concurrent.futures
import json
import os
import pathlib
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
# This file shares its name with the model package, so the package's folder
# goes first and this one last.
sys.path[:] = [str(ROOT)] + [p for p in sys.path if pathlib.Path(p or ".").resolve() != HERE]
sys.path.append(str(HERE))
import sim  # noqa: E402
from model import params as schema  # noqa: E402
from model import run  # noqa: E402
from model.harness import DETECTOR_NOISE_RMS  # noqa: E402

RATIOS = list(range(6, 13))
SEED = 1
TONES_MHZ = [0.1, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.3, 1.6, 2.0, 2.5, 3.2, 4.0, 5.0, 6.5]
MODULATION = 1e-12
RAMP_RATE = 5e3
RAMP_TEMPS = (-40.0, 125.0)
STEP_AFTER = 3e-6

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
}

CORNER_JOB = dict(COMMON, **{
    "ratios": RATIOS,
    "tones": [f * 1e6 for f in TONES_MHZ],
    "amplitude": MODULATION,
    "settle_cycles": 1000,
    "measure_cycles": 10000,
    "steps": [[6, 12], [12, 6]],
})

# Search at the cold end, ramp up at N = 12, step N at the hot end both ways,
# ramp down at N = 6 and step again after the whole ramp.
RAMP_JOB = dict(COMMON, **{
    "temps": list(RAMP_TEMPS),
    "rate": RAMP_RATE,
    "hold_cycles": 500,
    "legs": [
        {"ratio": 12, "to": RAMP_TEMPS[1], "steps": [[12, 6], [6, 12]]},
        {"ratio": 6, "to": RAMP_TEMPS[0], "steps": [[6, 12], [12, 6]]},
    ],
})


def block_parameters(folder, given=None):
    """Parameters measured at the signoff corner, or a given file while designing."""
    if given:
        return pathlib.Path(given)
    corner = sim.Corner.from_env()
    from model.characterise import measure_all

    params = measure_all(corner, folder / "characterise")
    return schema.save(params, folder / ("params_%s.json" % corner.name))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", help="parameter file in place of the corner's measurement")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/model"))
    parser.add_argument("--only", choices=["corner", "ramp"])
    args = parser.parse_args()
    folder = pathlib.Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    began = time.perf_counter()
    params_path = block_parameters(folder, args.params)
    schema.load(params_path)
    print("characterise_minutes = %.2f" % ((time.perf_counter() - began) / 60))
    top = run.available_top()
    if top != "fostile_logic":
        raise run.RunError("fostile_logic is not in rtl/, so band search, recentring and the "
                           "loss-of-lock flag cannot run")

    # The two jobs run side by side, one simulator each.
    jobs = {"corner": CORNER_JOB, "ramp": RAMP_JOB}
    if args.only:
        jobs = {args.only: jobs[args.only]}
    run.build(top, folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        running = {name: pool.submit(run.run_job, top, name, job, params_path, folder)
                   for name, job in jobs.items()}
        results = {name: future.result() for name, future in running.items()}

    if "corner" in results:
        corner = results["corner"]
        for ratio in RATIOS:
            print("bandwidth_mhz = %.3f" % (corner["ratios"][str(ratio)]["bandwidth_hz"] / 1e6))
        for ratio in RATIOS:
            print("peaking_db = %.3f" % corner["ratios"][str(ratio)]["peaking_db"])
        for step in corner["steps"]:
            print("nstep_phase_error_ns = %.4f" % (step["largest_error_s"] * 1e9))
        print("corner_minutes = %.2f" % (corner["wall_s"] / 60))
    if "ramp" in results:
        ramp = results["ramp"]
        for step in ramp["steps"]:
            print("nstep_phase_error_ns = %.4f" % (step["largest_error_s"] * 1e9))
        print("ramp_lol_flags = %d" % ramp["lol_rises"])
        print("ramp_cycles = %d" % ramp["cycles"])
        print("ramp_minutes = %.2f" % (ramp["wall_s"] / 60))

    (folder / "model_results.json").write_text(json.dumps(results, indent=1))
    print("model_minutes = %.2f" % ((time.perf_counter() - began) / 60))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, schema.ParamsError, run.RunError, ValueError, ImportError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
