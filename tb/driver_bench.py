#!/usr/bin/env python3
"""The driver bench: the C bring-up driver run under cocotb against fostile_logic and the loop model."""

import argparse
import pathlib
import shutil
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import icarus  # noqa: E402
import logic_bench  # noqa: E402

ROOT = icarus.ROOT
LIBRARY = ROOT / "build" / "driver" / "libfostile.so"
CASE_MODULE = "driver_cases"
CASES = ["bring_up_6_step_up", "bring_up_7", "bring_up_8", "bring_up_9_lost_reference",
         "bring_up_10", "bring_up_11", "bring_up_12_step_down", "calibration_failure",
         "bad_arguments", "bus_error"]


def run_cases(library=LIBRARY, names=None, work=None, rtl_folder=icarus.RTL):
    """Results of the driver cases, one dict a case; a missing tool or library raises."""
    for tool in ("g++", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise icarus.TestbenchError("%s not found" % tool)
    library = pathlib.Path(library)
    if not library.is_file():
        raise icarus.TestbenchError("no driver library at %s (make driver)" % library)
    return logic_bench.run_cases(rtl_folder, names, work, module=CASE_MODULE, cases=CASES,
                                 environment={"FOSTILE_DRIVER": str(library.resolve())})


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
