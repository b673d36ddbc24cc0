#!/usr/bin/env python3
"""The logic bench: fostile_logic closed around the loop model under cocotb, and the reset test."""

import argparse
import concurrent.futures
import json
import os
import pathlib
import shutil
import sys
import tempfile
import time

from benches import cores, cost

import icarus
import reset_test

ROOT = icarus.ROOT
CASE_MODULE = "logic_cases"
CASES = ["register_block", "cold_start", "n_steps", "lock_loss_rerun", "rerun_walk",
         "steps_after_warming", "steps_after_cooling", "temperature_ramp", "lost_reference",
         "power_up_without_reference", "calibration_out_of_range", "calibration_wide_step",
         "reset_mid_run", "watchdog"]
WORKER_SHARE = 0.375


def run_cases(rtl_folder=icarus.RTL, names=None, work=None, module=CASE_MODULE, cases=CASES,
              environment=None, parameters=None):
    """Results of the cocotb cases, one dict a case; a simulation that cannot run raises."""
    from cocotb_tools.runner import get_runner

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise icarus.TestbenchError("%s not found" % tool)
    sources = icarus.rtl_sources(rtl_folder)
    if not any(path.name == "fostile_logic.sv" for path in sources):
        raise icarus.TestbenchError("no fostile_logic.sv in %s" % rtl_folder)
    with tempfile.TemporaryDirectory(prefix=module + "_") as scratch:
        # the simulator runs in the case's folder, so the results path must not be relative
        folder = pathlib.Path(work or scratch).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        results = folder / "cases.json"
        if results.exists():
            results.unlink()
        runner = get_runner("icarus")
        runner.build(sources=sources, hdl_toplevel="fostile_logic", build_dir=folder / "build",
                     parameters=parameters or {}, always=True, log_file=folder / "build.log")
        paths = [str(ROOT / "tb"), str(ROOT), str(ROOT / "tests" / "cases")]
        extra = {"PYTHONPATH": os.pathsep.join(paths + [os.environ.get("PYTHONPATH", "")]),
                 "FOSTILE_RESULTS": str(results), **(environment or {})}
        if names:
            extra["FOSTILE_CASES"] = ",".join(names)
        runner.test(test_module=module, hdl_toplevel="fostile_logic", seed=1,
                    build_dir=folder / "build", test_dir=folder, extra_env=extra,
                    log_file=folder / "cases.log")
        if not results.is_file():
            raise icarus.TestbenchError("the cases wrote no results; see %s" % (folder / "cases.log"))
        parsed = json.loads(results.read_text())
    return check_results(parsed, names, cases)


def run_apart(rtl_folder=icarus.RTL, names=None, work=None, workers=1):
    """The cases one simulation each, up to `workers` at once, merged in case order."""
    if int(workers) < 1:
        raise icarus.TestbenchError("need at least one worker, got %r" % (workers,))
    chosen = chosen_cases(names)
    with tempfile.TemporaryDirectory(prefix=CASE_MODULE + "_") as scratch:
        folder = pathlib.Path(work or scratch).resolve()
        with concurrent.futures.ThreadPoolExecutor(max_workers=int(workers)) as pool:
            done = [pool.submit(run_cases, rtl_folder, [name], folder / name) for name in chosen]
        return merge_results([future.result() for future in done], chosen)


def merge_results(parts, names):
    """One list of case results from each simulation's own list, checked against names."""
    merged = []
    for part in parts:
        if not isinstance(part, list):
            raise icarus.TestbenchError("garbled case results")
        merged += part
    return check_results(merged, names)


def chosen_cases(names=None, cases=CASES):
    """The named cases in bench order, or every case; an unknown name raises."""
    if names and any(name not in cases for name in names):
        raise icarus.TestbenchError("no case named %s" % ", ".join(n for n in names if n not in cases))
    return [name for name in cases if not names or name in names]


def check_results(parsed, names=None, cases=CASES):
    expected = chosen_cases(names, cases)
    if not isinstance(parsed, list) or any(not isinstance(entry, dict) for entry in parsed):
        raise icarus.TestbenchError("garbled case results")
    seen = [entry.get("case") for entry in parsed]
    if seen != expected:
        raise icarus.TestbenchError("cases run %s, expected %s" % (seen, expected))
    for entry in parsed:
        if not isinstance(entry.get("passed"), bool):
            raise icarus.TestbenchError("case %s has no verdict" % entry.get("case"))
    return parsed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=str(icarus.RTL))
    parser.add_argument("--case", action="append")
    parser.add_argument("--work")
    parser.add_argument("--workers", default="1",
                        help="case simulations at once, or auto for three eighths of the cores "
                             "with every case a simulation of its own")
    args = parser.parse_args()
    began = time.monotonic()
    try:
        workers = cores.workers(args.workers, WORKER_SHARE)
        unknown = reset_test.unknown_outputs(args.rtl)
        if args.workers == "1":
            results = run_cases(args.rtl, args.case, args.work)
        else:
            results = run_apart(args.rtl, args.case, args.work, workers)
    except (icarus.TestbenchError, OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    for entry in results:
        print("case %s %s %s" % (entry["case"], "pass" if entry["passed"] else "FAIL",
                                 entry["note"].splitlines()[-1] if entry["note"] else ""))
    print("failures = %d" % sum(not entry["passed"] for entry in results))
    print("cases = %d" % len(results))
    print("reset_unknown_outputs = %d" % unknown)
    print("minutes = %.2f" % ((time.monotonic() - began) / 60))
    cost.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
