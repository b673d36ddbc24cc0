#!/usr/bin/env python3
"""The driver bench: the C bring-up driver run under cocotb against fostile_logic and the loop model."""

import argparse
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import time

from benches import cost

import driver_binding
import icarus
import logic_bench

LIBRARY = driver_binding.LIBRARY
SOURCE = icarus.ROOT / "driver" / "fostile.c"
FLAGS = ["-O2", "-fPIC", "-shared", "-Wall", "-Wextra", "-Werror"]
CASE_MODULE = "driver_cases"
CASES = ["bring_up_6_step_up_down", "bring_up_7", "bring_up_8", "bring_up_9_lost_reference",
         "bring_up_10", "bring_up_11_search", "bring_up_12_step_down_up", "calibration_failure",
         "bad_arguments", "bus_error"]

# Every case but these runs the controller with a search window of 256 cycles, which
# shortens a band search from about 296,000 reference cycles to 82,000. The cases below
# keep the window of 1024, so the driver's poll bounds meet a search of full length.
FULL_WINDOW = ["bring_up_10"]
SHORT_WINDOW = {"SEARCH_WINDOW": 256}

# the DVFS steps, two each way between N = 6 and 12
STEPS = {"bring_up_6_step_up_down": [(6, 12), (12, 6)],
         "bring_up_12_step_down_up": [(12, 6), (6, 12)]}
LATENCY = re.compile(r"dvfs (\d+) to (\d+) in (\d+\.\d+) us")


def run_cases(library=LIBRARY, names=None, work=None, rtl_folder=icarus.RTL):
    """Results of the driver cases in case order; a missing tool or library raises."""
    for tool in ("g++", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise icarus.TestbenchError("%s not found" % tool)
    library = pathlib.Path(library)
    if not library.is_file():
        raise icarus.TestbenchError("no driver library at %s (make driver)" % library)
    unknown = [name for name in names or [] if name not in CASES]
    if unknown:
        raise icarus.TestbenchError("no case named %s" % ", ".join(unknown))
    chosen = [name for name in CASES if not names or name in names]
    results = []
    for label, parameters in (("full", None), ("short", SHORT_WINDOW)):
        group = [name for name in chosen if (name in FULL_WINDOW) == (parameters is None)]
        if not group:
            continue
        folder = None if work is None else pathlib.Path(work) / label
        results += logic_bench.run_cases(rtl_folder, group, folder, module=CASE_MODULE, cases=CASES,
                                         environment={"FOSTILE_DRIVER": str(library.resolve())},
                                         parameters=parameters)
    return sorted(results, key=lambda entry: CASES.index(entry["case"]))


def build(folder, source=SOURCE):
    """The driver compiled as make driver does, into folder; a failed compile raises."""
    if shutil.which("g++") is None:
        raise icarus.TestbenchError("g++ not found")
    library = pathlib.Path(folder) / "libfostile.so"
    done = subprocess.run(["g++", *FLAGS, "-o", str(library), str(source)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not library.is_file():
        raise icarus.TestbenchError("g++ failed:\n" + done.stderr + done.stdout)
    return library


def step_latencies(results):
    """Latency of every DVFS step in the step cases that ran, in us; a missing one raises."""
    latencies = {}
    for entry in results:
        if entry.get("case") not in STEPS:
            continue
        if not entry.get("passed"):
            raise icarus.TestbenchError("case %s failed, so its steps have no latency"
                                        % entry["case"])
        found = [(int(old), int(new), float(value))
                 for old, new, value in LATENCY.findall(entry.get("note") or "")]
        if [step[:2] for step in found] != STEPS[entry["case"]]:
            raise icarus.TestbenchError("case %s gave steps %s, expected %s"
                                        % (entry["case"], [step[:2] for step in found],
                                           STEPS[entry["case"]]))
        for old, new, value in found:
            latencies[(entry["case"], old, new)] = value
    return latencies


def worst_latency(results):
    """The longest DVFS step latency in us and its step; raises without the step cases."""
    missing = [name for name in STEPS if name not in [entry.get("case") for entry in results]]
    if missing:
        raise icarus.TestbenchError("no results of %s" % ", ".join(missing))
    latencies = step_latencies(results)
    step = max(latencies, key=latencies.get)
    return latencies[step], step


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--library", default=str(LIBRARY))
    parser.add_argument("--build", action="store_true",
                        help="compile driver/fostile.c into a folder of its own and run that")
    parser.add_argument("--case", action="append")
    parser.add_argument("--work")
    args = parser.parse_args()
    began = time.monotonic()
    try:
        with tempfile.TemporaryDirectory(prefix="driver_") as scratch:
            library = build(scratch) if args.build else args.library
            results = run_cases(library, args.case, args.work)
    except (icarus.TestbenchError, OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    for entry in results:
        print("case %s %s %s" % (entry["case"], "pass" if entry["passed"] else "FAIL",
                                 entry["note"].splitlines()[-1] if entry["note"] else ""))
    print("failures = %d" % sum(not entry["passed"] for entry in results))
    print("cases = %d" % len(results))
    try:
        for (case, old, new), value in step_latencies(results).items():
            print("step %d to %d in %s: %.3f us" % (old, new, case, value))
        # the figure needs all four steps, so a run of some cases prints none
        if all(name in [entry["case"] for entry in results] for name in STEPS):
            latency, _ = worst_latency(results)
            print("dvfs_latency_us = %.3f" % latency)
    except icarus.TestbenchError as error:
        print(error, file=sys.stderr)
        return 1
    print("minutes = %.2f" % ((time.monotonic() - began) / 60))
    cost.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
