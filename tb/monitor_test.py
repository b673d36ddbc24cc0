#!/usr/bin/env python3
"""The div edge counter and the lost-reference monitor against known clocks."""

import sys

import icarus


def monitor_results(rtl_folder=icarus.RTL):
    return icarus.checked_results("monitor_test", 10, rtl_folder)


if __name__ == "__main__":
    sys.exit(icarus.main(monitor_results, "monitor"))
