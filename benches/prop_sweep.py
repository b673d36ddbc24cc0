"""The model bench's corner job at each prop_sel, at N = 6 and 12 or at every N, on the parameters
of given corners."""

import argparse
import concurrent.futures
import json
import pathlib
import sys
import time

from model import params as schema
from model import run

# CTRL refuses settings 0 to 2
SETTINGS = list(range(3, 8))
RATIOS = [6, 12]
EVERY_RATIO = list(range(6, 13))
WORKERS = 2


def model_bench():
    from benches import model as bench
    return bench


def sweep_job(bench, prop_sel, ratios=RATIOS, seed=None):
    job = {key: value for key, value in bench.CORNER_JOB.items()
           if key not in ("record_ratio", "record_cycles")}
    job.update({"ratios": list(ratios), "steps": [[6, 12], [12, 6]], "prop_sel": prop_sel})
    if seed is not None:
        job["seed"] = seed
    return job


def ramp_jobs(bench, prop_sel):
    return {name: dict(job, prop_sel=prop_sel) for name, job in bench.RAMP_JOBS.items()}


def settings(text):
    try:
        values = sorted({int(part) for part in text.split(",")})
    except ValueError:
        raise argparse.ArgumentTypeError("settings are numbers with commas between, got %r"
                                         % text) from None
    if not values or values[0] < 0 or values[-1] > 7:
        raise argparse.ArgumentTypeError("prop_sel runs 0 to 7, got %r" % text)
    return values


def seed(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError("the seed is a whole number, got %r" % text) from None
    if value < 1:
        raise argparse.ArgumentTypeError("the seed is at least 1, got %r" % text)
    return value


def summary(result, ramps=(), ratios=RATIOS):
    steps = result["steps"] + [step for ramp in ramps for step in ramp["steps"]]
    return {
        "bandwidth_mhz": {ratio: result["ratios"][str(ratio)]["bandwidth_hz"] / 1e6
                          for ratio in ratios},
        "peaking_db": {ratio: result["ratios"][str(ratio)]["peaking_db"] for ratio in ratios},
        "nstep_phase_error_ns": [step["largest_error_s"] * 1e9 for step in steps],
        "nstep_short_period_pct": [step["short_period_pct"] for step in steps],
        "ramp_lol_flags": [ramp["lol_rises"] for ramp in ramps],
        "minutes": (result["wall_s"] + sum(ramp["wall_s"] for ramp in ramps)) / 60,
    }


def table(results, ratios=RATIOS):
    lines = ["corner prop_sel alpha %s %s steps nstep_error_ns short_period_pct lol_flags minutes"
             % (" ".join("bw%d_mhz" % r for r in ratios), " ".join("pk%d_db" % r for r in ratios))]
    for corner, entry in results.items():
        for prop_sel, row in sorted(entry["settings"].items(), key=lambda item: int(item[0])):
            alpha = entry["alpha"][int(prop_sel)]
            if "failed" in row:
                lines.append("%s %s %.4f failed: %s" % (corner, prop_sel, alpha, row["failed"]))
                continue
            figures = ([row["bandwidth_mhz"][r] for r in ratios] + [row["peaking_db"][r] for r in ratios])
            flags = row["ramp_lol_flags"]
            lines.append("%s %s %.4f %s %d %.3f %.3f %s %.1f" % (
                corner, prop_sel, alpha, " ".join("%.3f" % value for value in figures),
                len(row["nstep_phase_error_ns"]), max(row["nstep_phase_error_ns"]),
                max(row["nstep_short_period_pct"]), sum(flags) if flags else "-", row["minutes"]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", nargs="+", help="parameter files that the model bench measured")
    parser.add_argument("--folder", default="build/prop_sweep")
    parser.add_argument("--settings", type=settings, default=SETTINGS,
                        help="prop_sel values with commas between (default 0 to 7)")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--every-ratio", action="store_true",
                        help="bandwidth and peaking at every N from 6 to 12, not only 6 and 12")
    parser.add_argument("--seed", type=seed, default=None,
                        help="the detector noise's seed in place of the model bench's own")
    parser.add_argument("--ramp", action="store_true",
                        help="also the bench's ramp jobs at each setting, about 4 minutes each")
    args = parser.parse_args(argv)
    if args.workers < 1:
        print("prop sweep: need at least one worker, got %d" % args.workers, file=sys.stderr)
        return 1
    folder = pathlib.Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    corners = {}
    for path in args.params:
        try:
            params = schema.load(path)
        except (schema.ParamsError, OSError, ValueError) as error:
            print("prop sweep: %s: %s" % (path, error), file=sys.stderr)
            return 1
        if params["corner"] in corners:
            print("prop sweep: two parameter files of corner %s" % params["corner"], file=sys.stderr)
            return 1
        corners[params["corner"]] = (pathlib.Path(path).resolve(), params["prop"]["alpha"])

    ratios = EVERY_RATIO if args.every_ratio else RATIOS
    bench = model_bench()
    top = run.available_top()
    began = time.perf_counter()
    run.build(top, folder)
    results = {corner: {"params": str(path), "alpha": alpha, "settings": {}}
               for corner, (path, alpha) in corners.items()}
    jobs = {}
    for corner, (path, _) in corners.items():
        for prop_sel in args.settings:
            name = "%s_prop%d" % (corner, prop_sel)
            jobs[(corner, prop_sel)] = [("corner", sweep_job(bench, prop_sel, ratios, args.seed),
                                         path, name)]
            if args.ramp:
                jobs[(corner, prop_sel)] += [("ramp", job, path, "%s_%s" % (name, ramp))
                                             for ramp, job in ramp_jobs(bench, prop_sel).items()]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
        running = {key: [pool.submit(run.run_job, top, test, job, path, folder, name)
                         for test, job, path, name in entries]
                   for key, entries in jobs.items()}
        for (corner, prop_sel), futures in running.items():
            try:
                done = [future.result() for future in futures]
                row = summary(done[0], done[1:], ratios)
            except (run.RunError, KeyError) as error:
                row = {"failed": str(error)}
            results[corner]["settings"][str(prop_sel)] = row

    (folder / "prop_sweep.json").write_text(json.dumps(results, indent=1))
    text = table(results, ratios)
    (folder / "prop_sweep.txt").write_text(text)
    print(text, end="")
    print("prop sweep: %.1f minutes, results in %s" % ((time.perf_counter() - began) / 60, folder))
    failed = [key for key in running if "failed" in results[key[0]]["settings"][str(key[1])]]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
