#!/usr/bin/env python3
"""The driver bench: the C bring-up driver run under cocotb against fostile_logic and the loop model."""

import argparse
import pathlib
import shutil
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import driver_binding  # noqa: E402
import icarus  # noqa: E402
import logic_bench  # noqa: E402

LIBRARY = driver_binding.LIBRARY
CASE_MODULE = "driver_cases"
CASES = ["bring_up_6_step_up", "bring_up_7", "bring_up_8", "bring_up_9_lost_reference",
         "bring_up_10", "bring_up_11_search", "bring_up_12_step_down", "calibration_failure",
         "bad_arguments", "bus_error"]

# Every case but these runs the controller with a search window of 256 cycles, which
# shortens a band search from about 296,000 reference cycles to 82,000. The cases below
# keep the window of 1024, so the driver's poll bounds meet a search of full length.
FULL_WINDOW = ["bring_up_12_step_down"]
SHORT_WINDOW = {"SEARCH_WINDOW": 256}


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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--library", default=str(LIBRARY))
    parser.add_argument("--case", action="append")
    parser.add_argument("--work")
    args = parser.parse_args()
    try:
        results = run_cases(args.library, args.case, args.work)
    except (icarus.TestbenchError, OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    for entry in results:
        print("case %s %s %s" % (entry["case"], "pass" if entry["passed"] else "FAIL",
                                 entry["note"].splitlines()[-1] if entry["note"] else ""))
    print("failures = %d" % sum(not entry["passed"] for entry in results))
    print("cases = %d" % len(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
