#!/usr/bin/env python3
"""The div edge counter and the lost-reference monitor against known clocks."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import icarus  # noqa: E402


def monitor_results(rtl_folder=icarus.RTL):
    fields = icarus.run_testbench("monitor_test", rtl_folder)
    icarus.require(fields, ["checks", "failures"])
    if fields["checks"] < 10:
        raise icarus.TestbenchError("monitor test made only %d checks" % fields["checks"])
    return fields["checks"], fields["failures"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=str(icarus.RTL))
    args = parser.parse_args()
    try:
        checks, failures = monitor_results(args.rtl)
    except icarus.TestbenchError as error:
        print(error, file=sys.stderr)
        return 1
    print("monitor_checks = %d" % checks)
    print("monitor_failures = %d" % failures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
