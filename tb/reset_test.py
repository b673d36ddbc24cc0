#!/usr/bin/env python3
"""Reset test of the controller: output bits unknown after a reset with unknown inputs."""

import argparse
import sys

import icarus


def unknown_outputs(rtl_folder=icarus.RTL):
    fields = icarus.run_testbench("reset_test", rtl_folder)
    icarus.require(fields, ["unknown_bits", "checks"])
    if fields["checks"] < 10:
        raise icarus.TestbenchError("reset test made only %d checks" % fields["checks"])
    return fields["unknown_bits"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=str(icarus.RTL))
    args = parser.parse_args()
    try:
        count = unknown_outputs(args.rtl)
    except icarus.TestbenchError as error:
        print(error, file=sys.stderr)
        return 1
    print("reset_unknown_outputs = %d" % count)
    return 0


if __name__ == "__main__":
    sys.exit(main())
