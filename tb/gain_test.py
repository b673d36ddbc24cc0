#!/usr/bin/env python3
"""Integral gains, gear change, ratio timing and dither of the controller."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import icarus  # noqa: E402


def gain_results(rtl_folder=icarus.RTL):
    fields = icarus.run_testbench("gain_test", rtl_folder)
    icarus.require(fields, ["checks", "failures"])
    if fields["checks"] < 80:
        raise icarus.TestbenchError("gain test made only %d checks" % fields["checks"])
    return fields["checks"], fields["failures"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=str(icarus.RTL))
    args = parser.parse_args()
    try:
        checks, failures = gain_results(args.rtl)
    except icarus.TestbenchError as error:
        print(error, file=sys.stderr)
        return 1
    print("gain_checks = %d" % checks)
    print("gain_failures = %d" % failures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
